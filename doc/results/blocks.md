# Blocks

## The sc8 block

The sc8 block puts every sc8 row cell into the kit's sky130hd rows and routes it, so that the sign-off's routed check can judge our cells beside the kit's. It holds two 8-bit ripple-carry adders that add the same operands, one of stiltra_sc8__fa28_1 and one of stiltra_sc8__fatg_1, each with stiltra_sc8__ha_1 at bit 0. Kit flip-flops (sky130_fd_sc_hd) register both operands and every result on one clock, so a sum leaves the block two rising edges after its operands arrive.

`python3 -m stiltra block signoff/sc8.toml` writes the netlist from the cell list, and verilog/blocks/stiltra_sc8_block.v is its committed copy. Every listed cell must find a place in it. The tap is the exception: the generator hands it to the flow, which places it in the rows with the kit's fill. A listed cell that the generator can't place, or a half adder or full adder missing from the list, stops it with the cell's name (design review R6).

| port | direction | width | what it carries |
|---|---|---|---|
| clk | input | 1 | the clock of every register |
| a, b | input | 8 | the operands |
| sum_fa28, cout_fa28 | output | 8, 1 | a + b from the fa28_1 adder |
| sum_fatg, cout_fatg | output | 8, 1 | a + b from the fatg_1 adder |

### Inverters, buffers and ties

Each operand and result bit goes through a drive-1 cell, its register, and a second cell. The drive-1 cell loads the register's D pin alone. The second cell is the strongest drive of its kind on the list, because it drives both adders or the block's port. The generator takes buffers and inverters in turn: a through buffers, b through inverters, fa28's results through buffers and fatg's through inverters. On an inverted path the register holds the complement, and the second inverter restores it. A library with only one kind uses it on every path.

With a tie on the list, the operand registers are sky130_fd_sc_hd__dfrtp_1 with RESET_B tied high, and the result registers are sky130_fd_sc_hd__sdfxtp_1 with SCE and SCD tied low. The block has no reset and no scan chain, so those inputs stay idle, and the tie gets the load that it has in a real block. Each register has its own tie, so that no tie net has to reach several registers across the block. Without a tie the registers are sky130_fd_sc_hd__dfxtp_1.

| path | drive-1 cell | register | second cell |
|---|---|---|---|
| a | buf_1 | dfrtp_1 | buf_2 |
| b | inv_1 | dfrtp_1 | inv_2 |
| fa28 results | buf_1 | sdfxtp_1 | buf_2 |
| fatg results | inv_1 | sdfxtp_1 | inv_2 |

tests/test_block.py simulates the netlist of the listed cells in Icarus Verilog against a + b, over 7 corner vectors and 200 vectors of a fixed seed, with our models and the kit's. It does the same for a smaller library of inv_1 and no tie, which takes dfxtp_1 registers and inv_1 on every path. A copy with SUM and COUT of one bit swapped, in either adder, fails the same bench.

### Flow

flow/sc8/block.tcl is a plain OpenROAD script. It reads the platform's technology LEF, the kit's cell LEF and our cells' LEF, floorplans on unithd at a target utilisation of 50% with an aspect ratio (height over width) of 0.6 and 4 um between core and die, and takes the platform's tracks (make_tracks.tcl) and power grid (pdn.tcl). stiltra_sc8__tap_1 goes in at the kit's tap distance (tapcell -distance 14). Pins go on met2 and met3 after a first global placement, and global and detailed placement follow. The rows are then filled with sky130_fd_sc_hd__fill_8, 4, 2 and 1 (design review R14), and the block is routed on met1 to met5. The core is wider than it is tall and about half full because the taps, every 27.6 um, cut each row into pieces that the 16- and 20-site adders and the kit's flip-flops fill poorly. In the place-and-route trial detailed placement failed in a square core at 65%.

flow/sc8/block_gds.tcl writes the GDS in Magic. It reads the kit's cells from sky130_fd_sc_hd.gds with `gds readonly true` before anything else, because the magicrc puts the kit's abstract views on the search path. Our cells come from build/mag/sc8/*.mag, and the routing from the DEF. No step of the flow draws on a random choice, and two runs at commit 9ed7055 wrote the same DEF.

### Figures

These figures are from the `.ci/run` of commit 5a1f7ea on a fresh clone, whose `make -j8 all` built the block and wrote build/blocks/sc8/figures.json (`python3 -m stiltra block-figures`). All nine sc8 cells were listed. On 8 cores the whole run took 168 s. At commit 9ed7055, `make -j3 block-sc8` took 26.6 s with the cells already drawn.

| figure | value |
|---|---|
| die | 81.435 x 52.06 um |
| core | 73.14 x 40.8 um, 15 rows, 2984.11 um2 |
| cell area, taps included, fill not | 1670.35 um2 |
| utilisation | 56.0% |
| detailed router violations after its first iteration | 25 |
| detailed router violations at its end | 0, after 4 iterations (25, 9, 10, 0) |

The utilisation is above the 50% target because the core shrinks to whole rows and sites and the taps come in after the floorplan. OpenROAD's report_design_area in the same run's log gives 1670 um2 and 56%.

| cell | instances |
|---|---|
| stiltra_sc8__fa28_1 | 7 |
| stiltra_sc8__fatg_1 | 7 |
| stiltra_sc8__ha_1 | 2 |
| stiltra_sc8__inv_1 | 17 |
| stiltra_sc8__inv_2 | 17 |
| stiltra_sc8__buf_1 | 17 |
| stiltra_sc8__buf_2 | 17 |
| stiltra_sc8__tie_1 | 34 |
| stiltra_sc8__tap_1 | 42 |
| sky130_fd_sc_hd__dfrtp_1 | 16 |
| sky130_fd_sc_hd__sdfxtp_1 | 18 |
| sky130_fd_sc_hd__fill_1 | 58 |
| sky130_fd_sc_hd__fill_2 | 48 |
| sky130_fd_sc_hd__fill_4 | 44 |
| sky130_fd_sc_hd__fill_8 | 90 |

The `signoff run signoff/sc8.toml` of the same CI run ended SIGNOFF OPEN, with only the rows of signoff/pending open. Its routed check passed all 12 items: the block uses each of the nine listed cells as drawn, Magic's and KLayout's DRC find no violation, and LVS matches 1688 devices. The sign-off does not judge the block's timing, antennas or density. No Liberty exists yet, so the block is not timed, and the critical path of each adder waits for characterisation.

The first version of the block, built at commit 9ed7055 with the five cells listed then (inv_1 on every path and dfxtp_1 registers), had 17 violations after the first iteration and 0 at the end.
