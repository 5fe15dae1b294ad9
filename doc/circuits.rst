Circuits and layouts
====================

Each cell is described once, in ``frond_keeper/catalogue.toml``, as a style, a kind, a
fan-in, a drive, a keeper ratio and device sizes. ``frond_keeper/circuits.py`` turns that
description into sized devices, and both the CDL and the layout are generated from it.
This page covers the cells that are built so far, dor4_1, dor8_1 and dor16_2, each with a
circuit and a layout.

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

Contention-reduced domino OR
----------------------------

The delayed cells keep the precharge pfet, the pull-down network, the footer and the
output inverter of the conventional cell, and gate the keeper from a delayed clock
instead of from Z. Two inverters of minimum-length devices delay CLK into CLKD. The
keeper MK is on when KB is low, and KB is NAND(CLKD, DYN), made of M5, M8, M6 and M7.
While CLK is low and for the buffer's delay after it rises, CLKD is low and the keeper is
off, so a pull-down path that discharges DYN early in evaluation does not fight it. Once
CLKD is high the keeper holds a DYN that is still high against noise. M8 turns the keeper
off again when DYN has fallen, so that a data input that rises after CLKD does not fight
the keeper for the rest of evaluation.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 10 10 26

   * - Device
     - Model
     - Drain
     - Gate
     - Source
     - Role
   * - MP
     - sky130_fd_pr__pfet_01v8
     - DYN
     - CLK
     - VPWR
     - precharge
   * - MK
     - sky130_fd_pr__pfet_01v8_hvt
     - DYN
     - KB
     - VPWR
     - keeper
   * - MN0 to MNn-1
     - sky130_fd_pr__nfet_01v8
     - DYN
     - A0 to An-1
     - FOOT, FOOTU
     - pull-down network
   * - MF, MFU
     - sky130_fd_pr__nfet_01v8
     - FOOT, FOOTU
     - CLK
     - VGND
     - footers
   * - MZP, MZN
     - pfet_01v8, nfet_01v8
     - Z
     - DYN
     - VPWR, VGND
     - output inverter
   * - MB1P, MB1N
     - pfet_01v8, nfet_01v8
     - CLKB
     - CLK
     - VPWR, VGND
     - delay buffer, first inverter
   * - MB2P, MB2N
     - pfet_01v8, nfet_01v8
     - CLKD
     - CLKB
     - VPWR, VGND
     - delay buffer, second inverter
   * - M5, M8
     - sky130_fd_pr__pfet_01v8
     - KB
     - CLKD, DYN
     - VPWR
     - NAND pull-up
   * - M6
     - sky130_fd_pr__nfet_01v8
     - KX
     - CLKD
     - VGND
     - NAND pull-down
   * - M7
     - sky130_fd_pr__nfet_01v8
     - KB
     - DYN
     - KX
     - NAND pull-down

The first half of the inputs, A0 up to the middle, pulls DYN down through FOOT and MF,
and the rest through FOOTU and MFU. Each footer has half the footer width of the
catalogue. The split serves the four-band floorplan of the plan (frond-keeper
architecture, section 4, Floorplans), in which each half of the network lies in its own
nfet band with its own footer.

The catalogue describes the buffer by its stage count, an even number so that CLKD has
CLK's sense, and by the depth of the stack that makes each inverter. Stage outputs after
CLKB are named CLKB3 and so on, the last stage drives CLKD, and a deeper stack numbers
its devices MB1P1, MB1P2 and so on from VPWR and MB1N1, MB1N2 from the output. The
buffer's devices must have the minimum length, 0.15 um, because a long channel scales
over the corners differently from the pull-down network whose discharge sets the
contention window (design review B3).

Read multiplexer
----------------

dmux8_1 reads one of eight words. It keeps the delayed cell's precharge pfet, footers,
output inverter, delay buffer and keeper, and replaces each pull-down device by a stack of
two nfets. The word-line device MSi, gated by Si, stands at DYN, and the data device MDi,
gated by Di, below it at FOOT or FOOTU, so that the word-line device isolates the stack's
inner node SDi from DYN for every word that is not selected. Words 0 to 3 pull down
through FOOT and MF, words 4 to 7 through FOOTU and MFU.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 10 10 26

   * - Device
     - Model
     - Drain
     - Gate
     - Source
     - Role
   * - MS0 to MS7
     - sky130_fd_pr__nfet_01v8
     - DYN
     - S0 to S7
     - SD0 to SD7
     - word-line devices
   * - MD0 to MD7
     - sky130_fd_pr__nfet_01v8
     - SD0 to SD7
     - D0 to D7
     - FOOT, FOOTU
     - data devices

