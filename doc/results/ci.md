# CI time

Each landing that adds cells measures `bash .ci/run` on a fresh clone of main with CI=true and an empty HOME, on the session's own machine. The plan's budget for the whole run is 60 minutes on 2 cores.

| landing | what CI builds and judges | cores | wall time |
|---|---|---|---|
| sc8 template and the first cells (commit 5aa4e3e) | fa28_1, inv_1 and tap_1 drawn, netlisted and abstracted, 63 Python tests, `signoff run signoff/sc8.toml` at four corners | 8 | 55 s |
| sc16 template, rail and chain studies, fatg_1 and ha_1 (commit a944049) | fa28_1, fatg_1, ha_1, inv_1 and tap_1 drawn, netlisted and abstracted, the sc16 site LEF and tracks written, 318 Python tests, `signoff run signoff/sc8.toml` at four corners | 8 | 95 s |
| sc8 row cells, pin access and the routed sc8 block (commit 5a1f7ea) | the nine listed sc8 cells and the sc8 filler drawn, the nine cells' netlists, LEF and models, the sc16 site LEF and tracks, the sc8 block placed, routed and written to GDS, 417 Python tests, `signoff run signoff/sc8.toml` at four corners with its routed check | 8 | 168 s |
| the retargeter and seven sc16 cells (commit 6c38a37) | the nine sc8 cells and the sc8 filler drawn, seven sc16 cells retargeted from them, every cell's netlist, LEF and model, the sc8 block, 660 Python tests, `signoff run` on signoff/sc8.toml and on signoff/sc16.toml at four corners each, with the unstrapped_drain fault | 8 | 239 s |
| the package split, the lock with the adders' goals, errors that name the culprit and pinned packages (commit 979a5ac) | the nine sc8 cells and the sc8 filler drawn, seven sc16 cells retargeted from them, every cell's netlist, LEF and model, the sc8 block, 705 Python tests, `signoff run` on signoff/sc8.toml and on signoff/sc16.toml at four corners each, with the unstrapped_drain fault built from stiltra/retarget/emit.py | 8 | 213 s |

The time is the one that `.ci/run` printed on its last line.
