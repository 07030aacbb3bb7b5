Cells
=====

We draw every sc8 cell by hand in Magic Tcl, one script a cell in
cells/sc8/, with the procedures of cells/draw.tcl, and LVS holds each to its
xschem schematic in schematics/sc8/. An sc8 cell is 2.72 um tall and a whole
number of unithd sites of 0.46 um wide, so it abuts the kit's cells in
sky130_fd_sc_hd rows. The retargeter makes the sc16 cells from these
drawings, so they are not drawn and have no section here.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - cell
     - devices
     - sites
     - kit's nearest cell, sites
   * - stiltra_sc8__fa28_1
     - 28
     - 16
     - sky130_fd_sc_hd__fa_1, 16
   * - stiltra_sc8__fatg_1
     - 24
     - 20
     - sky130_fd_sc_hd__fa_1, 16
   * - stiltra_sc8__ha_1
     - 14
     - 10
     - sky130_fd_sc_hd__ha_1, 10
   * - stiltra_sc8__inv_1
     - 2
     - 3
     - sky130_fd_sc_hd__inv_1, 3
   * - stiltra_sc8__inv_2
     - 2
     - 3
     - sky130_fd_sc_hd__inv_2, 3
   * - stiltra_sc8__buf_1
     - 4
     - 3
     - sky130_fd_sc_hd__buf_1, 3
   * - stiltra_sc8__buf_2
     - 4
     - 4
     - sky130_fd_sc_hd__buf_2, 4
   * - stiltra_sc8__tie_1
     - 2
     - 3
     - sky130_fd_sc_hd__conb_1, 3
   * - stiltra_sc8__tap_1
     - 0
     - 1
     - sky130_fd_sc_hd__tapvpwrvgnd_1, 1

The site counts are the cells' widths as ``signoff run signoff/sc8.toml``
measures them in ``.ci/run`` (its figures line gives each area, and
doc/results/ci.md names the commit). The kit's are the SIZE lines of its
LEF. The sc8 filler, stiltra_sc8__fill_1, is drawn too but is not on
the cell list, for the reason in its section below.

The schematic holds a two-finger output as one device of the whole width,
since the circuit is one transistor of that width and LVS merges the drawn
fingers. So inv_2 has 2 devices and buf_2 has 4, where the plan's cell table
counts 3 and 6.

stiltra_sc8__fa28_1
-------------------

The 28-transistor mirror adder with an output inverter on each output. The
carry half computes cn, the complement of COUT, with the mirror's two
branches (A and B in series, and CIN in series with A or B). The sum half
computes sn, the complement of SUM, from cn and the three inputs. The
inverters on cn and sn give COUT and SUM, so every output is driven by a gate
and the cell has no pass transistors.

All devices are nfet_01v8 and pfet_01v8_hvt at L = 0.15. The inner devices
are 0.42 um (N) and 0.63 um (P). The two output inverters are 0.65 and 1.00,
the kit's drive-1 sizes.

Fourteen gate columns, each an N device above a P device on one poly strip,
sit in two diffusion chains a band. Below, a gate is in brackets between the
diffusion nets on either side of it, as the N band reads from left to right.

* The first chain holds the COUT inverter and the carry mirror:
  COUT [cn] VGND [B] n1 [A] cn [CIN] n2 [A] VGND [B] n2.
* The second chain holds the sum mirror and the SUM inverter:
  VGND [A] n3 [B] VGND [CIN] n3 [cn] sn [CIN] n4 [B] n5 [A] VGND [sn] SUM.

Each device shares both its diffusion ends with its neighbours, except at
the single break between the chains. The P band follows the same order with
p1 to p5 in place of n1 to n5 and VPWR in place of VGND.

The gap between the bands holds two rows of gate contacts, at y = 0.945 and
1.515, so that neighbouring gates' poly pads keep the 0.21 um poly spacing.
Six horizontal met1 tracks carry A, B, CIN, cn and the split internal nodes.
No net crosses the gap in li1, because the gate contacts' li1 fills it, so
short vertical met1 straps near the cell ends take cn, sn, COUT and SUM
across, where the input lines have ended. That is what fits the cell in the
kit's 16 sites. Where two vias on neighbouring tracks would come too close, a
via moves sideways on a widened piece of its gate's li1 strip. All pins are
li1 on the pin grid.

Pin access
~~~~~~~~~~

