Architecture
============

Stiltra is a standard-cell library for SKY130 whose heart is a set of full
adders. We draw each cell by hand in Magic Tcl in the sc8 template, 2.72 um
rows of eight 0.34 um tracks on the kit's unithd site, so an sc8 cell abuts
sky130_fd_sc_hd cells and is an ordinary hd cell for every tool. A Python
retargeter, part of the package ``stiltra``, then moves each drawn cell into
the sc16 template, 5.44 um rows of sixteen tracks on our own stiltra16 site,
at twice the drive.

The drawn cells are the design. The retargeter keeps what made them worth
drawing, which is the order of the devices along each diffusion strip, the
nets that share diffusion, and the pass-transistor structure. It changes
only what the taller template forces, which is device widths, coordinates and
the width in sites. Each cell has an xschem schematic in its template,
written from the circuit, and LVS holds every layout to its schematic. The
sc16 schematic is where doubled drive is set, device by device.

Every cell, drawn or retargeted, has to be clean in DRC and LVS, work after
extraction from -40 to 125 C, abut its neighbours and route in a real block.
The Cells page describes each drawn cell, and the Templates page gives every
template number with its reason.

This page describes the code as it stands. The plan that we build on is the
architecture plan, and its design review explains why several of the numbers
below are what they are. Where the code has not caught up with the plan,
this page follows the code.

The flow
--------

``make`` runs the steps below, and each step reads and writes files, so any
of them can be run again alone. The Makefile lists as prerequisites exactly
what a step reads (design review R5), and every output lands under build/.
Only small views are committed, copied from build/ by ``make views``.

.. list-table::
   :header-rows: 1
   :widths: 12 38 30 20

   * - step
     - reads
     - writes under build/
     - tool
   * - template
     - templates/TEMPLATE.toml, rules/sky130.toml
     - template/TEMPLATE.tcl
     - ``stiltra template-tcl``
   * - draw
     - cells/sc8/CELL.tcl, cells/draw.tcl, template/sc8.tcl
     - mag/sc8/CELL.mag
     - Magic, batch
   * - netlist
     - schematics/TEMPLATE/CELL.sch and .sym
     - schematic/TEMPLATE/CELL.spice
     - xschem with lvs_netlist set
   * - retarget
     - mag/sc8/SOURCE.mag, schematic/sc8/SOURCE.spice (none for the
       filler), schematic/sc16/CELL.spice, both templates,
       rules/sky130.toml
     - mag/sc16/CELL.mag, retarget/CELL.json
     - ``stiltra retarget``, Magic for the DRC count
   * - abstract
     - mag/TEMPLATE/CELL.mag
     - lef/TEMPLATE/CELL.lef
     - Magic ``lef write``
   * - model
     - cells/TEMPLATE/functions.toml, signoff/TEMPLATE.toml,
       schematic/TEMPLATE/CELL.spice
     - verilog/TEMPLATE/CELL.v
     - ``stiltra verilog``
   * - site and tracks
     - templates/sc16.toml, rules/sky130.toml, the sky130hd track file
     - lef/sc16/stiltra16_site.lef, flow/sc16/tracks.tcl
     - ``stiltra site-lef``, ``stiltra tracks``
   * - sc8 block
     - signoff/sc8.toml, the sc8 LEF and layouts, the sky130hd platform
     - verilog/blocks/stiltra_sc8_block.v, blocks/sc8/ (final.def,
       final.odb, final.gds, figures.json)
     - ``stiltra block``, OpenROAD, Magic
   * - extract
     - the layout, the schematic netlist, signoff/TEMPLATE.toml
     - extracted/CELL.spice
     - ``signoff extract``
   * - sign-off
     - signoff/TEMPLATE.toml and what it names
     - signoff/NAME/
     - ``signoff run``

