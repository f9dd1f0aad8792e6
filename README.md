# lepus-bias

lepus-bias is a Tcl library of Magic layout generators for matched devices on the sky130A process at a 1.2 V supply, and the blocks that prove it. The generators draw interdigitated and common-centroid pairs with dummies and a guard ring on Magic's own layer types, and each writes a SPICE subcircuit of the same devices beside its layout. The first block is the LO quadrature tile of the plan, a four-stage RC polyphase network driving a linear quadrature mixer, with a replica bias.

Today the library draws pairs and current mirrors of nfet_01v8_lvt and pfet_01v8_lvt, nfet_01v8_lvt quads and single devices, guard rings, and unit arrays of res_high_po resistors and cap_mim_m3_1 capacitors, `lib/sizing.tcl` sizes the tile's polyphase network and bias passives, and the tile exists as a schematic whose passives and mixer devices are drawn role cells. Its LO path, lo_path, is drawn and signed off in DRC, LVS and extraction. Its extracted gain misses the specification's -15 dB row (-15.79 dB at worst), which `signoff/pending` lists. Everything the plan names that is not built yet, and every figure not yet met, is listed in `signoff/pending`.

## Setup

The project needs the sky130A PDK under `PDK_ROOT`, so that `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` exists, and magic, netgen, ngspice, klayout, signoff, tclsh and make on the PATH. `signoff` is the sign-off tool of this machine. Every command runs from the project root.

| command | what it does | last line |
|---|---|---|
| `make` | builds every primitive, the role cells and lo_path, then signs off `signoff/primitives.toml` and `signoff/lo_tile.toml` | signoff's verdict on `signoff/lo_tile.toml` |
| `make test` | builds the same cells, then runs the project's tests | `tcltest: N passed, N failed` |

Only a run whose last line is SIGNOFF PASS is signed off. Today `signoff/lo_tile.toml` ends in SIGNOFF OPEN, which means that everything that failed is listed in `signoff/pending`. A test file that fails to load counts as a failure and is named. The tests need no git checkout, because the tests that plant a fault copy the source tree without `.git` and `build/`.

## Using the library