Z is CLK and the OR of Si and Di over the words. The cell is specified for a one-hot read,
in which at most one word line is high in an evaluation. The register file's decoder
guarantees this, and the sign-off configuration declares it as the cell's ``legal`` rule,
so that signoff's logic check applies only one-hot word lines. The keeper ratio of a mux
is taken against a branch of two stacked devices, which counts as one device of twice the
length.

Sizes of the delayed cells
--------------------------

dor8_1 and dor16_2 take the plan's starting sizes except for the keeper. Each has a buffer
of two unstacked inverters of 0.42/0.15 devices and a keeper ratio of 0.2, which gives an
hvt keeper of 0.855/1.0 um. The NAND devices are 0.42/0.15, the footers two devices of
0.64/0.15, and the output inverter 1.00/0.15 and 0.42/0.15 per unit of drive. dor16_2's
precharge is 1.68/0.15 in two fingers. dmux8_1 has the same buffer, NAND, precharge and
inverter as dor8_1, stack devices of 0.65/0.15 in one finger each, a keeper ratio of 0.4
against its two-device branch, which gives an hvt keeper of 0.865/1.0 um, and footers of
0.65/0.15.

The keeper sizing study, ``studies/keeper_sizing.py``, chose the buffer and the keeper. It
runs the bench of each candidate on the cell's schematic, with wiring capacitance on DYN
and Z taken from dor4_1's extraction. dor4_1 carries 1.69 fF on DYN with four inputs and
0.95 fF on Z at drive 1. The study scales the DYN load with the fan-in, to 3.37 fF for
dor8_1 and 6.74 fF for dor16_2, and the Z load with the drive, and puts both to ground.
The candidates have 2 or 4 buffer stages, stacks 1, 2 or 3 deep and keeper ratios of
0.098, 0.125, 0.15 and 0.2, each at tt, ss, ff, sf and fs. A mux keeper of 0.42 um, the hvt
pfet's least, at 1.0 um already has a ratio of 0.194 against a branch of two stacked
devices, so the mux candidates take ratios of 0.2, 0.25, 0.3 and 0.4. The study takes 5760
ngspice runs. dmux8_1's DYN load is scaled from its eight words as dor8_1's from its eight
inputs.

A candidate qualifies when margin_ps, contention_ratio, ugdn_mv and pulse_dyn_end_pct
meet the specification's limits at all five corners. Its slack is the least, over the
corners, of four shares. They are the margin over the window, one less the contention
ratio over 0.5, the noise margin over 500 mV less one, and the pulse figure's excess over
90% in tenths. The study keeps the qualifying candidates within 0.01 of the greatest slack,
which is the resolution that the sweep's 5 mV step gives against 500 mV, and picks the
least worst-corner CLK-to-Z delay among them.

On the schematics the keeper hardly fights the pull-down network. The greatest contention
ratio is 0.003, for dor16_2 with the smallest keeper and the shortest buffer, and every
other is below 0.001. By the time CLKD rises, DYN has fallen far enough that M8 holds KB
high. The buffers with stacks three deep, and four stages two deep, come out longer than
the window at some corner, so the margin row excludes them. For the other candidates the
least slack is the noise margin, except in dor8_1 with two-deep stacks, where the buffer's
margin is less. The noise margin does not depend on the buffer, grows with the keeper, and
is lowest at sf for the picked sizes. The pick is therefore the largest keeper of the
sweep, twice the plan's starting ratio, with the shortest buffer, which is also the
fastest. A larger keeper would add noise margin at the cost of width in the pfet band, and
the sweep stops at this one. From a keeper ratio of 0.098 to 0.2 the worst CLK-to-Z delay
grows by 1.7 ps in dor8_1 and in dor16_2. dmux8_1 behaves in the same way. Its least slack
is the noise margin, lowest at sf, and the study picks the largest keeper of its sweep,
ratio 0.4, with the shortest buffer. From ratio 0.2 to 0.4 its worst CLK-to-Z delay grows
by 2.4 ps.

