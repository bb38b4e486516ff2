CI timing
=========

``.ci/run`` sets an empty HOME and calls the README's test command,
``tests/run``, which prints a line ``=== STEP (N s)`` as each step starts.
``epoxy-seam run`` also prints the time of extraction and of
characterisation, with the number of decks and transient analyses it ran.
Every figure below comes from those lines.

The runs were made on 2026-12-22 on this machine, each on a fresh clone of
commit 2a6d2f5 beside a copy of ``../shared``, with an empty ccache. The
2-core run was started as ``CI=true taskset -c 0,1 bash .ci/run`` and the
6-core run as ``CI=true taskset -c 2-7 bash .ci/run``. Both ran at the same
time on separate cores, and both wrote the same libraries. Every Debian package
that ``.ci/setup`` installs was already present, so no time for apt is in the
figures.

.. list-table:: Measured step times against the architecture's budget
   :header-rows: 1

   * - Step
     - 2 cores
     - 6 cores
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 42 s
     - 17 s
     - 6 min
   * - unit tests (80 tests)
     - 2 s
     - 1 s
     - 1 min
   * - extraction of the 12 cells
     - 3 s
     - 3 s
     - 1 min
   * - NLDM library
     - 409 s
     - 150 s
     - 14 min
   * - driver tables
     - not built
     - not built
     - 1 min
   * - noise sample
     - not built
     - not built
     - 3 min
   * - own checks (pin capacitance and max_capacitance)
     - under 1 s
     - under 1 s
     - 2 min
   * - ``signoff run`` on both configurations
     - 8 s
     - 7 s
     - 8 min
   * - faults
     - not built
     - not built
     - 10 min
   * - total
     - 465 s
     - 180 s
     - 46 min

The NLDM step characterised two of the six cells (inv_2 and nand2_4) in both
kits at all three corners. It ran 24,512 transient analyses in 91 decks, where
the budget allows about 30,000 analyses in about 100 decks for all six cells.
On 2 cores that is 818 core-seconds. Loading the models takes about 3.9 s a
deck (one of the capacitance decks, with an operating point in place of its
analyses, took 3.86 s on one core), so about 350 core-seconds in all, and the
analyses take about 19 ms each. Most analyses are the refinement's checks at the midpoints of each
table's intervals, which are needed to show that bilinear interpolation holds.

The other four cells have more arcs and side states, and dfrtp_1 adds
bisected constraints. At the same cost for each arc the NLDM step for six
cells would take about three times as long on 2 cores as the two cells take
now, which is past its 14 minute budget. Before those cells are built, the
step must be made cheaper (fewer refinement checks in flat parts of a table,
or side states run in one deck with their arc), as the architecture requires,
and the figures here measured again.

In that run the ``signoff`` step was short because neither configuration had
a spec bench yet. Its arcs, logic and reference checks on the written
libraries took the 8 s shown.

With the wire and the linear solver
-----------------------------------

The CI run of commit 63cd723 on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-22, empty ccache, no apt installs) passed in 723 s. It adds
the SPEF totals to the own checks, and to ``signoff run`` the
``solver_linear`` spec row at every corner of both configurations and the
``spef_capacitance_unit`` fault in ``signoff/hd.toml``.

.. list-table:: Step times of the run of commit 63cd723 on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 97 s
     - 6 min
   * - unit tests (171 tests)
     - 3 s
     - 1 min
   * - extraction of the 12 cells
     - 4 s
     - 1 min
   * - NLDM library (24,512 transient analyses in 91 decks)
     - 408 s
     - 14 min
   * - own checks (pin capacitance, max_capacitance, SPEF totals)
     - 12 s
     - 2 min
   * - ``signoff run`` on both configurations, with the fault
     - 199 s
     - 8 min and 10 min for the faults
   * - total
     - 723 s
     - 50 min

The bench of the ``solver_linear`` row took 89 s for hd and 90 s for hdll,
about 30 s a corner. The fault took 17 s, because ccache served the rebuild of
every file but the patched one. Within ``signoff run``, the logic check took
65 s for each configuration, while the whole ``signoff`` step of the first run
took 8 s. The cause of that growth was not looked into. The build
took 97 s against 42 s in the first run, with 171 tests and four new source
folders to compile.

With driver stages and the solver on table drivers
--------------------------------------------------