Start Magic with the kit's startup file and source the package from the project root.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% source lib/lepus/lepus.tcl
% lepus::pair -pattern cc -w 2 -l 0.15 -fingers 4
pair_nfet01v8lvt_cc_w2_l0p15_f4
```

The call writes `build/mag/pair_nfet01v8lvt_cc_w2_l0p15_f4.mag` and `build/spice/pair_nfet01v8lvt_cc_w2_l0p15_f4.spice`. Every generator records in Magic properties of the cell whether it carries a ring (`lepus_ring`), its pattern or order (`lepus_pattern`) and its dummy count (`lepus_dummies`), which the layout rule check reads. It also records its kind (`lepus_kind`), which is the generator's name, and the generator with every option but `-name` and `-out` (`lepus_parameters`), from which the cell can be drawn again.

| option | meaning | default |
|---|---|---|
| -device | MOS device of the kit, nfet_01v8_lvt or pfet_01v8_lvt | nfet_01v8_lvt |
| -pattern | `id` (interdigitated, AABB) or `cc` (common-centroid, ABBA) | required |
| -w, -l | finger width and length in um, on the 5 nm grid | required |
| -fingers | fingers per device; even for `cc` | required |
| -dummies | dummy fingers at each row end | 1 |
| -ring | guard ring around the cell; 0 is refused today, because the ring is the cell's only body tap | 1 |
| -name | cell name in place of the one built from the parameters | |
| -out | folder that receives mag/ and spice/ | build |

A pfet_01v8_lvt cell sits in an n-well that covers its devices and a closed n+ well-tap ring, which is the body port B, and its L must be at least 0.35 um. A p+ substrate ring, port SUB, surrounds the well, because it collects the holes that the well's parasitic pnp injects into the substrate before they can turn on the npn of an nMOS source nearby, the usual double guard ring against latch-up. Every pfet cell's dummies are tied to B.

The generator refuses, with an error naming the parameter, a size off the 5 nm grid, a finger below the device's least width or length, a (W, L) pair that falls in no model bin of the installed kit, an odd finger count in a common-centroid row, an unknown device or pattern, and a kit other than sky130A. The bin table `lib/lepus/bins.tcl` is generated from the kit's models by `lib/make_bins.tcl`.

### Pair ports

| port | description |
|---|---|
| D_A, D_B | drains of the two devices, metal2 |
| G_A, G_B | gates of the two devices, metal2 |
| S | common source, metal2 |
| B | body, on the guard ring's metal1; every dummy terminal is tied to it |
| SUB | pfet_01v8_lvt only: the p+ substrate ring outside the well, metal1 |

### Drawing a cell again

```
% lepus::redraw pair_nfet01v8lvt_cc_w2_l0p15_f4
pair_nfet01v8lvt_cc_w2_l0p15_f4
```

`lepus::redraw CELL` reads `lepus_parameters` from `build/mag/CELL.mag` and calls the generator it names with the recorded options and `-name CELL`, so that the cell is drawn again under its own name, role names included. `-mag` names the folder to read from and `-out` the folder that receives the new layout and subcircuit. The layout equals the one read apart from the timestamp line, which Magic writes at every save. A cell without the property, and a property that names no generator of the library, are refused.

### Guard rings

`lepus::guardring -box {x1 y1 x2 y2}` draws a closed tap ring around a box given in um in the cell being edited, with diffusion, contacts, local interconnect and metal1 each a closed loop, and labels its metal1 as the port `-port` (B). `-tap p`, the default, draws a p+ substrate ring. `-tap n` draws an n+ well-tap ring in an n-well that covers the box, and the p+ substrate ring outside the well, labelled `-substrate` (SUB). The call returns the outer box of the outermost ring in um and sets the cell's `lepus_ring` property.

### Quads

```
% lepus::quad -w 0.95 -l 0.15 -fingers 4
quad_nfet01v8lvt_w0p95_l0p15_f4
```

`lepus::quad` draws four devices A, B, C and D, each with its own drain, gate and source, for the mixer. Each device's fingers are split in two halves placed ABCD DCBA along the row, so that all four share one centroid. Every half sits on a diffusion of its own with its strips starting on the source, so that every half sees the same diffusion ends. Each gate track spans the whole row and takes one via for each finger, so the four phases that drive the gates see alike wiring. `-fingers` counts the fingers of one device and must be even. The other options are those of pairs except `-pattern`.

| port | description |
|---|---|
| D_A to D_D | drains, metal2 |
| G_A to G_D | gates, metal2 |
| S_A to S_D | sources, metal2 |
| B | body, on the ring's metal1 |

With `-shield 1` a metal2 track of B runs beside every gate track from ring side to ring side, for a quad whose gates carry different phases, and the cell name ends in `_shielded`. The mixer roles take it, because without it gate_ip and gate_in coupled by 9.6 fF in the extracted lo_path.

With `-tied 1` the gate tracks run in the order A, C, B, D, for a circuit that joins G_A with G_C and G_B with G_D, as the mixer does. With `-shield 1` as well, a track of B stands only around each pair, since the two tracks of a pair are one net in the circuit. The ports stay four, and the cell name gains `_tied`. In the mixer quad this lowers a phase's gate wiring to B from 5.82 fF to 3.59 fF (G_A and G_C) and from 6.31 fF to 4.29 fF (G_B and G_D), in runs of `tclsh benches/cell_wiring.tcl mixer_i` with and without `-tied 1`. The mixer roles take it.

The drain and source tracks are shared along the row, so the halves at the row ends and those in the middle see different track resistance from the left-end labels. In the operating-point bench this spreads the four currents of the 2 um quad by 0.56 % at ff (`signoff run signoff/primitives.toml`), A highest and D lowest.

### Devices

```
% lepus::device -w 0.95 -l 0.15 -fingers 4 -diode 1
device_nfet01v8lvt_w0p95_l0p15_f4_diode
```

`lepus::device` draws one device of several fingers on one diffusion, with dummies and ring, for the bias replica. Its ports are D, G, S and B. With `-diode 1` the gate track is joined to the drain track in metal2 at the row's left end, the cell name ends in `_diode`, and the ports are D, S and B. The cell records the pattern `single`.

### Mirrors

```
% lepus::mirror -pattern cc -w 2 -l 0.5 -fingers 2 -ratio 4
mirror_nfet01v8lvt_cc_w2_l0p5_f2_r4
```

`lepus::mirror` draws a reference device REF, its gate tied to its drain, and an output device OUT of `-ratio` times its fingers, in one row. The row is built of units of two fingers that share a drain, so `-fingers` must be even. In order `cc` the row is a palindrome, so both devices have one centroid. When the reference and output unit counts are both odd, one OUT finger stands at each row end and the rest is a palindrome of units. In order `id` the reference units are spread evenly among the output units, which keeps the centroids within two finger pitches. The ratio may be fractional, such as 7.5, as long as ratio times `-fingers` is an even whole number. A ratio that is not a number above 0, a ratio that leaves an odd output count, and an odd `-fingers` are refused with an error that names the parameter. The cell name writes the ratio 7.5 as r7p5.

| port | description |
|---|---|
| D_REF | reference drain and the common gate, metal2 |
| D_OUT | output drain, metal2 |
| S | common source, metal2 |
| B | body, on the ring's metal1 |

A pfet_01v8_lvt mirror adds SUB, as pairs do. The bias's reference and source are the primitive mirror_pfet01v8lvt_cc_w5_l4_f4_r7p5, four 5/4 um reference fingers and thirty output fingers, so the tile can place it as drawn.

### Resistor arrays

```
% lepus::resarray -groups {A B C D} -units 2 -order cc -connect series -w 1.41 -l 4.6
res_highpo_cc_g4_u2_ser_w1p41_l4p6
```

`lepus::resarray` draws one row of vertical res_high_po units. The units of each group follow `-order`, so that `cc` with four groups gives ABCD DCBA and every group has the same centroid. `-l` is the length that the kit's model takes, which is also what Magic reports on extraction. The drawn body is 0.16 um shorter, because the model's length includes 0.08 um of each contact head. A width of 1.41 um extracts as sky130_fd_pr__res_high_po_1p41, and the subcircuit names the same model.

| option | meaning | default |
|---|---|---|
| -groups | group names, each a plain name | required |
| -units | units per group; even for `cc` | required |
| -order | `cc` (ABCD DCBA) or `id` (ABCD ABCD) | required |
| -connect | `parallel`, or `series` chained in placement order | required |
| -w, -l | unit width and model length in um, on the 5 nm grid | required |
| -dummies | dummy units at each row end, both heads on B | 1 |
| -ring, -name, -kit, -out | as for pairs | |

The generator refuses a width below 0.35 um, a length below 0.51 um (the body would fall under the least xhrpoly width), and a width within 10 nm below one of the kit's fixed-width models, which Magic would extract as that model. Ports are P_g and N_g on metal2 for each group g in the order given, then B on the ring's metal1. For a series group P_g is the first unit of the chain and N_g the last. Each P label sits at the left end of its track and each N label at the right end, so the current through every unit crosses one row length of metal2.

Each net of a group has a metal2 track across the whole row, and a track of B stands on each side of every group track, so that no two groups' tracks lie side by side. In a parallel group the P track lies above the row and the N track below it, so a cell's input and output tracks are on opposite sides. A series chain of an even number of units ends on the side it starts from, and there too a track of B separates its two ends. Every unit's metal1 reaches the farthest group track of its side, so that every group has the same metal1 and crosses the same tracks. Strips of local interconnect and metal1 on B stand in the gap between every two units, which is 0.8 um wide for them. What coupling between groups is left comes mostly from the crossings of metal1 and tracks, and it is nearly alike for every two groups. Without the tracks and strips of B only the neighbouring groups of the order coupled, by up to 10 fF in the first polyphase stage, which acts as a polyphase capacitor of the wrong sense (review R20).

### Capacitor arrays

```
% lepus::caparray -groups {A B C D} -units 2 -order cc -w 2.7 -l 2.7
cap_mim_cc_g4_u2_w2p7_l2p7
```

`lepus::caparray` draws cap_mim_m3_1 units in rows. The unit order of `-order` is folded into rows that each hold whole forward-and-backward passes, so in order `cc` every group has the same centroid in x and in y. Dummy units surround the used ones with both plates on B. Each group's top plates run to a metal2 track and each group's bottom plates to another, in the channel below each row. Every used unit's tabs reach the deepest track of their kind, and every group track has the same length, so that the groups see alike wiring capacitance. Their series resistance is not alike, because each group's units sit at different distances from its port. In pp_stage1_cap it ran from 4.6 ohm for group A to 7.3 ohm for group D in an rc extraction of the first role cells (Design review of the plan, R25). A shield on B stands in the gap between neighbouring units, metal4 between the top plates and metal3 between the bottom plates, and runs on down the channel of tracks, where the plate tabs of neighbouring units run side by side. Without the metal4 the group at both ends of a row, beside the dummies, carried more capacitance to B than the inner groups, whose neighbours are other groups' plates. Without the metal3 only the neighbouring groups of the order coupled. The metal3 shield keeps the capm.11 space of 1.34 um from both units, which sets the column gap at 2.98 um.

An array of more than one row joins each group's tracks with a metal1 spine beside the array, top plates on the left and bottom plates on the right, each spine between two spines of B, and labels the ports at the spine ends of the lowest used row. An array of one row has nothing for a spine to join, so it draws none, and every port stands at the end of its track, one column of ports a side. In the last polyphase stage the spines had carried about 2 fF a net.

| option | meaning | default |
|---|---|---|
| -groups, -units, -order | as for resistor arrays | required |
| -w, -l | unit sides in um, 2 um to 30 um, on the 5 nm grid | required |
| -rows | rows of used units; must fold whole passes | nearest a square |
| -track | width of the group tracks, spines and plate tabs in um, at least the via2's 0.28 um; one width for both plates, or two, top plates first | 0.28 |
| -paired | 1 runs each group's top and bottom plate tracks side by side, with B only between groups | 0 |
| -straps | 1 runs every spine in metal3 and metal4 as well as metal1 | 0 |
| -dummies | rings of dummy units around the used ones; 0 allowed | 1 |
| -ring, -name, -kit, -out | as for pairs | |

A wider `-track` lowers the resistance from the ports to the far units of a large capacitor. The plate tabs widen with it and take as many vias as their crossing with the track holds, and the cell name gains `_tW`, or `_tT_B` for two widths. B tracks keep the least width. Two widths let a cell widen only the plates whose resistance costs more than their capacitance. A pair of tracks wider than 3 um keeps the wide-metal space of met2.3b. The role study prints each port's resistance as the real part of its impedance at 1.8 GHz (LO tile design notes, section Node table).

With `-paired 1` the channel holds, from the row down, a B track, then each group's top plate track and bottom plate track 0.18 um apart, then B again, 0.6 um from the pair. The two tracks of a pair belong to one group's units, so their coupling lies across the group's own capacitor and adds to it. The tracks' coupling to B, which loads each plate's node, falls by about 30 %, and the channel holds five B tracks for four groups instead of nine. A circuit that uses the array as a branch capacitor must count the pair's coupling in the branch, as the sizing does from the role study's table (lib/sizing_wiring.txt). The cell name gains `_paired`.

With `-straps 1` each spine is drawn in metal1, metal3 and metal4 of one width, at least 0.41 um, joined along its length by via3 and at each of its own tracks by via1 and via2. The spines then stand at the wide-metal pitch of met3.3d and at least capm.11's 1.34 um from the units. In a tall array, such as the 15 pF coupling capacitors of five rows, the spines otherwise carry most of the resistance. The cell name gains `_straps`.

Ports are P_g (top plate, metal4 side, the model's first terminal) and N_g (bottom plate, metal3) for each group, labelled on metal2, then B on the ring's metal1. Each group carries 10.0 fF (top plate) to 12.4 fF (bottom plate) of wiring capacitance to B in the 2.7 um array of the primitives set (the extraction of `signoff run signoff/primitives.toml`), which the sizing of a small capacitor must allow for.

## Layout rule check

DRC and LVS do not see a broken centroid, a missing dummy or a cut guard ring, and LVS does not compare resistor bodies. `lib/lepus/check.tcl` checks these from the layout. `lepus::check CELL` extracts a cell from `build/mag` in Magic and reads the .ext file of every cell in its hierarchy. `make check` runs it on the cells of `signoff/primitives.toml` and `signoff/lo_tile.toml` as built, and builds nothing, so that a fault planted in a built cell stays in place. In each configuration it checks the library cells first, then each `[[cell]]` whose layout is not "", in the file's order. A `[[cell]]` without a `layout` key takes the library's layout, and one without a name fails the run. `CHECK_CONFIGS` narrows it to some configurations, as in `make check CHECK_CONFIGS=signoff/primitives.toml`. A listed cell without a layout fails, and the message names the make targets that build it (`make primitives`, or `make roles tile` for the tile). The check writes a report for each cell to `build/check/CELL.txt`, and its last line is `layout check: N cells passed, N failed`.

Each device's centre comes from the lower-left gate corner that the .ext file gives, the drawn W and L, and the orientation of the gate region in the cell's .mag file. It is taken through every use transform into the frame of the cell checked. Live devices of one cell instance are grouped by kind and terminal nets. MOS devices group by gate and diffusions. Resistor and capacitor units group by the parallel set or series chain they form, so that two units join when they lie between the same two nets or alone meet on a net that is not a port. The groups of one model and unit size form a matched set. Rows run along x in every generator cell.

| item | fails when |
|---|---|
| centroids, `lepus_pattern cc` | two groups' centroids differ by more than 5 nm in x or y |
| centroids, `lepus_pattern id` | two groups' centroids differ by more than two finger pitches plus 5 nm along the row, or by more than 5 nm across it |
| dummies | an end of a row (and, when the devices form more than one row, a column) that holds a live device has fewer dummies than `lepus_dummies` |
| ring, `lepus_ring 1` | the outermost tap shape, the local interconnect on its contacts, or the metal1 on its mcons does not close around every device of the cell |
| units | the drawn W and L of the resistor and capacitor units differ from the subcircuit's, or the groups' sizes differ from those the subcircuit forms |
| input | a cell has devices but no `lepus_pattern` or `lepus_dummies`, any cell lacks `lepus_ring`, the extraction holds no device, or a file is missing or has a line the check cannot parse |

Offsets are compared in whole nm, cross-multiplied by the group sizes, so that a correct row on the bound is not failed by rounding. The finger pitch is the least step between live centres along the row. A dummy is a device whose terminals are all on one net, or a MOS whose gate is tied to a diffusion on the body. A set of one group is reported as having no centroid to compare. The ring is closed when no device centre lies in the free space that reaches past the shape's bounds. The check finds that space once for each shape, as free spans between the shape's successive y edges joined where they share more than a point, which gives what a flood fill from each centre over the free cells of the shape's compressed grid would give.

An interdigitated row of one finger pair per device cannot exceed the bound, because its ideal AABB offset is exactly two pitches, so the check cannot see a broken centroid there. The test check-limit-1 stays in `tests/misses` for this reason.

The fault guard_ring_segment of `signoff/primitives.toml` deletes the right side of the ring of pair_nfet01v8lvt_cc_w2_l0p15_f4, every layer between the ring's corners, and the layout rule check of that configuration's cells must fail with the open ring. Because the fault checks only the primitives, `make primitives` followed by `signoff run signoff/primitives.toml` signs the library off without the tile's role cells.

## Polyphase sizing

`tclsh lib/sizing.tcl` reads `lib/sizing_input.txt`, the wiring file `lib/sizing_wiring.txt`, the per-node budget `lib/path_budget.txt` and the kit's res_high_po and cap_mim_m3_1 models, sizes the four-stage polyphase network with its coupling capacitors and mixer load, the baseband, bypass and decoupling capacitors, and the isolation and feed resistors, and writes `lib/params.tcl` (a dict `lepus::params`) and `cells/params.spice` (`.param` lines) under the same role names, for example `stage4_resistor_unit_l`. It computes from the exact nodal solution of the ideal network, with the LO source, 50 ohm on each side, the coupling capacitors, the mixer gates as capacitors, a wiring capacitance to ground and a series resistance on lo and every polyphase node, and the role cells' wiring in parallel with each branch capacitor. Every RC product is also moved to x0.70 and x1.39. The design is refused if the worst image ratio in band rises above the input's limit, or if the gain at `band_high_ghz` falls below `gain_min_db`, at nominal or at either RC product. Each branch gets an even number of units, and a branch of one resistor unit becomes two series units of half the value. The script also writes the fault size for the last-stage resistor fault, at least twice the single-branch error that brings the ideal network to -30 dBc. The isolation and feed resistors are series chains of the fewest even number of units no longer than `bias_resistor_l_max_um`. The mixer's finger width and count, the bias mirror's unit counts and the stored nominal gate level pass from the input to both files unchanged, and LO tile design notes, section Mixer and replica finger width, gives the study behind them. Other paths for the input, the two written files, the wiring file and the budget may be given as the script's five arguments, in that order, and both written files name the input, the wiring file and the budget they come from.

The committed input, wiring file and budget give the table below (`tclsh lib/sizing.tcl`). C is the MIM units' value, and the wiring column is the role cell's wiring in parallel with each branch capacitor, which completes the pole.

| stage | R (ohm) | resistor units | C (fF) | MIM units of side (um) | branch wiring (fF) | pole (GHz) |
|---|---|---|---|---|---|---|
| 1 | 149.8 | 16 parallel, l 9.2 um | 1431.1 | 2 of 18.765 | 83.4 | 0.702 |
| 2 | 299.6 | 8 parallel, l 9.2 um | 474.4 | 2 of 10.740 | 34.7 | 1.044 |
| 3 | 599.2 | 4 parallel, l 9.2 um | 156.8 | 2 of 6.110 | 14.4 | 1.552 |
| 4 | 1198.4 | 2 parallel, l 9.2 um | 50.0 | 2 of 3.385 | 7.6 | 2.306 |

| RC products | gain at 1.8 GHz | worst image ratio in band |
|---|---|---|
| nominal | -11.44 dB | -58.7 dBc |
| x1.39 | -11.31 dB | -54.5 dBc |
| x0.70 | -11.59 dB | -50.2 dBc |

The gain is one gate against the differential voltage at the lo_p and lo_n pins, so 6 dB of it is the single-ended definition. These figures hold the extracted role cells' wiring and the budget's routes, 16.6 fF to 551.6 fF a node, and 0.64 ohm to 6.3 ohm of series resistance a node. The ideal network leaves out the couplings between nets, the resistors' own capacitance and the capacitor cells' plate resistance, which lies in series with each branch. The committed floor `gain_min_db` is -14 dB, the plan's budget for the extracted lo_path. A 29.1 % error on one last-stage branch brings the ideal network to -30 dBc, and the written fault size is +59 % (-24.8 dBc, unit length 15.340 um). The image-ratio formula (negative-sequence over positive-sequence part of (I+ - I-) + j(Q+ - Q-)) and the worst-in-band pick are procedures of the script, for the ac bench to call.

### Wiring and impedance level

Each node carries a capacitance to ground, the sum of the parts below, and a series resistance. The nodes are named as in `cells/lo_path.spice`. They are the pins lo_p and lo_n, the input lines line_p and line_n, the outputs s1_ip, s1_qp, s1_in and s1_qn to those of stage N-1 for the input's `stages` N, and the gates gate_ip, gate_qp, gate_in and gate_qn, which are the last stage's outputs. A node with a series resistance is a pi, half its capacitance on the side of the devices that feed it, the resistance, and half on the side of the devices it feeds. The pins are lo's feeding side and the mixer gates hang on the gates' far side.

| key | file | applies to | stands for |
|---|---|---|---|
| `wiring_<node>_ff` | `lib/sizing_wiring.txt` | its own node, lo excepted | the extracted role cells' wiring to ground |
| `branch_stage<k>_ff` | `lib/sizing_wiring.txt` | every branch capacitor of stage k | the capacitor cell's wiring between the two plates of one group |
| `budget GROUP routes c` | `lib/path_budget.txt` | every node of the group | the routes' capacitance to ground that the layout is allowed, and for lo its cells' share as well |
| `budget GROUP routes r` | `lib/path_budget.txt` | lo, the lines, s1 and s2 | the routes' series resistance that the layout is allowed |
| `stage_resistance_ohm` | `lib/sizing_input.txt` | the last stage's inputs | their routes' series resistance, 6.3 ohm |
| `gate_resistance_ohm` | `lib/sizing_input.txt` | the four gates | their routes' series resistance, 4.3 ohm |

The budget's format and origin are in LO tile design notes, section Per-node budget. The capacitor cells' plate resistance, the budget's cells share of r, lies in series with each branch capacitor and not with the node, and the closed form leaves it out. `tclsh lib/sizing.tcl -report NODES` gives the closed form's gain and image ratio for the committed sizing with each node's capacitance and series resistance from the file NODES (`node_<node>_c_ff` and `node_<node>_r_ohm` for every node, lo included, in the wiring file's format) in place of its own, and applies no floor. The role study writes such a file for the extracted lo_path to `build/study/roles/nodes.txt`.

`lib/sizing_wiring.txt` has the input's format, one key and one number in fF a line with `#` comment lines, and holds one key for every node and every stage of the design, for example `wiring_line_p_ff`, `wiring_s2_qn_ff`, `wiring_gate_ip_ff` and `branch_stage4_ff`. `tclsh benches/role_study.tcl -wiring lib/sizing_wiring.txt` writes it from the extracted role cells, and its comment lines name the command and the units of each stage that the cells were built with. The committed file comes from the role cells of the committed `lib/params.tcl`, so sizing, building and studying again leave both files as they are. A missing file, a node or stage without its key, a key that names no node or stage of the design, a key given twice, and a value that is not a number or is negative stop the script with a message that names the file and the fault. The values may differ from phase to phase, so an uneven wiring shows in the image ratio as well as in the gain. The wiring and the mixer load keep their values when the RC products move, as an extracted netlist's do at the kit's corners. The branch wiring is subtracted from each stage's capacitance target before the MIM units are chosen, and a branch wiring at or above the target is refused. The schematic, whose role subcircuits hold the MIM units alone, therefore has its poles 4.3 % to 5.5 % above the plan's.

