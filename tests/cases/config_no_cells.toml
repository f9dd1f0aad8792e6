include = "signoff/primitives.limits.toml"

[library]
cells = []
layout = "build/mag/{cell}.mag"