The CI run of commit 5ce72f0 on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-22, empty ccache, no apt installs) passed in 2,295 s. It
adds the driver stages to characterisation, the stage measurement at
sky130_fd_sc_hd ss_n40C_1v60 and its comparison with the kit, the
``check-drivers`` own check, the ``driver_solver`` and ``ladder_fine`` spec
rows at every corner of both configurations and the ``single_segment`` fault
in ``signoff/hd.toml``.

.. list-table:: Step times of the run of commit 5ce72f0 on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 164 s
     - 6 min
   * - unit tests (255 tests)
     - 26 s
     - 1 min
   * - extraction of the 12 cells
     - 3 s
     - 1 min
   * - NLDM library and driver stages (24,842 transient analyses in 115
       decks)
     - 566 s
     - 14 min and 2 min
   * - stages at ss_n40C_1v60 and the kit comparison
     - 8 s
     - none
   * - own checks (pin capacitance, max_capacitance, SPEF totals, driver
       stages)
     - 13 s
     - 2 min
   * - ``signoff run`` on both configurations, with two faults
     - 1,513 s
     - 8 min and 10 min for the faults
   * - total
     - 2,295 s
     - 50 min

The driver stages added 24 decks and 158 s to the characterisation step
against the run of commit 63cd723: one stage deck and one check deck a cell
and corner, each of which loads the device models again. The ``signoff`` step
grew from 199 s to 1,513 s. The spec rows took 664 s for sky130_fd_sc_hd and
729 s for sky130_fd_sc_hdll, most of it in the ``driver_solver`` bench, which
runs 360 cases a corner in the solver (both methods) and in ngspice, where
the behavioural source of a 41 x 61 table is slow to evaluate. The two faults
took 116 s. The spec benches and the fault are therefore past their budget
rows, and the whole run sits 12 minutes inside the 60 minute limit. The other
four cells will need the repair of the characterisation cost and a cheaper
``driver_solver`` bench before they are added.

Cheaper characterisation
------------------------

Before the other four cells come in, the NLDM step was made about four and a
half times cheaper a table. The tables keep their grids, and their values
move by at most 0.02%. Four changes did it.

.. list-table:: Changes to the NLDM decks
   :header-rows: 1
   :widths: 22 48 30

   * - Change
     - What it does
     - Tests
   * - Model file of the cell
     - ngspice spent about 6 core-seconds a deck reading the kit's combined
       library, whichever one section a deck asked for. Each deck now names a
       file that ``epoxy-seam`` cuts from that library: the lines of the
       corner's process section, less every include whose files define only
       devices that the cell does not use (bipolar transistors, diodes,
       resistors, capacitors, and the corner files of the special, legacy and
       RF devices). The cut file loads in about 0.08 core-seconds.
     - Models.* and Transient.CellModelsGiveTheCombinedLibrarysValues (inv_2
       at tt, ss and ff, two points, within 0.1%)
   * - Early stop
     - Each transient stops once its output is 1% of the supply past the
       last threshold it must cross. The step cap is still the window over
       300, so every time point before the stop is the one the whole window
       gives, and the measurements are the same to every printed digit.
     - Transient.StopEndsEarlyWithTheSameMeasurements and
       Transient.WindowEndingBeforeTheCrossingFailsByName
   * - Input crossing
     - The delay starts at the time at which the ramp crosses the input
       threshold, computed from the ramp, because at ff a light load's output
       can pass its stop level before a slow input reaches its threshold.
     - Transient.StopBeforeTheInputThresholdKeepsTheDelay and
       Transient.InputCrossingMatchesHand
   * - Centre prediction
     - A cell's centre is simulated only where the misses at its four edge
       midpoints predict a miss of more than half the refinement tolerance,
       or where its corners and edge midpoints did not all pick the same side
       state and input edge (``doc/design_review.rst``, findings C1 to C7).
     - Grid.Centre* and Grid.MixedLabelsWithoutAPointFail

At the end of each run, ``epoxy-seam run`` prints a line for the NLDM decks
and one for the driver stage decks, with the decks, the analyses and the
core-seconds, of which those spent loading models are given apart. The
loading is measured once a model file by a deck that loads only that file,
and each deck that names the file is counted at that cost. It then prints the
refinement trials, the transients at points that the written tables left out.
The core-seconds of a deck are the user and system time of its ngspice
process.

