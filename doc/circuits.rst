Circuits and layouts
====================

Each cell is described once, in ``frond_keeper/catalogue.toml``, as a style, a kind, a
fan-in, a drive, a keeper ratio and device sizes. ``frond_keeper/circuits.py`` turns that
description into sized devices, and both the CDL and the layout are generated from it.
This page covers the cells that are built so far, which is dor4_1 alone.

Conventional domino OR
----------------------

The conventional cell is a footed domino gate. The precharge pfet MP pulls the dynamic
node DYN high while CLK is low. When CLK rises the footer MF turns on, and any data input
that is high discharges DYN through its pull-down nfet. The inverter MZP and MZN drives
Z, and the keeper MK, gated from Z, holds DYN high against leakage and noise while no
input is high.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 12 12 22

   * - Device
     - Model
     - Drain
     - Gate
     - Source
     - W/L (um), fingers
   * - MP
     - sky130_fd_pr__pfet_01v8
     - DYN
     - CLK
     - VPWR
     - 0.84/0.15, 1
   * - MK
     - sky130_fd_pr__pfet_01v8_hvt
     - DYN
     - Z
     - VPWR
     - 0.42/1.0, 1
   * - MN0 to MN3
     - sky130_fd_pr__nfet_01v8
     - DYN
     - A0 to A3
     - FOOT
     - 0.64/0.15, 1 each
   * - MF
     - sky130_fd_pr__nfet_01v8
     - FOOT
     - CLK
     - VGND
     - 1.28/0.15, 2
   * - MZP
     - sky130_fd_pr__pfet_01v8
     - Z
     - DYN
     - VPWR
     - 1.00/0.15, 1
   * - MZN
     - sky130_fd_pr__nfet_01v8
     - Z
     - DYN
     - VGND
     - 0.42/0.15, 1

The sizes are the starting sizes of the plan's sizing study. The keeper ratio, (W/L) of
the keeper over (W/L) of one pull-down branch, is stated as 0.098 in the catalogue, and
with a keeper length of 1.0 um it gives a width of 0.42 um once snapped to the grid. The
built ratio is therefore 0.0984. Every pfet body is on VPB and every nfet body on VNB.
The function is Z = CLK & (A0 | A1 | A2 | A3) while the inputs do not fall during
evaluation.

Floorplan of dor4_1
-------------------

dor4_1 is 8 sites wide, 3.68 by 5.44 um. The lower hd row holds the footer and the
pull-down network in one nfet row, ordered VGND, MF, FOOT, MN0, DYN, MN1, FOOT, MN2, DYN,
MN3, FOOT, MF, VGND, so that the footer's fingers share the pull-down network's outer
source strips. The inputs' poly pads, two licons each, sit in a row above the nfet row at
the gate pitch, and a poly bridge above them joins the two footer fingers. The upper hd
row holds the output stage: the pfets MZP, MK and MP in one row against the VPWR rail,
and MZN under MZP's gate against the upper VGND rail. MP's gate is the right footer
finger's poly, carried straight up under the VPWR rail.

The FOOT strips lie between the DYN strips, so li1 cannot join both nets. FOOT therefore
runs on a met1 strap just above the lower rail, which the LEF declares as OBS. DYN rises
from a li1 bus above the nfet row through a break in the VPWR li1 rail to MP's drain and
to the contact on the inverter's gate. The output wire crosses the upper row above the
keeper, where it contacts the keeper's gate, and carries the Z pin.

dor4_1 misses the library's own target of 6 sites at most, and three things hold it at
8. The lower row carries six gates at a pitch of 0.51 um, which the input pads (0.27 um
of poly and poly.2 at its relaxed value) and the li1 over each strip set. The upper pfet
row is 2.68 um long, mostly for the keeper's 1.0 um gate and the hvtp spacing on each
side of it. And the outer li1 rails cannot carry a signal, because the cell in the row
above or below draws its own li1 rail across the shared edge. The wide cells use all four
bands, with half of the pull-down network and its own footer fingers in each nfet band
(frond-keeper architecture, section 4, Floorplans). dor4_1 is redrawn on that floorplan
if it comes out narrower there.

Rule values
-----------

The generator draws every shape at the relaxed value of its rule in the rule table, the
kit minimum plus the margin that the row states. A device row that would need one more
site at the relaxed values may take some of the rules that set its pitch at the kit
minimum instead. Those rules are tried one at a time in a fixed order, licon.11,
licon.5c, poly.7, poly.2 and li.3, until the row fits. A rule that shortens nothing
there is then put back to its relaxed value, so the fallback log of the cell
(reports/CELL.fallbacks.txt) names only rules that changed the row's length, each with
the place, the two values and the site that it saved. A row that does not fit even with
all five rules at the minimum stops the generator with an error.

No rule of dor4_1 falls back to the kit minimum, and its fallback log is empty.

Contact redundancy
------------------

The redundancy report of a cell (reports/CELL.redundancy.txt) is read back from the
written GDS. For each node and layer change it counts the contacts on every joint, and it
lists each joint that holds one contact with the reason that the geometry gives.
``frond-keeper redundancy --check`` fails on a single contact where the joint has room
for a second at the relaxed values, and on a node that carries no label, since a finding
there could not say which node it is on. Both failures name the node.

The report of dor4_1 lists three single contacts, each where the geometry holds only one.
They are on the two 0.42 um strips of MZN and on the right-hand piece of the VPWR li1
rail.
