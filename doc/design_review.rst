Design review
=============

The plan, frond-keeper architecture, has been reviewed four times. Section numbers on
this page are the plan's. A finding is open until the run that covers it has been made
on the part that it concerns, and each status says what has been run so far.

First review
------------

The first review, Design review of the architecture, read the plan before any design
work. It worked by reading and hand calculation, and nothing was simulated. Its twelve
findings were all accepted and the plan was changed for each. The table carries them
forward with the test or run that must show each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A cell without taps extracts its pfet bodies to an unnamed nwell node and its nfet
       bodies to the substrate, while the first CDL tied the bodies to VPWR and VGND.
       netgen compares body pins, so LVS fails for every cell, dor4_1 first.
     - high
     - The cells take the body ports VPB and VNB as sky130_fd_sc_hd does. Every pfet body
       is on VPB and every nfet body on VNB, the nwell and the substrate carry those
       labels, and the CDL, LEF and Liberty list both ports (sections 1 and 3).
     - signoff lvs on every cell.
     - signoff lvs matched dor4_1, 9 devices and 10 ports, in the sign-off run recorded
       under Build, and dor8_1, dor16_2 and dmux8_1 in the run of commit 20043bf. Not run
       on the other cells, which are not built.
   * - R2
     - The ugdn_mv sweep of dor16_2 at ss starts with no precharge history. With CLK high
       and the inputs at 0 V the gate has a second DC state (DYN low, Z high, keeper and
       precharge off), so the sweep can miss the crossing or find a false one at 5 mV. A
       schematic probe while planning showed both.
     - high
     - The sweep starts from the precharged state, with DYN and Z set by ``.nodeset``,
       and the bench fails when Z is above 10% of VDD at the first point (section 7).
     - A bench test started in the wrong state, which must fail, and a cross-check of
       ugdn_mv against a slow transient ramp after a real precharge.
     - The bench test runs dor8_1's schematic at ff, where both states exist. The
       precharged start gives a margin and the discharged one fails the bench. The ramp
       cross-check runs on dor4_1's schematic at tt. Both are in pytest. The sweeps of the
       extracted dor8_1 and dor16_2 at tt and ss, in the sign-off run of commit b1e4305,
       started precharged and passed. No wrong start was tried on an extracted netlist.
   * - R3
     - Tables taken with every other input low are much faster than the slowest side
       state that signoff's arcs check simulates. Without a rule on the word lines that
       state gives dmux8_1 every unselected word with S high and D low, each adding about
       1.5 fF to a DYN of about 10 fF (22 fF on 14 fF in dmux16_1). The OR cells'
       precharge arc, taken with one input high, shows the same gap.
     - high
     - The mux cells declare a one-hot read with ``legal``. Every arc is characterised in
       the slowest state that the function and that rule allow, found by simulation, and
       the precharge arc with every data input high (sections 3 and 6).
     - signoff arcs on dmux8_1 and dor16_2, and a characteriser test that picks the
       slowest of unequal states in both orders.
     - dmux8_1 declares the one-hot read with ``legal``, and signoff's logic check passed
       on it under that rule in the sign-off run of commit 20043bf. Its bench reads each
       word with every other word's D high and S low. The characteriser, and with it
       signoff arcs, is not built. The second case of the second review concerns the
       precharge rule of this fix.
   * - R4
     - The fault that lengthens dor8_1's delay buffer patches generator source but had no
       build, so the copy keeps the clean GDS and the margin passes. With a build, the
       bench still cannot probe CLKD and DYN in a faulted layout unless those nets are
       labelled, and a bench that crashes is not a catch.
     - high
     - Every fault has a build that regenerates its cell. DYN, FOOT, CLKB, CLKD, KB and KX
       carry plain li1 labels, which the LEF leaves out (sections 1 and 10).
     - signoff faults, all four entries caught.
     - All four entries were caught in the sign-off run of commit 20043bf: the
       redundant-contact case of L4, the lengthened buffer of dor8_1 by spec:dor8_1_margin
       (-147.2 ps at tt, -237.2 ps at ss), the keeper gated from Z by
       spec:dor8_1_contention (1.003 at tt, 1.002 at ss) and the swap of dmux8_1's CLK
       and D1 pin labels by lvs.
   * - R5
     - A generator change moves pin A2 of dor8_1. A build that writes the committed LEF
       in place makes the rebuilt check compare the file with itself, so the stale LEF
       passes.
     - medium
     - The build writes every view under build/views, ``make views`` copies them over the
       committed views, and the rebuilt check compares the two (section 5).
     - signoff rebuilt, and a test that a changed view is reported.
     - signoff rebuilt compared the committed CDL, Verilog model, LEFs and reports of
       dor4_1 with the fresh build and passed in the sign-off run recorded under Build. In
       a scratch copy with a stale line added to the committed Verilog model and to both
       reports, the same check failed on those three files and passed the other three.
       The scratch run is not part of CI, and the project writes no test of its own for
       what the rebuilt check does.
   * - L1
     - pdngen puts VPWR follow-pins on the top edge of every unflipped row whatever its
       height. On a double-height row it draws VPWR over the cells' VGND rail at
       y = 5.44, and LVS of the routed block fails.
     - high
     - The block's PDN script removes the double-height rows, runs pdngen and creates the
       rows again. A probe while planning confirmed the wrong follow-pins and showed that
       leaving the rows out makes detailed placement's check fail with DPL-0004
       (section 9).
     - signoff routed, with LVS of the block.
     - Not run, since the block of section 9 is not built.
   * - L2
     - A li1 rail that stops 0.085 short of the side leaves a gap of 0.085 to an hd
       neighbour's full-width li1 rail, against li.3's 0.17. An implant that ends between
       0 and 0.38 from the side leaves a sliver or a slot that breaks the nsdm, psdm or
       hvtp width and spacing rules beside hd cells. signoff adds kit neighbours to its
       abutment check only for unithd cells, so it would not see either.
     - high
     - li1 rails run to both sides, and a break leaves at least 0.33 of rail on each side
       of it. At the sides each implant follows the hd band edges or stops at least 0.38
       short. ``library.abuts`` names tapvpwrvgnd_1, dfxtp_1, and2_1 and conb_1
       (sections 1 and 14).
     - signoff abutment with the kit cells named in ``abuts``, and signoff routed once the
       block is built.
     - Abutment passed for dor4_1 in the sign-off run recorded under Build. signoff's
       array holds tapvpwrvgnd_1, dfxtp_1, and2_1 and conb_1 in real hd-row orientation,
       unflipped in the lower hd row of each double row and flipped in the upper one, so
       the flipped taps that the planning probe saw (section 14) did not appear and no
       stand-in is needed. routed has not been run, since the block is not built.
   * - L3
     - The block needs all nine cells but was to be routed right after the four central
       ones. On a clean machine def2stream finds no GDS for the other five and stops, and
       in the first release those cells do not exist.
     - high
     - The block comes in a central variant, routed as soon as the central cells exist,
       and a full variant that replaces it once every cell is built. CI routes one of
       them (section 9).
     - signoff routed on the central variant, then on the full one.
     - Not run, since the block of section 9 is not built.
   * - L4
     - A redundancy report written from the generator's own record either stops on a
       single contact that it cannot explain or gives a reason that the geometry does not
       bear out. A pytest that runs the LVS match would repeat what signoff checks.
     - medium
     - The report is read back from the written GDS. The case is a signoff fault that
       removes one licon of a two-licon strip in dor4_1. Its build regenerates dor4_1 and
       runs ``signoff extract``, so the build fails unless LVS still matches, and its
       command is ``frond-keeper redundancy --check``, which must fail and name the node
       (sections 2 and 10).
     - signoff faults, the fourth entry.
     - Caught in the sign-off run recorded under Build. The patched copy of dor4_1 passed
       ``signoff extract``, and the check exited with 1 and named the node FOOT.
   * - B1
     - Characterising 120 data pins with 7 by 7 tables, bisected constraints and the CLK
       tables takes about 10,400 runs per corner, some 17 minutes per core at 0.1 s a
       reset before any solving, and puts CI at 64 to 82 minutes.
     - high
     - Runs are packed, with one instance per measured pin, the seven slews in sequence
       in one transient and every pin of a cell bisected together. Constraint tables are
       3 by 3, a corner may take at most 1,500 runs and 10 minutes, and the counts and
       time per run are printed (section 6).
     - The characterisation counts and times in CI's log, and CI within 60 minutes on two
       cores.
     - Run without packing. The fourth case of the second review found that the packed
       plan did not fit, and T4 of the third review changed it again. CI characterises the
       four central cells at tt and ss side by side, and its stage times stand under
       Build.
   * - B2
     - Mux stack devices of 0.84 exceed the 0.65 nfet finger limit, so each takes two
       fingers and dmux16_1 grows to 32 sites (80 um\ :sup:`2`), more than the
       79 um\ :sup:`2` of the static one-hot reference.
     - medium
     - Stack devices are 0.65/0.15 in one finger, and the mux keeper ratio is stated
       against the branch of two stacked devices (section 4).
     - dmux16_1's width in its LEF, and the area row of ``make compare``.
     - dmux8_1's stack devices are 0.65/0.15 in one finger each, and the cell is 20
       sites wide (50.05 um\ :sup:`2`) in its LEF, against 36.28 um\ :sup:`2` of the
       static one-hot mux of eight words (Circuits and layouts, dmux8_1 against the kit).
       dmux16_1 and ``make compare`` are not built.
   * - B3
     - A long-channel delay buffer slows by about 1.67 from tt to ss while the contention
       window slows by about 1.27, so no single length keeps the buffer within 0.8 to 1.0
       of the window, the band that both the margin and the contention rows need.
     - medium
     - The buffer is built from minimum-length devices only, with stacking and stage count
       setting its delay (section 3).
     - The specification's margin and contention rows at tt and ss in CI, and at ff, sf
       and fs in ``make corners``.
     - The keeper sizing study ran both rows on the schematics of dor8_1 and dor16_2 at
       all five corners. With the chosen buffer of two unstacked stages the buffer's
       delay runs from 34 ps at ff to 66 ps at ss, and the margin stays between 94 ps and
       286 ps (Circuits and layouts, Sizes of dor8_1 and dor16_2). On the extracted
       netlists, in the sign-off run of commit b1e4305, the buffer takes 87.8 ps to
       127.3 ps and the margin stays between 125.3 ps and 280.5 ps, with both rows met at
       tt and ss.

