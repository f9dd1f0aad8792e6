include = "signoff/primitives.limits.toml"

[library]
cells = ["mirror_nokind"]
