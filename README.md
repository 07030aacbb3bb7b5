# Stiltra

Stiltra is a standard-cell library for SKY130. We draw full adders by hand in the 2.72 um rows that abut sky130_fd_sc_hd (the sc8 template), and a Python retargeter moves them into a 16-track, 5.44 um template at doubled drive (sc16), keeping their diffusion sharing and pass-transistor structure. Every cell has to be clean in DRC and LVS, work after extraction from -40 to 125 C, abut its neighbours and route in a real block.

doc/architecture.rst is our account of the design: the flow, the templates, the retargeter as it is built and what comes next. The plan it follows is the architecture document and its design review. The project's record of that review is doc/design_review.rst, and the template numbers with their reasons are in doc/templates.rst.

## Using the library

Each cell comes with a LEF abstract and a Verilog model. Both are committed, and every sign-off compares them with fresh builds. The sc8 cells sit on the kit's unithd site, so a sky130hd flow takes them beside sky130_fd_sc_hd with the kit's own tech LEF and tracks. The sc16 cells sit on our stiltra16 site, 0.46 by 5.44 um, which has a site LEF and a track file of its own.

| view | where |
|---|---|
| LEF abstract of each cell | lef/sc8/, lef/sc16/ |
| the stiltra16 site | lef/sc16/stiltra16_site.lef |
| routing tracks of the sc16 rows, for OpenROAD | flow/sc16/tracks.tcl |
| functional Verilog model of each cell, with power pins under USE_POWER_PINS | verilog/sc8/, verilog/sc16/ |
| layouts, not committed | build/mag/sc8/ and build/mag/sc16/, written by `make` |

There is no Liberty yet, so the cells have no timing or power views and the models carry no delays. Datasheets wait for Liberty and the topology study. signoff/pending lists both (sc8:liberty, sc16:liberty, stiltra:characterisation, stiltra:datasheets).

A flow needs two folders in the environment. PDK_ROOT holds sky130A, and FLOW_HOME is OpenROAD-flow-scripts' flow folder, whose platforms/sky130hd gives the tech LEF, the kit's cell LEF, the tracks and the power grid. `make` stops when PDK_ROOT is unset or empty. The sign-off also compares our signoff/sc8.limits.toml and signoff/sc16.limits.toml with the locked copies in ../shared/lock/signoff/, so that folder has to sit beside the checkout.

flow/sc8/block.tcl is our worked example of placing the cells in OpenROAD. It floorplans the unithd rows, places taps and the power grid, places and fills the rows with the kit's fill cells, and routes. It reads every file from the environment and stops when one of these is unset or empty. `make block-sc8` sets them as below and runs it on the sc8 block.

| variable | what `make block-sc8` passes |
|---|---|
| TECH_LEF | the platform's tech LEF, $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef |
| KIT_LEF | the kit's merged cell LEF, $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef |
| BLOCK_CELLS | build/blocks/sc8/cells.tcl, which `stiltra block` writes. It sets block_module, block_tap and block_lef, the list of our cells' LEF files |
| BLOCK_NETLIST | the structural Verilog of the block, build/verilog/blocks/stiltra_sc8_block.v |
| TRACKS | the platform's $FLOW_HOME/platforms/sky130hd/make_tracks.tcl |
| PDN | the platform's $FLOW_HOME/platforms/sky130hd/pdn.tcl |
| OUT | build/blocks/sc8/, for final.def, final.odb and the router's reports |
| THREADS | OpenROAD's thread count: N of `make -jN`, at most the core count, and the core count when make has no -j or no number |

For a design of your own, pass your netlist and a cells file of the same three variables.

## What is built so far

| cell | function | sites | area (um2) |
|---|---|---|---|
| stiltra_sc8__fa28_1 | 28-transistor mirror full adder with output inverters | 16 | 20.02 |
| stiltra_sc8__fatg_1 | transmission-gate full adder with restoring inverters, 24 transistors | 20 | 25.02 |
| stiltra_sc8__ha_1 | half adder, NAND2 and OAI21 with output inverters | 10 | 12.51 |
| stiltra_sc8__inv_1 | inverter | 3 | 3.75 |
| stiltra_sc8__inv_2 | inverter, two-finger output | 3 | 3.75 |
| stiltra_sc8__buf_1 | buffer | 3 | 3.75 |
| stiltra_sc8__buf_2 | buffer, two-finger output stage | 4 | 5.00 |
| stiltra_sc8__tie_1 | tie high and low (HI, LO) | 3 | 3.75 |
| stiltra_sc8__tap_1 | well and substrate tap | 1 | 1.25 |

The areas are the figures of `signoff run signoff/sc8.toml` in `.ci/run` (doc/results/ci.md names the commit). fatg_1 is four sites over its goal of sky130_fd_sc_hd__fa_1's 16, and that stands in signoff/pending. doc/cells.rst describes each cell.

The retargeter moves seven sc8 cells into the sc16 template at twice their drive. Their schematics are in schematics/sc16/, and `make retarget` writes their layouts to build/mag/sc16/. To run it by hand, use the project's environment, because the system python3 has no OR-Tools. Give it folders of your own for --out and --json, or it overwrites the records in build/retarget/.