The first review left one question to simulation. A schematic probe while planning gave a
UGDN of 0.56 V for a sixteen-input gate with a 0.42/1.0 keeper at ss, close to the
specification's 500 mV, and only the extracted bench of the dor16 cells can settle it.
On dor16_2's schematic with wiring loads, the keeper sizing study found a least noise
margin over its five corners of 545 mV with the starting keeper and 578 mV with the
chosen keeper of ratio 0.2, which gives 625 mV at ss. On the extracted dor16_2 the
sign-off run of commit b1e4305 measured 665.6 mV at tt and 623.5 mV at ss.

Second review
-------------

A second review filed four cases, each against a part of the plan that is not built yet.
They were judged by reading the plan, and nothing was simulated. The run count of the
fourth case follows from the plan's own numbers. The other figures in the cases are the
review's hand estimates and have not been checked. All four cases held. The rules that
they add stand in :doc:`characterisation`, and each case has a row in signoff/pending
until its part is built, or the run that settles it is made.

.. list-table::
   :header-rows: 1
   :widths: 28 28 26 18

   * - Case
     - Held for the plan as written
     - Rule for the part
     - Status
   * - **Setup with every input falling** (``plan:review:setup_all_inputs_falling``).
       Setup is searched on one falling input per cell instance. A dor16_1 that read all
       ones and next reads all zeros has sixteen inputs falling together, each just
       meeting its own setup. When CLK rises, sixteen partly-on devices discharge DYN
       while the delayed keeper is still off, and Z gives a false 1 that cannot recover.
       The review's square-law estimate, with 20 fF on DYN and a 1.5 ns input
       transition, puts the setup needed about 0.3 ns above the single-input value.
     - Yes, for the OR cells. Section 6 defines setup by the fall of one data input, and
       its run packing gives each instance one falling input, so no run sees inputs fall
       together. Timing passes each pin on its own value, and no specification row
       covers the combination. For the mux cells the one-hot rule leaves at most two
       stacks partly on as CLK rises, and the plan does not say which the search takes.
     - OR-cell setup is searched with every data input falling together, and mux setup
       in the worst combination that the one-hot rule allows. Hold stays on the slowest
       single input.
     - The characteriser searches setup so, a mux in eight one-hot cases, and the
       committed Liberty carries these tables. ``make constraints`` simulated each cell
       again at the middle of its setup table on the Liberty files of commit 1a84759, at
       tt and ss, and each cell worked at the value and was disturbed 30% short of it
       (Characterisation, Sign-off of the Liberty). Pairs of words across the halves at
       other positions than words 0 and 4 need a step or two of the search more, which
       stands in signoff/pending (Characterisation, Setup and hold).
   * - **Hold at the capture flip-flops** (``plan:review:hold_fastest_state``).
       The capture flip-flops sample Z on the CLK falling edge that starts precharge, so
       their hold check needs the earliest fall of Z. The only CLK falling to Z falling
       table is taken with every data input high, the slowest state. In a normal read
       with one input high FOOT charges through one device, Z falls sooner than the table
       says, and OpenSTA reports positive hold slack while a read 1 can be captured as 0.
     - Yes. Section 9 clocks the capture flip-flops at CLK's falling edge, and section 6
       takes CLK falling to Z falling only in the slowest state, as the fix of R3 asks.
       OpenSTA then uses that table for hold as well, and nothing in the plan gives it an
       earlier fall.
     - The slowest-state tables stay for setup and signoff. CLK falling to Z falling in
       the fastest legal state, one data path on, goes into a minimum-delay Liberty file
       that OpenSTA reads with ``read_liberty -min`` for hold.
     - The characteriser writes the minimum-delay file, committed beside each corner's
       main file in lib/, and a test compares its CLK fall at the middle of the grid with
       a second simulation at a 1 ps step.
   * - **Mux noise with stored ones** (``plan:review:mux_noise_stored_ones``).
       With every S and D on one source, both devices of a stack are barely on at
       500 mV. In a register file a dmux16_1 can have every D at VDD and 500 mV of noise
       on word lines that are low, and each stack then conducts nearly like a single
       device. The pulse figure does not say what S does, and if S stays low while only D
       is pulsed, no stack conducts at all.
     - Yes. Section 7 defines ugdn_mv for the mux cells with every S and D on one source,
       and pulse_dyn_end_pct with a pulse on every data input without naming S. The mux
       keeper ratio of section 4 is stated against the branch of two stacked devices, so
       the stored-ones state is harder on the keeper than the state it was sized for.
       Whether dmux8_1 and dmux16_1 reach the specification's 500 mV in that state is not
       known until their benches run.
     - For the mux cells ugdn_mv and pulse_dyn_end_pct report the worse of two cases,
       every S and D driven together, and every D at VDD with every S driven. The limits
       stay as they are.
     - Run on dmux8_1. In the sign-off run of commit 20043bf the stored-ones case was the
       lower at both corners, 706.9 mV at tt and 668.2 mV at ss for ugdn_mv and 97.63% of
       VDD at ss for the pulse, and the rows passed. dmux16_1 is not built.
   * - **Characterisation time** (``plan:review:characterisation_device_time``).
       Packing cuts runs but not work. Two constraints, nine table points and up to 14
       bisection steps make 252 runs per cell even with every pin moved at once, and
       nine cells need 2,268 runs per corner against a limit of 1,500. A dmux16_1 run
       holds 32 instances of about 45 transistors, some 1,450 devices with extracted RC,
       and the review estimates over 4 s per run and about 18 minutes for the cell's
       constraints alone.
     - Yes. The count follows from the 3 by 3 constraint tables and 14 steps of section 6
       and the nine cells of section 4, and it passes the 1,500 runs of sections 6 and 11
       before any delay table is counted. The time figures of section 6 cover loading and
       resetting a session, not solving a large netlist, so nothing in the plan shows
       that the 10 minutes of section 11 hold.
     - The budget is counted in simulated device-time as well as runs, and a dmux16_1
       netlist is timed first. Constraints are searched on the worst pin only, starting
       from the neighbouring table point's result, and the other pins are confirmed in
       one run.
     - The characteriser prints runs, device-time and time per cell and corner, and it
       runs in the library's build. The cost study's run at commit 0a6b3f5 took
       2317 s at tt and 2562 s at ss for the four central cells, over the budget
       (Characterisation, Cost). Listed in signoff/pending.