The place-and-route trial that the architecture describes (section Drawing
conventions of the source cells) found that B and CIN each offered a router
one on-track via site, against the library goal of two, and that most of the
detailed router's first-pass violations sat at the end of B's met1 line. We
reworked the met1 between the rails for it. The devices, the schematic and the
order of both diffusion chains are as they were.

The trouble was that B's and CIN's lines sat off the router's met1 tracks, B's
at y = 1.515 and CIN's at 1.84 against the router's 1.53 and 1.87. A router's
wire along B came within 0.125 um of CIN's mcon pads, and a router's via pad on
B within 0.11 um of CIN's line, wherever CIN's line ran above. The changes:

* B's line is on the router's track at 1.53, so a router's wire along it stays
  inside it. It also runs on past its last via to x = 6.37, so that a via1 pad
  at x = 6.21 lands on it whole.
* CIN's line is at 1.855. There its mcon pads keep 0.14 um from a wire on B's
  track below and from the pads of the P-side nodes above (y = 2.225). CIN's li1
  then reaches 1.94, so the inner P contacts move up 0.015 to keep 0.17 um of
  li1 spacing from it.
* Column 11 reaches CIN through a li1 link along the low contact row from
  column 9, under gate 10's strip, instead of through its own via. CIN's met1
  line now ends at column 9 (x = 4.735), which leaves the right end of B's line
  free of it. The link needs the inner N contacts 0.015 lower, for its li1
  spacing to them.
* The B via of column 8 sits 0.21 left of its gate, at x = 3.95, where its pad
  clears a router's via on CIN at x = 4.37.
* CIN's label moves onto the link, at the pin grid point (5.29, 0.85).

The on-track via sites of each pin, counted from the LEF by

.. code-block:: sh

   python3 -m stiltra pin-access lef/sc8/stiltra_sc8__fa28_1.lef \
       --techlef $FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef \
       --tracks $FLOW_HOME/platforms/sky130hd/make_tracks.tcl

on the LEF before the rework and on the one now committed:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - pin
     - before
     - after
     - sites after, x and y in um
   * - A
     - 5
     - 5
     - (2.53, 0.85) (3.45, 0.85) (4.37, 0.85) (5.75, 0.85) (6.21, 0.85)
   * - B
     - 1
     - 3
     - (1.15, 1.53) (5.75, 1.53) (6.21, 1.53)
   * - CIN
     - 1
     - 2
     - (3.45, 1.87) (4.37, 1.87)
   * - COUT
     - 2
     - 2
     - (0.23, 0.51) (0.23, 2.21)
   * - SUM
     - 2
     - 2
     - (7.13, 0.51) (7.13, 2.21)

B has no site from x = 1.61 to 4.83, under CIN's line, nor at 5.29, over gate
10's pad on the cn track. CIN has no more than two because its other track
points fall within 0.14 um of the P-side pads above it or of B's pads below.

stiltra_sc8__fatg_1
-------------------

The transmission-gate full adder with restoring stages, 24 devices. Four
inverters make an, bn, cn and xn from A, B, CIN and the xor node x. Three
pairs of transmission gates then select x = B ? an : ab, SUM = x ? cn : cb and
COUT = x ? cb : ab. In the 20-device TG-based adder of the reference
comparison (Relative Performance Analysis of Different CMOS Full Adder
Circuits, section 2.6 and Table 1), A and CIN stand in place of ab and cb at
the sources of these gates. The restoring stages add
two inverters, four devices: ab from an (MN7 and MP7 in the schematic) and cb
from cn (MN1 and MP1). So every input pin drives gates only, each output is
one transmission gate away from an inverter's output, and x drives only
gates (the xn inverter and the select inputs of the SUM and COUT gates). Every
nfet is 0.42 um and every pfet_01v8_hvt 0.63 um wide, at L = 0.15.

COUT is not free of hazards. On a single-input change of A or B that leaves
COUT unchanged, it glitches far past the library's 10% goal, because the
select x settles after ab (design review R17).

The twelve gate columns, left to right, with the diffusion nets on either side
of each device:

