Design review
=============

Several parts of the design are the way they are because a reading of the
plan found a case that failed on it. Inside a chain the retargeter folds a
device into an odd number of fingers, so that both of its end nets stay
where they were. The rails are 0.48 um wide, so that a via pad on the met1
track at y = 0.51 keeps the m1.2 spacing to the rail. Every generator writes under build/, so that
the rebuilt check compares two different files, and each planted fault
rebuilds only the cell that it targets.

Every finding came with its failing case. For each we give how much it
matters, what we changed and the test or run that now covers it. Where the
part is not built yet, the finding names the row of signoff/pending that
waits for it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A P chain VPWR, A, n1, B, n2, CIN with B doubled to 2.00 um and
       folded into two fingers reads n1, B, n2, B, n1, so one diffusion
       carries n1 and n2.
     - breaks a requirement
     - An odd finger count keeps both end nets. Inside a chain the
       retargeter takes the next odd count that fits before it splits.
     - tests/test_fold.py: test_r1_odd_count_keeps_both_end_nets folds
       B at 2.10 um into three fingers and keeps n1 and n2 apart,
       test_r1_split_when_three_fingers_fall_under_least_width shows the
       split, and test_r1_transmission_gate_pair_of_one_finger_each the
       transmission-gate chain. The retargeter folds each chain with
       fold_chain.
   * - R2
     - xschem with the kit's xschemrc writes .subckt and .ends as
       comments, so LVS finds no subcircuit of the cell's name.
     - blocks the mission
     - Netlist with ``set lvs_netlist 1``. schematics/netlist.sh refuses a
       netlist without a ``.subckt`` of the cell's name.
     - tests/test_schematics.py checks the full cell name and the kit's
       port order for every cell on the sc8 list. The lvs check of
       ``signoff run signoff/sc8.toml`` matches all five cells.
   * - R3
     - A 0.60 um rail leaves 0.08 um between the M1M2_PR pad on the
       y = 0.51 track and the rail, an m1.2 error.
     - breaks a requirement
     - The rails are 0.48 um wide. sc8 uses the kit's 0.48 um rail, and
       sc16 starts from it. The template loader works out from the rail
       width which met1 tracks beside the rails keep a via pad, and a
       wider rail turns them into wire-only tracks.
     - tests/test_rail_drc.py runs the kit's KLayout deck on rails of 0.48,
       0.49 and 0.60 um with a pad or a bare wire on each track beside
       them, as the loader classifies it. The pads beside the 0.49 rail
       give the two m1.2 errors expected there.
   * - R4
     - Generators wrote LEF, Liberty and Verilog straight to the committed
       paths, so 'rebuilt' compared each file with itself.
     - breaks a requirement
     - Every generator writes under build/, and ``make views`` copies the
       views over for a commit.
     - The two [[rebuilt]] entries of signoff/sc8.toml compare lef/sc8 and
       verilog/sc8 with build/. They pass in the CI run.
   * - R5
     - With ``make -j2`` on a fresh clone, retarget could start before
       xschem had written the netlist it matches against.
     - breaks a requirement
     - Every Makefile rule lists exactly what its step reads. The Verilog
       model rule, for one, waits for the schematic netlist whose ports it
       reads.
     - The retarget rule lists the sc8 layout, both schematic netlists
       (the filler's source has none), both templates and the rule table.
       CI's ``make -j`` on a fresh clone builds all seven sc16 cells
       (doc/results/ci.md names the run).
   * - R6
     - The sc16 block had no inv_2 and no ha_2, and 'routed' needs every
       row cell.
     - breaks a requirement
     - Each adder gets a half adder at bit 0, and the block generator fails
       when a row cell is missing.
     - For sc8: tests/test_block.py shows that the generator stops with the
       cell's name when a listed row cell has no place in the block, or
       when the half adder or every full adder is off the list. The routed
       check of ``signoff run signoff/sc8.toml`` passes with every listed
       cell in the sc8 block (doc/results/blocks.md). The tap is placed by
       the flow, so that check, not the test, covers it. The sc16 block
       waits for the retargeter (stiltra:block:sc16).
   * - R7
     - Every side state over a 5 by 5 grid took about 124 minutes on
       2 cores for both templates.
     - costs a budget
     - One process per cell and corner, a side-state search at one point,
       and a pool over the cores.
     - Not covered yet: characterisation is not written. The CI time of
       each landing is kept in doc/results/ci.md.
   * - R8
     - An hvt PFET passing a 0 stops at 0.885 V on a 1.2 V supply at
       ss/-40 C, so a single-device fa14 misses the 10% swing bound.
     - breaks a requirement
     - A full-swing topology, simulated at every corner before drawing,
       with pfet_01v8 pass devices where hvt cannot reach.
     - Not covered yet: fa14 is not drawn, and its swing rows are pending.
   * - R9
     - The width bound counted the retargeter's own chain splits, so a
       needless split never reached the miss list.
     - breaks a requirement
     - The bound comes from the folded devices alone.
     - tests/test_bound.py: test_needless_split_leaves_the_bound_unchanged
       gives one chain and the same fingers split in two the same bound,
       and test_inv_4_by_hand holds the bound to a hand calculation.
       doc/results/widths.md sets each sc16 cell's sites beside its
       bound and its breaks.
   * - R10
     - With HOME empty xschem exits 1 with no netlist and no message.
     - blocks the mission
     - The Makefile exports HOME as a folder under build/ for every tool
       call, netlist.sh gives each cell a HOME of its own, and a step
       fails when its netlist is missing.
     - CI runs with an empty HOME. tests/test_schematics.py shows that a
       missing schematic fails the step and leaves no netlist.
   * - R11
     - A 1.87 um P budget folded every doubled drive-1 device, so fa28_2
       came out near twice the kit's fa_2 in area.
     - costs a budget
     - The sc16 P budget is 2.00 um.
     - templates/sc16.toml holds the 2.00 um P budget, and the loader's
       tests hold the template to the plan's numbers. doc/results/widths.md
       sets each sc16 cell beside the kit's. fa28_2 and ha_2 beside the
       kit's fa_2 and ha_2 wait for the sc16 adders
       (stiltra:cell:stiltra_sc16__fa28_2, stiltra:cell:stiltra_sc16__ha_2).

Cases of the second review
--------------------------

A second reading of the plan raised four cases. We ran the shortest
simulation that could show each of the first three with
``bash bench/run_cases.sh``, which runs bench/pass_chain.sp,
bench/cold_corner.sp and bench/pass_level.sp with the kit's models and writes
each run's deck and log under build/bench/. The figures below are from that
run. All four cases hold for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - case
     - what we saw
     - what we changed
     - covered by
   * - 1
     - Seven transmission gates in a row, driven by an inverter at tt, 27 C,
       1.80 V, take 478 ps falling and 1005 ps rising. The seven stages
       timed alone with the chain's input slew add up to 204 ps and 440 ps,
       2.34 and 2.29 times less. Passing each stage's output slew on to the
       next still leaves the chain 2.12 and 1.89 times slower. The Elmore
       estimate for equal stages, 28 RC against 7 RC, gives 4.
     - A rule for fatg and fa14: every path from an input to an output goes
       through a restoring stage. stiltra_sc8__fatg_1 keeps it with two
       restoring inverters beside the 20-device circuit (doc/cells.rst).
       fa14 is not drawn yet, so the rule stands in its pending row.
     - ``make chain-fatg`` runs eight extracted fatg_1 carry stages in
       series at tt, 27 C, 1.80 V (doc/results/chain.md). With fatg_1 as
       drawn at commit 11bf28e, whose layout has not changed since, the
       chain takes 2166.0 ps rising and 1894.6 ps falling against 2165.4
       and 1894.4 ps for eight stages timed alone, a ratio of 1.00 on both
       edges, so the restoring stage works. On the same bench a stand-in
       of the unrestored 20-device circuit gives 3.04 and 2.24
       (``python3 bench/carry_chain.py --netlist
       tests/cases/chain/tg_plain.spice --cell chain_tg_plain
       --half-period-ns 10``, and tests/test_chain_bench.py holds it above
       1.5). The check of one extracted 8-bit carry path against OpenSTA
       (stiltra:study:chained_pass) waits for Liberty and the blocks.
   * - 2
     - The fa28 schematic is slowest at ss and -40 C at both supplies. Its
       worst arc, A to SUM falling, takes 386 ps at ss/-40 C against 324 ps
       at ss/125 C on 1.80 V, and 3126 ps against 889 ps on 1.20 V. Every
       output level of all eight vectors is within 10% of a rail at
       ss/-40 C, ss/125 C, ff/-40 C and tt/27 C on both supplies.
     - signoff/sc8.toml adds the corners ss_n40C_1v80 and ff_n40C_1v80
       beside the two locked ones. The locked limits file is the
       specification's and stays as it is.
     - The logic check of ``signoff run signoff/sc8.toml`` now simulates the
       extracted cells at all four corners, and passes. Liberty at ss and
       -40 C on both supplies waits for ``make sweep`` (stiltra:sweep).
   * - 3
     - No single pass device reaches within 10% of the rail. An
       pfet_01v8_hvt passing a 0 stops at 0.854 V of 1.20 V at ss/-40 C,
       0.71 of VDD. A plain pfet_01v8 stops at 0.59 of VDD there, and an
       nfet_01v8 passing a 1 reaches 0.42 of VDD. The design review's R8
       gave 0.885 V for the hvt case from its own run. Ours includes the
       diffusion areas of the kit's symbols and comes within 4% of it.
     - Two spec rows in signoff/sc8.toml hold stiltra_sc8__fa14_1 to at
       least 0.9 and at most 0.1 of VDD at every corner, at -40, 27 and
       125 C and at 1.20 and 1.80 V, with bench/fa14_swing.sp.
     - tests/test_swing_bench.py runs the bench on ideal cells whose levels
       are known. The rows themselves are pending until fa14 is drawn.
   * - 4
     - By reading: the drawing conventions admit only scnmos and
       scpmoshvt, so an fa14 that needs pfet_01v8 pass devices passes DRC
       and LVS in sc8 and is then refused by the retargeter. Mixed
       thresholds in one P band also bring hvtp width and spacing rules
       into diffusion sharing and the width bound.
     - The retargeter must accept scpmos beside scpmoshvt, with the hvtp
       rules in its rule table, constraint graph and width bound.
     - rules/sky130.toml holds hvtp.1, hvtp.2, hvtp.3 and hvtp.4, recognition
       takes scpmos as pfet_01v8, and the constraint graph holds hvtp.4
       between an HVTP hint and an scpmos gate and hvtp.3 around an
       scpmoshvt gate (tests/test_constraints.py). The width bound does not
       count them yet, and that stands in signoff/pending
       (stiltra:retarget:mixed_threshold) until fa14 brings the first cell
       with both.

Findings of the review of the retargeter changes
------------------------------------------------

A later reading of the plan, after the restoring stages, pin access, met1
lines in the source cells, the fillers and the rail study were added, worked
cases through the three issues that build the retargeter. The design review
gives no severity for these five, so the column below is ours, on the same
scale as the first review's.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - sc8 inv_2 has two 1.00 um pull-up fingers. Matched finger by
       finger, each becomes 2.00 um in sc16, exactly the P budget, so
       nothing folds in any row cell and the unstrapped_drain patch changes
       no cell. Matched against one 2.00 um schematic device, the graph
       match fails.
     - breaks a requirement
     - The recogniser merges parallel fingers (one gate net, the same two
       diffusion nets, side by side in one chain) into one device of the
       total width and finger count before matching, and fold re-folds from
       the total, so sc16 inv_4 gets two 2.00 um P fingers and two 1.30 um
       N fingers.
     - tests/test_recognise.py:
       test_inv_2_fingers_merge_into_schematic_devices finds sc8 inv_2 as
       two devices of two fingers each, named after XMN1 and XMP1.
       tests/test_fold.py: test_r12_merged_inverter_refolds_from_the_total.
       tests/test_retarget.py:
       test_inv_4_fingers_from_the_merged_inv_2_devices reads sc16 inv_4
       back and finds two 2.00 um P fingers and two 1.30 um N fingers. The
       unstrapped_drain fault changes inv_4, and lvs catches it.
   * - R13
     - The sc8 tap has psubdiff under the ground rail and nsubdiff under the
       power rail, crossed by no poly, with swapped implant hints. The
       conventions refused it, and an emitter that draws the template's
       bands would put nsdm over the p-tap, so sc16 had no tap and drc and
       abutment failed for every sc16 cell.
     - blocks the mission
     - Tap diffusion is part of the drawing conventions, and implant hints
       are carried band by band (the strip under each rail, the N band, the
       P band) onto the sc16 band edges.
     - tests/test_retarget.py holds the implant hints of
       stiltra_sc16__tap_1 to the sc16 bands around its tap diffusion
       (test_tap_psdm_holds_the_psubdiff,
       test_tap_psdm_lies_under_the_ground_rail_and_n_band and their NSDM
       pair), and tests/test_recognise.py refuses a tap with its sides
       swapped.
       stiltra_sc16__tap_1 is library.tap of signoff/sc16.toml, and drc and
       abutment pass for every sc16 cell in ``signoff run
       signoff/sc16.toml``.
   * - R14
     - A one-site sc8 filler has the rails, mcon and nwell and no diffusion
       or poly, which is exactly the kit's fill_1 in the layers that
       'original' compares, so its pending row could never clear.
     - breaks a requirement
     - sc8 rows use the kit's fill cells. The rails-only sc8 filler is only
       the retargeter's source for stiltra_sc16__fill_1 and stays off the
       sc8 cell list.
     - The sc8 block fills its rows with sky130_fd_sc_hd__fill_1, 2, 4
       and 8 (flow/sc8/block.tcl), and its GDS passes DRC and LVS in the
       routed check of ``signoff run signoff/sc8.toml``. The rails-only
       sc8 filler is drawn off the cell list (Cells, section The sc8
       filler).
   * - R15
     - signoff/sc8.toml names four corners, and the sign-off judges Liberty
       at every corner that a configuration names. Six template-corners at
       the plan's 730 core-seconds take about 73 core-minutes, and CI comes
       to about 64 minutes.
     - costs a budget
     - Once characterisation lands, each CI configuration names only the
       locked tt and ss corners. [[spec]] rows at -40 C hold the cold risk,
       and ``make sweep`` writes the cold Liberty.
     - Not covered yet: characterisation is not written
       (stiltra:characterisation). Until it is, signoff/sc8.toml keeps the
       two cold corners for the logic check, which is cheap.
   * - R16
     - Every retarget rule depends on the whole stiltra package, so a patch
       to the emitter rebuilds every sc16 cell in the fault's copy. Twelve
       cells, four fault entries and 30 s a cell come to about 24 minutes
       of a 10-minute sign-off.
     - costs a budget
     - Each [[fault]] builds only its target cell
       (``make build/mag/sc16/CELL.mag``) and names it in ``fails``
       (lvs:CELL), and the retarget benchmark reports the fault build's
       time.
     - The unstrapped_drain entry of signoff/sc16.toml builds
       ``make build/mag/sc16/stiltra_sc16__inv_4.mag`` alone and fails
       lvs:stiltra_sc16__inv_4. ``make retarget-times`` times that build,
       and doc/results/widths.md gives the time. The other two faults wait
       for the sc16 adders (signoff/pending).

Findings of the review of the adders, fa14 and the package split
----------------------------------------------------------------

A reading of the plan as changed for the sc16 adders, fa14, the fatg rework
and the package split found four more. As for R12 to R16, the severity
column is ours.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R17
     - The plan suggested feeding fatg's carry mux, COUT = x ? CIN : D with
       x = A ^ B, from a data node that changes after its select. From
       A = 0, B = CIN = 1, A rises, x falls and the mux passes the old
       D = 0 until the late D rises, so COUT glitches low. From 100 to 000
       it glitches high. Every single data node fails in one direction.
     - breaks a requirement
     - Only a data input that is steady both ways removes the race, and
       that is a static carry gate, no longer the transmission-gate adder.
       fatg and fa14 keep their mux and shorten the race by sizing. The
       hazard is a reported figure with a goal of 10% of VDD, and an adder
       over it is a listed miss with its figure.
     - Not covered yet: the hazard bench is not written
       (stiltra:bench:hazard), and fatg_1 as drawn fails the goal, because
       COUT glitches far past 10% of VDD on a single-input change while it
       should hold. fa14 meets the same race when it is drawn
       (stiltra:cell:stiltra_sc8__fa14_1).
   * - R18
     - The work on the sc16 adders writes fatg_2's schematic as today's
       fatg_1 at twice the widths, while the fatg rework redesigns fatg_1.
       An added or renamed device stops the retargeter ("the schematic has
       no instance"), and a resize under the same names stops it ("the N
       band's fingers grow by different ratios"). fatg_2, both
       cut_xor_node entries and the sc16 sign-off then fail for whichever
       lands second, and the fatg rework ran only the sc8 sign-off.
     - breaks a requirement
     - When fatg_2 exists, the fatg rework updates its sc16 schematic to
       the new fatg_1 and runs ``signoff run signoff/sc16.toml`` too.
     - Not covered yet: fatg_2 is not retargeted
       (stiltra:cell:stiltra_sc16__fatg_2), and the cut_xor_node entries
       wait for it (stiltra:fault:cut_xor_node).
   * - R19
     - The compressor's schematic instantiates two adder symbols, so xschem
       writes ``x1 X1 X2 X3 VGND VNB VPB VPWR COUT S1
       stiltra_sc8__fa28_1``, and the netlist reader stops with "x1 has 10
       nodes and model, expected d g s b model". cmp42_2 and the sc16
       block's compressor row could never be built.
     - breaks a requirement
     - The reader flattens subcircuit instances defined in the same
       netlist and names each device by its path (x1.XMN1). Both
       compressor schematics use the same instance names.
     - Not covered yet: stiltra/netlist.py still stops at a subcircuit
       instance (stiltra:retarget:flatten), and the flattening comes with
       the compressor (stiltra:cell:stiltra_sc8__cmp42_1, then
       stiltra:cell:stiltra_sc16__cmp42_2).
   * - R20
     - The retarget rule depended on ``$(wildcard stiltra/*.py)``. Once
       emit.py moves to stiltra/retarget/, the unstrapped_drain patch names
       a missing file, and with its path fixed make still finds
       build/mag/sc16/stiltra_sc16__inv_4.mag up to date. The fault is
       never built, and the faults check fails.
     - breaks a requirement
     - The rule depends on every Python file under stiltra/, which the
       Makefile's STILTRA finds with a recursive ``find``, and a patch
       moves with the file that it changes, in the same commit.
     - tests/test_build.py:
       test_package_prerequisites_reach_every_subpackage holds STILTRA to
       every module under stiltra/. The unstrapped_drain entry of
       signoff/sc16.toml now patches stiltra/retarget/emit.py, and its
       build remakes stiltra_sc16__inv_4 because the rule depends on every
       module. In the CI run of this landing (doc/results/ci.md names its
       commit), the faults check of ``signoff run signoff/sc16.toml``
       printed ``PASS  faults       1 of 1 items passed``.
