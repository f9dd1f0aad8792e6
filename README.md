# lepus-bias

lepus-bias is a Tcl library of Magic layout generators for matched devices on the sky130A process at a 1.2 V supply, and the blocks that prove it. The generators draw interdigitated and common-centroid pairs with dummies and a guard ring on Magic's own layer types, and each writes a SPICE subcircuit of the same devices beside its layout. The first block is the LO quadrature tile of the plan, a four-stage RC polyphase network driving a linear quadrature mixer, with a replica bias.

Today the library draws nfet_01v8_lvt pairs. Everything the plan names that is not built yet, and every figure not yet met, is listed in `signoff/pending`.

## Using the library

Start Magic with the kit's startup file and source the package from the project root.

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% source lib/lepus/lepus.tcl
% lepus::pair -pattern cc -w 2 -l 0.15 -fingers 4
pair_nfet01v8lvt_cc_w2_l0p15_f4
```

The call writes `build/mag/pair_nfet01v8lvt_cc_w2_l0p15_f4.mag` and `build/spice/pair_nfet01v8lvt_cc_w2_l0p15_f4.spice`.

| option | meaning | default |
|---|---|---|
| -device | MOS device of the kit | nfet_01v8_lvt |
| -pattern | `id` (interdigitated, AABB) or `cc` (common-centroid, ABBA) | required |
| -w, -l | finger width and length in um, on the 5 nm grid | required |
| -fingers | fingers per device; even for `cc` | required |
| -dummies | dummy fingers at each row end | 1 |
| -ring | guard ring around the cell | 1 |
| -name | cell name in place of the one built from the parameters | |
| -out | folder that receives mag/ and spice/ | build |

The generator refuses, with an error naming the parameter, a size off the 5 nm grid, a finger below the device's least width or length, a (W, L) pair that falls in no model bin of the installed kit, an odd finger count in a common-centroid row, an unknown device or pattern, and a kit other than sky130A. The bin table `lib/lepus/bins.tcl` is generated from the kit's models by `lib/make_bins.tcl`.

### Pair ports

| port | description |
|---|---|
| D_A, D_B | drains of the two devices, metal2 |
| G_A, G_B | gates of the two devices, metal2 |
| S | common source, metal2 |
| B | body, on the guard ring's metal1; every dummy terminal is tied to it |

## Building and signing off

| command | what it does |
|---|---|
| `make` | builds every primitive layout and netlist, then runs `signoff run` on `signoff/primitives.toml` and `signoff/lo_tile.toml` |
| `make test` | runs the project's tests inside Magic; the last line counts passed and failed tests |
| `make generated` | rewrites the committed generated files, the bin table and the operating-point deck |

The project needs the `signoff` command, the sign-off tool of this machine, besides Magic, netgen, ngspice and KLayout. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN still has items on `signoff/pending`, and no release is cut while that list holds a row.

`.ci/run` installs what it needs, builds everything from source, runs both sign-off configurations, prints `signoff/pending`, and runs `make test`.

## Tree

| path | contents |
|---|---|
| lib/lepus/ | generators, drawing core, bin table, extraction reader |
| layout/ | the script that builds every primitive cell |
| benches/ | ngspice decks and their scripts |
| signoff/ | sign-off configurations, the locked limits copy, pending items |
| tests/ | tcltest suites, tests/cases (inputs written here), tests/misses (known failing tests) |
| doc/ | design review table |