dor8_1 and dor16_2 have footers of 0.64 um a half, so a single input discharges DYN through
half of the footer, where dor4_1 has 1.28 um in one piece. dmux8_1's footer was sized on
its one-word case by ``studies/footer_sizing.py``, which runs the bench's transients on
the schematics with the keeper study's wiring loads and writes reports/footer_sizing.txt.
The four-band floorplan draws each half's footer in one finger of at most 0.65 um. From
0.42 to 0.65 um a half, dmux8_1's slowest one-word CLK-to-Z delay falls from 230.9 to
202.3 ps at tt and from 364.3 to 309.9 ps at ss, for 2.0 fJ more on CLK per cycle at tt,
so the cell takes 0.65 um, the widest that one finger holds. Two fingers of 0.64 um a half
would take 26.5 ps more off at tt and 44.8 ps at ss. The same change on dor8_1's and
dor16_2's schematics, from 0.64 to 1.28 um a half, makes CLK to Z 23.2 and 37.7 ps faster
at tt and 39.3 and 66.0 ps faster at ss, for 5.6 fJ more on CLK per cycle at tt. It needs a
second footer finger in each half, which the floorplan does not draw yet, and the layouts
of the three cells keep one finger. The figures come from the study's run on the code of
commit 20043bf.

The figures below are schematic figures from the run of the study that wrote
reports/keeper_sizing.txt at commit 20043bf, which took 6.9 minutes on 7 of 8 cores.
The extracted figures follow them.

.. list-table:: dor8_1, schematic with wiring loads
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - buffer_ps
     - window_ps
     - margin_ps
     - ugdn_mv
     - pulse_dyn_end_pct
     - clk_z_one_ps
   * - tt
     - 46.8
     - 172.8
     - 125.9
     - 702.7
     - 99.77
     - 158.6
   * - ss
     - 66.9
     - 259.1
     - 192.2
     - 665.0
     - 98.83
     - 236.0
   * - ff
     - 35.7
     - 129.4
     - 93.7
     - 717.2
     - 99.96
     - 120.2
   * - sf
     - 50.3
     - 164.1
     - 113.9
     - 616.1
     - 99.54
     - 158.6
   * - fs
     - 47.0
     - 187.1
     - 140.1
     - 787.7
     - 99.83
     - 162.9

.. list-table:: dor16_2, schematic with wiring loads
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - buffer_ps
     - window_ps
     - margin_ps
     - ugdn_mv
     - pulse_dyn_end_pct
     - clk_z_one_ps
   * - tt
     - 46.7
     - 227.5
     - 180.8
     - 665.2
     - 99.01
     - 223.8
   * - ss
     - 66.6
     - 352.5
     - 285.9
     - 625.0
     - 96.86
     - 343.9
   * - ff
     - 35.6
     - 160.7
     - 125.1
     - 683.6
     - 99.71
     - 160.3
   * - sf
     - 50.0
     - 210.8
     - 160.8
     - 578.4
     - 97.86
     - 216.7
   * - fs
     - 46.9
     - 251.1
     - 204.2
     - 752.5
     - 99.22
     - 235.7

.. list-table:: dmux8_1, schematic with wiring loads
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Corner
     - buffer_ps
     - window_ps
     - margin_ps
     - ugdn_mv
     - pulse_dyn_end_pct
     - clk_z_one_ps
   * - tt
     - 46.7
     - 226.3
     - 179.6
     - 704.7
     - 99.72
     - 202.3
   * - ss
     - 66.6
     - 351.1
     - 284.5
     - 667.7
     - 98.58
     - 309.9
   * - ff
     - 35.6
     - 162.8
     - 127.2
     - 719.8
     - 99.95
     - 148.2
   * - sf
     - 50.0
     - 212.1
     - 162.1
     - 618.8
     - 99.47
     - 199.6
   * - fs
     - 46.8
     - 249.4
     - 202.5
     - 789.6
     - 99.78
     - 210.5

The extracted figures come from the sign-off run of ``.ci/run`` on a fresh clone of
commit 20043bf, on the netlists that ``signoff extract`` wrote from the layouts drawn
below. Every row of the specification for the three cells passes at tt and ss.

.. list-table:: dor8_1 and dor16_2, extracted
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - dor8_1 tt
     - dor8_1 ss
     - dor16_2 tt
     - dor16_2 ss
   * - buffer_ps
     - 88.2
     - 127.3
     - 88.0
     - 126.9
   * - window_ps
     - 213.4
     - 318.6
     - 265.5
     - 407.0
   * - margin_ps
     - 125.1
     - 191.3
     - 177.5
     - 280.2
   * - contention_ratio
     - 1.6e-13
     - 1.2e-10
     - 1.1e-13
     - 1.2e-10
   * - ugdn_mv
     - 703.7
     - 666.0
     - 665.6
     - 623.5
   * - pulse_dyn_end_pct
     - 99.54
     - 98.06
     - 98.58
     - 96.01
   * - clk_z_one_ps
     - 198.1
     - 293.8
     - 261.7
     - 397.3

