include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_nfet01v8lvt_id_w1_l0p15_f2"]
layout = "build/mag/{cell}.mag"

[[cell]]
name = "tile_path"
layout = "build/mag/tile_path.mag"

[[cell]]
name = "tile_path"
layout = ""
