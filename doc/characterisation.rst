Characterisation
================

Every figure of the library comes from one simulation engine. The benches that signoff
runs for the specification use it, and so does the characteriser, ``frond-keeper
characterise``, which writes the Liberty files.

Simulation engine
-----------------

``frond_keeper/spice.py`` drives ngspice 45 through its shared library, loaded with
ctypes. A session serves one corner. It sources each of its decks once, as a circuit,
and every later run on a circuit sets parameters with ``alterparam`` and ``reset`` and
runs a transient or a DC sweep, whose vectors come back as numpy arrays. Each session
runs ngspice with one thread, writes its decks and log into its own folder, and counts
its runs, their time points and their simulated time.

The library keeps its state in globals, so each session loads a private copy of it. A
second session on the same file would share the first one's circuit.

A session may hold several circuits. The engine knows each by its deck's title line and
selects it with ``setcirc``, because ngspice numbers its circuits afresh at every
``reset``. ngspice 45 keeps the deck of a circuit that has been reset only until another
circuit is reset, so a circuit reset before another cannot be altered again. The engine
refuses such an ``alterparam`` with an error that says so, before ngspice is asked.

A run fails when ngspice prints any line that a good run does not print. The engine
knows the lines of loading, of the operating-point table, of progress and of a finished
run, and the notes of a dynamic gmin stepping that completes. Any other line, an error
code, a stop of ngspice or a run that leaves no results raises an error that names the
deck, the command and the line. Nothing is read from a run that failed. A ``.meas`` must
print a finite number under its own name.

A deck outside signoff takes its models from the process's section of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``. The engine writes that
section's parameters and includes into the deck instead of a ``.lib`` line. In a probe of
dor4_1's deck on an 8-core machine, made while the engine was written, ngspice took 5.9 s
to load the ``.lib`` and 0.3 s to load the same lines. signoff's ``$SIGNOFF_HEADER``
already holds the lines written out.

Benches
-------

Each cell's bench is the command ``build/venv/bin/python -m frond_keeper.bench CELL``,
which signoff runs once per corner as a ``command`` bench on the netlist that ``signoff
extract`` wrote. The bench reads the cell's subcircuit from ``$SIGNOFF_NETLIST``, runs
one engine session in ``$SIGNOFF_DIR`` whose decks include ``$SIGNOFF_HEADER`` and the
netlist, and prints one ``name = value`` line for each figure. It exits with 1 when any
run or measurement fails.

.. list-table:: Bench conditions
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - CLK and data edges
     - straight ramps of 50 ps from rail to rail
   * - clock
     - period 4 ns, evaluation 2 ns, first rising edge at 1 ns
   * - load on Z
     - 9 fF per unit of drive
   * - step limit
     - 10 ps, a fifth of the fastest edge
   * - noise sweep
     - 0 V to 60% of VDD in 5 mV steps, and on to VDD when the margin lies above that

The session's first circuit holds one instance of the cell with its own VPWR and CLK
sources and its load. Each data input is the sum of a data waveform, scaled by a drive
parameter of 0 or 1, and a sweep source, scaled by a swept parameter. The sweep source is
the DC sweep in a DC run and the noise pulse in a transient. CLK is its waveform on top of
a source that stands at 0 V in transients and at VDD for the sweep. Every run sets all
these parameters with ``alterparam``, so no run inherits another's conditions.

A data input rises 500 ps before the first CLK edge and falls 500 ps after CLK falls, and
rises again 500 ps into the second evaluation, which gives the data-to-Z delay. The bench
runs one transient for each data input driven alone and one for the all-ones read. The
slowest single input is the one with the greatest CLK-to-Z delay, and the single-input
figures are that input's. Each transient stops 50 ps after the last window that it is
read in, which ends 1 ns after the second data edge. A Z that has not risen by then fails
the bench.

The noise sweeps run on the same instance, once with the slowest input on the sweep
source and once with every input on it. A delayed cell's bench then loads the
output-gated copy, in which the keeper's gate is rewired to Z, as a second circuit of the
session. It enters with the slowest input driven and is run once, never altered, so that
the cell's circuit can still be altered for the noise pulse that follows. The cell's own
netlist is never edited. The gated run stops 50 ps after the end of evaluation and the
noise run 50 ps after DYN is read.

A dor4_1 bench makes seven runs, four single inputs, the all-ones read and two sweeps. A
delayed cell's bench makes two more, the output-gated copy and the noise pulse, so 13 runs
for dor8_1 and 21 for dor16_2. A sweep whose margin lies above 60% of VDD takes one run
more.