Every rule that runs the package depends on every Python file under
stiltra/, which the Makefile's STILTRA finds with a recursive ``find``. The
retarget rule is the one that needs it. A planted fault patches one module,
such as stiltra/retarget/emit.py, and its build remakes only its target cell
(design review R16). With the flat package's ``$(wildcard stiltra/*.py)``,
make would find that cell up to date once emit.py had moved to a subpackage,
so the fault would never be built and the faults check would fail (design
review R20). tests/test_build.py holds STILTRA to every module of the
package.

``make retarget`` makes the sc16 layouts and only what they need. The
extracted netlists feed our own benches. The rail study, the fatg_1 carry
chain and the pin-access count run apart from ``make``, as the README says,
and write their pages in doc/results/.

The package
-----------

The Python package ``stiltra`` has a subpackage for each part of the flow.
stiltra/retarget/ takes a drawn cell to its sc16 cell, stiltra/views/ writes
and reads the views that a flow uses, and stiltra/blocks/ builds and measures
the routed blocks. The modules that every part reads stay at the top. Each
step that the package runs is a subcommand of ``python -m stiltra``. The
retarget step needs OR-Tools, so it runs in the project's environment,
.venv/bin/python. The four __init__.py files are empty.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - module
     - job
   * - stiltra/__main__.py
     - The command line: template-tcl, site-lef, tracks, verilog, cells,
       typo-hint, retarget-sources, retarget, widths, block, block-figures
       and pin-access. Each reports a refusal on stderr and exits 1, and
       ``--help`` shows every default.
   * - stiltra/template.py
     - Load a template and rules/sky130.toml, refuse a missing key, a value
       off the grid or numbers that break a rule against each other, write
       the template as Tcl variables for the drawing scripts, and give the
       retarget table.
   * - stiltra/library.py
     - Read a template's cell list from its sign-off configuration, and
       refuse a name of another template or a name listed twice. Pair the
       sc16 list with the retarget table, and find the nearest listed or
       drawn name for a typo.
   * - stiltra/netlist.py
     - Read a schematic netlist's .subckt: its port order, and its MOS
       instances with widths and lengths on the grid. The retargeter and
       the Verilog writer share it.
   * - stiltra/retarget/magfile.py
     - Read and write Magic .mag files, with their layers, rectangles,
       labels, ports and properties.
   * - stiltra/retarget/geometry.py
     - Regions of rectangles and union-find, used throughout the
       retargeter.
   * - stiltra/retarget/recognise.py
     - Check the drawing conventions, find nets, fingers, chains and
       devices, and match the devices to the sc8 schematic.
   * - stiltra/retarget/fold.py
     - Finger counts and widths for each device, chain by chain.
   * - stiltra/retarget/bound.py
     - The folded-device lower bound on the width in sites.
   * - stiltra/retarget/constraints.py
     - The band map in y, the rule values in grid units, and the graph of
       constraints in x.
   * - stiltra/retarget/compact.py
     - Solve the graph in x with OR-Tools CP-SAT.
   * - stiltra/retarget/emit.py
     - Turn the solved shapes into disjoint Magic tiles and a .mag cell.
   * - stiltra/retarget/pipeline.py
     - The retarget step: recognise, fold, place, compact, draw, write the
       .mag, run Magic's DRC and write the record.
   * - stiltra/retarget/magic.py
     - Magic in batch, for the DRC count.
   * - stiltra/retarget/widths.py
     - Read the retargeter's records and the kit's LEF, write
       doc/results/widths.md, and check signoff/pending against the cells
       over their bound.
   * - stiltra/views/verilog.py
     - The functional Verilog model of a cell, from its output functions in
       cells/TEMPLATE/functions.toml and the ports of its schematic.
   * - stiltra/views/lef.py
     - Read a cell LEF into macros with their size, pins and obstructions,
       in whole nanometres.
   * - stiltra/views/platform.py
     - Write the sc16 site LEF and the OpenROAD tracks of its rows, with the
       pitches of the sky130hd platform's track file.
   * - stiltra/blocks/block.py
     - Give every listed row cell its place in the sc8 block, and write the
       block's structural Verilog and the Tcl file of its module, tap, LEF
       and layouts.
   * - stiltra/blocks/routed.py
     - The routed block's figures from its DEF, LEF and flow log: size, cell
       counts, utilisation and the detailed router's violations.
   * - stiltra/blocks/pinaccess.py
     - Count the on-track via sites of every signal pin from the LEF views,
       the tech LEF and the track file, and write
       doc/results/pin_access.md.