```
make venv
.venv/bin/python -m stiltra retarget build/mag/sc8/stiltra_sc8__inv_2.mag --template templates/sc16.toml \
    --out build/try/ --json build/try/ \
    --source-schematic build/schematic/sc8/stiltra_sc8__inv_2.spice \
    --target-schematic build/schematic/sc16/stiltra_sc16__inv_4.spice
```

| cell | retargeted from | sites | area (um2) |
|---|---|---|---|
| stiltra_sc16__inv_2 | stiltra_sc8__inv_1 | 3 | 7.51 |
| stiltra_sc16__inv_4 | stiltra_sc8__inv_2 | 3 | 7.51 |
| stiltra_sc16__buf_2 | stiltra_sc8__buf_1 | 3 | 7.51 |
| stiltra_sc16__buf_4 | stiltra_sc8__buf_2 | 4 | 10.01 |
| stiltra_sc16__tie_2 | stiltra_sc8__tie_1 | 3 | 7.51 |
| stiltra_sc16__tap_1 | stiltra_sc8__tap_1 | 1 | 2.50 |
| stiltra_sc16__fill_1 | stiltra_sc8__fill_1 | 1 | 2.50 |

Each is at the width bound of its folded devices, and doc/results/widths.md sets each beside its bound and the kit's cell, with the run that made the figures. templates/sc16.toml, lef/sc16/ and flow/sc16/ hold the sc16 template, whose rail width comes from the study in doc/results/rail.md. Everything else of the plan is listed in signoff/pending with its reason.

## Two commands

On a fresh machine of the project's kind (Debian with the open tools), with PDK_ROOT and FLOW_HOME set as in Using the library:

```
make          # draws the sc8 cells in Magic, netlists the schematics, retargets the sc16 cells, writes LEF, Verilog and the sc16 site and tracks, and builds the sc8 block, all under build/
make test     # the Python tests, every cell and view again, then signoff run on signoff/sc8.toml and signoff/sc16.toml
```

Both first make a virtual environment, .venv, with the Python packages at the exact versions that requirements.txt pins. The versions are exact because another OR-Tools release can return another optimal solution of equal cost, and so another sc16 layout and LEF. `.ci/run` does what CI does: the same environment, every view with `make -j`, then `make test`. `make views` copies the small views (LEF, Verilog, the sc16 site LEF and track file, the block netlist) from build/ to their committed places for a commit.

The sc8 block places and routes every listed sc8 cell in the kit's sky130hd rows, between the kit's flip-flops and fill cells, and the sign-off's routed check judges its GDS. `make block-sc8` builds it alone under build/blocks/sc8/: the netlist from the cell list, placement and routing in OpenROAD (final.def, final.odb), the GDS in Magic (final.gds) and the block's figures (figures.json). doc/results/blocks.md describes the block and gives its figures.

Two studies write their reports in doc/results/ and run apart from the test command, because their figures are committed with the command that made them: `make rail-study` (the sc16 rail width) and `make chain-fatg` (the fatg_1 carry chain against its stages alone). Their tests, which hold the calculations to hand figures and stand-in cells, run in `make test`.

`make pin-access` counts, from the committed LEF views, the on-track via sites that each signal pin offers a router, and writes doc/results/pin_access.md. The library's goal is two sites a pin. It is a goal and not a drawing rule, so a pin under it is listed there and in signoff/pending rather than refused. A test in `make test` holds the committed page to a fresh count and the pending list to its short pins.

`make widths` writes doc/results/widths.md from the retargeter's records, build/retarget/CELL.json: each sc16 cell's sites beside its lower bound, its breaks and folds, and the kit's cell that templates/sc16.toml names beside it. A cell over its bound has a row in signoff/pending, and a test holds the pending list to the committed page. `make retarget-times` times the retarget build of each listed sc16 cell, and the build of each fault of signoff/sc16.toml in a copy of the checkout, one job at a time. It writes build/retarget/times.json, which `make widths` adds to the page when it is there. It is a benchmark, and no test holds a time.

## The sc8 filler

cells/sc8/stiltra_sc8__fill_1.tcl draws a one-site filler of rails alone, the source from which the retargeter makes stiltra_sc16__fill_1. It is not on the sc8 cell list. In diffusion, poly and first metal, which the sign-off's 'original' check compares, it is exactly sky130_fd_sc_hd__fill_1, so sc8 rows take the kit's fill cells instead (design review R14). `make` draws it with the listed cells, from the list SOURCES_sc8 in the Makefile, and builds and signs off nothing else for it.

## Adding a cell

Each template's cells are listed once, in `[library] cells` of its sign-off configuration (signoff/sc8.toml for sc8). Make, the tests and the Verilog writer all read that list, so a cell that is not on it is not built, and a drawing or schematic that a listed cell lacks stops `make` with the name of the missing file. When a listed or drawn cell has a name close to it, the message names that cell too, in case the list has a typo.

To add an sc8 cell, say stiltra_sc8__nand2_1:

