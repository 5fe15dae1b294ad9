Read-port block
===============

The library's block is a 16-word read-port slice, architecture section 9, in which hd
flip-flops drive the word lines and the data, the domino cells read them, and hd flip-flops
capture the result. ``make block`` places and routes its central variant, which holds the
four central cells only, through OpenROAD-flow-scripts on platform sky130hd, and signoff's
``routed`` check judges the result.

Design
------

``block/generate.py`` writes the RTL, ``block/read_port_central.v``, which says that it is
generated. The slice has 16 words of 6 bits.

.. list-table:: Read path of each bit
   :header-rows: 1
   :widths: 15 85

   * - Bits
     - Read path
   * - 0 and 1
     - two dmux8_1, words 0 to 7 and 8 to 15, joined by a dor4_1
   * - 2 to 4
     - an hd and2_1 of word line and data for each word, into a dor16_2
   * - 5
     - an hd and2_1 for each word, into two dor8_1 joined by a dor4_1

The domino cells take ``clk`` and evaluate while it is high. Sixteen word-line flip-flops
and 96 data flip-flops (sky130_fd_sc_hd__dfxtp_1) run on an hd clock inverter's output, so
the word lines and data change at ``clk``'s fall and settle during precharge. Six capture
flip-flops on the same inverted clock sample Z at the end of evaluation. The unused inputs
of each dor4_1 are tied low with an hd conb_1. Both halves of the cycle carry half-cycle
paths, and OpenSTA times them with the Liberty's setup_rising and hold_rising constraints
and its CLK and data arcs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Width
     - Use
   * - clk
     - 1
     - evaluation while high, precharge while low
   * - wl_next
     - 16
     - word lines of the next read, one-hot, taken at clk's fall
   * - data_next
     - 96
     - register contents, bit b of word w at index 16b + w, taken at clk's fall
   * - q
     - 6
     - the word read, from the capture flip-flops

Flow
----

``block/config.mk`` gives the cells to the flow as a user of the library gives them.

.. list-table:: Configuration of the cells
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - ADDITIONAL_LEFS
     - lef/frond_keeper_site.lef first, then the cells' LEF files
   * - ADDITIONAL_GDS
     - the cells' GDS files in build/gds
   * - ADDITIONAL_LIBS
     - lib/frond_keeper__tt_025C_1v80.lib
   * - PRE_PDN_TCL
     - flow/pre_pdn.tcl
   * - POST_PDN_TCL
     - flow/post_pdn.tcl

The two hooks take the rows of the double-height site out before pdngen and put them back
after it. Without them pdngen lays VPWR on the cells' outer VGND rails (architecture
section 9). ORFS sources each hook inside a procedure, so the rows are kept in a global
variable between them. The detailed router runs with seed 1 (``OR_SEED``), and the flow
runs on two cores, as in CI.

The floorplan sets ``CORE_UTILIZATION`` to 50 and fixes no cell in place. Architecture
section 9 records that detailed placement of the double cells passed at 55% and failed in
some runs at 61%, and that an ORFS probe of a slice shaped like this one passed every stage
at 50 and 55. The lower figure leaves room for the buffers that the flow adds, which
brought placed utilisation to 72% here.

``make block`` writes build/block/6_final.odb and 6_final.gds, which signoff/frond_keeper.toml's
``[routed]`` names, and copies the DEF, netlist, SDC, SPEF and the router's log beside them.

Taps
~~~~

tapcell's pattern puts a tap every 28 um in a row, with alternate rows offset by 14 um.
signoff's ``routed`` check does not measure the distance from a cell to its taps, so
``frond-keeper taps`` reads the routed DEF and fails on any cell that lies past 15 um of a
tap of its wells. For each hd row that a cell spans, it takes the nearest tap in that row
or in the row that shares its n-well, and the nearest in that row or in the row that shares
its p-well. An N row shares its n-well with the row above and an FS row with the row
below. The farther of the two distances, from the cell's farthest point, is the cell's
figure in that row. Fill cells, which hold no diffusion, are left out.

Implants
~~~~~~~~

signoff's DRC does not report nsd.5a or psd.5a, the enclosure of diffusion and tap by
nsdm and psdm. ``frond-keeper implants`` checks both in the routed GDS, over the kit's
cells and ours alike, and fails on any edge of diffusion or tap that lies within the kit
minimum of the implant's edge. The same command checks each cell's GDS in ``make library``.

Timing
------

``block/constraint.sdc`` sets a period of 4 ns, so each half of the cycle lasts 2 ns. At ss
the slowest half-cycle path, from the data flip-flops through an and2_1 to a domino
input's setup, takes about 1 ns of its half, as the setup slack of the domino inputs below
shows. The period thus leaves about half of each half-cycle as margin. The ports are timed against ``clk``'s fall, where every
flip-flop of the slice takes or changes its data, with 20% of the period outside the
block.

``frond-keeper block-timing`` runs ``block/timing.tcl`` in OpenSTA at tt_025C_1v80 and
ss_100C_1v60. Each run reads hd's Liberty of the corner, the library's main file with
``read_liberty -max`` and its minimum-delay file with ``-min``, the routed netlist and the
SPEF that the flow extracted at its own corner. The report, reports/block_timing.txt,
gives the router's passes, the worst setup and hold slack of four path groups (the input
ports, the output ports, the domino cells' data inputs and the capture flip-flops), the
worst path through each domino cell's Z, and the worst capture path in full, with the
CLK-to-Z arc that launches it. The command fails when a slack is negative or a domino
cell has no constrained path. A test compares the capture path's CLK-to-Z delay at tt with
the Liberty table interpolated at the report's slew and load.

The figures below come from ``make block`` on the files of commit a388ec7.

.. list-table:: Worst slack in ns
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Path group
     - tt setup
     - tt hold
     - ss setup
     - ss hold
   * - inputs
     - 3.108
     - 0.749
     - 2.993
     - 0.697
   * - outputs
     - 1.893
     - 1.951
     - 0.832
     - 2.865
   * - domino inputs
     - 1.508
     - 2.038
     - 0.999
     - 2.045
   * - capture
     - 1.515
     - 0.155
     - 1.208
     - 0.249

The tightest hold path ends at a capture flip-flop. It is a dor16_2's precharge, CLK
falling to Z falling, which the minimum-delay file times in the fastest state. The
detailed router needed 5 passes and left no violation. ``frond-keeper taps`` found every
cell within 13.80 um of the taps of its wells, and ``frond-keeper implants`` found no edge
that breaks nsd.5a or psd.5a.

Clock tree
~~~~~~~~~~

The flow's CTS log reports one clock net, ``clk``, with 130 sinks: the 118 flip-flops
behind the clock inverter and the 12 domino CLK pins. The domino cells' CLK to Z arcs are
edge arcs, so clock tree synthesis kept their CLK pins in the register tree and built no
tree of their own for them. The routed netlist holds 118 clkinv_1, one before each
flip-flop.