`impedance_divisor`, a whole number of at least 1, divides every stage's resistance target. The pole plan then multiplies every capacitance by about the same factor, so the poles stay in place and the wiring loads a lower impedance. With 2 the last stage becomes two parallel units of the full-value length. The committed input takes 2 and coupling capacitors of 15 pF. LO tile design notes, section Study of the extracted role cells, gives the attempts behind the divisor and the first 10 pF, and section Role cells within the budget the step to 15 pF. Each row below is the run `tclsh lib/sizing.tcl INPUT build/params.tcl build/params.spice WIRING tests/cases/budget_zero.txt` with the row's input and wiring file, and a budget without routes or resistance. `tests/cases/sizing_reference.txt` is the input of the first wiring study, with 5 pF coupling capacitors, divisor 1 and no series resistance, `tests/cases/sizing_divisor_two.txt` is the same with `impedance_divisor 2`, `tests/cases/sizing_wiring_zero.txt` holds no wiring and `tests/cases/sizing_wiring_uniform.txt` puts 10 fF on every node.

| input | wiring file | nominal gain | gain at x1.39 | gain at x0.70 |
|---|---|---|---|---|
| tests/cases/sizing_reference.txt | tests/cases/sizing_wiring_uniform.txt | -10.40 dB | -10.18 dB | -10.64 dB |
| tests/cases/sizing_divisor_two.txt | tests/cases/sizing_wiring_zero.txt | -9.22 dB | -8.62 dB | -9.93 dB |
| tests/cases/sizing_divisor_two.txt | tests/cases/sizing_wiring_uniform.txt | -10.19 dB | -9.63 dB | -10.84 dB |