1. Put its name on the list in signoff/sc8.toml. The name carries the template, and a name of another template is refused.
2. Draw it in cells/sc8/stiltra_sc8__nand2_1.tcl with the procedures of cells/draw.tcl, in the drawing conventions of the architecture.
3. Draw its schematic and symbol, schematics/sc8/stiltra_sc8__nand2_1.sch and .sym, with the kit's device symbols and the kit's port order.
4. Give its output functions in Liberty syntax in cells/sc8/functions.toml. A cell without outputs, such as the tap, gets an empty section.
5. State its device count in DEVICES in tests/test_schematics.py.
6. Run `make`, then `make views` to copy its LEF and Verilog model to their committed places, then `make pin-access`, and `make test`.

The sc8 block must find every listed cell a place (design review R6). A cell of a family that stiltra/blocks/block.py does not know, such as a first NAND, stops `make` with the cell's name until the generator gives it one.

An sc16 cell is retargeted from a drawn sc8 cell, its source. To add one, say stiltra_sc16__nand2_2 from stiltra_sc8__nand2_1:

1. Put its name on the list in signoff/sc16.toml.
2. Give it a row in `[retarget.cells]` of templates/sc16.toml with its source and the kit's cell that doc/results/widths.md sets beside it, here sky130_fd_sc_hd__nand2_2. The list and the table must name the same cells, and `make` stops with both names when they don't.
3. Draw its schematic and symbol, schematics/sc16/stiltra_sc16__nand2_2.sch and .sym, with every device under the name of its source's instance, at the width that the new drive needs. The retargeter takes each device's target width from that instance.
4. Give its output functions in cells/sc16/functions.toml, as for sc8.
5. State its device count in DEVICES in tests/test_schematics.py, which checks the cells of both lists.
6. Run `make`, then `make views` to copy lef/sc16/stiltra_sc16__nand2_2.lef and verilog/sc16/stiltra_sc16__nand2_2.v to their committed places, then `make widths`, `make pin-access` and `make test`. A cell over its width bound gets the row that `make widths` prints in signoff/pending.

The retarget step reads the source's layout and netlist, build/mag/sc8/stiltra_sc8__nand2_1.mag and build/schematic/sc8/stiltra_sc8__nand2_1.spice, so the source is a listed sc8 cell. A source with no device, such as the sc8 filler, has no schematic and is drawn from SOURCES_sc8 in the Makefile instead.

A goal or specification row that it must meet belongs to the locked limits file, which we don't edit. What it does not meet yet goes in signoff/pending with its reason.

## Tools

| tool | used for |
|---|---|
| Magic | drawing (cells/sc8/*.tcl), GDS and LEF, the DRC count of each retargeted cell, and the sc8 block's GDS (flow/sc8/block_gds.tcl) |
| xschem | schematic netlists, with lvs_netlist set |
| ngspice | simulation benches and studies |
| KLayout | the kit's DRC deck on the rail case of design review R3, in the tests |
| OpenROAD | placing and routing the sc8 block (flow/sc8/block.tcl), and a floorplan on the sc16 site with its tracks, in the tests |
| Icarus Verilog | the cells' Verilog models, and the sc8 block against a + b with the kit's models, in the tests |
| Python 3.11 | the stiltra package and its tests, with networkx (the schematic match and the longest path) and OR-Tools CP-SAT (compaction) |
| signoff | the project's sign-off, and the extracted netlists that our benches simulate |

The project needs the sign-off command `signoff` on the PATH. It judges what the build made: DRC, LVS, extraction, LEF, originality, abutment, logic, the rebuilt views and the goals. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row.

Every package that the plan names is served by PyPI, so none stands in for another.

## Layout of the repository

| folder | holds |
|---|---|
| templates/ | sc8.toml and sc16.toml, the template numbers that every tool reads |
| rules/ | sky130.toml, the rule values that the loader uses, each with its rule name |
| cells/ | the Magic drawing procedures, cells/sc8/*.tcl (one script a cell) and the output functions |
| schematics/ | xschem schematics and symbols, and the netlist script |
| stiltra/ | the Python package. stiltra/retarget/ is the retargeter and the widths report, stiltra/views/ writes the Verilog models and the sc16 site LEF and tracks and reads LEF, and stiltra/blocks/ holds the block generator, the block figures and the pin-access count. The template loader (template.py), the cell list (library.py) and the .subckt reader (netlist.py) stay at the top. doc/architecture.rst gives each module's job |
| lef/, verilog/ | committed views, rebuilt and compared in every sign-off, the sc16 site LEF and the block netlist (verilog/blocks/) |
| flow/ | flow/sc8/, the OpenROAD and Magic scripts of the sc8 block, and flow/sc16/tracks.tcl, the OpenROAD tracks of the sc16 rows |
| signoff/ | a configuration for each template with its cell list, the locked limits and the pending list |
| bench/ | ngspice benches, the rail study, the carry-chain bench and the retarget benchmark |
| doc/ | architecture.rst, templates.rst, cells.rst, design_review.rst and results/ |
| tests/ | pytest, with cases/ for the tests' own inputs, and faults/, the planted faults that the sign-off applies to a copy |