Templates
---------

Every number that two tools share lives once, in a TOML file that each tool
reads. templates/sc8.toml and templates/sc16.toml hold the row, site, rails,
well, diffusion bands, implant bands, pin grid and device types of each
template. rules/sky130.toml holds the rule values that the loader and the
retargeter use, each under the rule's name in the kit's decks. The loader,
``stiltra.template``, refuses a missing key, a value off the 0.005 um grid
and a template whose numbers break one of the kit's rules against each
other. The Templates page, section Relations the loader checks, lists those
relations.

templates/sc16.toml also holds the retarget table, ``[retarget.cells]``. It
names, for each sc16 cell, the sc8 cell that it is made from and the kit's
cell that doc/results/widths.md sets beside it. The Makefile reads the table
to find each retarget step's source, and stops with both names when the
table and the cell list of signoff/sc16.toml differ. The retargeter reads it
to name the target of a source.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - sc16 cell
     - sc8 source
     - kit's cell beside it
   * - stiltra_sc16__inv_2
     - stiltra_sc8__inv_1
     - sky130_fd_sc_hd__inv_2
   * - stiltra_sc16__inv_4
     - stiltra_sc8__inv_2
     - sky130_fd_sc_hd__inv_4
   * - stiltra_sc16__buf_2
     - stiltra_sc8__buf_1
     - sky130_fd_sc_hd__buf_2
   * - stiltra_sc16__buf_4
     - stiltra_sc8__buf_2
     - sky130_fd_sc_hd__buf_4
   * - stiltra_sc16__tie_2
     - stiltra_sc8__tie_1
     - sky130_fd_sc_hd__conb_1
   * - stiltra_sc16__tap_1
     - stiltra_sc8__tap_1
     - sky130_fd_sc_hd__tapvpwrvgnd_1
   * - stiltra_sc16__fill_1
     - stiltra_sc8__fill_1
     - sky130_fd_sc_hd__fill_1

The sc16 cell list in signoff/sc16.toml holds the same seven cells. The
adders join both lists when they are retargeted.

The retargeter
--------------

The retarget step takes one drawn cell to its sc16 cell. For inv_2 the
Makefile runs::

    .venv/bin/python -m stiltra retarget build/mag/sc8/stiltra_sc8__inv_2.mag \
        --template templates/sc16.toml --out build/mag/sc16/ \
        --json build/retarget/ \
        --source-schematic build/schematic/sc8/stiltra_sc8__inv_2.spice \
        --target-schematic build/schematic/sc16/stiltra_sc16__inv_4.spice

The retarget table gives the target's name. The retargeter works in whole
units of the 0.005 um grid, so no coordinate is ever rounded. The module
pipeline.py takes a run through the other modules of stiltra/retarget/, and
any refusal stops it with one line that names the source and the reason.
The names below are of that folder, so ``fold.fold_chain`` is fold_chain of
stiltra/retarget/fold.py.

Recognition
~~~~~~~~~~~

