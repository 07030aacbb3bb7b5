include = "signoff/sc16.limits.toml"

[library]
cells = ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4"]

[[fault]]
name = "planted_tool"
patch = "tests/faults/planted_tool.patch"
build = "make build/mag/sc16/stiltra_sc16__inv_4.mag"
fails = "lvs:stiltra_sc16__inv_4"

# No build, so the benchmark has nothing to time
[[fault]]
patch = "tests/faults/planted_tool.patch"
fails = "lvs"