.. list-table::
   :header-rows: 1
   :widths: 8 12 18 12 18 32

   * - column
     - N gate
     - nfet
     - P gate
     - pfet
     - stage
   * - 1
     - cn
     - cb, VGND
     - cn
     - cb, VPWR
     - cb inverter (restoring)
   * - 2
     - CIN
     - VGND, cn
     - CIN
     - VPWR, cn
     - cn inverter
   * - 3
     - x
     - cn, SUM
     - xn
     - cn, SUM
     - SUM gate
   * - 4
     - xn
     - SUM, cb
     - x
     - SUM, cb
     - SUM gate
   * - 5
     - x
     - cb, COUT
     - xn
     - cb, COUT
     - COUT gate
   * - 6
     - xn
     - COUT, ab
     - x
     - COUT, ab
     - COUT gate
   * - 7
     - an
     - ab, VGND
     - an
     - ab, VPWR
     - ab inverter (restoring)
   * - 8
     - A
     - VGND, an
     - A
     - VPWR, an
     - an inverter
   * - 9
     - B
     - an, x
     - bn
     - an, x
     - x gate
   * - 10
     - bn
     - x, ab
     - B
     - x, ab
     - x gate
   * - 11
     - x
     - xn, VGND
     - x
     - xn, VPWR
     - xn inverter
   * - 12
     - B
     - VGND, bn
     - B
     - VPWR, bn
     - bn inverter

Columns 1 to 10 share one chain in each band, from cb to ab, and columns 11
and 12 a second one after a single break. Every device shares both its
diffusion ends with its neighbours except at the break and the cell ends, and
the P band has the same nets as the N band. The pass transistors are columns
3 to 6 and 9 and 10. Each of them has different gate nets in N and P, so its
poly is split in the gap between the bands: the N gate ends in a contact in
the low row (y = 0.945) and the P gate in one in the high row (y = 1.53).

Most of the routing runs in the gap. Nets that join their N and P diffusion
cross it on vertical li1 strips between the columns (cn, SUM, COUT, an, x, ab,
xn and bn), and cb crosses on a met1 strap at the left end. Six met1 tracks,
at the heights of fa28_1's, carry the rest: cb and ab on the two tracks over
the bands (y = 0.495 and 2.225), and x, xn, B and bn on the four in the gap.
Two contacts in one column can share a li1 strip only when the low one goes
down to the track at y = 0.865 or, with the high contact's li1 reaching
sideways, to the one at 1.19. As x and xn change rows from one column to the
next, each needs two tracks over columns 3 to 6: x takes 0.865 and 1.84,
joined by a li1 strip right of column 6, and xn takes 1.19 and 1.515, joined
by a met1 strap between columns 4 and 5. From there on x and xn have one
track each and pass over the x gate to their inverter at the right end.
Column 10's two contacts sit 0.17 um to either side of its gate, each on a
strip of its own, so that they meet column 9's B and bn lines directly and
leave the other two tracks free for x and xn. cn and an reach the gates that
they drive along a contact row in li1, over the column between. The xor node
is labelled x on its strip between columns 9 and 10, at y = 1.19.

The cell keeps every drawing convention. As in ha_1, li1 runs over pfet gates
in a few places (the CIN pin, and the li1 up to the track at y = 1.84 over
columns 4, 6 and 11 and the x join), a case that the retargeter must handle.

The cell is 20 sites, 9.20 by 2.72 um, 25.024 um2 in the figures of
``signoff run signoff/sc8.toml``: four sites more than sky130_fd_sc_hd__fa_1
(16 sites) and over the locked goal of 20.02 um2. The width comes from the
li1 strips in the gap, 22 of them at 0.34 um or more apart (one for each
column, a second for column 10, one for each of the eight crossing nets and
one for the x join), with 0.43 um between two strips whose vias sit on
neighbouring tracks and the break between the chains. A denser arrangement
would have to share strips between contacts and crossing nets, which this
drawing does not try.

The script places most columns by their spacing to the one on their left:
0.215 um from a gate to its diffusion contact, 0.34 um between lanes through
the gap and 0.43 um where two vias sit on neighbouring tracks. Two columns
with gate contacts in the same row would need 0.48 um. The li1 over the high
contacts of columns 4 and 6 reaches sideways, so the lanes beside them keep
at least 0.42 um from them. The SUM and COUT lanes and column 12's strip,
which carries B, sit on pin columns, at x = 2.07, 3.45 and 8.51.