The worst image ratio in band stays at -49.8 dBc in all three. The reference input with `tests/cases/sizing_wiring_uneven.txt`, which gives each node a different value from 5 fF to 90 fF, is refused with an image ratio of -33.0 dBc at 0.9 GHz.

An odd divisor of 3 or more leaves the last stage an odd number of full-value units, which the even-unit rule rounds. With `tests/cases/sizing_divisor_three.txt` the last stage gets four parallel units, 599.2 ohm where the target is a third of the 2396.7 ohm unit. The test sizing-divisor-2 stays in `tests/misses` for this reason.

## The LO tile

The tile is designed schematic first. `cells/lo_path.spice` holds the coupling capacitors, the isolation resistors, the four polyphase stages, the baseband capacitors and the eight mixer devices. `cells/lo_bias.spice` holds the reference and source mirror, the replica, the feed resistor and the bypass and decoupling capacitors. `cells/lo_tile.spice` joins the two. Every passive is an instance of a role cell, so the schematic carries every unit and dummy that the layout will hold. The MOS devices are plain device lines, one a finger, sized by `.param` values from `cells/params.spice`. The Q mixer's outputs are crossed onto rf_p and rf_n, so that Q lagging I by 90 degrees gives the upper sideband.

| port | direction | description |
|---|---|---|
| lo_p, lo_n | input | differential LO, 0.9 GHz to 1.8 GHz |
| bb_ip, bb_in, bb_qp, bb_qn | input | baseband I and Q at 0 V DC |
| rf_p, rf_n | output | mixer output currents, to a virtual ground at 0 V |
| iref | input | 10 uA drawn out of this pin |
| vbias | output | bias node, for test and noise measurement |
| gate_ip, gate_in, gate_qp, gate_qn | test | the four phase nets at the mixer gates |
| vdd, vss | supply | 1.2 V and ground |

