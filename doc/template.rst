Cell template
=============

Every cell of the library is built on one double-height template, whose numbers stand
in ``frond_keeper/template.py``. Lengths are in micrometres on the 0.005 um
manufacturing grid, and the origin is the lower left corner of the cell box.

Site and outline
----------------

The site ``frond_keeper_dh`` is 0.46 wide and 5.44 high, which is two sky130_fd_sc_hd
rows of 2.72. It is defined in lef/frond_keeper_site.lef with CLASS CORE and
SYMMETRY X Y, and a block makes rows of it with
``initialize_floorplan -additional_sites frond_keeper_dh``. A cell is a whole number of
sites wide and one site high.

prBoundary (235/4) and areaid.standardc (81/4) each cover exactly the cell box. There is
no tap inside a cell.

Rails
-----

Three met1 rails run the full width of the cell, from x = 0 to the cell width. Under each
lies a li1 rail of the same length, centred on it and joined to it by mcon.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Rail
     - Net
     - met1, y
     - li1, y
   * - lower
     - VGND
     - -0.24 to 0.24
     - -0.085 to 0.085
   * - middle
     - VPWR
     - 2.48 to 2.96
     - 2.635 to 2.805
   * - upper
     - VGND
     - 5.20 to 5.68
     - 5.355 to 5.525

The li1 rails reach both sides because the kit's cells run theirs to both sides, so the
li1 rails of neighbours meet. The middle li1 rail may be broken inside the cell to let a
signal pass under the met1 rail. Each piece beside a break is at least 0.33 long, which
at the li1 width of 0.17 is the li.6 minimum area.

The outer li1 rails are never broken for a signal. The cell in the row above or below
draws its own li1 rail across the shared edge, from 0.085 below it to 0.085 above, so a
signal under an outer met1 rail would meet that rail. For the same reason signal li1
keeps li.3 from y = 0.085 and from y = 5.355.

VGND is one port in two labelled pieces, the two outer rails. They are not joined inside
the cell, and the signoff configuration declares ``joined = ["VGND"]``. In a block the
rows' follow-pins join them.

Wells and device bands
----------------------

The nwell runs from y = 1.305 to 4.135 and from x = -0.19 to the cell width plus 0.19.
It straddles the VPWR rail, and the wells of abutted cells merge.

Devices sit in four bands. A pfet is placed against the band's edge on its rail's side.
An nfet of the outer bands keeps its diffusion 0.245 from the cell edge, 0.01 inside the
band, so that its poly end cap of 0.14 ends 0.105 from the edge. A neighbour's poly ends
at least as far from its own edge, which keeps poly.2 across the shared rail. A row whose
tallest finger is over 0.64 would then pass the top of the band, which lies 0.13 under
the top of the nsdm band and so keeps nsd.5a. Such a row ends at the band's top instead,
and its poly end caps take the kit minimum of 0.13, so that they still end at least 0.105
from the edge. The pull-down rows of dmux8_1, whose fingers are 0.65, are drawn in this
way.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Band
     - Diffusion, y
     - Devices placed against
   * - lower nfet
     - 0.235 to 0.885
     - the lower edge (VGND)
   * - lower pfet
     - 1.485 to 2.485
     - the upper edge (VPWR)
   * - upper pfet
     - 2.955 to 3.955
     - the lower edge (VPWR)
   * - upper nfet
     - 4.555 to 5.205
     - the upper edge (VGND)

The band plan is mirror-symmetric about y = 2.72, the centre of the VPWR rail. The devices
need not be. A finger is at most as wide as its band is high, 0.65 for an nfet and 1.00
for a pfet, and wider devices are split into fingers.

Implants
--------

nsdm covers the nfets and psdm the pfets. Each runs across the full width of the cell and
follows the band edges of sky130_fd_sc_hd at the sides, so the implant of a neighbouring
hd cell meets ours edge to edge. The psdm bands of the two hd rows overlap across the
middle rail and are drawn as one box.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Implant
     - Lower hd row, y
     - Upper hd row, y
   * - nsdm
     - -0.19 to 1.015
     - 4.425 to 5.63
   * - psdm
     - 1.355 to 2.91
     - 2.53 to 4.085

Diffusion and tap keep nsd.5a and psd.5a, 0.125 each, inside their implant.
signoff's DRC does not report either rule, so ``frond-keeper implants`` checks both in
each cell's GDS (Read-port block, Implants).

hvtp covers every pfet_01v8_hvt, which is the keeper and nothing else. It is one box
around the keeper's gate, grown by hvtp.3 and kept hvtp.4 from every other pfet gate. The
box stops at least 0.38 short of each side of the cell, which is the least width and
spacing of all three implants, so the full-width hvtp of a neighbouring hd cell meets it
across a legal gap. In dor4_1 the box runs from x = 1.475 to 2.835 and y = 2.775 to
3.555.

Ports and labels
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - Name
     - Kind
     - Drawn on
     - In the LEF
   * - VPWR
     - power port
     - the middle met1 rail
     - pin
   * - VGND
     - ground port, two pieces
     - the outer met1 rails
     - pin
   * - VPB
     - pfet body port
     - the nwell
     - pin
   * - VNB
     - nfet body port
     - the p-substrate
     - pin
   * - signal pins
     - inputs and Z
     - li1
     - pin
   * - DYN, FOOT
     - inner labels
     - li1, as plain text labels
     - left out

Every pfet body is on VPB and every nfet body on VNB. Both body ports are labelled in the
layout and listed in the CDL and LEF as in sky130_fd_sc_hd. The cell holds no tap, so
the row's tapvpwrvgnd_1 ties the wells, and OpenROAD's global connections join VPB to
VPWR and VNB to VGND.