A mux reads one word at a time, in the slowest state that a one-hot read allows. For each
word the bench holds its S high and drives its D with the data waveform, and holds every
other word's D high and S low, so that each unselected stack hangs its inner node on FOOT
(design review R3). The slowest word is the one with the greatest CLK-to-Z delay, and
slowest_input gives its index. a_z_ps is then D rising to Z with the word selected. The
all-ones read drives every D with the data waveform and holds the slowest word's S high,
which in a one-hot read is that word's own state. A DC level held at VDD is the third term
of each mux input, beside the data waveform and the sweep source. dmux8_1's bench makes 14
runs, eight words, the all-ones read, two sweeps, the gated copy and two pulses.

Run shapes
~~~~~~~~~~

Until commit e1dfa46 the bench ran every instance of its transients in one deck at a 2 ps
step to 8 ns, and swept the slowest input's instance beside the all-ones instance on one
source. ngspice's time per Newton iteration grows faster than the elements of its
netlist, and the shared sweep was wrong. When the all-ones instance switched, ngspice's
convergence aids dragged the other instance with it, and ugdn_one_mv came out as low as
the all-ones margin. On dor4_1's schematic at tt a shared sweep gave 702.5 mV for the
single input, against 799.1 mV for the same input swept alone.

``studies/bench_shapes.py`` runs both shapes side by side on the extracted netlists of the
three cells at tt and ss, the old shape with each noise sweep on an instance of its own,
and writes ``reports/bench_shapes.txt``. Its bar holds delays within 0.5 ps or 0.5%, noise
margins within 1 mV and energies within 1%, and asks the new shape to be at least 8 times
faster over the six benches.

Its run at commit 547a6bf, on six cores of an 8-core machine with five benches at a time,
met the bar. Every delay of the six benches moved by at most 0.38 ps and every energy by
at most 0.03%, the noise margins agreed to six figures, and the six benches took 66.0 s
in the new shape against 992.0 s in the old, 15.0 times less. Most of that is dor16_2,
19.5 and 17.3 times faster at tt and ss. dor4_1 gains 2.3 times at tt and 3.9 times at
ss, and dor8_1 7.9 and 9.1 times, so the bar holds over the six benches and not for each
of the smaller cells. Their old decks of five and nine instances cost little to begin
with.

The study also repeated the shared sweep, with the all-ones instance's sweep node tied
to the single input's through an ideal amplifier. It gave the single input's margin as
the defect did, 757.5 mV for dor16_2 at tt and 627.5 mV at ss against 881.3 and 842.6 mV
alone, and for dor4_1 at tt 707.5 mV, where the bench of commit e1dfa46 printed 777.5 mV
and the instance alone gives 802.5 mV.

Figures
-------

Each figure is printed in the unit that its name ends in. "One" is the slowest single
data input high and "all" is the all-ones read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - clk_z_one_ps, clk_z_all_ps
     - CLK rising at 50% to Z rising at 50%
   * - a_z_ps, a_z_all_ps
     - data rising at 50% to Z rising at 50% with CLK high. The single-input figure is the
       greatest over the inputs.
   * - clk_fall_z_one_ps, clk_fall_z_all_ps
     - CLK falling at 50% to Z falling at 50%, with the data still high
   * - contention_peak_ua, contention_peak_all_ua
     - the keeper's greatest channel current over the first evaluation
   * - contention_charge_fc, contention_charge_all_fc
     - the keeper's channel current integrated over the first evaluation
   * - energy_one_fj, energy_all_fj
     - energy drawn from VPWR over one period, from the start of the data's rising edge
   * - energy_clk_one_fj, energy_clk_all_fj
     - VDD times the charge into the CLK pin over its high phase, from the start of the
       rising edge to the start of the falling edge
   * - ugdn_one_mv, ugdn_all_mv
     - unity-gain DC noise margin with the slowest single input swept and with every
       input swept together (OR cells)
   * - ugdn_all_mv, ugdn_stored_mv
     - the same with every S and D swept together, and with every S swept and every D
       at VDD (mux cells)
   * - ugdn_mv
     - the lower of the two, which the specification's row judges
   * - buffer_ps
     - CLK rising at 50% to CLKD rising at 50% (delayed cells)
   * - window_ps
     - on the output-gated copy with the slowest input high, CLK rising at 50% until the
       keeper current falls below 10% of its peak
   * - margin_ps
     - window_ps less buffer_ps
   * - contention_ratio
     - contention_peak_ua over the output-gated copy's peak current
   * - pulse_dyn_end_pct
     - DYN at the end of evaluation, in percent of VDD, after a 500 mV pulse of 1 ns on
       every data input whose rising edge starts 50 ps after the window ends. For a mux,
       the lower of pulse_all_pct, the pulse on every S and D, and pulse_stored_pct, the
       pulse on every S with every D at VDD.
   * - slowest_input, runs
     - the index of the slowest single input or word, and the session's count of runs

Keeper current
~~~~~~~~~~~~~~

