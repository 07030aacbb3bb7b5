[library]
cells = ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4", "stiltra_sc16__buf_2"]
