include = "signoff/primitives.limits.toml"

[library]
cells = [
    "pair_nfet01v8lvt_id_w1_l0p15_f2",
    "pair_nfet01v8lvt_cc_w1_l0p15_f2",
]
layout = "build/mag/{cell}.mag"

[[cell]]
name = "tile_top"
layout = "build/tile/tile_top.mag"  # outside the mag folder of the library
schematic = "cells/tile_top.spice"

[[cell]]
name = "tile_bias"
layout = ""
schematic = "cells/tile_bias.spice"

[[cell]]
name = "tile_path"
joined = [
    "VSS",
]
layout = "build/mag/tile_path.mag"

[[bench]]
name = "op"
deck = "benches/primitives_op.sp"
