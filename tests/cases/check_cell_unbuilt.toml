include = "signoff/primitives.limits.toml"

[library]
cells = ["pair_unbuilt"]
layout = "tests/cases/unbuilt/{cell}.mag"

[[cell]]
name = "tile_unbuilt"
layout = "tests/cases/unbuilt/tile_unbuilt.mag"