The contention figures use the keeper's channel current, the drain current that ngspice
reports for the keeper's transistor. An ammeter at the keeper's drain also carries the
current that Z's edge couples through the gate overlap of the 1.0 um keeper. A probe on
the extracted dor4_1 at tt, made before the bench was written, read a 46 uA peak on such
an ammeter while the channel carried about 11 uA. The bench finds the keeper as the one
pfet_01v8_hvt device of the cell's subcircuit, so it reads the same device in a schematic
and in an extracted netlist.

Noise margin
~~~~~~~~~~~~

CLK is held high for the sweep. The instance starts each sweep from the precharged
state, which ``.nodeset`` sets with DYN at VDD and Z at 0 V, and the bench fails when Z
stands above 10% of VDD at the first point of the sweep. The margin is the lowest input
level at which the slope of Z against the input reaches 1. A sweep that finds no such
level below 60% of VDD is run again to VDD, and fails the bench if it finds none there.

With CLK high and the inputs low a gate may also rest with DYN low and Z high (design
review R2), and a DC sweep has no history to choose between the two states. A probe of
the schematics of commit e49f079, each with its inputs on one source held at 0 V, looked
for that state. On dor4_1, dor8_1 and dor16_2 at tt and ss the leakage into DYN leaves
only the precharged state, and a ``.nodeset`` of the other state still lands there. At
ff, at -40 C with little leakage, dor8_1 and dor16_2 also rest in the discharged state,
and the ``.nodeset`` decides. On dor4_1 at ff ngspice found no start from the discharged
``.nodeset``, and the engine stopped the run. A test runs the dor8_1 bench's sweep at ff
from each state. The precharged start gives a margin and the discharged start fails the
bench.

Cross-checks
------------

Each figure that signoff does not simulate again is compared once with a second
simulation or with a figure worked out from the circuit, in ``tests/test_cross_checks.py``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Second method
     - Agreement
   * - clk_z_one_ps, a_z_ps, clk_fall_z_all_ps
     - ``.meas`` on a second run of the same transient
     - 0.5 ps
   * - buffer_ps
     - ``.meas`` on a second run of the same transient of dor8_1
     - 0.5 ps
   * - energy_one_fj, energy_clk_one_fj
     - VDD times ngspice's ``.meas ... integ`` of the VPWR and CLK source currents over
       the same windows of the same transient
     - 1%
   * - window_ps, contention_ratio
     - ``.meas`` of the keeper's peak and its fall to a tenth on a second run of the
       output-gated copy
     - 1 ps, 1%
   * - pulse_dyn_end_pct
     - ``.meas`` of the pulse's start and of DYN at the start of CLK's falling edge, on
       the same run
     - 1 ps, 0.01%
   * - ugdn_all_mv, ugdn_one_mv
     - every input, or the slowest input alone, ramped over 4 us after a real precharge,
       with CLK held high
     - 10 mV
   * - energy_one_fj, energy_clk_one_fj
     - C V\ :sup:`2` of a bare 10 fF capacitor charged from the supply through a switch
     - 1%
   * - contention_charge_fc
     - peak times width of a rectangular 20 uA current of 500 ps
     - 1%
   * - keeper current
     - an hvt keeper with its drain held at 0.9 V and its gate swung in 50 ps. Its
       channel current matches the steady current on either side of the edge, while the
       drain ammeter's peak exceeds twice the on current.
     - 1%

The cross-checks run on the committed schematics at tt. The noise-margin check, run once
more at commit e49f079 with its two values printed, gave 702.5 mV from the sweep of
dor4_1's schematic and 703.4 mV from the ramp. The single-input check also asks the
single input's margin to stand more than 50 mV above the all-ones margin, which a sweep
shared with the all-ones instance does not give. The energy check against ``.meas`` fails
when the bench's energy is taken with twice VDD, the slowest-input choice is tested with
unequal delays in both orders, and the lower of the two noise margins in both orders.

dor4_1
------

The bench of dor4_1 runs in every sign-off on the extracted netlist. The figures below
are those that the ``signoff run`` of ``.ci/run`` printed on a fresh clone of commit
20043bf, pinned to two cores, in the run shape described under Benches. The
specification's row dor4_1_ugdn passed at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - clk_z_one_ps
     - 166.4
     - 230.1
   * - clk_z_all_ps
     - 143.6
     - 192.3
   * - a_z_ps
     - 156.8
     - 215.0
   * - a_z_all_ps
     - 134.0
     - 179.1
   * - clk_fall_z_one_ps
     - 190.9
     - 280.9
   * - clk_fall_z_all_ps
     - 209.6
     - 304.1
   * - contention_peak_ua
     - 10.49
     - 5.74
   * - contention_peak_all_ua
     - 10.79
     - 5.96
   * - contention_charge_fc
     - 0.743
     - 0.589
   * - contention_charge_all_fc
     - 0.602
     - 0.453
   * - energy_one_fj
     - 79.7
     - 63.3
   * - energy_all_fj
     - 82.8
     - 65.7
   * - energy_clk_one_fj
     - 13.2
     - 10.2
   * - energy_clk_all_fj
     - 13.2
     - 10.2
   * - ugdn_one_mv
     - 802.5
     - 762.5
   * - ugdn_all_mv
     - 703.1
     - 662.5
   * - ugdn_mv
     - 703.1
     - 662.5
   * - slowest_input
     - 1
     - 2

