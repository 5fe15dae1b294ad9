Build
=====

The Makefile builds the library, refreshes the committed views and runs the checks.
Every target runs from the project's root and writes only under build/, except
``make views``, which writes the committed copies. That includes what the tools write
beside the sources by default. pyproject.toml sends setuptools' egg-info to build/ and
pytest's cache to build/pytest_cache, and the Makefile sends Python's byte code to
build/pycache.

Targets
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - target
     - does
   * - ``make library``
     - Installs the package into build/venv, then builds the central cells and after
       them the other cells. For each group it writes the layout, CDL, LEF and reports
       (``frond-keeper layout``), checks that every signal pin of the LEF holds an mcon
       landing on the hd track grid (``frond-keeper pins --check``), checks nsd.5a and
       psd.5a in each GDS (``frond-keeper implants``) and extracts the layout (``signoff
       extract``). It then characterises every cell (``make
       characterise``) and writes the Verilog models with path delays from the
       tt_025C_1v80 tables (``frond-keeper views --timing tt_025C_1v80``).
   * - ``make characterise``
     - Writes the Liberty files of tt_025C_1v80 and ss_100C_1v60 under build/views/lib,
       each corner in a process of its own, side by side, and prints each cell's runs,
       device-time and time.
   * - ``make constraints``
     - Simulates setup and hold again at the middle of each built table of both corners
       (``frond-keeper constraints``), and fails when a cell does not work at a value or
       is not disturbed 30% short of it.
   * - ``make block``
     - Places and routes the read-port slice through OpenROAD-flow-scripts on two cores,
       into build/block (doc: Read-port block), checks every cell's distance to its taps
       (``frond-keeper taps``) and nsd.5a and psd.5a in the routed GDS (``frond-keeper
       implants``), and writes build/views/reports/block_timing.txt from
       OpenSTA at tt and ss (``frond-keeper block-timing``), failing on a negative slack.
   * - ``make views``
     - Copies build/views/cells, build/views/lef, build/views/reports and build/views/lib
       over cells/, lef/, reports/ and lib/, after a change that moves a view. The block's
       timing report is not among the views that signoff's rebuilt check compares, since
       the router's result may differ from machine to machine. signoff's rebuilt check
       compares every one of these committed copies with its fresh build.
   * - ``make check``
     - Installs the test requirements, runs pytest, then ``make library``, ``make
       constraints``, ``make block`` and ``signoff run signoff/frond_keeper.toml``, and
       prints signoff/pending.
   * - ``make install``
     - Creates build/venv and installs the package into it, editable.
   * - ``make test``
     - Installs the test requirements and runs pytest.
   * - ``make signoff-run``
     - Runs ``signoff run signoff/frond_keeper.toml`` on what was last built.

``make check`` stops at the first stage that fails and then prints signoff/pending and
exits non-zero. A pytest run that collects no test fails like any other. A missing
signoff/pending also fails the check.

Cells and order
---------------

The Makefile lists the cells once, in ``CENTRAL_CELLS`` and ``OTHER_CELLS``.
``CENTRAL_CELLS`` holds the four central cells, dor4_1, dor8_1, dor16_2 and dmux8_1, and
``OTHER_CELLS`` is empty. The library builds the central cells first and stops at the
first failure, so the other cells are built only after the central ones have passed
every stage. ``make build-cells CELLS="dor4_1"`` rebuilds the named cells alone.

The extracted netlists go to build/extracted, and the extraction's logs to
build/extracted/logs, so that a build does not empty the last sign-off run's folder
under build/signoff.

Environment
-----------

Every recipe uses the Python of build/venv, so the build needs no user set-up and runs
with an empty ``HOME``. The command runs as ``build/venv/bin/python -m
frond_keeper.cli`` from the project's root rather than through the venv's
``frond-keeper`` script. signoff plants each fault in a copy of the project, and the
copied venv's editable install still points at the original checkout. Only the module
run from the copy's root builds the patched source.

``make install`` repeats only when pyproject.toml changes. ``JOBS`` sets the cores given
to extraction, and defaults to the machine's count.

Studies
-------

The studies under studies/ are scripts, not Makefile targets, and CI does not run them.
Each writes a report under reports/ that says it is generated and by which script. The
keeper sizing study reads dor4_1's extraction, so ``make library`` comes first.

.. code-block:: sh

   build/venv/bin/python studies/keeper_sizing.py

It runs each bench in a process of its own on all but one of the machine's cores, works in
build/studies/keeper_sizing and writes reports/keeper_sizing.txt. It exits with 1 when no
candidate of a cell meets every limit at every corner.