The met1 lines of x, xn, B and bn and of cb and ab run over much of the
pins' li1, so the pins offer a router few places for a via. A and SUM, which
are li1 alone otherwise, therefore each have a short met1 line of their own
on a stretch of a router's met1 track that no other line uses. A's runs at
y = 0.85 from x = 4.67 to 5.435, between the ends of x's and B's lines on the
0.865 track, with its via on column 8's strip. SUM's runs at y = 1.19 from
x = 0.53 to its lane, left of the lines that cross the lane, with its via on
the lane. Nothing else moved. The on-track via sites, counted by
``python3 -m stiltra pin-access`` as for fa28_1, before and after these two
lines:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - pin
     - before
     - after
     - sites after, x and y in um
   * - A
     - 1
     - 2
     - (4.83, 0.85) (5.29, 0.85)
   * - B
     - 4
     - 4
     - (5.75, 0.85) (6.21, 0.85) (6.67, 0.85) (8.51, 0.85)
   * - CIN
     - 2
     - 2
     - (0.69, 1.53) (0.69, 1.87)
   * - COUT
     - 2
     - 2
     - (3.45, 0.51) (3.45, 2.21)
   * - SUM
     - 1
     - 3
     - (0.69, 1.19) (1.15, 1.19) (2.07, 1.87)

On its lane alone SUM had the one site at y = 1.87. Lines of other nets
cross the lane on four of the other tracks, and a via pad on the fifth, at
(2.07, 1.19), comes within 0.125 um of the x and xn lines at 0.865 and 1.515,
which sit 0.015 off the router's tracks.

stiltra_sc8__ha_1
-----------------

The half adder makes COUT = A & B and SUM = A ^ B with 14 devices and no
pass transistors. A NAND2 makes cn = !(A & B), and an inverter turns it into
COUT. An OAI21 makes sn = !((A | B) & cn), the XNOR of A and B, and a second
inverter turns it into SUM. The output inverters have the kit's drive-1
sizes, nfet 0.65 and pfet_01v8_hvt 1.00. The NAND and the OAI use 0.42 and
0.63, like the inner stages of the full adder.

Seven gate columns carry the devices. The table gives the nets on each side
of each device, left to right.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 40

   * - column
     - gate
     - nfet
     - pfet
     - stage
   * - 1
     - cn
     - COUT, VGND
     - COUT, VPWR
     - COUT inverter
   * - 2
     - A
     - cn, n1
     - VPWR, cn
     - NAND
   * - 3
     - B
     - n1, VGND
     - cn, VPWR
     - NAND
   * - 4
     - cn
     - VGND, n2
     - VPWR, sn
     - OAI
   * - 5
     - B
     - n2, sn
     - sn, p2
     - OAI
   * - 6
     - A
     - sn, n2
     - p2, VPWR
     - OAI
   * - 7
     - sn
     - VGND, SUM
     - VPWR, SUM
     - SUM inverter

All seven pfets share one chain. The five NAND and OAI nfets share a second
chain, with VGND shared between the NAND and the OAI, and each inverter's
nfet stands alone across a 0.27 um break. The breaks let the inverters' gate
contacts move sideways into free space and give li1 room to bring cn and sn
to them.

The inverters' gate contacts sit in the single row between the full-width
bands. The inner gates use a low row at y = 0.945 and a high row at 1.53, and
neighbouring gates never share a row unless their contacts move apart. cn
and sn rise from their N contacts in the breaks and run through the P band to
their P contacts, then along the tracks between the bands to the OAI's cn
gate and the SUM inverter, cn on the track at y = 0.85 under the A and B
contacts and sn on the one at 1.19. The inner N contacts sit low, so that
their li1 clears cn's line, and the inner P contacts sit low or high in the
band, so that li1 lines pass between them. B is one li1 line on the track at
y = 1.53. A
needs met1, a line on the track at y = 1.19 and a short strap up to its OAI
contact, and the OAI node n2 is joined by met1 on the track at y = 0.51.
COUT and SUM are li1 strips at the cell ends, on the pin columns x = 0.23 and
4.37. The cell keeps every drawing convention, but li1 over the pfet gates
(cn and sn in the P band) is a case that the retargeter must handle.

The cell is 10 sites, 4.60 by 2.72 um, 12.512 um2 in the sign-off's figures,
the same as sky130_fd_sc_hd__ha_1 and within the locked goal of 12.52 um2. Nine
sites would need the NAND, the OAI and both inverters in one N chain with a
single break. In the gate orders with one break that we tried, either cn and
sn cross or an inverter's gate contact has no room for its li1, and either
way more nets need met1 on the tracks that the input pins use.

stiltra_sc8__inv_1
------------------

A 0.65 um nfet and a 1.00 um pfet_01v8_hvt on one gate, in three sites as
the kit's inv_1. The source contacts sit left of the gate and the drain
contacts right of it. The gate contact is at the cell's left end in the gap,
where a poly pad reaches it from the gate, and the A strip runs up the left
pin column over four met1 tracks, from y = 0.425 to 1.615, 0.17 um clear of
the source strips. The output strip is widened from the drain contacts to the
right pin column over the whole height between the li1 rails.