After the review, the hold and setup cases were probed on dor4_1, the one cell built so
far, with its extracted netlist at tt, 1.80 V and 25 C under the bench conditions of the
plan. The script studies/review_probes.py made the figures, and its report is
reports/review_probes.txt. CLK falling to Z falling took 209.8 ps after an evaluation
with every data input high and 191.1 ps with A0 alone high, so a read of one input lets Z
fall 18.7 ps sooner than the slowest state says. A3 alone gave the same delay as A0 to
within 0.1 ps, and the delays read again from the run's waveform agree with the
simulator's own measurement. With a 1.5 ns input transition, A0 falling alone needs a
setup of -232 ps and all four inputs falling together need -34 ps, which is 198 ps more.
The negative values mean that the inputs may still cross 50% after CLK rises. Both cases
therefore hold on dor4_1 in the direction that the review gave. The keeper of dor4_1 is
gated from Z and is on from the start of evaluation, so it resists the partly-on
pull-down devices from the moment CLK rises, which the delayed keeper does not. The
probes say nothing about the setup of the delayed cells, nor about the hold
gap of wider cells with more charge on FOOT, and the review's estimate of about 0.3 ns
for dor16_1 remains unchecked until those cells are built.

Third review
------------

A third review read the plan after the four-band floorplans, the second review's rules
and the routing probe's findings had been added to it. It worked by reading and hand
calculation, and reported four faults. All four were accepted and the plan was changed
for each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The setup that dor4_1 needs with every input falling together, -34 ps, goes into
       A0's table. Had signoff's arcs check moved A0 alone about 10 ps later and expected
       Z to be disturbed, A0 alone would have tolerated it, since it needs -232 ps, and
       the item would fail for every pin of every OR cell.
     - high
     - The plan records a probe with a trial Liberty in which signoff simulated no setup
       or hold of a precharged cell at all, since no allowed input sequence shows them,
       so the failure cannot occur. The stricter value stays in the Liberty, and the
       constraints become the project's own to check. A test re-simulates the
       all-inputs-falling setup and the single-input hold at one grid point of each
       table, at tt and ss, on the extracted netlist. The cell must work at the value and
       be disturbed 30% short of it (section 6).
     - The project's constraint test on the extracted netlists, and signoff's printed
       note that it simulated no constraint.
     - ``frond-keeper constraints`` runs as CI's constraints stage on the built Liberty.
       On the Liberty files of commit 0dab6bb all 12 checks at each corner passed, and
       signoff's whole run on the files of that commit printed its note that it simulated
       no setup or hold of these cells.
   * - T2
     - With one row of gates in each nfet band and about 0.43 g + 0.52 um for g gates at
       the kit minimum, the 15 nfet gates of dor8_1 need 9 sites and the 24 of dor16_2
       need 13, not the 7 and 12 that the plan then targeted. The band table also loaded
       the upper nfet band with 10 to 15 gates.
     - high
     - The site targets follow the gate budget, 9 sites for dor8_1, 13 for dor16_2 and
       12 for dmux8_1, and the nfets of the inverter, the buffer and the NAND go to
       whichever band balances the two (section 4).
     - Each cell's width in its LEF, and the area goal rows of the signoff configuration.
     - dor8_1 came out at 15 sites and dor16_2 at 20. Both goal rows are open in
       signoff/pending with their cause, the input pads and the DYN bus that fill the pfet
       band above each half of the network (Circuits and layouts, Floorplan of dor8_1 and
       dor16_2). dmux8_1 came out at 20 sites against its 12, for the same cause and
       because its uncontacted stacks keep the pads' pitch, and its goal row is open
       too.
   * - T3
     - The taps come before the domino cells, every 14 um as a double row sees them. A
       cell wider than about 6 um leaves a piece narrower than a dfxtp_1 (7.36 um) beside
       it, which the detailed placer cannot fill, and the floorplan text still placed the
       cells before the taps.
     - medium
     - Taps first, the cells between them, and placement blockages on pieces narrower
       than a dfxtp_1 (section 9). A later routing probe saw detailed placement legalise
       8-site double-height cells by itself, so the placer now places them, and the tap
       windows of cells wider than about 6 um are to be shown on the full block.
     - signoff routed on the central block and on the full block.
     - Run on the central block. ``make block`` on the files of commit fd78a80 placed
       the 9.2 um dmux8_1 and dor16_2 between taps with nothing fixed, at a core
       utilisation of 50%, and ``frond-keeper taps`` found every cell within 13.80 um of
       the taps of its wells (Read-port block). The full block waits for the other cells.
   * - T4
     - Neighbouring points of a 3 by 3 constraint table differ by 200 to 420 ps, so a
       search that starts from its neighbour's result still takes 8 steps or more. The
       setup and hold tables of nine cells then take about 1,404 runs, and with the delay
       sweeps over 1,530 runs per corner, past the limit of 1,500.
     - medium
     - The nine points of a table run as nine instances of one transient, so one
       bisection of at most 14 runs settles the whole table (section 6).
     - The characteriser's run counts printed in CI's log.
     - Overturned. The plan's profile found several instances in one transient far
       dearer than separate runs, so the characteriser runs one instance a circuit and
       searches each point of a table, the inner ones from a prediction (U1). Its
       pending row, ``plan:review:packed_constraint_tables``, was removed then.