With every input high, CLK rises into a faster discharge than with one, but falls into a
slower precharge, since the precharge pfet must also charge the inner nodes of every
branch. A single input high makes Z fall 18.7 ps sooner at tt than all inputs high, the
gap that the minimum-delay Liberty of the second review is for. The keeper's channel
current peaks near 10.5 uA at tt and carries less than 1 fC, and the DC margin with every
input on one source is 99 mV lower at tt than with one input swept.

Setup and hold
--------------

The setup search of an OR cell has every data input falling together, and each data
pin's setup_rising table takes the value found. A single falling input is not the worst
case. When all inputs fall together, each at its own setup time, every pull-down device
is still partly on as CLK rises, and together they discharge DYN before the keeper can
hold it. In the delayed cells the keeper is still off at that time.

For a mux cell the one-hot rule leaves at most two stacks partly on as CLK rises. One is
the word read last, with its S falling and its D high. The other is the word about to be
read, with its S high and its D falling. The setup search takes each of these alone and
both together. Both together are taken with the next word in the same half as the last,
words 0 and 1, and in the other half, words 0 and 4. Each of these four cases is taken
with the other words' D high and with them low, which makes eight.

The other words' D matter because of FOOT. With them high, the inner nodes of the
unselected stacks hang on FOOT and hold it up until the falling input is down. With them
low, those nodes are cut off from FOOT, which then carries only its own capacitance. The
footer pulls it low soon after CLK rises, while the falling input is still part way down,
and the stack that is still partly on discharges DYN. The state that is slowest for delay
is therefore not the worst for setup. The halves matter because each has a footer of its
own. Two words in one half share a footer, while two words in different halves each
discharge DYN through their own.

Which pair of words across the halves needs the earliest fall differs from point to point
of the table, so the search also takes the other 31 ordered pairs of words across the
halves of dmux8_1, each with the other words' D low. Single words and pairs within a half
are taken at words 0 and 1 only, since they allow far later falls than a pair across the
halves (the table below). This stands in signoff/pending.

Each of the eight cases is searched at the middle of the table, and the table is searched
in the case that needs the earliest fall there. Every other case is then run once at each
point of that table where it was not searched, the eight at the other points and the 31
pairs at all nine. A case that is disturbed at a point is searched from the table's value
there, and the point takes the value found, so every point holds the worst case that was
run. Tests hold each point to the worst case, with the worst at the middle and at a
corner in both orders, and with the worst at the middle among the 31 pairs. The
characteriser prints each searched case's value at the middle and any point that another
case raised.

.. list-table:: dmux8_1's setup at the middle of the table, 0.5 ns on CLK and the data pin
   :header-rows: 1
   :widths: 50 25 25

   * - Falling inputs
     - tt_025C_1v80
     - ss_100C_1v60
   * - S0, other D high
     - -364 ps
     - -522 ps
   * - D1, other D high
     - -347 ps
     - -495 ps
   * - S0 and D1, other D high
     - -317 ps
     - -466 ps
   * - S0 and D4, other D high
     - -291 ps
     - -438 ps
   * - S0, other D low
     - -328 ps
     - -483 ps
   * - D1, other D low
     - -306 ps
     - -452 ps
   * - S0 and D1, other D low
     - -281 ps
     - -424 ps
   * - S0 and D4, other D low
     - -233 ps
     - -370 ps

The figures come from ``make characterise`` on the characteriser of commit 0a6b3f5. S0
and D4 falling together with the other words' D low was the worst of the eight at both
corners, and at both corners pairs across the halves raised every point of its table. S0
and D7 set seven points, among them the middle at -230 ps at tt and -368 ps at ss. S0 and
D5 set the point of 0.5 ns on CLK and 0.01 ns on the data, and S7 and D0 the point of
0.01 ns on CLK and 1.5 ns on the data. ``frond-keeper constraints`` runs all 39 cases at
the middle value, and the cell must work in each of them.

A probe of the tables of commit 0dab6bb, not kept, ran each one-hot transition of dmux8_1
at every point of both tables, with Z judged over the evaluation in runs at the step
limit of the delay tables. It took each S falling alone, each D falling alone and each
ordered pair of words, 72 transitions, each with the other words' D low and with them
high. None of the 2592 runs let Z pass a tenth of VDD. The highest was 9.9% of VDD at ss,
with S7 and D0 falling at 0.5 ns on CLK and 1.5 ns on the data.

Hold stays on the slowest single input, as the plan defines it.

Minimum-delay Liberty
---------------------