.. list-table:: dmux8_1, extracted
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - buffer_ps
     - 87.5
     - 126.3
   * - window_ps
     - 285.4
     - 440.8
   * - margin_ps
     - 197.8
     - 314.5
   * - contention_ratio
     - 6.6e-14
     - 8.6e-11
   * - ugdn_mv
     - 706.9
     - 668.2
   * - pulse_dyn_end_pct
     - 99.42
     - 97.63
   * - clk_z_one_ps
     - 257.5
     - 392.5

Against the study's schematic figures, extraction slows dor8_1's and dor16_2's buffers and
widens their windows by about the same time, 38 to 42 ps at tt and 55 to 61 ps at ss, so
the margin moves by 0.8 to 5.7 ps. The noise margin, the figure that decided the pick,
agrees within 1.5 mV, and the pulse figure is 0.2 to 0.9 points lower. The study's
schematic has no junction capacitance and no wiring on CLK, CLKB and CLKD, and its wiring
loads on DYN and Z go to ground, so the extracted cells add capacitance on every node of
the buffer and the discharge. CLK-to-Z grows by 40 ps at tt in dor8_1 and 38 ps in dor16_2
for the same reason. In dmux8_1 extraction widens the window by 59 ps at tt and 90 ps at
ss, more than it slows the buffer, 41 and 60 ps, so the margin grows by 18 and 30 ps. Its
CLK-to-Z delay grows by 55 ps at tt and 83 ps at ss, its noise margin agrees within 2.2 mV
and its pulse figure is 0.3 to 1.0 points lower. No extracted figure misses a limit that
the study met, and the figure that chose the keeper did not move, so the sizes stand.

Floorplan of dor4_1
-------------------

dor4_1 is 8 sites wide, 3.68 by 5.44 um, and covers 20.0 um2. The lower hd row holds the
footer and the pull-down network in one nfet row, ordered VGND, MF, FOOT, MN0, DYN, MN1,
FOOT, MN2, DYN, MN3, FOOT, MF, VGND, so that the footer's fingers share the pull-down
network's outer source strips. The inputs' poly pads, two licons each, sit in a row
above the nfet row at the gate pitch, and a poly bridge above them joins the two footer
fingers. The upper hd row holds the output stage: the pfets MZP, MK and MP in one row
against the VPWR rail, and MZN under MZP's gate against the upper VGND rail. MP's gate
is the right footer finger's poly, carried straight up under the VPWR rail.

The FOOT strips lie between the DYN strips, so li1 cannot join both nets. FOOT therefore
runs on a met1 strap just above the lower rail, which the LEF declares as OBS. DYN rises
from a li1 bus above the nfet row through a break in the VPWR li1 rail to MP's drain and
to the contact on the inverter's gate. The output wire crosses the upper row above the
keeper, where it contacts the keeper's gate, and carries the Z pin, whose landing at
(1.15, 3.91) stands 0.04 um above the wire's top. The input pins land at y = 1.87 on the
x tracks 0.69 (CLK), 1.15, 1.61, 2.07 and 2.53 (A0 to A3), each pin's li1 reaching across
from its pad as Template, Pin landings describes.

Three things hold dor4_1 at 8 sites. The lower row carries six gates at a pitch of
0.51 um, which the input pads (0.27 um of poly and poly.2 at its relaxed value) and the
li1 over each strip set. The upper pfet row is 2.68 um long, mostly for the keeper's
1.0 um gate and the hvtp spacing on each side of it. And the outer li1 rails cannot
carry a signal, because the cell in the row above or below draws its own li1 rail across
the shared edge.

dor4_1 stays on this floorplan. On the four-band floorplan half of its network, two
inputs with their footer, is a row of 2.035 um, and the output stage of MP, MK and MZP
beside it a pfet row of 2.68 um that starts 0.3 um before the footer's column, so the cell
would end near 4.26 um, 10 sites against its 8 now.

Floorplan of dor8_1 and dor16_2
-------------------------------