### Role cells

`layout/roles.tcl` draws one cell for each passive of the tile and each mixer quad from `lib/params.tcl`, under a fixed role name, with `lepus::resarray`, `lepus::caparray` and `lepus::quad` (`make roles`). Every cell of two or more groups is common-centroid. A passive cell's ports are P_g and N_g of each group, then B on the ring, which the tile ties to vss. Every polyphase capacitor and the coupling capacitors run paired tracks. Both plates of the coupling capacitors (3 um and 4 um, on strapped spines) and of the first two stages (4 um and 2 um) take wide tracks, and so do the third stage's bottom plates on s2 (0.7 um). The third stage's top plates and both plates of the last keep the least width, because on s3 and the gates a femtofarad costs more gain than an ohm (LO tile design notes, section Role cells within the budget).

| role | groups | connection in the tile |
|---|---|---|
| pp_stage1_res to pp_stage4_res | A B C D, branches ending on ip, qp, in, qn | P on the stage input, N on the stage output |
| pp_stage1_cap to pp_stage4_cap | A B C D | P (top plate) on the stage output, N on the next phase's input |
| coupling_cap | P N | top plate on the polyphase input line, bottom plate on the LO pin |
| isolation_res | P N | from vbias to each input line |
| baseband_cap | IP IN QP QN | top plate on the baseband pin, bottom plate on vss |
| feed_res | A | from the replica to vbias |
| bypass_cap | A | top plate on vbias, bottom plate on vss |
| decoupling_cap | A | top plate on the reference gate node, bottom plate on vdd |
| mixer_i, mixer_q | A B C D, shielded gate tracks | A and C on gate_ip (gate_qp), B and D on gate_in (gate_qn), drains on rf_p and rf_n, sources on the baseband pins |