The capture flip-flops of a read port sample Z on the CLK falling edge that starts
precharge, so their hold check needs the earliest fall of Z. The Liberty files of the
plan keep the slowest-state tables, which setup and signoff use. Each corner also gets a
minimum-delay Liberty file with the same cells, pins and arcs, in which CLK falling to
Z falling is taken in the fastest legal state, one data path on. For an OR cell that is a
single data input high, and for a mux the selected word's stack on. The fastest state is
found by simulation among the states with one data path on, as the slowest is, and the
tests hold the choice to the fastest with unequal values in both orders. Only the
CLK falling to Z falling tables of this file differ from the main file under this rule.

The block's timing reads the main file with ``read_liberty -max`` and the minimum-delay
file with ``read_liberty -min``, so that OpenSTA's hold checks use the earliest fall.

Mux noise figures
-----------------

For the mux cells the bench reports ugdn_mv and pulse_dyn_end_pct as the worse of two
cases, that is the lower figure, and prints both cases, ugdn_all_mv and ugdn_stored_mv,
pulse_all_pct and pulse_stored_pct. The specification's limits stay as they are.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - S inputs
     - D inputs
   * - all driven
     - on the noise source
     - on the noise source
   * - stored ones
     - on the noise source
     - at VDD

For ugdn_mv the noise source is the DC sweep of the plan, started from the precharged
state in both cases. For pulse_dyn_end_pct it is the plan's pulse. The stored-ones case is
the usual worst state of a register file. With every D high and noise on word lines that
are low, each stack conducts nearly like a single device, while in the all-driven case
both devices of a stack are barely on. The OR cells keep the single case of the plan. A
test holds the choice of the lower with unequal values in both orders, and a cross-check
compares dmux8_1's stored-ones margin with a slow ramp of every S after a real precharge
with every D at VDD.

Characteriser
-------------

``frond_keeper/characterise.py`` characterises one corner in one engine session, in a
process of its own, and ``make characterise`` runs tt and ss side by side as a stage of
``make library``. Each cell enters the session as one circuit that holds one instance, and
the cells follow one another, because ngspice 45 cannot alter a circuit again once another
circuit has been reset. Its harness drives CLK and a data waveform as parameterised
pulses, holds each data input at VDD or puts it on the data waveform by its own
parameters, and loads Z with a capacitor whose value is a parameter too, so every run sets
its conditions with ``alterparam``. The command writes build/views/lib/frond_keeper__CORNER.lib
and the minimum-delay file frond_keeper__CORNER_min.lib, and ``make views`` copies both to
lib/.

Liberty content
~~~~~~~~~~~~~~~

The files use sky130_fd_sc_hd's units and thresholds, 50% for delays and 20% and 80% for
transitions. Each cell has the arcs below, internal power, three leakage states, pin
capacitances and ``dont_use : true``, so that synthesis maps no logic onto a precharged
cell. CLK to Z is written as a pair of edge arcs, for the reason that plan section 6 gives
from a flow probe. Clock tree synthesis kept domino CLK pins with edge arcs in the register
tree, while combinational arcs made it build them a tree of their own and turn their
outputs into clock nets.

.. list-table:: Arcs of each cell
   :header-rows: 1
   :widths: 22 22 56

   * - Arc
     - Tables
     - State
   * - CLK to Z, rising_edge
     - cell_rise, rise_transition
     - slowest legal side state of each table
   * - CLK to Z, falling_edge
     - cell_fall, fall_transition
     - slowest legal side state, and in the minimum-delay file the fastest state with one
       data path on
   * - data pin to Z, combinational
     - cell_rise, rise_transition
     - CLK held high and the other inputs as the pin needs them
   * - setup_rising from CLK
     - fall_constraint
     - every input of an OR falling together, and the worst of eight one-hot cases of a mux
   * - hold_rising from CLK
     - fall_constraint
     - the pin falling alone

The minimum-delay file holds the same cells, pins and arcs, and differs only in CLK falling
to Z. Its library is named frond_keeper_min, since OpenSTA warns when it reads a second
library of a name it holds already, and a test reads each corner's two files together. The Verilog models carry ``specify`` path delays, each the entry at the middle of
both indexes of its tt_025C_1v80 table, rounded to the picosecond of the models' timescale.
A comment in each model names the entry, and a test holds each delay to it.

.. list-table:: Indexes
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Points
   * - input transition
     - hd's seven, 0.01 to 1.5 ns
   * - load
     - seven from 0.5 fF to 0.13 pF per unit of drive, spaced evenly in ratio
   * - constraint transitions
     - 0.01, 0.5 and 1.5 ns for CLK and for the data pin

Runs
~~~~