Side by side with commit ccf2632
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit ccf2632 and commit 4047089 (the code of this change) were built in
two worktrees and run at the same time on 2026-12-23, each from empty build
folders with ``taskset -c 0,1`` and ``taskset -c 2,3`` respectively, as
``/usr/bin/time build/bin/epoxy-seam run -j 2``. Nothing else ran on the
machine. Both wrote every table on the same grid, and no table value moved by
more than 0.02% of itself, or of 1 ps where the value is smaller (a script
outside the project compared the two sets of cell files). Extraction took
3.5 core-seconds in each, measured apart and taken off below. Commit ccf2632
prints no refinement trials, so its figure is its transients less those of
the written tables, less the load sweeps and the capacitance runs.

.. list-table:: The same NLDM step of both commits on 2 cores each
   :header-rows: 1

   * - Figure
     - ccf2632
     - 4047089
   * - NLDM decks
     - 91
     - 146
   * - NLDM transients
     - 24,512
     - 20,194
   * - of them refinement trials
     - 17,212
     - 12,894
   * - model loading a deck
     - about 6 core-seconds
     - 0.077 core-seconds
   * - NLDM core-seconds (whole process less extraction and driver stages)
     - 855.6
     - 190.4
   * - of them in ngspice's NLDM decks, loading apart
     - not counted
     - 185.3 (11.2 loading, 174.1 in analyses)
   * - driver stage decks
     - not built
     - 24 decks, 19.4 core-seconds
   * - characterisation, wall time
     - 427 s
     - 105 s (driver stages included)

The NLDM step costs 4.49 times less than that of commit ccf2632 (855.6 against
190.4 core-seconds), and the whole characterisation with its driver stages
4.08 times less (855.6 against 209.8). The refinement trials fell by a
quarter and the transients by a sixth. Most of the saving is the model
loading (about 540 core-seconds) and the time after each output edge, which
the whole windows spent at the same step as the edge.

Projection for six cells
~~~~~~~~~~~~~~~~~~~~~~~~

The measured cost is 2.57 ngspice core-seconds a table (185.3 for 72 tables:
12 a kit and corner, at six kit-corners). The six cells hold 67 tables a kit
and corner in the kits' own libraries (inv_2 4, nand2_4 8, a21oi_2 12,
mux2i_1 16, ebufn_2 12 and dfrtp_1 15), 402 in all, which at the same cost a
table is 1,034 core-seconds, or about 8.6 minutes on 2 cores.

That cost does not hold for every table, so the projection below weights
each table by its side states and by its transistor count, against
inv_2 and nand2_4 now. a21oi_2's B1 arc has three side states and each
mux2i_1 arc two. dfrtp_1 has 28 transistors, and its nine constraint tables
are taken on the kits' 3 by 3 grid with a 14-step bisection a point (126
transients a table, against 280 a delay table now). The cost of a step grows
more slowly than the transistor count (inv_2 with 4 and nand2_4 with 16
differ by a factor of about 2.7 a transient), so this weighting errs on the
high side.

.. list-table:: Weighted tables a kit and corner (tables times side states times transistors)
   :header-rows: 1

   * - Cell
     - Weight
   * - inv_2
     - 16
   * - nand2_4
     - 128
   * - a21oi_2
     - 240
   * - mux2i_1
     - 320
   * - ebufn_2
     - 144
   * - dfrtp_1
     - 281 (168 for its delay tables, 113 for its constraints)
   * - all six
     - 1,129, or 7.84 times inv_2 and nand2_4

At 7.84 times 185.3 core-seconds, the six cells' NLDM step would take about
1,450 core-seconds, or about 12 minutes on 2 cores, inside its budget of 14.
The step cap of fast edges (``epoxy:characterise:step_per_edge``) must be
mended before a21oi_2 and mux2i_1 are built, and that may cost more steps.

CI with the cheaper characterisation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit f2f2ae4 on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-23, empty ccache, no apt installs) passed in 1,691 s, with
both configurations SIGNOFF OPEN and the same cells written as before.

