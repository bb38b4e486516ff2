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