Each input edge is a straight ramp that takes the index transition divided by 0.6 from rail
to rail, so that its own time from 20% to 80% is the index value. Each point of a table
takes a run of its own, which starts from the operating point. A CLK run holds one pulse,
and gives a rise and a fall of Z. After each CLK edge has ended, Z settles for 0.45 ns and
40 ns per pF of load on each unit of drive, 1.3 times as long at ss, and tests at both
corners hold the figures at the greatest load to runs that settle three times as long.
A run of several CLK pulses reads CLK rising to Z fast from its second pulse on. The study
``studies/precharge_history.py``, whose run at the commit that added it wrote
``reports/precharge_history.txt``, found dor8_1 with A1 alone high at 1.263 fF 3.4 to
7.2 ps faster in later pulses than alone, and 4 ns more precharge before each pulse won
back about 1 ps of it. The network's inner nodes take far longer than a precharge to reach
the charge of the operating point. Only the CLK pin's energy, with every data input low, is
read from runs of several pulses.

A run's step limit is a fifth of its fastest input ramp, and an eighteenth of Z's own edge
as estimated from the load where that is shorter. With only the fifth of the input ramp,
a 1.5 ns ramp into 0.5 fF left Z's edge of about 40 ps to steps of 300 ps and moved its
delay by 86 ps against a 1 ps run. Tests hold each kind of delay table within a tenth of
the arcs tolerance of a 1 ps run at its four corner points, and each constraint search
within its 2 ps resolution of the same search in 1 ps runs at the fastest and slowest
corner.

A data run starts from the operating point with CLK held high, as signoff's arcs check
drives a data arc, and its one data edge comes 0.1 ns after the start. The delayed cells'
keeper goes on strengthening for about 2 ns after CLK rises, and an edge soon after a CLK
rise read dor16_2's A1 to Z 16 ps fast. A test holds the data run to one in which CLK rose
9 ns before the edge, and a data run that finds Z high before its edge fails.

States and pins
~~~~~~~~~~~~~~~

The slowest state of each CLK table, and the fastest one-path state of the minimum-delay
file's fall, are found at the middle of the grid among the candidates of plan section 6.
These are single inputs, pairs within and across the halves and all-ones for an OR, and
each word with the other words' D high and low for a mux. A table takes the state of CLK
rising to Z where that lies within a tenth of the arcs tolerance of the extreme, so that
one set of runs serves both, and the characteriser prints each table's spread.

Each data pin is run at the middle of the grid. The slowest pin heads a table that is run
at every point. Each other pin takes the table of the first head that it lies within a
quarter of the arcs tolerance of, in delay and transition, at the middle of the grid and at
the fastest and the slowest transition of the middle load. A pin that agrees with no head
heads a table of its own, which takes the runs already made at those three points. The
ends of the transitions matter most in a mux. Its word-line device sits at the top of a
stack and its data device at the foot, so their delays grow differently with the input's
transition, and pins of the two kinds that agree at the middle of the grid can part by
more than the arcs tolerance at 1.5 ns. The quarter leaves the rest of the tolerance to
the spread of a shared table between the points compared and to the step limit's tenth.
The characteriser prints the heads of each cell.

.. list-table:: Heads of the data tables
   :header-rows: 1
   :widths: 20 40 40

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
   * - dor4_1
     - A1, A0
     - A1
   * - dor8_1
     - A1, A3
     - A1, A3
   * - dor16_2
     - A1, A7
     - A1, A7
   * - dmux8_1
     - D1, D3, S0, S7
     - D1, D3, S5, S7

The heads come from ``make characterise`` on the characteriser of commit e125eea. Each
head's group holds either word-line pins or data pins of dmux8_1, never both.

Constraints
~~~~~~~~~~~

Constraints are searched at the least load, where a glitch on Z is greatest. A constraint
run is judged by Z against a tenth of a rail rather than by a crossing time, and its step
limit takes a quarter of Z's edge instead of an eighteenth. The test against searches in
1 ps runs, under Runs above, holds the constraints so.

A setup run judges Z from CLK's 50% point to the end of the read-port block's evaluation,
2 ns later, or to the settling time after the later edge where that ends later. Near the
setup, DYN hangs near half of VDD while the keeper that is turning on and the partly-on
stacks balance, and Z goes on rising for up to 1.5 ns after CLK at ss. A hold run judges Z
to the settling time after the later edge.

Each table's four corner points are searched from a bracket that doubles outward, down to
2 ps. The first starts from 0 ps for setup and 50 ps for hold, the next two from the first
value found and the last from the plane through the other three. Each inner point starts
from a prediction and is confirmed by two runs, working at the prediction and disturbed
2 ps short of it. A prediction that fails is searched from a bracket that doubles outward
from it in steps of 8 ps, with the verdicts of its confirming runs. The middle of each edge
is predicted on the line between its corners plus the bend that the opposite edge showed,
and the centre on the line between its row's ends plus the rows' bends. The tables are far
from planar in the transitions, and a plane through the corners missed most inner points
of dor4_1's tables. A search that
reaches its cap of 14 runs stops the characterisation with the cell, the corner and the
point, and writes nothing.

