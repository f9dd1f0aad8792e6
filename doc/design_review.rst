Design review table
===================

The design review of the plan found thirty failure cases, R1 to R30. This table names, for each, the test or sign-off run that covers it today, or the row of ``signoff/pending`` and the step of the plan that will. Test names are those of ``make test``. Sign-off runs are ``signoff run signoff/primitives.toml`` and ``signoff run signoff/lo_tile.toml`` as ``.ci/run`` calls them.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Case
     - Covered by
   * - R1
     - Removing the bypass capacitor may leave the bias noise under the row, because the coupling capacitors and the isolation resistors bypass the bias node.
     - The noise bench terminates lo_p and lo_n in 50 ohm as the ac bench does, and the isolation resistors are 500 kohm a side. The noise study (Noise study of the bias node, Results) reads at least 46.0 nV/rtHz without the bypass capacitor and shows that 125 kohm a side would fall to 26.6 nV/rtHz. ``signoff run signoff/lo_tile.toml`` passes the [[fault]] ``bypass_capacitor`` against ``spec:noise/schematic``. Its move to ``spec:noise`` with the layout is pending as ``lepus:fault:bypass_capacitor`` (plan step 9).
   * - R2
     - A stored gate-bias nominal with a loose tolerance, or a signed deviation, misjudges the gate_bias row.
     - The bias bench's post script ``benches/gate_bias.tcl`` prints the magnitude of the worst gate's deviation from the nominal in ``lib/params.tcl`` plus 0.1 % (tests ``bias-gate-1`` to ``bias-gate-10``, and ``bias-run-2`` against the levels printed by one signoff run). The row is met on the schematic at 13.01 % (``signoff run signoff/lo_tile.toml``). ``benches/check_nominal.tcl`` runs in ``.ci/run`` after the sign-off run and fails when the run's tt, 27 C, 1.2 V level is more than 0.1 % from the stored nominal (tests ``nominal-1`` to ``nominal-10``). It reads the schematic's row until the tile has a layout, and the switch to the extracted row is on the pending row ``lo_tile:spec:gate_bias``.
   * - R3
     - Rows with samples run at the typical corner only, so a design failing at the passive corners would pass.
     - The locked specification holds each LO row twice, plain over five corners and as ``*_mismatch`` with 40 samples. ``signoff run signoff/lo_tile.toml`` judges both sets on the tile schematic with the ac bench, 15 runs for each plain row and 120 for each mismatch row, and all eight are met. Both sets stay on ``signoff/pending`` until the extracted tile is judged (plan step 9).
   * - R4
     - Hand-written netlists drift from the sizing script, and LVS does not compare resistor bodies.
     - ``lib/sizing.tcl`` writes ``lib/params.tcl`` and ``cells/params.spice`` under role names, and tests ``sizing-files-1`` to ``sizing-files-3`` fail when either committed file differs from what the script writes from the committed input. The resistor array's subcircuit lists exactly the units that extraction finds, with the model's length (tests ``resarray-extract-1`` to ``resarray-extract-7``), and so does the capacitor array's (``caparray-extract-1`` to ``caparray-extract-6``). The layout rule check compares every resistor and capacitor unit's drawn W and L with the cell's subcircuit, and fails a resistor unit drawn at 4.6 um against a subcircuit of 4.7 um and a capacitor unit listed 4.1 um wide (tests ``check-units-1`` and ``check-units-2``). ``make check`` runs it on every primitive and role cell in ``.ci/run``.
   * - R5
     - The ac bench has no legal probe on the mixer gates when a fault is planted in the layout.
     - The four phase nets are ports of the tile schematic, gate_ip to gate_qn (test ``schematic-ports-1``), and the ac bench probes exactly those (tests ``ac-form-1`` and ``ac-sense-1`` read them). lo_path labels them on metal at the gate end of their routes, and its labels equal the ports of ``cells/lo_path.spice`` (test ``lo_path-ports-1``). Labelling them in lo_tile's top cell is pending as ``lepus:cell:lo_tile`` (plan step 9).
   * - R6
     - The layout check read a gate corner as the device position, and an odd finger count in a common-centroid row has no exact centroid.
     - The generator refuses a common-centroid row with an odd count per device (test ``validate-centroid-1``, three fingers a device refused). The layout rule check takes each gate centre from the .ext corner, the drawn W and L and the orientation of the gate region, through every use transform. Centroids of a common-centroid and an interdigitated pair match a hand calculation from the finger pitch (tests ``check-centroid-1`` to ``check-centroid-3``), and the interdigitated pair placed turned by 90 degrees and mirrored reads the centroids that the use transform gives in closed form, with offsets unchanged (``check-transform-1``). The mirror generator draws reference and output from fingers of one width, so no drawn mirror has unequal widths. The check groups only devices of one model and finger size into a matched set, so it would not compare the centroids of a ratio mirror drawn with unequal widths.
   * - R7
     - The layout check could not run on the arrays or on the tile.
     - Each pair records its ring in the cell property ``lepus_ring`` (test ``pair-ring-1``). The resistor and capacitor arrays record their ring, order, dummy count and kind the same way (tests ``resarray-properties-1``, ``caparray-properties-1``). The layout rule check groups resistor and capacitor units by the parallel set or series chain they form (test ``check-series-1``), counts dummies along rows and, in a folded array, along columns (``check-array-2``), reads each cell's ring property, and walks the hierarchy (``check-transform-1``). It fails a resistor array whose groups sit side by side (``check-array-1``), a pair with a dummy removed (``check-dummy-1``), a gap in any side of a ring (``check-ring-left``, ``check-ring-right``, ``check-ring-bottom``, ``check-ring-top``) and a ring cut in metal1 only (``check-ring-metal1``). ``make check`` passes on every primitive and role cell and on lo_path in ``.ci/run``, and ``signoff run signoff/primitives.toml`` passes the [[fault]] ``guard_ring_segment``, whose own script opens its pair's ring in every layer in test ``check-fault-1``. The check fails lo_path with one side of its outer ring deleted (test ``lo_path-check-3``). It finds the free space outside each ring shape once, and ``check-fill-5`` holds that to a flood fill over unit pixels. The same fault in the tile waits for lo_tile's layout, pending as ``lepus:fault:guard_ring_segment_tile`` (plan step 9).
   * - R8
     - Native devices have model bins only at some (W, L) pairs, which DRC, LVS and extraction do not notice.
     - The generators check the finger (W, L) pair against ``lib/lepus/bins.tcl``, generated from the kit's models (tests ``validate-bin-1`` to ``validate-bin-4``, ``bins-read-1`` to ``bins-read-5`` and ``bins-table-1``), and pfet_01v8_lvt just past its longest bin is refused while the bin's end is accepted (``pmos-bin-1``, ``pmos-bin-2``). The operating-point bench of ``signoff/primitives.toml`` instantiates every primitive cell, quads, devices, mirrors and the pfet_01v8_lvt cells included, so a size without a model voids its run and fails the ``pair_mismatch`` row (tests ``op-deck-4`` and ``mos-op-7``).
   * - R9
     - CI time.
     - The primitives sign-off and the tile sign-off are timed by ``.ci/run``. The capacitor array takes a unit size, so a bypass capacitor is a few large units (test ``caparray-extract-3``, four 20 um units without dummies), and the sizing script gives each capacitor the fewest even number of units whose side fits the kit's limits (the 5 pF coupling capacitor is four 24.85 um units). With the ac and bias benches on the schematic and the resistor fault, ``signoff run signoff/lo_tile.toml`` took 38 s on 8 cores. The extracted tile is timed when its layout exists (plan step 9).
   * - R10
     - The noise margin needs the bypass capacitor sized with the feed resistor.
     - The noise study chose feed resistor, isolation resistors and bypass capacitor together over every corner and temperature (Noise study of the bias node). The design reads at most 13.6 nV/rtHz with the capacitor, where 20 pF would read 24.1 nV/rtHz.
   * - R11
     - Coupling capacitors and the last-stage capacitor were left out of the sizing.
     - The sizing script models the coupling capacitors and the mixer gates in its nodal solution, whose transfer to each gate matches an ngspice AC run of the same ideal netlist within 0.5 dB and 1 degree (tests ``sizing-spice-1`` and ``sizing-spice-2``). It refuses a capacitor below one unit of the kit's least side (``sizing-unit-2`` to ``sizing-unit-5``) and gives the 54.5 fF last stage two 3.54 um units a branch.
   * - R12
     - The RC corner shift is larger than planned.
     - The sizing script moves every RC product to x0.70 and x1.39 and refuses a design whose worst image ratio in band is above the input's limit of -45 dBc (tests ``sizing-limit-1`` to ``sizing-limit-4``). The committed design reads -53.6 dBc at x1.39 and -49.9 dBc at x0.70 in the ideal network with the role cells' wiring and the allowances (``tclsh lib/sizing.tcl``).
   * - R13
     - With the LO a positive sequence at the gates and like-named pins joined, the usual baseband gives the lower sideband, so the tile could pass while every user's spectrum is inverted.
     - The tile schematic crosses the Q mixer's outputs, so rf_p carries the I LO times bb_i and the negative Q LO times bb_q (test ``schematic-mixer-3``). The ssb bench that drives Q lagging I and takes the upper sideband as wanted is pending as ``lepus:bench:ssb`` (plan step 11).
   * - R14
     - A tolerance on the stored gate-bias nominal lets a true 17 % deviation print as 14.9 %, under the 15 % row.
     - The bench adds the 0.1 % tolerance to the magnitude it prints (test ``bias-gate-3``), and ``benches/check_nominal.tcl`` fails a nominal 0.11 % from the run's tt level and passes one 0.09 % from it (tests ``nominal-1``, ``nominal-2``).
   * - R15
     - A replica of two 2.5 um fingers loses most of the gate-bias margin at ff and 125 C.
     - The finger study (``tclsh benches/finger_study.tcl``, LO tile design notes, section Mixer and replica finger width) compared 49 finger widths, counts and replica currents on signoff's combined library. The sizing input takes four fingers of 0.95 um and 30 source units, and the schematics write mixer and replica one line per finger (tests ``schematic-mixer-1``, ``schematic-bias-1`` and ``schematic-bias-2``). The gate_bias row is met on the schematic at 13.01 % at ff, 125 C and 1.1 V. The mixer's quad (four 0.95 um fingers a device) and the replica diode (``lepus::device -diode 1`` of the same fingers) are primitive cells of ``signoff/primitives.toml``. sf and fs wait for the crossing run, pending as ``lepus:doc:crossing_study``.
   * - R16
     - A polyphase role cell whose branches have one unit each can never pass the centroid check.
     - The sizing script gives every branch an even number of resistor and capacitor units and turns a branch of one resistor unit into two series units of half the value. At the committed impedance the last stage is two parallel full-value units (the committed ``lib/params.tcl``, held by ``sizing-files-1``, and ``sizing-divisor-1``). Both array generators refuse an odd count in order ``cc`` (tests ``groups-3``, ``caparray-units-3``), and the capacitor array's groups share one centroid after extraction (``caparray-centroid-1`` to ``caparray-centroid-4``). The role cells of ``layout/roles.tcl`` draw every group of two or more in order cc with an even unit count, and their groups share one centroid after extraction (test ``roles-centroid-1``). ``make check`` passes on all fourteen role cells in ``.ci/run``.
   * - R17
     - A correct interdigitated row sat on the centroid bound.
     - The layout rule check compares offsets in whole nm, cross-multiplied by the group sizes, against two finger pitches plus 5 nm. None of 390 ideal AABB rows (2 to 6 pairs, 13 pitches, 6 origins) is failed (test ``check-bound-3``), an offset on each bound passes and one just past it fails (``check-bound-1``, ``check-bound-2``, ``check-bound-4``), and a medium pair redrawn AAAABBBB fails at four pitches (``check-id-1``). A common-centroid pair whose drain-sharing units are exchanged keeps its netlist and fails (``check-cc-1``). The one-pair row cannot exceed the bound, and its case ``check-limit-1`` stays in ``tests/misses`` as a limit of the check. Every interdigitated mirror of 2 to 8 reference fingers and ratio 1 to 8 keeps its centroids within two finger pitches (``mos-sequence-2``).
   * - R18
     - The resistor fault came six steps after the row it guards.
     - The sizing script computes the last-stage branch error that brings the ideal network to -30 dBc (+28.2 %) and writes the fault size, +57 %, to both parameter files. Its transfer with that branch mis-sized matches ngspice (test ``sizing-spice-2``), and a fault factor below 2 is refused (``sizing-limit-5``). The fault ``tests/faults/polyphase_resistor.patch`` mis-sizes branch A of the last stage's resistor cell in layout and subcircuit, and ``signoff run signoff/lo_tile.toml`` passes it as a [[fault]] against ``spec:image_ratio/schematic`` (-24.2 dBc at worst). Its move to ``spec:image_ratio`` waits for the tile layout, pending as ``lepus:fault:polyphase_resistor`` (plan step 9).
   * - R19
     - The kit's plain ngspice library gives res_high_po_1p41 no thermal noise.
     - Every noise run goes through ``signoff sim`` or ``signoff run``, which load the kit's combined library, and the noise study says so. The bench was compared with a lone feed resistor at 1 kHz, 128.75 nV/rtHz against sqrt(4kTR) = 128.74 nV/rtHz (test ``noise-feed-1``). The zero of the plain library itself was not rerun here.
   * - R20
     - Neighbouring phase tracks in the role cells couple, three pairs of four, which acts as a polyphase capacitor of the wrong sense.
     - Both array generators put a track of B on each side of every group track and a shield on B in every gap between units, local interconnect and metal1 strips in the resistor arrays and metal3 and metal4 in the capacitor arrays, and a parallel resistor group has its input track above the row and its output track below. The study of the extracted role cells (``tclsh benches/role_study.tcl``, LO tile design notes, section Study of the extracted role cells) reads -51.00 dBc and 0.322 degrees at worst with the role cells' extracted netlists under the tile schematic, against -32.16 dBc and 2.788 degrees before. The largest coupling left between two phase nets is 2.52 fF in pp_stage1_res, 17 % of its bound, and the nearest to its bound is 0.315 fF in pp_stage4_res, 58 % of it. The test ``role_study-cells-1`` fails any coupling between phase nets above 1 % of the stage's branch capacitance in the eight polyphase cells as built, and ``role_study-coupling-2`` and ``role_study-coupling-3`` hold the check to a case just past and one just inside the bound. In lo_path the four phase nets between stages meet in crossings of one metal3 column a net between columns of B, with the cells' B tracks running on beside every stub, and the extracted lo_path reads -43.71 dBc and 0.736 degrees at worst (LO tile design notes, section Study of the extracted lo_path). The test ``role_study-path-12`` holds every coupling of lo_path between phase nets that no branch joins to the last stage's bound and stays in ``tests/misses``, because the capacitor cells couple the phases of one stage by up to 8.8 fF, nearly alike for every pair, pending as ``lepus:budget:lo_path_coupling``.
   * - R21
     - The role cells' wiring to ground takes the gain to the row, and the sizing cannot see it.
     - The sizing script takes a wiring capacitance to ground for every polyphase node and the wiring across each stage's branch capacitor from ``lib/sizing_wiring.txt``, which the study writes from the extracted role cells, and the routes' capacitance from the per-node budget ``lib/path_budget.txt``. Its closed form with a different shunt on every node matches an ngspice AC run of the same ideal netlist within 0.01 dB and 0.01 degree (tests ``sizing-spice-4`` to ``sizing-spice-8``), the branch wiring comes off the MIM units and keeps the poles (``sizing-branch-1`` to ``sizing-branch-5``), and a gain below ``gain_min_db`` is refused (``sizing-limit-6``, ``sizing-limit-7``). The committed design halves the stage impedance and doubles the coupling capacitors to 10 pF, and the study reads -13.07 dB of gain at worst (ff, 125 C) with the extracted role cells of the committed design, against -15.28 dB with the first arrays and sizing (LO tile design notes, section Study of the extracted role cells). The extracted lo_path reads -17.96 dB at worst against the plan's -14 dB, open as ``lepus:budget:lo_path_gain`` and, node by node, ``lepus:budget:lo_path_nodes``.
   * - R22
     - Faults planted in a role cell would not reach the tile, because the resistor fault rebuilds only the role cells and the bypass fault builds nothing.
     - ``layout/lo_path.tcl`` places each role cell from its built bounding box and routes to the port positions read from its .mag. The tests of ``tests/fault_tile.test`` apply ``tests/faults/polyphase_resistor.patch`` to a copy of the committed project, build it with ``make primitives roles tile`` and run ``signoff run signoff/lo_tile.toml --only drc,lvs`` there once. pp_stage4_res grows by the fault's extra length of 5.93 um over the main build (test ``fault_tile-size-1``), and lo_path is rebuilt around it with its instance grown as much (``fault_tile-instance-1``). The run ends with a verdict and prints both checks (``fault_tile-signoff-1``), and lo_path passes LVS with the patched cell, so the fault reaches the tile as a mis-sized resistor and not as an open (``fault_tile-lvs-1``). lo_path passes DRC with the patched cell too (``fault_tile-drc-1``). ``signoff run signoff/lo_tile.toml`` plants the [[fault]] ``polyphase_resistor`` in a copy of the project, builds it with ``make roles tile``, and passes it when ``spec:image_ratio/schematic`` fails. The bypass fault still builds nothing until lo_bias is drawn, pending as ``lepus:fault:bypass_capacitor`` (plan step 9).
   * - R23
     - The sizing sees no wire resistance and judges its gain floor on the ideal network.
     - The closed form holds a series resistance on lo and every polyphase node, as a pi with half the node's capacitance on each side, from the routes' share of ``lib/path_budget.txt`` and the input's ``stage_resistance_ohm`` and ``gate_resistance_ohm``, and judges its floor with it. It matches an ngspice AC run of the same ideal netlist within 0.05 dB and 0.1 degree at 0.9 GHz and 1.8 GHz with a different resistance on every node (``sizing-spice-9``), and the loss that the resistance causes within 0.01 dB (``sizing-spice-10``).
   * - R24
     - The floorplan puts its route wiring where it costs most, and no floorplan alone reaches the budget.
     - The study measures each node's ground capacitance and series resistance in the cells' and the routes' shares and prints them against the per-node budget with each entry's cost (``nodes-series-1`` to ``nodes-series-6``, ``nodes-cost-1`` to ``nodes-cost-6``). The budget point, with the plan's changes and the routes of s3 and the gates halved again, reads -13.67 dB at worst (LO tile design notes, section Per-node budget). The redrawn role cells meet their shares of resistance on lo, the lines, s1 and s2 and of capacitance on s3 and the gates, and the 15 pF coupling capacitors are drawn (LO tile design notes, section Role cells within the budget, and ``nodes-cost-7`` to ``nodes-cost-9`` for each entry's verdict). The routes, whose costs add to 2.256 dB, and the compact lo_path that meets them are open as ``lepus:budget:lo_path_nodes``.
   * - R25
     - Equal track lengths do not give equal resistance.
     - The study prints each capacitor port's resistance, the real part of its impedance at 1.8 GHz, in a table of its own (``nodes-spine-1`` to ``nodes-spine-3``), and ``tclsh benches/cell_wiring.tcl`` prints it for one role cell drawn with other options (``cell_wiring-measure-1`` to ``cell_wiring-measure-4``). The README's capacitor array section states that equal lengths give equal capacitance only. The capacitor cells on lo, the lines, s1 and s2 now carry 53 % to 69 % less resistance, with wide tracks where an ohm costs more than a femtofarad and strapped spines on the coupling capacitors (``caparray-track-12`` to ``caparray-track-17``, ``caparray-straps-1`` to ``caparray-straps-4``).
   * - R26
     - The sizing's closed form cannot set the budget, and the sizing refuses what the study must report.
     - The budget comes from scaling runs of the extracted lo_path (``tclsh benches/path_budget.tcl``), each a named command of the study's ``-scale`` option (``nodes-scale-1`` to ``nodes-scale-7``, ``role_study-scale-1``). ``tclsh lib/sizing.tcl -report NODES`` gives the closed form's figures for a node file without applying the floor (``sizing-script-3``, ``sizing-script-4``), and LO tile design notes, section Closed form against the extraction, explains the difference.
   * - R27
     - The role cells alone exceed the budget on s3 and the gates.
     - The budget's cells share on s3 and the gates is 0.7 of the first cells, and the study prints the cells' share against it with a verdict (``nodes-cost-7``, ``nodes-cost-8``). Paired plate tracks and one-row arrays without spines bring the cells to 38.0 fF on s3 and 13.8 fF on the gates, 33 % and 36 % below the first cells, and tied quads lower each phase's gate wiring by a third (LO tile design notes, section Role cells within the budget; ``caparray-paired-1`` to ``caparray-paired-8``, ``caparray-spine-1``, ``caparray-spine-2``, ``quad-tied-1`` to ``quad-tied-8``).
   * - R28
     - A resistance budget on s3 and the gates would push the layout the wrong way.
     - The budget judges resistance on lo, the lines, s1 and s2 only, and judges each entry by its cost, its excess times its sensitivity (``nodes-cost-5``).
   * - R29
     - An equal-resistance rule of 5 % had the wrong base and an unfit meter.
     - No spread rule stands. A capacitor group's resistance is the real part of its port impedance at 1.8 GHz, which weights each unit by its current (``nodes-spine-2``, ``nodes-spine-3``), and the image ratio of the extracted lo_path judges the spread.
   * - R30
     - Removing shields where they buy more image ratio than they cost gain had no exchange rate.
     - The shield rule of the Tile layout section stands. The compact lo_path that may leave out a shield between opposite phases is open as ``lepus:budget:lo_path_nodes``.

Second reading
--------------

R13 and R14 came from a second reading of the plan, filed as its own issue. Both cases held for the plan as written then. The sign of baseband Q was undefined, and with like-named pins the output is bb_i cos(wt) + bb_q sin(wt), so bb_q = sin(bt) gives cos((w - b)t). A nominal stored 1.9 % above the extracted typical value moves the deviation at ss and -40 C from 17.0 % to 14.9 % (0.819 V against 0.700 V and 0.713 V). The bias bench now exists, but neither case has been shown by a simulation in this project yet. Each stands on ``signoff/pending`` with its rule, and the part that builds it runs the shortest simulation that shows the case and keeps it as a row of the project's own configuration.