The capacitor cells of large units (coupling, baseband, bypass and decoupling) have no dummy ring, which would double their area while the edge error of so large a unit is small.

### LO path layout

`layout/lo_path.tcl` (`make tile`) draws `build/mag/lo_path.mag` from the role cells as built and from routes alone. It reads each cell's bounding box and port labels from its .mag, places the cell from them and routes to the ports, so a cell resized by the sizing script or by a fault's patch is placed and wired again. The signal runs left to right. The coupling capacitors stand at the left edge with lo_p and lo_n, the isolation resistors below them with vbias at the bottom edge, then the four stages, each resistor cell above its capacitor cell, then the two mixer quads, the rf columns and the baseband capacitors. rf_p and rf_n leave at the right edge and the baseband pins at the bottom edge. Every port of `cells/lo_path.spice` is labelled on metal in the top cell, the four gate nets on their routes beside the quads. lo_path has a closed outer p+ ring on vss, and metal1 straps join every cell's ring to it.

The four phase nets between two stages meet in a crossing, one metal3 column a net between columns of B. Each port's track runs on in metal2 across the whole crossing, whatever its column, with the cell's B tracks beside it, so every net takes the same length and crosses the same columns. The rotation that the capacitors need is made there, each capacitor group's input landing on the next phase's column. Each cell moves up until its bands of ports clear those of the cell before it, and `lo_path::check_metal2` stops the build where two nets' metal2 would come closer than met2.2. Routes use `lib/lepus/route.tcl`: `lepus::wire LAYER WIDTH {x y ...}` draws a wire of segments along x or y, and `lepus::via_stack FROM TO X Y` the vias between any two of locali and metal1 to metal5, both in nm on the 5 nm grid. Their tables of least widths, spaces, areas and via enclosures are built from the drawing core's rules (`lepus::rule`), where each rule value stands once.