The first drawing put the gate contact between two met1 tracks and the output
strip between two pin columns, so A offered a router no via site and Y one.
The redrawn cell keeps the devices and the three sites and gives A 4 sites
and Y 6. The kit's inv_1 offers none for either pin by the same count.

Row cells and their pins
------------------------

Each signal pin should offer a router at least two on-track via sites, the
library goal of the architecture (section Drawing conventions of the source
cells). We count them from the LEF with ``python3 -m stiltra pin-access``, at
the sky130hd tracks and with the pads of its technology LEF. The table gives
our row cells beside the kit's cells of the same size, both counted by that
command on the committed LEF and on the kit's sky130_fd_sc_hd.lef.

.. list-table::
   :header-rows: 1
   :widths: 26 10 12 30 22

   * - cell
     - pin
     - sites
     - at x (um)
     - kit's cell, sites
   * - stiltra_sc8__inv_1
     - A
     - 4
     - 0.23
     - inv_1, 0
   * - stiltra_sc8__inv_1
     - Y
     - 6
     - 1.15
     - inv_1, 0
   * - stiltra_sc8__inv_2
     - A
     - 2
     - 0.23 and 1.15
     - inv_2, 1
   * - stiltra_sc8__inv_2
     - Y
     - 6
     - 0.69
     - inv_2, 6
   * - stiltra_sc8__buf_1
     - A
     - 2
     - 0.23 and 0.69
     - buf_1, 1
   * - stiltra_sc8__buf_1
     - X
     - 6
     - 1.15
     - buf_1, 3
   * - stiltra_sc8__buf_2
     - A
     - 2
     - 0.69
     - buf_2, 1
   * - stiltra_sc8__buf_2
     - X
     - 3
     - 1.15
     - buf_2, 3
   * - stiltra_sc8__tie_1
     - HI
     - 4
     - 0.23
     - conb_1, 4
   * - stiltra_sc8__tie_1
     - LO
     - 4
     - 1.15
     - conb_1, 4

All these cells keep their supplies on the rails only, so the pads have to
clear the rails alone unless the cell has met1 of its own. buf_1 and buf_2
have, and their sections say which pads it costs.

stiltra_sc8__inv_2
------------------

The inverter at twice inv_1's drive: two 0.65 um nfet fingers and two 1.00
um pfet_01v8_hvt fingers, in three sites as the kit's inv_2. The schematic
holds one nfet of 1.30 um and one pfet of 2.00 um.

The fingers share the drain in the middle column, x = 0.69, which is a pin
column, so the Y strip gives a site on each of the six met1 tracks between the
rails. The sources at x = 0.26 and 1.12 go to the rails. The chain reaches
0.135 um from each cell side, half the diffusion spacing, which leaves no room
for the gate contact beside the chain. A poly bar in the gap joins the two
gates under the Y strip and ends in a gate contact at each cell end, and each
contact's li1 covers a pin column on the track at y = 1.19. The two li1 pieces
are one pin in the LEF, so A offers two sites where a single contact would
give one.

stiltra_sc8__buf_1
------------------

An inverter from A to an and a second one from an to X, in three sites as the
kit's buf_1. Both stages are 0.52 um nfets and 0.79 um pfet_01v8_hvt, the
kit's buf_1 sizes, in one chain: an, the A gate, the shared rail contact, the
an gate and X, at x = 0.26, 0.69 and 1.12 for the contacts. A narrower first
stage would need a step in the chain that the three sites don't hold (the
0.075 um poly spacing to the step on one side and the 0.25 um diffusion
extension past the gate on the other), and at full width the gap holds only
one row of gate contacts.

The narrower bands leave the gap room for three li1 rows. an leaves its drain
contacts at the left end and runs round the A contact in the rows at
y = 0.85 and 1.53 to the an gate contact on the output column. A sits
between them on the track at y = 1.19, on li1 across the pin columns
x = 0.23 and 0.69. To let the an rows pass, the N contacts sit low and the P
contacts high, and X joins its N and P drains with a met1 strap on the
output column. The strap is 0.14 um wide between its mcon pads, so that the
router's via1 pad on A at x = 0.69 keeps 0.14 um from it, and it gives X a
met1 site on all six tracks.

stiltra_sc8__buf_2
------------------