``frond_keeper/layout/delayed.py`` draws the delayed cells on the four-band floorplan of
the plan (frond-keeper architecture, section 4, Floorplans). Each hd row holds half of
the pull-down network at its left, and the upper half mirrors the lower one in the same
columns. Each half is one nfet row, FOOT, MN0, DYN, MN1, FOOT and so on, closed by the
half's footer and a VGND strip. As in dor4_1, FOOT (FOOTU above) joins on a met1 strap low
in the band, DYN on a li1 bus above the row, and the input pads, two licons each, stand
in one row above the bus at a gate pitch of 0.51 um.

Both footers stand on one column. A single poly line, the clock spine, runs from MF
through the precharge pfet MP, which stands on it in the upper pfet band, to MFU, and
carries the CLK pad in the lower row. A poly bridge from the spine feeds the first buffer
stage.

Right of the spine the lower row holds the keeper logic in two islands, each nfet under
its pfet on one gate. The buffer island is CLKB, MB1, VGND (VPWR above), MB2, CLKD, and
the NAND island is VGND (KB above), M6 and M5, KX (VPWR above), M7 and M8, KB. CLKB and
CLKD reach the next gate's pad on li1, and the NAND's output joins its three drains on a
li1 wire above its pads. The NAND's DYN input arrives on a short met1 strap from the DYN
riser, since li1 cannot pass the buffer's outputs. The lower pfets stand 0.03 um back
from the VPWR rail, so that their gates' end caps keep poly.2 from those of the upper
pfets across it.

The upper row holds MP on the spine, then an island of the keeper and the inverter's
pfet or pfets with MZN below them. The keeper sits over the gap between the two lower
islands, and its gate poly runs down from its rail-side edge across the middle rail to a
pad on KB in that gap. DYN rises from the lower bus to the upper one on li1 through the
one break in the middle li1 rail, just right of the spine, which carries the DYN label.
The upper bus reaches the precharge and keeper drains and runs on under the keeper to the
inverter's gate pad. In dor16_2 the second precharge finger stands in the upper island
and takes CLK on a poly bridge from the spine, and the inverter's two columns share one Z
strip.

Each input pin covers two met1 tracks in y and holds an mcon landing on an x track that no
other pin of its hd row uses, at y = 1.87 in the lower row and 3.57 in the upper one. In
dor8_1 the pins of both rows land on the tracks 0.69 to 2.07 over their pads, and CLK on
2.99. In dor16_2 the lower row lands on 0.69 to 3.45 for A0 to A6, 4.37 for A7 and 4.83
for CLK, and the upper row on 0.23 for A8 and 1.15 to 3.91 for A9 to A15. The output
lands at (6.67, 4.25) in dor8_1 and at (8.51, 4.25) in dor16_2, on a tab beside the
output column. The inner li1 labels are DYN, FOOT, FOOTU, CLKB, CLKD, KB and KX, and the
LEF leaves them out. Inner met1 is the two FOOT straps and the DYN strap, each an OBS in
the LEF.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 22 22

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Target of the plan
     - Static reference (um2)
   * - dor8_1
     - 15
     - 6.90
     - 37.54
     - 9 sites, 22.5 um2
     - 16.27
   * - dor16_2
     - 20
     - 9.20
     - 50.05
     - 13 sites, 32.5 um2
     - 31.28

Both cells miss the site targets, and each target stands in signoff/pending as a goal
row. The targets count nfet gates, one row per nfet band, and take the pfet bands as
free. Above each half of the network, though, the FOOT mcons reach 0.96 um, the DYN bus
takes 1.14 to 1.31 um and the input pads 1.49 to 2.17 um, and no pfet fits between those
pads and the VPWR rail. Pads at two heights, as the plan proposes, would need 1.58 um of
height above the bus and end inside the VPWR rail's li1. The keeper logic therefore
takes columns of its own beside the network, 3.81 um right of the spine in dor8_1 and
4.04 um in dor16_2, where the second precharge finger and the inverter's second column
make the upper row the longer.

Floorplan of dmux8_1
--------------------

dmux8_1 is drawn on the four-band floorplan of dor16_2, with four words in each half. A
half's nfet row is FOOT, MD0, SD0, MS0, DYN, MS1, SD1, MD1, FOOT, MD2, SD2, MS2, DYN, MS3,
SD3, MD3, FOOT, MF and VGND, so that two words stand mirrored about each DYN strip and each
stack's data device meets FOOT. A stack's inner node SDi joins its two devices in the
diffusion alone, with no contact. Those strips keep the 0.36 um of the contacted ones, so
that the gates, and the sixteen pads over them, keep the pitch of 0.51 um that the pads
need. The row's fingers of 0.65 um fill the nfet band, so it starts 0.235 um from the
cell edge (Cell template, Wells and device bands). The upper half mirrors the lower one
with words 4 to 7 and FOOTU. The clock spine, the keeper logic, the precharge pfet, the
keeper and the inverter stand as in dor8_1, and the inner li1 labels are the same.