.. list-table:: Step times of the run of commit f2f2ae4 on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 156 s
     - 6 min
   * - unit tests (282 tests)
     - 35 s
     - 1 min
   * - extraction, NLDM library and driver stages (20,524 analyses in 170
       decks)
     - 105 s
     - 1 min, 14 min and 2 min
   * - stages at ss_n40C_1v60 and the kit comparison
     - 4 s
     - none
   * - own checks
     - 12 s
     - 2 min
   * - ``signoff run`` on both configurations, with two faults
     - 1,379 s
     - 8 min and 10 min for the faults
   * - total
     - 1,691 s
     - 50 min

In that run the NLDM decks took 178.3 core-seconds (10.6 of them loading
models) and the driver stage decks 19.7. The signoff step is now most of the
run: its spec rows took 570 s for sky130_fd_sc_hd and 702 s for
sky130_fd_sc_hdll, and they stay past their budget rows, as before. The
``driver_solver`` bench has not been made cheaper.

CI with the length of diffusion
-------------------------------

The CI run of commit 77b113b on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-23, empty ccache, no apt installs) passed in 1,783 s, with
both configurations SIGNOFF OPEN. The extraction now writes ``sa``, ``sb`` and
``sd`` with KLayout, the own checks walk every device of the six cells in
Magic, and sky130_fd_sc_hd has a library at ss_n40C_1v44 again, so its arcs
check judges 54 items instead of 45 and its spec rows run there against a
written cell.

.. list-table:: Step times of the run of commit 77b113b on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 180 s
     - 6 min
   * - unit tests (293 tests)
     - 34 s
     - 1 min
   * - extraction, NLDM library and driver stages (20,194 analyses in 170
       decks)
     - 112 s
     - 1 min, 14 min and 2 min
   * - stages at ss_n40C_1v60 and the kit comparison
     - 3 s
     - none
   * - own checks, ``check-lod`` among them
     - 45 s
     - 2 min
   * - ``signoff run`` on both configurations, with two faults
     - 1,409 s
     - 8 min and 10 min for the faults
   * - total
     - 1,783 s
     - 50 min

In that run the extraction took 5 s for twelve cells, the NLDM decks 182.5
core-seconds (11.5 of them loading models) and the driver stage decks 22.1.
``check-lod`` runs one Magic session a kit, both at once, and took 33 s when
run alone on 8 cores the same day. The spec rows stay past their budget rows,
as before.

CI with the boundary command
----------------------------

The CI run of commit 6e4104e on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-23, empty ccache, no apt installs) passed in 1,935 s, with
both configurations SIGNOFF OPEN. It adds the ``boundary`` bench with its three
spec rows to both configurations, the ``grounded_coupling`` fault to
sky130_fd_sc_hd, and ``check-boundary`` to the own checks. The stages' input
axis now runs from -VDD to 2 VDD.

.. list-table:: Step times of the run of commit 6e4104e on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 197 s
     - 6 min
   * - unit tests (323 tests)
     - 39 s
     - 1 min
   * - extraction, NLDM library and driver stages (20,194 analyses in 170
       decks)
     - 126 s
     - 1 min, 14 min and 2 min
   * - stages at ss_n40C_1v60 and the kit comparison
     - 6 s
     - none
   * - own checks, ``check-lod`` and ``check-boundary`` among them
     - 89 s
     - 2 min
   * - ``signoff run`` on both configurations, with three faults
     - 1,478 s
     - 8 min, 3 min for the boundary rows and 10 min for the faults
   * - total
     - 1,935 s
     - 50 min

The spec rows took 621 s for sky130_fd_sc_hd and 687 s for sky130_fd_sc_hdll,
and the three faults 167 s. The ``boundary`` bench of each configuration ran 18
pin-corners. Its reference decks took 107 core-seconds for sky130_fd_sc_hd and
119 for sky130_fd_sc_hdll, and its model views 70 and 85 s, both measured on
the two shared cores, so the bench takes about 90 s and 100 s of the step,
3.2 minutes in all against its budget of 3. The slowest pin is met2_1000_three
at ss_n40C_1v44, 14.9 s in the solver (437,538 steps over eight cases) and 21.2
core-seconds in ngspice, and the quickest met3_100_two at tt_025C_1v80, 1.3 s
and 4.7 core-seconds. The solver benches stay past their budget rows, as
before, until the repair of their cost that comes next.

The solver and its benches made cheaper
---------------------------------------