The bench-shapes study reads the extracted netlists of the three cells, so ``make
library`` comes first there too.

.. code-block:: sh

   build/venv/bin/python studies/bench_shapes.py

It runs the benches of the old and the new run shape side by side, each in a process of
its own on all but one of the cores that it may use, works in build/studies/bench_shapes
and writes reports/bench_shapes.txt. It exits with 1 when a figure or the speed misses
its bar.

The footer sizing study reads dor4_1's extraction for its wiring loads, as the keeper
sizing study does.

.. code-block:: sh

   build/venv/bin/python studies/footer_sizing.py

It runs the bench's transients of each footer width in a process of its own on all but
one of the cores that it may use, works in build/studies/footer_sizing and writes
reports/footer_sizing.txt.

The characterisation cost study reads the extractions of the four central cells and the
built LEF files.

.. code-block:: sh

   build/venv/bin/python studies/characterisation_cost.py

It characterises tt and ss side by side, each in a process of its own, works in
build/studies/characterisation_cost and writes reports/characterisation_cost.txt. It exits
with 1 when the central cells miss the budget of runs or time.

The side-state and precharge-history studies read dor8_1's extraction, each in one
process, and write reports/arcs_side_state.txt and reports/precharge_history.txt.

Continuous integration
----------------------

CI runs ``.ci/run`` in a fresh clone, without standard input. The script installs the
Debian packages it uses that are missing (make, patch, rsync and python3-venv) and
checks that ngspice, Magic, Netgen, KLayout, Yosys, OpenSTA (sta), OpenROAD, Icarus
Verilog (iverilog and vvp) and signoff are on PATH, that the dynamic loader finds
libngspice, that ``$PDK_ROOT`` holds sky130A and that ``$FLOW_HOME`` holds
OpenROAD-flow-scripts' Makefile. The tests simulate the Verilog models in Icarus Verilog,
read them in Yosys, and read Liberty files in OpenSTA and Yosys. It stops with a message naming what is missing, since it does not
install these. When ``HOME`` is unset or not writable it sets ``HOME`` to an empty
temporary folder. It then runs ``make check`` and fails when that fails, which includes
a failing ``signoff run``.

Each stage prints a line ``time: STAGE N s`` when it ends, whether it passed or not,
and ``.ci/run`` repeats these lines and the total at the end of the log.

The budget below is for a two-core machine, which is what CI may get. It assumes nine
cells, one routed block variant and characterisation runs shaped as the plan's section 6
gives them. A stage that outgrows its budget is a defect of that stage and stands in
signoff/pending until it is fixed.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - stage
     - budget
     - 2 cores
   * - system packages and install
     - 3 min
     - 57 s
   * - pytest (unit tests, and benches of the committed schematics at tt)
     - 5 min
     - 81 s
   * - layout, CDL, LEF, pin check (the four central cells)
     - 1 min
     - 3 s
   * - ``signoff extract`` (the same four)
     - 2 min
     - 5 s
   * - characterisation, tt and ss side by side (at most 1,500 runs per corner)
     - 10 min
     - 2207 s
   * - views (the same four)
     - 1 min
     - 4 s
   * - constraints, tt and ss side by side
     - none given
     - 19 s
   * - block place and route (one variant), taps and timing
     - 10 min
     - 243 s
   * - ``signoff run``, whole, with four benches at tt and ss and four faults
     - 25 min
     - 371 s
   * - total
     - 57 min
     - 2747 s

The figures come from a run of ``.ci/run`` on a fresh clone of commit cf3d749, beside a
copy of shared/ and with an empty ``HOME``, pinned to cores 0 and 1 of an 8-core machine
with ``taskset -c 0,1``, so ``nproc`` and the extraction's ``-j`` saw two. The install
stage fetches klayout, numpy, liberty-parser and pytest from PyPI. pytest ran 742 tests.
The run ended with SIGNOFF OPEN, with routed, arcs, spec and goals open as signoff/pending
then listed them. In signoff's report the spec check took 192 s, arcs 314 s, logic 141 s
and the faults 54 s. That commit did not route the block yet. Its row gives ``make
block`` pinned to two cores on the files of commit fd78a80, 241 s for the flow and 1 s
each for the tap check and the timing report, and its total leaves the block out.

Characterisation takes 37 minutes, more than three times its budget, and is listed in
signoff/pending (doc: Characterisation, Cost). With it and the block, CI's total comes to
about 50 minutes, within ten of its 60, so a slower machine, or the other five cells, will
not fit until the characteriser is cut further. The same run of commit 20043bf, before characterisation
joined the build, took 240 s.