Hold is searched on the slowest data pin. Each other pin is run once at the middle point
of the longest hold table found so far, and takes that table if it works there. A pin that
is disturbed there is searched on its own. Its middle point is searched from that table's
value, and each other point starts from that table's value moved by as much, confirmed by
two runs as above. Its table is then the one that later pins are run against, so each
pin's table was either confirmed on the pin or searched on it. The characteriser prints
which pins took tables of their own.

``frond-keeper constraints CORNER``, the ``make constraints`` stage of CI, then simulates
each cell again at the middle point of its setup table and, on its first and last data
pins, of their hold tables. It fails unless the cell works at the value and is disturbed
30% short of it.

Cost
~~~~

The characteriser prints each cell's runs, its device-time, the elements of its netlist
times the simulated time, and its time. The study ``studies/characterisation_cost.py``
costs the runs from the run shapes and then runs the characteriser on the four central
cells, both corners side by side, and ``reports/characterisation_cost.txt`` holds its
output. Its run at commit 0a6b3f5 on an 8-core machine, beside two processes of a probe, is
summed up below, against plan section 6's budget of 750 runs and 5 minutes a corner for
the central cells.

.. list-table:: Characterisation cost, run at 0a6b3f5
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - Runs tt
     - Seconds tt
     - Runs ss
     - Seconds ss
   * - dor4_1
     - 352
     - 94
     - 316
     - 98
   * - dor8_1
     - 391
     - 329
     - 394
     - 367
   * - dor16_2
     - 507
     - 641
     - 506
     - 698
   * - dmux8_1
     - 1134
     - 1253
     - 1098
     - 1400
   * - central cells
     - 2384
     - 2317
     - 2314
     - 2562

The central cells miss the budget at both corners, by 3.2 and 3.1 times in runs and 7.7
and 8.5 times in time. The costing from the run shapes comes to 1875 runs a corner, and it
was written after the characteriser, not before. The run shapes were cut for time rather
than for runs. A data table takes 49 runs, one edge each from CLK held high, because a run
of several data edges needs a CLK rise and a wait for the keeper before each. A CLK table
takes 49 runs, one pulse each from the operating point, for the reason given under Runs.
dmux8_1's setup takes 453 runs of the costing, 279 of them for the 31 pairs across the
halves at each point, and each setup run lasts at least the 2 ns of the evaluation. The
runs made exceed the costing because the constraint searches take more runs than its
nine a search and two an inner point, because some pins take hold tables of their own,
and because dmux8_1's data pins take four tables where the costing counts three. One run
of CLK to Z on dmux16_1's schematic, the largest netlist of the release, took 0.48 s.

The seconds vary from run to run on a shared machine. dor8_1 took 329 s at tt in this run
and 200 s in the study's run at commit 45e1175, with 391 runs against 389 and 4% more
device-time.

Sign-off of the Liberty
~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section come from a whole ``signoff run`` on the files of commit
0dab6bb on an 8-core machine, and from ``make constraints`` on the same Liberty files.
They are those of ``make characterise`` on the characteriser of commit 0a6b3f5.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Check
     - Items passed
     - Left out or missed
   * - liberty
     - 52 of 52
     - none
   * - logic
     - 17 of 17
     - a sample of input vectors for dor16_2 and dmux8_1
   * - rebuilt
     - 25 of 25
     - none
   * - arcs
     - 344 of 346
     - two items of dor8_1 at tt, below
   * - frond-keeper constraints
     - 12 of 12 at each corner
     - none

signoff notes that it simulates no setup or hold of these cells, since no input sequence
that the precharge rule allows shows them. The project's own constraint check stands in
for those items.

The two arcs misses are dor8_1's CLK rising to Z at tt, at 122.5 ps and 1.263 fF. The
table gives 168.2 ps and 40.86 ps, and signoff simulated 154.1 ps and 37.44 ps with A0 and
A2 high, 9.1% under the table in both. signoff calls that state the slowest, but its decks
for dor8_1 at tt hold five input states and no single input. The characteriser's own
search found A1 alone the slowest. The study ``studies/arcs_side_state.py`` runs both
states at that point in the characteriser's harness, and its report
(``reports/arcs_side_state.txt``) gives 168.2 ps for A1 alone and 153.2 ps for A0 and A2,
within 1 ps of signoff's. The two items stand in signoff/pending with reasons that start
with 'tool:'.

An earlier trial, on the Liberty files of a run at commit a3c482f, failed 72 of 346 arcs
items. It found three faults that were mended before this run. Data arcs read up to 24%
fast, input ramps took the index as their whole swing, and dor8_1's CLK fall at 0.13 pF
read 10% fast.


dor8_1 and dor16_2
------------------