### Bias bench

`benches/bias.sp` draws 10 uA out of iref, holds the baseband and RF pins at 0 V, and prints `bias.idd_ua`, the whole supply current. Its post script `benches/gate_bias.tcl` reads the four gate levels from the run's log and the nominal `gate_bias_nominal` from `lib/params.tcl`, and prints `bias.vgate_dev_pct`, the magnitude of the deviation of the worst gate from the nominal plus the 0.1 % tolerance on the nominal. A missing or garbled gate level, and a missing nominal, fail the run. The nominal is the schematic's tt, 27 C, 1.2 V level today, and the extracted tile will reset it.

### Ac bench

`benches/ac.sp` drives lo_p and lo_n from an ideal differential source through 50 ohm on each side and sweeps 0.9 GHz to 1.8 GHz in 37 points. It writes the pins and the four gates to `ac_gates.txt` in its run folder. Its post script `benches/ac_figures.tcl` computes with the sizing script's own procedures and prints the figures below. It reads `ac_gates.txt` and `lib/sizing_input.txt` unless its two arguments name other files. A table with a missing column, a garbled value, fewer than 19 frequencies or a sweep short of the band fails the run.

| figure | meaning |
|---|---|
| ac.image_ratio_dbc | worst in band of the negative-sequence over the positive-sequence part of (gate_ip - gate_in) + j(gate_qp - gate_qn) |
| ac.phase_error_deg | worst in band of the magnitude of the I to Q phase less 90 degrees |
| ac.amplitude_imbalance_db | worst in band of the magnitude of the I to Q amplitude ratio |
| ac.gain_db | least of the four gates against the differential voltage at lo_p and lo_n, at 1.8 GHz |

The fault `tests/faults/polyphase_resistor.patch` lengthens branch A of the last stage's resistor cell to the sizing script's fault length, and `signoff/lo_tile.toml` holds it as a [[fault]] that must fail the image_ratio row on the schematic. It builds with `make roles tile`, so the patched cell reaches the placed and wired lo_path.

### Noise bench

`benches/noise.sp` runs .noise of v(vbias) at 100 kHz with lo_p and lo_n terminated as in the ac bench and prints `noise.vn_bias_nv`, the density in nV/rtHz. Run it only through signoff, whose combined model library gives the res_high_po units their thermal noise. The fault `tests/faults/bypass_capacitor.patch` removes the bypass capacitor from the schematic and must fail the noise row. The Noise study of the bias node gives the margins on both sides (`tclsh benches/noise_study.tcl`).

### Studies outside CI

