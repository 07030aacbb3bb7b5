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

| path | with the cells listed now | once inv_2, buf_1, buf_2 and tie_1 are listed |
|---|---|---|
| a | inv_1, dfxtp_1, inv_1 | buf_1, dfrtp_1, buf_2 |
| b | inv_1, dfxtp_1, inv_1 | inv_1, dfrtp_1, inv_2 |
| fa28 results | inv_1, dfxtp_1, inv_1 | buf_1, sdfxtp_1, buf_2 |
| fatg results | inv_1, dfxtp_1, inv_1 | inv_1, sdfxtp_1, inv_2 |

tests/test_block.py simulates both netlists in Icarus Verilog against a + b, over 7 corner vectors and 200 vectors of a fixed seed, with our models and the kit's. The right-hand netlist is simulated with stand-in models of the four new cells from tests/cases/block/. A copy with SUM and COUT of one bit swapped, in either adder, fails the same bench.

### Flow

flow/sc8/block.tcl is a plain OpenROAD script. It reads the platform's technology LEF, the kit's cell LEF and our cells' LEF, floorplans on unithd at a target utilisation of 50% with an aspect ratio (height over width) of 0.6 and 4 um between core and die, and takes the platform's tracks (make_tracks.tcl) and power grid (pdn.tcl). stiltra_sc8__tap_1 goes in at the kit's tap distance (tapcell -distance 14). Pins go on met2 and met3 after a first global placement, and global and detailed placement follow. The rows are then filled with sky130_fd_sc_hd__fill_8, 4, 2 and 1 (design review R14), and the block is routed on met1 to met5. The core is wider than it is tall and about half full because the taps, every 27.6 um, cut each row into pieces that the 16- and 20-site adders and the kit's flip-flops fill poorly. In the place-and-route trial detailed placement failed in a square core at 65%.

flow/sc8/block_gds.tcl writes the GDS in Magic. It reads the kit's cells from sky130_fd_sc_hd.gds with `gds readonly true` before anything else, because the magicrc puts the kit's abstract views on the search path. Our cells come from build/mag/sc8/*.mag, and the routing from the DEF. No step of the flow draws on a random choice, and two runs at commit 9ed7055 wrote the same DEF.

### Figures

These figures are from `make block-sc8` at commit 9ed7055, which wrote build/blocks/sc8/figures.json (`python3 -m stiltra block-figures`), with the five cells listed then. That run took 26.6 s of wall time with `make -j3`, with the cells already drawn. On a fresh clone of the same commit, with the virtual environment in place, `make -j3 block-sc8` drew the cells and built the block in 30.9 s and wrote the same DEF.

| figure | value |
|---|---|
| die | 73.225 x 47.135 um |
| core | 64.86 x 35.36 um, 13 rows, 2293.45 um2 |
| cell area, taps included, fill not | 1313.76 um2 |
| utilisation | 57.3% |
| detailed router violations after its first iteration | 17 |
| detailed router violations at its end | 0, after 5 iterations |

The utilisation is above the 50% target because the core shrinks to whole rows and sites (13 rows, where the target's height asked for 14.4) and the taps come in after the floorplan. OpenROAD's report_design_area in the same run's log gives 1314 um2 and 57%.

| cell | instances |
|---|---|
| stiltra_sc8__fa28_1 | 7 |
| stiltra_sc8__fatg_1 | 7 |
| stiltra_sc8__ha_1 | 2 |
| stiltra_sc8__inv_1 | 68 |
| stiltra_sc8__tap_1 | 30 |
| sky130_fd_sc_hd__dfxtp_1 | 34 |
| sky130_fd_sc_hd__fill_1 | 45 |
| sky130_fd_sc_hd__fill_2 | 47 |
| sky130_fd_sc_hd__fill_4 | 37 |
| sky130_fd_sc_hd__fill_8 | 62 |

The whole `signoff run signoff/sc8.toml` at the same commit ended SIGNOFF OPEN, with only the rows of signoff/pending open, and its routed check passed: the block uses all five listed cells as drawn, Magic's and KLayout's DRC find no violation, and LVS matches 1344 devices. The sign-off does not judge the block's timing, antennas or density. No Liberty exists yet, so the block is not timed and the critical paths of the plan wait for characterisation.