The pins land at y = 1.87 in the lower row, D0, S0, S1 and D1 on the x tracks 0.69 to 2.07,
D2, S2 and S3 on 2.53 to 3.45, D3 on 4.37 and CLK on 4.83. In the upper row they land at
y = 3.57, D4 on 0.23 and S4 to D7 on 1.15 to 3.91. Z lands at (8.51, 4.25).

The cell is 20 sites wide, 9.20 by 5.44 um or 50.05 um2, against the plan's target of 12
sites (frond-keeper architecture, section 4, Floorplans). As in dor16_2, the rows of
sixteen input pads and the DYN buses above each half of the network fill the pfet bands,
so the keeper logic takes columns of its own beside the network, and the stacks' inner
nodes cannot close up as the target assumed, because the pads above them need the 0.51 um
pitch. The miss stands in signoff/pending as the cell's area goal row.

dmux8_1 against the kit
-----------------------

Two static read muxes of the kit were measured outside the project at tt and 9 fF, as
extracted kit cells on the worst input and edge. The one-hot one is four a22oi_1 and a
nand4_1, and the binary one two mux4_1 and a mux2_1. dmux8_1's figures beside them come
from its bench in the sign-off run of commit 20043bf, at the same load and edges, with
CLK to Z taken on the slowest word and the energy drawn from VPWR over one cycle of that
word's read.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Area um2
     - Delay ps
     - Energy fJ
   * - dmux8_1, CLK to Z
     - 50.05
     - 257.5
     - 120.0
   * - four a22oi_1 and nand4_1, one-hot
     - 36.28
     - 333.5
     - 74.2
   * - two mux4_1 and mux2_1, binary
     - 63.81
     - 912.6
     - 97.7

Against the one-hot kit mux, dmux8_1 reads 23% faster in 1.38 times the area and 1.62
times the energy per cycle. Its energy includes the precharge of DYN and the buffer and
NAND that drive the keeper in every cycle, which the static mux does not spend.

Pins on the track grid
----------------------

Every signal pin of the four central cells holds an mcon landing on a crossing of the hd
tracks, and ``make library`` checks it (Template, Pin check). Before the landings were
drawn no input pin of dor4_1, dor8_1 or dor16_2 held one, and neither did the output of
dor4_1. The landings added li1 only, and the dor16_2 pads' move, so no cell grew.
dmux8_1 was drawn with its landings from the start.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Width before
     - Width after
     - Pads moved
   * - dor4_1
     - 8 sites, 3.68 um
     - 8 sites, 3.68 um
     - none
   * - dor8_1
     - 15 sites, 6.90 um
     - 15 sites, 6.90 um
     - none
   * - dor16_2
     - 20 sites, 9.20 um
     - 20 sites, 9.20 um
     - 0.03 um left in the lower row, 0.08 um left in the upper row
   * - dmux8_1
     - not drawn before
     - 20 sites, 9.20 um
     - 0.03 um left in the lower row, 0.08 um left in the upper row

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
all five rules at the minimum stops the generator with an error. An outer nfet row whose
fingers fill the nfet band draws its poly end caps at the kit minimum of poly.8 (Cell
template, Wells and device bands), and the fallback log names that rule at that row too.

No rule of dor4_1 falls back to the kit minimum, and its fallback log is empty.

The four-band floorplan sets its rows' pitch and its columns' places at the relaxed values
and finds its own width. With every rule that sets a row's pitch or a column's place at
the kit minimum, its longest rows would end at 6.45 um in dor8_1 and 8.645 um in dor16_2,
so both cells would still take 15 and 20 sites. No fallback saves a site there, and both
fallback logs are empty. The log of dmux8_1 names poly.8 at its two pull-down rows, whose
fingers of 0.65 um fill the nfet band.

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
rail. The reports of dor8_1 and dor16_2 list single licons only on the strips of the
0.42 um buffer, NAND and MZN devices and on the NAND's KX strip, which is 0.34 um wide,
and no single mcon. The DYN strap has two mcons at each end.