Magic stores a layer as tiles, which split a contact wherever a neighbour's
edge crosses it, so recognition first joins each layer's tiles again. It then
holds the drawing to the conventions of the architecture plan, section
Drawing conventions of the source cells. A shape that breaks one stops the
run, and the message names the layer, the shape's corners in um and the
convention. A refusal of the cell's properties or labels names the property
or label instead. These are the conventions that the code checks.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - convention
     - refused
   * - known layers only
     - metal2 and above, or any layer that is not diffusion, poly, a
       device, li1, met1, a contact or a well
   * - contacts are single squares
     - a licon or mcon shape that is not one 0.17 um square
   * - the cell's outline
     - no FIXED_BBOX, an outline that is not whole sites of the row height,
       or a LEFsite other than the source template's
   * - the template's well
     - an N well that is not the template's, full width with its overhang
   * - diffusion in its band
     - a gate or diffusion outside the template's N or P band, or N and P
       diffusion that touch
   * - vertical gates
     - a gate whose length in x is not devices.length, that lacks diffusion
       along its whole width on either side, or that has more than one net
       on a side
   * - chains
     - gates that overlap along a chain, or neighbours that do not share
       the diffusion between them
   * - taps under their rails
     - psubdiff or its contact above the middle of the gap, or nsubdiff or
       its contact below it
   * - hints
     - a mask hint other than NSDM, PSDM, HVTP, NPC and STDCELL
   * - labels
     - a label off li1, mcon, met1 or a well, a label on no shape, or two
       labels on one net

The parts of met1 and li1 inside the rails, the mcon in the met1 rails and
the N well are the template's. Recognition marks them and leaves them out of
the cell, and the emitter draws the target template's instead.

Nets come from the geometry. Touching shapes join when they conduct on a
common layer, and each contact joins its two layers, so a diffusion contact
joins diffusion to li1 and an mcon joins li1 to met1. A gate does not join
the diffusion on its two sides. Labels name the nets, and a net without a
label is called net1, net2 and so on from the left.

Each gate rectangle of scnmos, scpmoshvt or scpmos is a finger, with its gate
net and the diffusion net on each side. Diffusion and gates that touch form a
chain, whose fingers stand left to right. Neighbouring fingers in a chain with
one gate net, the same two diffusion nets and alternating sides are parallel
fingers, and we merge them into one device of their total width (design
review R12). sc8 inv_2's two 1.00 um pull-ups thus become one 2.00 um device
of two fingers, as in its schematic.

The devices are then matched to the sc8 schematic with networkx's graph
matcher. Both sides become a graph of devices and nets. A device node carries
its model, width and length, a net node its port name or none, and each edge whether
the net is the device's gate, one of its diffusions or both. When the graphs
match, every drawn device takes the name of its schematic instance. When they
do not, the run stops and names the first drawn device that has no
counterpart of its kind in the schematic (or the first device, when each
has one), with its band, place, model, width, fingers and nets. A source
with no device, such as the filler, needs no schematic, and a source with
devices and no schematic is refused.

Folding and the bound
~~~~~~~~~~~~~~~~~~~~~

Each device takes its target width from the sc16 schematic's instance of the
same name. An instance that the source lacks, or a drawn device that the sc16
schematic lacks, stops the run. ``fold.fold_chain`` then folds each chain
with the target band's finger budget and least device width from
templates/sc16.toml.

A device takes the fewest fingers that fit the budget, with the parity that
its place in the chain asks for (design review R1). At either end of a chain,
or when its two diffusions are one net, any count will do. Inside a chain a
device between two different nets needs an odd count, which keeps both end
nets where they were, and a device with one net at both ends, as one drawn
with two fingers, needs an even count. When the count is wrong, fold takes
one finger more if every finger stays at the least width or above. Otherwise
the chain breaks there. The widths of a device's fingers add up to its target
exactly, on the grid.

``bound.cell_bound`` works out a lower bound on the width from the folded
fingers alone, never from how the retargeter split them (design review R9).
For each band it counts the fewest chains that the fingers need, from the
Euler trails of each connected group of nets, and it lets an inner net that
joins only two fingers and goes nowhere else do without a contact. The wider
band, rounded up to whole sites, is the bound. doc/results/widths.md sets it
beside each cell's sites.

The vertical direction
~~~~~~~~~~~~~~~~~~~~~~

We do not compact in y. A band map, ``constraints.VerticalMap``, moves every
y of the source to the target.

* Below the N band nothing moves.
* Each diffusion band is scaled about its outer edge, the N band about its
  bottom and the P band about its top, by the ratio of its devices' target
  to drawn finger width. At doubled drive that ratio is 2, and a band
  without devices keeps its size.
