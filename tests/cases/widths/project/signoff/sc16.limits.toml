kind = "cells"
kit = "sky130"

[[fault]]
name = "included_tool"
patch = "tests/faults/planted_tool.patch"
build = "make build/mag/sc16/stiltra_sc16__inv_2.mag"
fails = "lvs:stiltra_sc16__inv_2"
