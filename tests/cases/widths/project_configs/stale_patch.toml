[library]
cells = ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4"]

[[fault]]
name = "stale"
patch = "tests/faults/stale.patch"
build = "make build/mag/sc16/stiltra_sc16__inv_4.mag"