* The gap between the bands is cut at its middle. What lies below the cut
  moves with the N band and what lies above it with the P band, and a shape
  across the cut stretches.
* Above the P band everything moves up with the top of the P band, which
  keeps the same distance to the power rail in both templates.

The map never shrinks a distance, so every spacing and enclosure that held in
y in the source holds in the target. It refuses a ratio under 1, a band that
would pass the target's finger budget, a y that would land off the grid, a
target gap narrower than the source's and templates whose P bands end at
different depths under the power rail.

Some shapes are placed with more care than the map alone gives them.

* A contact keeps its size and moves with its centre. The two layers that
  it joins grow under it to cover both its mapped outline and the moved
  contact.
* The contacts of each diffusion contact column are drawn again over the
  column's mapped height at the licon pitch, as many as fit, centred.
* A pin label moves with its centre and then snaps to the nearest track of
  the pin grid where its net's li1 holds the label whole. A pin with no such
  track stops the run.
* Each edge of an implant hint keeps its distance to the nearest edge of the
  template's implant bands, its own layer's first, then NSDM's and PSDM's,
  or to the nearest rail. A tap's swapped PSDM thus ends 0.04 um under the
  N band's NSDM edge in both templates, and its NSDM starts 0.04 um over the
  P band's PSDM edge, so the tap's hints land on the sc16 bands (design
  review R13). Full-width hints stay full width.
* Magic draws nitride around each poly contact. A gate contact row moves
  with its band and no longer lies inside the template's NPC band, and the
  nitride around it would stop a few nm short of the band, or of a
  neighbour's, which breaks npc.2. The NPC hint therefore grows, full width,
  to hold the nitride of every poly contact, as the kit's cells carry
  full-width nitride strips of their own heights. When that strip comes
  within npc.4 of a gate the run stops.

The horizontal direction
~~~~~~~~~~~~~~~~~~~~~~~~

In x we compact. ``constraints.build`` gives every left and right edge of
every target shape a variable, and merges the edges that lie at one x in
shapes that touch. A hint that reaches a cell edge is tied to it. Each rule
between two shapes becomes an edge of a graph of difference constraints.

* Every shape keeps its layer's least width, and contacts, contact columns,
  gates and labels keep their drawn width exactly.
* Every shape stays half its spacing from each cell edge.
* Two shapes apart in x whose y ranges overlap, or come closer than their
  spacing, keep that spacing in x. Besides the spacing of a layer to itself
  this covers licon.11 from a diffusion contact to a gate, licon.14 and
  licon.9 + psdm.5a from a poly contact to N and P diffusion, poly.4 and
  hvtp.4.
* Shapes that overlap keep the order of their edges, with the enclosure
  rules of contacts and of HVTP around the hvt pull-ups, and poly.7 between
  a gate and its diffusion.

Each edge weighs the rule's value, or the source's own distance where that
was less, so the source's x positions always satisfy the graph. Pin labels
keep their centres on site centres. The solver's range of x is twice the
source's width.

``compact.compact`` solves the graph with CP-SAT twice. The first solve finds
the fewest sites. The second, at that number of sites, finds the shortest
total li1 and then the least movement from the source's x. It leaves the li1
of pin nets out of the length: shortened, a pin loses its reach over the
pin grid's columns, where a router drops its vias. The least movement keeps
whatever the lengths leave free at the source's place, so the result does
not hang on the solver's search. Each solve runs with one worker, a fixed seed and a limit on conflicts
(SEED and CONFLICTS in compact.py), so a run gives the same cell every time,
and a solve that does not prove its optimum within the limit stops the run.
``Graph.longest`` gives the width without sites or pins as the longest path
through the graph, in networkx's topological order, and the record keeps it.
``compact.raw_width`` asks CP-SAT for the same width, so that the two
computations can be compared.

Emitting and the record
~~~~~~~~~~~~~~~~~~~~~~~

