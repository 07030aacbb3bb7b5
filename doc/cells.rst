Cells
=====

Each section below describes one drawn cell: its circuit, how it shares
diffusion, where it uses pass transistors, how it is drawn and how wide it is
beside the kit's nearest cell. All sc8 cells are drawn in Magic Tcl
(cells/sc8/), one script a cell, with the procedures of cells/draw.tcl, and
held by LVS to their xschem schematics (schematics/sc8/). Widths are in
unithd sites of 0.46 um, and every sc8 cell is 2.72 um tall.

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
   * - stiltra_sc8__tap_1
     - 0
     - 1
     - sky130_fd_sc_hd__tapvpwrvgnd_1, 1

The site counts are the cells' widths as `signoff run signoff/sc8.toml`
measures them (its figures line gives each area). The kit's are the SIZE lines
of its LEF.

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
Six horizontal met1 tracks carry A, B, CIN, cn and the split internal nodes,
and short vertical met1 straps near the cell ends take cn, sn, COUT and SUM
across the gap, where the input lines have ended. That is what fits the cell
in the kit's 16 sites. All pins are li1 on the pin grid.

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
gate and the SUM inverter. B is one li1 line on the track at y = 1.53. A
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
the kit's inv_1. The gate contact sits left of the devices in the gap, and
the output strip runs up the right side between the two drain contacts.

stiltra_sc8__tap_1
------------------

A one-site well and substrate tap in the kit's welltap form, with the ports
VGND and VPWR only. A contact column of psubdiff under the ground rail and of
nsubdiff under the power rail, crossed by no poly, ties the wells to the
rails. Its implant bands are swapped against the template's, and
doc/templates.rst explains how they meet the neighbours' bands.