Fourth review
-------------

A fourth review read the plan after measurements of the drawn cells had changed sections
4, 6, 7, 8, 9 and 11. They were the widths of dor8_1 and dor16_2 with a width study, a
profile of the benches with trial run shapes, a comparison with extracted kit cells and a
second routing probe. The review worked by reading and reported five faults. All five
were accepted and the plan was changed for each. The measurements also overturned the
site budget of T2 and the packed constraint tables of T4, as sections 4 and 6 now say.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 26 17 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - U1
     - dor16_2's setup table at tt. A search that starts each point from its neighbour's
       result in a 1 ps bracket, with neighbouring points 200 to 420 ps apart, takes
       about 9 runs to double out and 8 to bisect back, against a cap of 14 runs. The
       plan did not say what a search that reaches its cap writes.
     - high
     - Each point other than a table's four corners starts from a prediction
       interpolated from the points already found and is confirmed by two runs. A
       prediction that fails its confirmation is searched from a bracket that doubles
       outward from it. A search that reaches its cap fails with the cell, pin, corner
       and point, and never writes a guessed or clamped value (section 6).
     - The characteriser's search tests, in which a case just past the cap must fail,
       and its printed run counts.
     - The characteriser searches and predicts so, and its tests hold a threshold that
       settles in 13 runs and one that needs a fifteenth, which fails. On dor4_1 the
       inner points' predictions from a plane through the corners mostly failed their
       confirmation, since the tables are not bilinear in the transitions. Inner points
       are now predicted from the bends of the edges already found (Characterisation,
       Constraints).
   * - U2
     - Without packing, two 3 by 3 constraint tables at about nine runs a point take
       1,458 runs for the nine cells before any delay table is counted, and about 810
       for the four central cells against their limit of 750, half of a corner's 1,500.
     - high
     - The characteriser's run count is costed per table kind and cell before it is
       written, and its design is cut until the count fits. Inner table points start
       from a prediction, the resolution is 2 ps, and data arcs are taken on the worst
       pin and confirmed on the others (section 6).
     - The cost report, reports/characterisation_cost.txt, and the run counts in CI's
       log.
     - The costing comes to 1875 runs a corner for the central cells, and the study's
       run at commit 0a6b3f5 made 2384 at tt and 2314 at ss (Characterisation,
       Cost). The costing was written after the characteriser, not before. The design
       was cut for time rather than runs, since one data edge for each run from CLK held
       high and one CLK pulse for each run from the operating point cost runs but save
       time. Listed in signoff/pending.
   * - U3
     - Sections 6 and 7 then put one instance in each deck, while the engine loads the
       models once per session and never sources a deck again. dor16_2's bench would
       then take 21 sessions, each loading the models.
     - high
     - One engine session per corner, and per cell and corner for a bench, whose
       circuits each hold one instance, with every condition set by ``alterparam``. The
       corner's model section is resolved once and written inline, and ngspice parses it
       once per circuit. The bench's output-gated copy is a second circuit in the same
       session (sections 6 and 7).
     - The session and run counts of the bench-shapes study, and the characteriser's
       printed counts.
     - The bench's part is run. In the bench-shapes study at commit 547a6bf each bench
       ran one session per cell and corner, with one circuit of one instance for dor4_1
       and a second for the gated copy of dor8_1 and dor16_2, in 7, 13 and 21 runs, and
       met the study's bar against the old shape (Characterisation, Run shapes). The
       characteriser runs one session per corner in which each cell is one circuit of
       one instance, and prints its counts in CI's log.
   * - U4
     - dor4_1's CLK to Z at hd's 0.01 ns slew and 0.5 fF at tt. The 10 ps step limit was
       checked only on 50 ps ramps, and a 20 ps limit there moved delays by up to 28 ps,
       against the arcs check's tolerance of 5% or 2 ps.
     - high
     - A run's step limit is at most a fifth of its fastest input ramp. Each kind of
       table is checked once against a 1 ps run at its corner points, the fastest and
       slowest slew and the least and greatest load, within a tenth of the arcs
       tolerance (section 6).
     - That check in the characteriser's tests, and signoff arcs.
     - The test runs dor4_1's schematic at tt and passes with a step limit of a fifth
       of the fastest ramp and an eighteenth of Z's edge. The fifth alone missed by up to
       86 ps on a 1.5 ns ramp into 0.5 fF. In the whole signoff run on the files of
       commit 0dab6bb arcs passed 344 of 346 items, and the two misses lie in signoff's
       sample of side states (Characterisation, Sign-off of the Liberty).
   * - U5
     - dmux8_1 would be drawn with sixteen pads at a pitch of 0.51 um and no pin holding
       an mcon landing on a track crossing, and the plan left the pin grid of section 1
       to an area goal that the width study rules out.
     - medium
     - The project's own pin-grid check, an mcon landing centred on an li1 x track and a
       met1 y track in every signal pin, is part of what a central cell passes, and the
       three drawn cells are redrawn to it before dmux8_1 is drawn (section 4). Pads
       cannot stand at the review's pitch of 0.46 um, since two-licon pads are 0.27 um
       wide and poly.2 asks 0.21 um between them, so each pin's li1 runs from its pad to
       a landing.
     - The pin-grid check and its tests, and the pass counts of the routing probes.
     - The pin-grid check runs in every ``make library`` and passes on every signal pin
       of dor4_1, dor8_1 and dor16_2, redrawn with a landing on each pin at their
       earlier widths, and on the kit's nor4_1, nand4_1 and or4_1 in the tests (Template,
       Pin check). dmux8_1 was drawn to it and passes too. No routing probe has been run
       on the redrawn cells.

Faults found after sign-off
---------------------------

These faults were found in the committed Liberty after it had passed the sign-off. Each
was mended in the characteriser, and a test in tests/test_committed_tables.py simulates
the committed table again, on a fresh extraction of the cell, where it had failed.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Fault
     - Mend
     - Test
   * - dmux8_1's setup runs held the other words' D high. With them low, FOOT falls
       early and Z rose to 91% of VDD.
     - Eight one-hot cases, pairs within and across halves, each point the worst.
     - D1, S0 with D4
   * - dmux8_1's S2 and S6 took D3's table at tt, matched at the grid's middle only. It lay
       7% under S2 at 1.5 ns.
     - Pins share a table only if they also match at both transition ends.
     - S2 at 1.5 ns
   * - dmux8_1's setup watched Z for 0.66 ns, with words 0 and 4 for all pairs across
       halves. Z reached 35% of VDD.
     - Z watched for 2 ns. Every pair across halves run at each point.
     - S3, D7 at ss