The emitter draws each shape at its solved x, fills each diffusion contact
column with contacts again and straps each terminal in li1 over its
contacts, the column's outline grown by li.5 in y.
It draws the target template's met1 and li1 rails with an mcon at each site
centre, the N well, the full-width hints across the new width, STDCELL over
the cell's box and the NPC strip. It then makes each Magic plane disjoint,
contacts over gates over diffusion and poly, and writes the .mag with the
labels, their ports and the properties that Magic's LEF writer reads
(FIXED_BBOX, LEFclass, LEFsite and LEFsymmetry).

The retarget step then runs Magic's full DRC on the written cell and writes
its record, build/retarget/CELL.json, which names its generator.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - key
     - holds
   * - sites, width_um
     - the cell's width in sites and in um
   * - source, source_sites
     - the sc8 source and its width in sites
   * - bound
     - the bound in sites, with each band's fingers, chains, contactless
       nets and width
   * - folds
     - each device's target width, drawn and target finger counts and
       finger widths
   * - breaks
     - each chain break, with its band, device and reason
   * - longest_path_um
     - the longest path through the graph in x
   * - solver
     - CP-SAT's status, its conflicts over both solves and the li1 length
   * - magic_drc_errors, magic_drc_rules
     - Magic's error count, and the count for each of Magic's reasons. A
       cell alone has no tap, so every cell with a well reports nwell.4,
       and every cell with devices LU.2 and LU.3 too

Magic's script and output stay in build/retarget/CELL.drc/. A DRC error does
not stop the step. The sign-off's drc check judges the cell.

Magic's mask-hint message
~~~~~~~~~~~~~~~~~~~~~~~~~