A buffer with a two-finger output stage, in four sites as the kit's buf_2.
The first stage is a 0.65 um nfet and a 1.00 um pfet_01v8_hvt, and the
output is two fingers of each, which the schematic holds as 1.30 and 2.00
um. The chain runs an, the A gate, the shared rail contact, an, X, an and
the end rail contact, with contacts at x = 0.275, 0.705, 1.135 and 1.565.

The first stage is at full width, like the output. A narrower one would need
0.045 um more between the A gate and the first output finger than four sites
hold, for the same reason as in buf_1. So the gap holds one row of gate
contacts, at y = 1.16. A poly bar under the X strip joins the output gates,
and their contact sits at the right end. an reaches it on met1: a strap from
its N drain at the left end up to a line on the track at y = 1.53, and along
that line to the right end. A's contact sits on its gate, and A's li1 runs
up the pin column x = 0.69 over the tracks at y = 0.85 and 1.19, where the
shared rail contact has a single low contact in N. The rail contact at the
right end starts high in P, above an's li1 to the output gate contact. The
an strap holds its mcon by 0.03 um sideways and 0.06 um along it, so that a
via1 pad on A keeps 0.14 um from it.

X is widened to its pin column next to the bands only. The an line takes
the track at y = 1.53 from X, and a wider strip near the output gate contact
would come within the li1 spacing of it, so X offers three sites, at
y = 0.51, 1.87 and 2.21.

stiltra_sc8__tie_1
------------------

The tie cell gives a constant high on HI and a constant low on LO through a
transistor each, so that no gate of the block connects to a rail directly.
It is a cross-coupled pair: a 0.63 um pfet_01v8_hvt pulls HI up with its
gate on LO, and a 0.42 um nfet pulls LO down with its gate on HI. Three
sites, as the kit's conb_1, which ties its outputs to the rails through two
short poly resistors instead.

We chose the pair over a diode-connected device for each output, which needs
four devices, because two suffice and the pair has only one state that a
device holds. HI's only DC paths are the pfet's channel to VPWR and its
drain junction to the n-well, so at DC HI is at VPWR, the nfet is on and LO
is at VGND. In the other state, HI low and LO high, both devices are off and
nothing holds it: the pfet's leakage and junction pull HI up, and the nfet's
pull LO down. At 1.80 V both nodes start low at power-up, so the pfet conducts
from the start and HI follows VPWR. At 1.20 V this fails. The rising supply
carries LO up through the gate capacitance of the pfet and of the loads, so
the pfet starts below its threshold. HI then lags VPWR, and when cold, HI and
LO can both sit near mid-supply well after the supply is up, until the pair
settles. Logic that a tie cell feeds must stay in reset until then.
stiltra_sc16__tie_2 behaves the same way. The sign-off's logic check finds
HI high and LO low at each corner of signoff/sc8.toml, and those corners are
all at 1.80 V, so it says nothing about power-up at 1.20 V.

The devices sit on one gate column, split in the gap. The N gate ends in a
contact on a low row at the left and the P gate in one on a high row at the
right, with 0.255 um of poly spacing between their pads, which the narrow
bands allow. HI runs from the P drain at the left down to the N gate contact
and is widened to the left pin column, and LO runs from the N drain at the
right up to the P gate contact and is widened to the right pin column. Each
offers four sites.

stiltra_sc8__tap_1
------------------

A one-site well and substrate tap in the kit's welltap form, with the ports
VGND and VPWR only. A contact column of psubdiff under the ground rail and of
nsubdiff under the power rail, crossed by no poly, ties the wells to the
rails. Its implant bands are swapped against the template's, and
doc/templates.rst explains how they meet the neighbours' bands.

The sc8 filler
--------------

stiltra_sc8__fill_1 is one site of rails and nothing else: the met1 and li1
rails with their mcon, the n-well, the implant and threshold bands of the
template and the four supply ports of the kit's fillers, with no diffusion,
poly or nitride. It is the retargeter's source for stiltra_sc16__fill_1.

It is not on the sc8 cell list. In diffusion, poly and first metal, the
layers that the sign-off's 'original' check compares, it is exactly
sky130_fd_sc_hd__fill_1, so it would be a copy of a kit cell in our library,
and sc8 rows take the kit's fill cells instead (design review R14). The check
itself leaves cells with no device out, as its note says, so it would not
have caught this. `make` draws the filler into build/mag/sc8/ beside the
listed cells, and nothing else is built or signed off for it. Its sign-off
comes with stiltra_sc16__fill_1.