VNB is drawn as sky130_fd_sc_hd draws it, a pwell pin box (122/16) with its label on the
lower VGND rail. Magic makes a p-well region around the n diffusion of each nfet band,
and the nwell across the middle of the cell parts the two regions in its plane. Only the
lower region holds the label, so the extraction of dor4_1 logs ``Missing substrate
connection of device at (224 955)``. In Magic's units of 0.005 um that point is
(1.12, 4.775), the inverter's nfet MZN in the upper band. Magic then ties the body of
that device to the substrate node, which is VNB, and the extracted netlist has MZN's
body on VNB, so LVS matches and the benches simulate the right body. In silicon both
bands lie in one p-substrate, which a block's taps tie in every hd row. The warning is
therefore harmless, and every cell with nfets in its upper band gives it. A second VNB
label on the upper rail does not silence it, because signoff's extraction keeps one
label for each port, also with VNB declared joined.

DYN and FOOT carry inner labels so that the benches can probe them on extracted
netlists and under layout faults. They are not pins. The delayed cells add FOOTU, CLKB,
CLKD, KB and KX in the same way.

Pins
----

Pins are drawn on li1 only. Each holds an mcon landing, a 0.17 square wholly inside the
pin's li1 and centred on a crossing of an li1 track, x = 0.23 + 0.46 i, and a met1 track,
y = 0.17 + 0.34 j. The crossing lies clear of the rails. A crossing is clear when its y is
at least 0.325 from the centre of every rail, the met1 rail's half-width plus half the li1
width. That leaves six track rows in each hd row, y = 0.51 to 2.21 and y = 3.23 to 4.93.
The router reaches the pins through mcon on the track grid, as it reaches the pins of
sky130_fd_sc_hd.

Pin landings
~~~~~~~~~~~~

An input pad stands over its gate, and the gates of a pull-down row keep a pitch of
0.51 um, which is not the tracks' 0.46 um. So each pad's li1, the licons' width from the
pad's foot to its top, carries a second li1 box at the height of a met1 track, which
reaches across from the pad to a landing on an x track. ``frond_keeper/layout/landing.py``
picks the tracks of a row of pads together. It takes the met1 track inside the pads' li1
nearest their middle, and for each pad from left to right the x track nearest the pad
whose box keeps li.3 from the li1 of the pads on either side and of the landing before
it. A pad at either end of the row may reach out past its free side to a track further
off. When no choice fits, the
pads of the row move together sideways off their gates, by the least offset that fits, up
to the point where a pad would come within poly.2 of the next gate's poly. A pad moved
past its gate's edge is widened to take that edge in, so that the poly has no step. The
CLK pad of a delayed cell stays on the clock spine. A row that no offset fits stops the
layout with an error that names the pads.

The output pin of each cell carries a landing of its own on its wire or tab. The
generator also refuses a pin that takes an x track which another pin of its hd row takes.

Pin check
~~~~~~~~~

``frond-keeper pins --check`` reads the built LEF of each cell that it is given and checks
that every signal pin holds an mcon landing. A signal pin is any pin whose USE is neither
POWER nor GROUND, so VPB and VNB are left out with the rails. The tracks and the square
are read from the kit's technology LEF of sky130_fd_sc_hd, the x tracks from the PITCH
and OFFSET of li1, the y tracks from those of met1, and the square from the mcon RECT of
the via L1M1_PR. The square may span several RECTs of one pin. A crossing under the met1
of another net, a rail or an obstruction, is no landing, because an mcon there would join
the pin to that net. This is how the check keeps landings clear of the rails.

For each pin without a landing the check prints the pin and its nearest crossing, which is
the one where the square sticks out of the pin's li1 least, and by how much it sticks out.
A cell LEF or technology LEF that cannot be read in full, and a cell with no signal pin,
fail the check. ``make library`` runs it on each group of cells after their layout, so a
cell with a pin that misses stops the build. ``frond-keeper pins --check --lef FILE``
checks the macros of any LEF file in the same way.

Pins of the kit's cells
~~~~~~~~~~~~~~~~~~~~~~~

Every signal pin of the kit's nor4_1, nand4_1 and or4_1 holds a landing, and the tests
check this on every run. The kit's mux4_1 has three pins that hold none. This was found
by the command below, run on the LEF of the installed kit, which exited with status 1::

    frond-keeper pins --check --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef sky130_fd_sc_hd__mux4_1

.. list-table::
   :header-rows: 1
   :widths: 15 25 30 30

   * - Pin
     - li1, x
     - Nearest crossing
     - Square sticks out by
   * - A1
     - 0.150 to 0.495
     - (0.230, 1.190)
     - 0.005
   * - A2
     - 5.250 to 5.580
     - (5.290, 1.190)
     - 0.045
   * - A3
     - 4.800 to 5.045
     - (4.830, 1.190)
     - 0.055

Each of the three pins covers an x track, but one of its edges lies closer to the track
than half the square, 0.085, so the square sticks out in x. The other four signal pins of
mux4_1, A0, S0, S1 and X, hold a landing.

Inner wiring
------------

Wiring inside a cell is li1 and poly. met1 is used only where li1 cannot reach, and is
then declared as OBS in the LEF, so that met1 stays free for the router. In dor4_1 that is
one strap above the lower rail, which joins the footer's and the pull-down network's
sources across the drains between them. dor8_1 and dor16_2 have such a strap in each
nfet band, and one short strap that brings DYN to the NAND past the buffer's outputs.
met2 is kept free inside the cells for the bias
pin of the next release.

Orientation
-----------

The rail order VGND, VPWR, VGND is that of the kit's double-height cells. A cell in
orientation N sits on an even hd row, with VGND at its bottom, and its rails meet the
rows' follow-pin straps. Flipped about X (FS) it keeps the same rail order, so N and FS
are both legal on even rows. Odd rows are never legal.
