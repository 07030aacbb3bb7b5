[library]
cells = ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4"]

[[fault]]
name = "no_such_cell"
patch = "tests/faults/planted_tool.patch"
build = "make build/mag/sc16/stiltra_sc16__nand2_2.mag"