The benches of the two delayed cells run in every sign-off on the extracted netlists, as
dor4_1's does. The figures below are those that the ``signoff run`` of ``.ci/run``
printed on a fresh clone of commit 20043bf. The specification's rows ugdn, margin,
contention and noise_pulse of both cells passed at both corners. The slowest single
input is counted from A0.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - dor8_1 tt
     - dor8_1 ss
     - dor16_2 tt
     - dor16_2 ss
   * - slowest_input
     - 1
     - 2
     - 5
     - 5
   * - clk_z_one_ps
     - 198.1
     - 293.8
     - 261.7
     - 397.3
   * - clk_z_all_ps
     - 135.1
     - 188.4
     - 163.3
     - 230.5
   * - a_z_ps
     - 197.3
     - 278.7
     - 253.7
     - 374.3
   * - a_z_all_ps
     - 125.3
     - 171.1
     - 149.6
     - 209.7
   * - clk_fall_z_one_ps
     - 232.0
     - 339.2
     - 200.7
     - 293.8
   * - clk_fall_z_all_ps
     - 294.6
     - 419.2
     - 262.0
     - 371.4
   * - contention_peak_ua
     - 2.9e-12
     - 1.2e-09
     - 1.8e-12
     - 1.2e-09
   * - contention_peak_all_ua
     - 4.2e-11
     - 6.5e-09
     - 1.3e-11
     - 3.8e-09
   * - contention_charge_fc
     - 3.3e-13
     - 4.3e-10
     - 3.5e-13
     - 4.5e-10
   * - contention_charge_all_fc
     - 8.4e-13
     - 5.7e-10
     - 5.6e-13
     - 5.3e-10
   * - energy_one_fj
     - 101.3
     - 81.7
     - 162.8
     - 130.7
   * - energy_all_fj
     - 118.6
     - 95.2
     - 193.7
     - 154.9
   * - energy_clk_one_fj
     - 17.2
     - 13.3
     - 21.5
     - 16.7
   * - energy_clk_all_fj
     - 17.5
     - 13.5
     - 21.9
     - 17.0
   * - buffer_ps
     - 88.2
     - 127.3
     - 88.0
     - 126.9
   * - ugdn_one_mv
     - 881.7
     - 842.7
     - 881.3
     - 842.6
   * - ugdn_all_mv
     - 703.7
     - 666.0
     - 665.6
     - 623.5
   * - ugdn_mv
     - 703.7
     - 666.0
     - 665.6
     - 623.5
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
   * - pulse_dyn_end_pct
     - 99.54
     - 98.06
     - 98.58
     - 96.01

On the extracted netlists the keeper carries almost no current while a single input or
all the inputs discharge DYN. KB is still high when the pull-down network has taken DYN
low, so the contention figures of these cells are at the level of leakage, and the
contention ratio sits far under its limit.

dmux8_1
-------

The bench of dmux8_1 runs in every sign-off on the extracted netlist, with the one-hot
states described under Benches. The figures below are those that the ``signoff run`` of
``.ci/run`` printed on a fresh clone of commit 20043bf. The specification's rows ugdn,
margin, contention and noise_pulse of the cell passed at both corners. The slowest word
is counted from word 0. The keeper's contention figures are at the level of leakage, as in
dor8_1 and dor16_2, and are left out here.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - slowest_input
     - 1
     - 2
   * - clk_z_one_ps
     - 257.5
     - 392.5
   * - clk_z_all_ps
     - 256.5
     - 392.8
   * - a_z_ps
     - 254.9
     - 375.7
   * - a_z_all_ps
     - 274.1
     - 408.8
   * - clk_fall_z_one_ps
     - 270.5
     - 388.8
   * - clk_fall_z_all_ps
     - 270.5
     - 388.8
   * - energy_one_fj
     - 120.0
     - 94.3
   * - energy_all_fj
     - 115.3
     - 90.3
   * - energy_clk_one_fj
     - 17.1
     - 13.2
   * - energy_clk_all_fj
     - 17.3
     - 13.3
   * - buffer_ps
     - 87.5
     - 126.3
   * - ugdn_all_mv
     - 783.2
     - 738.3
   * - ugdn_stored_mv
     - 706.9
     - 668.2
   * - ugdn_mv
     - 706.9
     - 668.2
   * - window_ps
     - 285.4
     - 440.8
   * - margin_ps
     - 197.8
     - 314.5
   * - contention_ratio
     - 6.6e-14
     - 8.6e-11
   * - pulse_all_pct
     - 99.44
     - 98.11
   * - pulse_stored_pct
     - 99.42
     - 97.63
   * - pulse_dyn_end_pct
     - 99.42
     - 97.63

The stored-ones case gives the lower noise margin at both corners, 76 mV under the
all-driven case at tt and 70 mV at ss, as the second review expected. With every D high, a
word line that rises a little turns on a stack whose data device is fully on. The all-ones
read reads the same state as the slowest word, so its CLK-to-Z delay differs from the
single word's by about a picosecond.