Magic 8.3.629 prints "Mask-hint property number of values is not divisible
by four.  Truncated." whenever it reads one of our cells, sc8 and sc16 alike.
The message is Magic's own misreading, and our hints come through whole. It
comes once for each whole rectangle of a hint, so a line such as ``string
MASKHINTS_HVTP 0 250 276 544`` gets one message, and Magic keeps the
rectangle. A hint that really is cut short, such as ``0 250 276``, is
dropped without any message. The sc8 files, which Magic writes itself with
``save``, draw the message just as the emitter's sc16 files do. A ``make -j2
all`` of 7751935 left 87 of these messages in ``build/lef/*/*.lef.log``, one
for each of the 87 hint rectangles of the 16 cells that have a LEF.

tests/test_mask_hints.py shows this. It loads three hand-written cells from
tests/cases/maskhints/ in Magic, with a hint of four, eight and three values,
prints what Magic holds with ``property`` and writes the GDS. The four-value
hint draws one message, Magic holds it unchanged, and the GDS has hvtp
(78/44) from (0, 1.25) to (1.38, 2.72) um, the hint exactly. The eight-value
hint draws two messages and keeps both rectangles, and the three-value hint
draws none and leaves no hvtp. The same test loads the 17 built layouts, the
listed cells of both templates and the sc8 filler. Each of their 81 hints,
91 rectangles in all, comes back from Magic whole, the messages number the
rectangles, and the GDS layer of each hint covers it. No implant, threshold,
nitride or areaid band is lost, so the message changes nothing in the GDS.

The dbReadProperties that we could read in Magic's database/DBio.c is older
than 8.3.629 and has no such message, so the test judges Magic by what it
does and will fail when a later Magic reads hints differently.

Limits of this release
~~~~~~~~~~~~~~~~~~~~~~

* The emitter re-widths the drawn fingers and draws no other finger count.
  When fold asks for another count or for a chain break, the run stops with
  the device's name. An sc16 cell therefore has its source's finger counts,
  and inv_4's two fingers a band are sc8 inv_2's two.
* A band grows by one ratio. When the fingers of one band would grow by
  different ratios, the run stops.
* The vertical direction is a map, not a compaction, so nothing moves down
  and no band shrinks.
* tests/test_fold.py and tests/test_bound.py hold fold and bound, and
  tests/test_magfile.py, test_recognise.py, test_constraints.py,
  test_compact.py and test_retarget.py the other modules. The width bound
  does not count the hvtp rules between scpmos and scpmoshvt fingers yet.

Sign-off
--------

The sign-off is ``signoff run``, of kind cells on the kit sky130, once for
each template, as ``signoff run signoff/sc8.toml`` and ``signoff run
signoff/sc16.toml``. ``make signoff`` runs both after ``make``, and ``make
test`` runs the Python tests first. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Each configuration includes its limits file, signoff/sc8.limits.toml or
signoff/sc16.limits.toml. The limits files are the specification's part,
with the kind, the kit, the corners and the specification rows. They are
locked, the lock check compares our copies with the locked ones on every
run, and we never edit them. Our own configuration holds the cell list, the
paths of the built views under build/, the [[rebuilt]] entries that compare
committed views with built ones (design review R4), and two cold corners for
the logic check until characterisation lands (design review R15).

signoff/pending holds a row for everything that is not met yet, each with its
reason. A row keyed by a configuration and check stands for a failing item of
the sign-off, and a row that no longer covers a failure has to go. Rows that
begin with ``stiltra:`` are our own list of every cell, block, fault and
study that is not built yet. No release is cut while the file holds a row.

The faults check plants bugs in a copy of the project and expects a check to
catch each. The plan gives the retargeter three faults, as patches under
tests/faults/ with a [[fault]] entry each in signoff/sc16.toml. Each patch
says in its first lines that it is a deliberate test bug, and each entry
rebuilds only its target cell with ``make build/mag/sc16/CELL.mag`` and names
that cell in its fails item, so that the fault builds do not remake the
library (design review R16). A patch names the module where it is now, so
unstrapped_drain.patch changes stiltra/retarget/emit.py, and a module that
moves takes its patches along in the same commit (design review R20).

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - fault
     - patch
     - must fail
   * - the contact-to-gate rule left out
     - tests/faults/no_licon_to_gate.patch
     - drc
   * - one finger's drain left unstrapped in sc16 inv_4 and buf_4
     - tests/faults/unstrapped_drain.patch
     - lvs
   * - fatg's internal XOR node cut
     - tests/faults/cut_xor_node.patch
     - lvs, and logic in a second entry

The unstrapped_drain patch is written, and its entry fails
lvs:stiltra_sc16__inv_4. The other two wait for the sc16 adders and stand
in signoff/pending.

What comes next
---------------

The adders come to sc16 on the same code. fa28_1, fatg_1 and ha_1 get their
sc16 schematics, rows in the retarget table and places on the sc16 list, and
become fa28_2, fatg_2 and ha_2. fa14 and the 4:2 compressor follow once they
are drawn in sc8. fa14 may use pfet_01v8 pass devices, which recognition
already takes beside the hvt pull-ups, with hvtp.4 in the graph. The width
bound does not count the hvtp rules yet.

Characterisation comes next, with its decks in char/ and its Python in
stiltra/char/, on the netlists that ``signoff extract`` writes. It will write
Liberty for each corner under build/lib/, and the Verilog models will then
take their delays from it. The architecture
plan, section Characterisation, gives the method and its budget.

The sc16 block will place and route every sc16 row cell on the stiltra16
site with the tracks of flow/sc16/tracks.tcl. It will hold an 8-bit
ripple-carry adder for each full-adder topology with a half adder at bit 0, a
row of eight 4:2 compressors, and inverters, buffers, ties, taps and fill,
and OpenSTA will time it with our Liberty.

The study will compare every topology in both templates with the kit's
fa_1, fa_2 and ha_1.

The next release adds the complementary pass-transistor adder (fcpl), the
16-transistor adder (fa16) and retargeting from sc16 back down to 2.72 um
rows. Retargeting down folds every doubled device and shrinks both bands, so
it needs the emitter to draw new finger counts and chain breaks, and the
vertical direction to move shapes down.