| command | what it studies | results in |
|---|---|---|
| `tclsh benches/finger_study.tcl` | mixer and replica finger widths | LO tile design notes |
| `tclsh benches/crossing_study.tcl` | each bench once at the corner crossings that the specification's ranges allow | Crossing run of the LO tile schematic |
| `tclsh benches/role_study.tcl` | the ac bench with the role cells' extracted netlists and then the extracted lo_path under the tile schematic, each against its step of the plan's margin budget, the couplings between lo_path's phase nets, the node table of lo_path against the per-node budget, and with `-wiring PATH` the wiring table that `lib/sizing.tcl` reads | LO tile design notes |
| `tclsh benches/role_study.tcl -scale GROUP[.SHARE]:KIND:FACTOR ...` | the extracted lo_path with the named parasitics scaled, at every condition or at `-corner C -temp T` | LO tile design notes, section Where the gain goes |
| `tclsh benches/path_budget.tcl` | the runs behind `lib/path_budget.txt`, which it writes | LO tile design notes, section Per-node budget |
| `tclsh benches/cell_wiring.tcl ROLE ?-OPTION VALUE ...? ?-rule NAME=NM? ?-name NAME?` | one role cell of `layout/roles.tcl` built with the options given after its own and with the drawing rules given, extracted with resistance, and each port's capacitance to B, each capacitor port's resistance at 1.8 GHz and the largest coupling between groups; a build in `build/study/cell_wiring/NAME` | LO tile design notes, section Role cells within the budget |

Each writes into `build/study/` and runs every simulation through `signoff sim`. The role study needs the role cells and lo_path built (`make roles` and `make tile`), and stops without lo_path.

### Gate-bias nominal

`tclsh benches/check_nominal.tcl` reads `build/signoff/lo_tile/spec/values.csv` after a sign-off run and fails when the tt, 27 C, 1.2 V gate level is more than 0.1 % from `gate_bias_nominal_v` in `lib/sizing_input.txt`. `.ci/run` calls it after the sign-off runs. After a change that moves the gate level, store the new level and rerun `tclsh lib/sizing.tcl`.

## Building and signing off

| command | what it does |
|---|---|
| `make primitives` | builds every primitive cell of `signoff/primitives.toml` |
| `make roles` | builds the tile's role cells from `lib/params.tcl` |
| `make tile` | builds lo_path from the role cells as built |
| `make check` | runs the layout rule check on every built library cell and every cell of a configuration that names a layout |
| `make` | builds every primitive layout and netlist, the role cells and lo_path, then runs `signoff run` on `signoff/primitives.toml` and `signoff/lo_tile.toml` |
| `make test` | builds the primitives, the role cells and lo_path, which the tests read, then runs the project's tests inside Magic; the last line counts passed and failed tests, and a test file that fails to source or stops with an error counts as one failure. A failing test named in `tests/misses` is printed as a listed miss and not counted, and a listed test that ran and passed is printed as passing. `TEST_FILES=bias.test` narrows the run to some files, and `TEST_SCRATCH` moves its scratch folder, which must stay under the project root because the tests that run signoff give it paths from there. `TEST_DIR` names another folder of test files and its own misses file |
| `make generated` | rewrites the committed generated files: the bin table, the operating-point deck and the two sizing parameter files |

No release is cut while `signoff/pending` holds a row.

The operating-point bench of `signoff/primitives.toml` instantiates every primitive cell, generated from the cell list by `tclsh benches/make_op.tcl`. The row pair_mismatch holds within 1 % the drain currents of each pair's halves, each quad's worst device against the mean of its four, and each mirror's output against ratio times its reference. A mirror takes 1.5 uA for each square (W/L) of its reference from a current source, and its output drain follows the reference drain through a voltage-controlled source, so that the ratio is read at one drain voltage. pMOS cells hang from the supply, with their gates 0.7 V below it and their substrate ring at ground. A device is read only so that a size without a model fails there. The row array_mismatch holds each array's group currents within 1 %, resistors at the operating point and capacitors at 10 MHz, as greatest less least over the mean.

`.ci/run` installs what it needs and builds everything from source. It signs off `signoff/primitives.toml` right after `make primitives`, before the role cells exist, then builds the role cells and lo_path and runs the layout rule check and `signoff/lo_tile.toml`. It prints `signoff/pending` and runs `make test` last.

## Tree

| path | contents |
|---|---|
| lib/lepus/ | generators, drawing core, bin table, layout and extraction readers, geometry, layout rule check |
| lib/sizing.tcl | polyphase sizing, its inputs `lib/sizing_input.txt`, `lib/sizing_wiring.txt` and `lib/path_budget.txt` and its outputs `lib/params.tcl` and `cells/params.spice` |
| cells/ | the tile's hand-written schematics and the parameters they include |
| layout/ | the scripts that build every primitive cell, the tile's role cells and lo_path, and the layout rule check's driver |
| benches/ | ngspice decks and their scripts |
| signoff/ | sign-off configurations, the locked limits copy, pending items |
| tests/ | tcltest suites and the procedures they share (tests/helpers.tcl), tests/cases (inputs written here), tests/misses (known failing tests) |
| doc/ | design review table, LO tile design notes, noise study, crossing study |
