Templates
=========

A template fixes the numbers that every cell of a row shares: the row height,
the site, the rails, the wells, where the diffusion may go, the implant bands
and the pin grid. We keep each template in one TOML file under templates/, and
every tool reads it from there. The Magic drawing scripts get it as Tcl
variables (``python -m stiltra template-tcl``), and the tests load it with
``stiltra.template``, which refuses a missing key, a garbled value, a number
off the 0.005 um grid and a kit that is not under PDK_ROOT.

Coordinates are in um from the cell's lower left corner.

sc8, the source template
------------------------

The sc8 cells are ordinary sky130_fd_sc_hd cells as far as any tool can tell,
so most numbers are the kit's own. We draw the adders here and retarget them
later.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - number
     - value
     - reason
   * - row height
     - 2.72
     - Eight tracks of 0.34, the height of sky130_fd_sc_hd, so our cells
       share rows with the kit's.
   * - site
     - unithd, 0.46 by 2.72
     - The kit's own site. Every cell is a whole number of sites wide.
   * - met1 rails
     - 0.48 wide, centred on y = 0 (VGND) and 2.72 (VPWR)
     - The kit's rails. A via pad on the met1 track at y = 0.51 keeps the
       0.14 um m1.2 spacing to a rail of this width and no wider (design
       review R3).
   * - li1 rails
     - 0.17 wide under the met1 rails, mcon at x = 0.23 + 0.46 i
     - One mcon in each site, at the site centres, as in the kit's cells.
   * - nwell
     - y from 1.305 to 2.91, 0.19 beyond each side
     - The kit's well. P diffusion from 1.485 keeps the 0.18 um enclosure,
       and N diffusion up to 0.885 stays 0.42 um away, more than the
       0.34 um that the rules ask.
   * - N diffusion
     - from y = 0.235, at most 0.65 a finger
     - 0.65 is the kit's drive-1 pull-down. The band ends at 0.885.
   * - gap between bands
     - 0.60
     - It holds one row of gate contacts. A poly contact at y 1.075 to 1.245
       keeps 0.19 um to N diffusion and 0.235 um to P diffusion.
   * - P diffusion
     - up to y = 2.485, at most 1.00 a finger
     - 1.00 is the kit's drive-1 pull-up. The band starts at 1.485.
   * - nsdm
     - y from -0.19 to 1.015, the cell's whole width
     - Measured on the GDS that Magic writes for sky130_fd_sc_hd__inv_1.
   * - psdm
     - y from 1.355 to 2.91, whole width
     - The same measurement.
   * - hvtp
     - y from 1.25 to 2.72, whole width
     - The same measurement.
   * - npc
     - y from 0.975 to 1.345, whole width
     - The same measurement. A cell with more than one row of gate
       contacts adds its own nitride between the bands.
   * - pins
     - li1, centred on x = 0.23 + 0.46 i and y = 0.17 + 0.34 j
     - The kit's routing grid, so a router reaches every pin from met1.
   * - devices
     - sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, L = 0.15
     - Drawn as Magic's standard-cell types scnmos and scpmoshvt, so the
       0.36 um standard-cell minimum nfet width applies.
   * - areaid.standardc
     - 81/4 over the cell's box
     - Marks every cell as a standard cell for the kit's rules.

How we measured the implant bands
---------------------------------

For a kit cell Magic does not draw the implants itself. The .mag file names
the kit's GDS, and ``gds write`` copies the cell from there. We loaded
sky130_fd_sc_hd__inv_1 in Magic with the sky130A technology, wrote its GDS and
read the layer extents with KLayout. Those are the four bands above, and the
test in tests/test_implants.py repeats the measurement on every run.

When we clear that GDS property and let Magic write the inverter from its
drawing, it grows each implant 0.125 um around its diffusion instead, so nsdm
stops at y = 1.01 and psdm starts at 1.36, only over the transistors. Cells
drawn that way leave slivers between themselves and a kit neighbour. Our
inverter, drawn without the bands in a trial before the first commit, failed
the sign-off's abutment check on nsdm.1, psdm.1, hvtp.2 and npc.2 next to the
kit's cells. Each drawing script
therefore writes the bands as Magic mask hints (MASKHINTS_NSDM and so on)
across the whole cell, and MASKHINTS_STDCELL puts areaid.standardc over the
cell's box, which the tap needs because Magic draws that layer only around
transistors.

The tap
-------

The tap, stiltra_sc8__tap_1, is one site wide with the kit's welltap form:
two ports, VGND and VPWR. Its substrate tap sits under the ground rail and its
well tap under the power rail, each one contact wide so that taps placed side
by side keep the 0.27 um diffusion spacing. Its implants swap bands: psdm over
the substrate tap and nsdm over the well tap. Thin strips of the neighbours'
own implant run under each rail, and the tap's own implant stops 0.38 um from
the neighbours' bands, the implant spacing.

Drawing within the template
---------------------------

The drawing procedures in cells/draw.tcl take the rails, wells, bands and
ports from the template and leave the cell script to place diffusion, gates,
contacts and wiring. A few rules shape every cell, and it helps to know them
before drawing one:

* li1 over a contact must reach 0.08 um past it on two opposite sides. Where
  a contact column ends near a rail, its li1 still has to clear the li1 rail
  by 0.17 um, so signal contacts stop at y 0.335 and 2.385
  (``draw::signal_contacts``).
* A poly contact keeps 0.19 um from N diffusion and 0.235 um from P
  diffusion.
* The full adder has two rows of gate contacts, at y 0.945 and 1.515, so
  that neighbouring gates' poly pads keep the 0.21 um poly spacing, and four
  met1 tracks between the two straps that join its split internal nodes.
  No net crosses the gap in li1, which the gate contacts fill. cn, sn, COUT
  and SUM cross on short met1 straps near the cell ends instead, where the
  input buses have ended, and that is what fits the cell in the kit's 16
  sites.
* A pass device that an hvt PFET cannot bring to the rail may be drawn as
  scpmos (pfet_01v8), as fa14 may need. The retargeter has to accept it
  beside scpmoshvt, with the hvtp rules between neighbouring gates.