The solver now takes a step that follows the waveform (``doc/wire_and_solver.rst``,
Time step), and the references of the three solver rows stop 5 tau after
their last ramp, at a step that a convergence check shows to be safe, with
every deck of a route and corner in one ngspice process.

Side by side with commit 7ccc4f2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit 7ccc4f2 and commit 8fd6568 (the code of this change) were built in two
trees, each with its own characterised cells, and their benches were run at
the same time on 2026-12-23 at ss_n40C_1v44, the slowest corner, of both kits:
7ccc4f2 with ``taskset -c 4,5`` and 8fd6568 with ``taskset -c 6,7``, each as
``SIGNOFF_CORNER=ss_n40C_1v44 build/bin/epoxy-seam bench-ROW --kit KIT -j 2``.
Other runs used the remaining cores meanwhile.

.. list-table:: Wall time of the solver rows' benches on 2 cores each
   :header-rows: 1

   * - Kit
     - Bench
     - 7ccc4f2
     - 8fd6568
   * - sky130_fd_sc_hd
     - ``bench-linear``
     - 30.6 s
     - 9.2 s
   * - sky130_fd_sc_hd
     - ``bench-drivers``
     - 195.5 s
     - 23.7 s
   * - sky130_fd_sc_hd
     - ``bench-ladder``
     - 36.0 s
     - 12.6 s
   * - sky130_fd_sc_hdll
     - ``bench-linear``
     - 32.2 s
     - 11.4 s
   * - sky130_fd_sc_hdll
     - ``bench-drivers``
     - 264.0 s
     - 33.3 s
   * - sky130_fd_sc_hdll
     - ``bench-ladder``
     - 56.5 s
     - 18.0 s
   * - both
     - all three
     - 614.8 s
     - 108.2 s

The benches take 17.6% of their time at 7ccc4f2. Over all three corners of
both kits, in runs of the same two trees that overlapped only in part
(7ccc4f2 on cores 2 and 3, 8fd6568 on cores 0 and 1), they took 244.9 s
against 1,148.5 s (21.3%).

``bench-linear`` times the solver and ngspice on met2_1000_three as 50 pi
segments a line, opposite switching with the victim rising, each on the one
worker left after the bench's other runs, and keeps the least of five runs of
each. In the side-by-side runs above the solver took 2.29 ms (hd) and 2.68 ms
(hdll), and ngspice on the deck of the new rule 64.0 ms and 85.9 ms, including
its start, so the solver is 28 and 32 times faster. 7ccc4f2 timed one run of
each: the solver took 93.2 ms and 99.4 ms, and ngspice on the deck of the old
rule 139.5 ms and 183.5 ms. Against that deck the new solver is 61 and 69 times
faster.

CI with the cheaper solver benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 8fd6568 on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-23, empty ccache, no apt installs) passed in 975 s, with
both configurations SIGNOFF OPEN and every spec row and fault passing. The
side-by-side runs above used other cores at the same time.

.. list-table:: Step times of the run of commit 8fd6568 on 2 cores
   :header-rows: 1

   * - Step
     - Time
     - Budget on 2 cores
   * - apt and build (ccache cold)
     - 190 s
     - 4 min
   * - unit tests (340 tests)
     - 37 s
     - 1 min
   * - extraction, NLDM library and driver stages (20,194 analyses in 170
       decks)
     - 123 s
     - 1 min, 14 min and 2 min
   * - stages at ss_n40C_1v60 and the kit comparison
     - 8 s
     - none
   * - own checks, ``check-lod`` and ``check-boundary`` among them
     - 90 s
     - 2 min
   * - ``signoff run`` on both configurations, with three faults
     - 527 s
     - 5 min for the solver rows, 3 min for the boundary rows and 8 min for
       the faults
   * - total
     - 975 s
     - 50 min

The spec rows took 170 s for sky130_fd_sc_hd and 234 s for sky130_fd_sc_hdll
(621 s and 687 s in the run of 6e4104e), and the three faults 119 s. ``signoff``
runs the benches of a configuration side by side, so their times overlap:
from the start and end of each bench's log, ``solver_linear`` ran for 64 s
and 76 s over the three corners, ``driver_solver`` for 119 s and 171 s,
``ladder_fine`` for 52 s and 65 s, and ``boundary`` for 100 s and 138 s
(sky130_fd_sc_hd and sky130_fd_sc_hdll).
