Accuracy
========

Every table in the written libraries comes from the project's own ngspice
runs of the cells that Magic extracted from each kit's GDS. ``signoff run``
judges the tables twice. Its arcs check simulates the extracted netlist again
at points off the grid, and its reference check compares each table entry with
the kit's own Liberty. A cell whose tables miss the kit by more than the
specification's bound is left out of the written library and listed in
``signoff/pending`` with its measured error.

The figures below come from the CI run of commit 2a6d2f5 on a clean clone
(``.ci/run`` on 2 cores, 2026-12-22). They are the medians of the reference
csv files that ``signoff run signoff/hd.toml`` and ``signoff run
signoff/hdll.toml`` write under ``build/signoff/NAME/models/``. The error is
our value over the kit's value, minus one.

Against the kit's tables
------------------------

.. list-table:: Kit median error of the written libraries
   :header-rows: 1

   * - Kit
     - Corner
     - Cells in the library
     - Entries
     - Median error
   * - sky130_fd_sc_hd
     - tt_025C_1v80
     - inv_2, nand2_4
     - 1924
     - 4.19%
   * - sky130_fd_sc_hd
     - ff_100C_1v95
     - nand2_4
     - 1288
     - 9.03%
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - inv_2, nand2_4
     - 1884
     - 4.97%
   * - sky130_fd_sc_hdll
     - ss_n40C_1v44
     - nand2_4
     - 1040
     - 6.02%
   * - sky130_fd_sc_hdll
     - ff_100C_1v95
     - nand2_4
     - 1252
     - 4.25%

The cheaper characterisation of ``doc/ci.rst`` left these figures as they
were. The CI run of commit f2f2ae4 on a clean clone (``.ci/run`` on 2 cores,
2026-12-23) gave every kit and corner above the same number of entries and the
same median error to two decimals, and every signed median of the table below
to one decimal. Its arcs check passed at every written cell and corner (45
items for sky130_fd_sc_hd and 63 for sky130_fd_sc_hdll). The medians of that
run were taken from the same reference csv files by a script outside the
project.

The median hides a pattern that the tables show when split by kind. The
signed medians below are from the same run.

.. list-table:: Signed median error by table
   :header-rows: 1

   * - Kit and corner
     - Cell
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - hd tt_025C_1v80
     - inv_2
     - +16.1%
     - 0.0%
     - +9.3%
     - +2.9%
   * - hd tt_025C_1v80
     - nand2_4
     - -0.7%
     - +0.7%
     - -2.6%
     - -5.2%
   * - hd ff_100C_1v95
     - nand2_4
     - +10.0%
     - +7.7%
     - +12.2%
     - -5.1%
   * - hdll tt_025C_1v80
     - inv_2
     - +14.8%
     - -0.2%
     - +7.6%
     - +1.4%
   * - hdll tt_025C_1v80
     - nand2_4
     - -1.5%
     - -1.0%
     - -6.5%
     - -7.7%
   * - hdll ss_n40C_1v44
     - nand2_4
     - -2.1%
     - -19.0%
     - -4.6%
     - -20.9%
   * - hdll ff_100C_1v95
     - nand2_4
     - +3.1%
     - +6.8%
     - -0.9%
     - -6.5%

Note that inv_2's rise is about 15% slower than the kit's in both kits at tt,
while nand2_4, whose pull-up uses the same sky130_fd_pr__pfet_01v8_hvt
devices of the same size, agrees within 2%. At ss our falls are about 20%
faster than the kit's, and at ff our delays are slower. Fresh ngspice runs of
the same netlists agree with our tables (the arcs check passes at every
written cell and corner), so the difference lies between our decks and the
conditions of the kit's own characterisation, not in table fitting.

A probe on 2026-12-22 looked for the cause on sky130_fd_sc_hd__inv_2 at four
interior points of the kit's tables at each corner, both edges (97 ngspice
runs, with scripts outside the project). Copies of our decks gave our table
values within 0.6 ps. Changing one choice at a time gave these results.

* The kit's schematic netlist in place of the extracted one made both edges
  2 to 13 ps faster. That brings the rises nearer the kit's values but moves
  the falls at ss and tt further away.
* Without ``ngbehavior=hsa`` or ``ng_nomodcheck``, or with a time step ten
  times finer, the delays moved by less than 0.5%, apart from up to 4 ps on
  heavy-load rises at ff.
* An input driven by a copy of inv_2, with its slew matched to the table's,
  made the rises slower still.
* Other model sections (sf, fs), temperatures and supplies fitted neither edge.
* The kit's older binned models (``libs.tech/ngspice``) in place of the
  combined ones moved the delays by as much as the miss itself. At ff they
  matched the kit's rise transitions within 5% but made the falls too fast.
  Neither set of models gives the kit's tables at every corner.

At ss_n40C_1v44 with a 0.63 ns input slew and 4.5 fF, our fall transition
equals the kit's (99.0 ps) while our delay is 66 ps shorter, which points to a
different switching threshold in the devices, not a different drive. The kit's
tables therefore look to have been made with device models other than the ones
installed here. The project keeps the combined models, because they are the
models that ``signoff`` simulates, and leaves each missing cell-corner out.

Cells and corners left out
--------------------------

These cell-corners missed the 10% bound in the signoff runs made before they
were left out (``signoff run`` on both configurations, 2026-12-22, with every
characterised cell in the library). They are listed by name in
``signoff/pending`` and are not in the written libraries.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Corner
     - Median error
   * - sky130_fd_sc_hd
     - inv_2
     - ss_n40C_1v44
     - 10.6%
   * - sky130_fd_sc_hd
     - nand2_4
     - ss_n40C_1v44
     - 15.7%
   * - sky130_fd_sc_hd
     - inv_2
     - ff_100C_1v95
     - 18.3%
   * - sky130_fd_sc_hdll
     - inv_2
     - ss_n40C_1v44
     - 17.8%
   * - sky130_fd_sc_hdll
     - inv_2
     - ff_100C_1v95
     - 13.7%

With both cells out at ss_n40C_1v44, sky130_fd_sc_hd has no library at that
corner.

Against fresh simulation
------------------------

``signoff``'s arcs check passed 45 of 45 items for sky130_fd_sc_hd and 63 of 63
for sky130_fd_sc_hdll in the same run, and its logic check passed 3 of 3 and 4
of 4. Each table is refined until bilinear interpolation agrees with ngspice
within 2.5% or 1 ps at the midpoints of its intervals.

Pin capacitance
---------------

Pin capacitance is the charge that the input source delivers over the swing,
divided by the swing. ``epoxy-seam check-capacitance`` compares each written
input pin with a hand estimate from the extracted netlist, the gate area on the
pin times the oxide capacitance of a 4.148 nm oxide, and fails outside 0.75 to
1.5 times the estimate, so a factor of 2 fails. In the same run all 12 written
pins passed with ratios from 0.96 to 1.22.

.. list-table:: Pin capacitance at tt_025C_1v80
   :header-rows: 1

   * - Cell
     - Pin
     - Written
     - Gate-area estimate
     - Ratio
   * - sky130_fd_sc_hd__inv_2
     - A
     - 4.701 fF
     - 4.121 fF
     - 1.14
   * - sky130_fd_sc_hd__nand2_4
     - A
     - 9.403 fF
     - 8.241 fF
     - 1.14
   * - sky130_fd_sc_hdll__inv_2
     - A
     - 5.083 fF
     - 4.620 fF
     - 1.10
   * - sky130_fd_sc_hdll__nand2_4
     - A
     - 10.149 fF
     - 9.240 fF
     - 1.10

max_capacitance
---------------

``max_capacitance`` is the load at which the slowest arc's output transition
reaches ``default_max_transition`` with the fastest input slew of the tables
(5 ps). A sweep of 25 loads from 1 fF to 10 pF finds it by log-log
interpolation, and the tables' load axes then end at it.
``epoxy-seam check-max-capacitance`` takes the slowest transition at that
input slew and load from every table of an output, which runs apart from the
sweep made, and fails when it lies more than 5% from
``default_max_transition`` (the bound of signoff's arcs check). It also fails
when a table's axes do not end at ``default_max_transition`` and
``max_capacitance``. In the same run all seven written outputs passed with
ratios from 0.999 to 1.000.

Driver stages
-------------

Each driver stage is checked at one point off the grid against the extracted
cell (``doc/drivers.rst``). In ``epoxy-seam characterise -j 6`` at commit
da76ea7 (2026-12-22) every stage of arc A to Y passed, with worst shares of
0.19 to 0.52 for sky130_fd_sc_hd and 0.21 to 0.91 for sky130_fd_sc_hdll, the
largest being hdll inv_2 at tt. The stages of nand2_4 from B failed their
measurement at every corner and are left out.

Against the kit's CCS noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``epoxy-seam drivers --kit sky130_fd_sc_hd --corner ss_n40C_1v60`` and
``epoxy-seam compare-kit-drivers`` at commit dcf0204 (2026-12-22) compared our
``dc_current`` with the kit's at the kit's grid points inside our sweep. Each
error is a share of the largest kit current of its group. This comparison is
reported and not bounded.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 14 36

   * - Arc
     - Group
     - Points
     - Median
     - Worst
   * - inv_2 A to Y
     - pull-up
     - 205
     - 3.9%
     - 6.9% at 0.32 V in, 0 V out (ours 0.031 mA, kit 0.040 mA)
   * - inv_2 A to Y
     - pull-down
     - 236
     - 11.3%
     - 16.0% at 1.36 V in, 1.6 V out (ours -0.268 mA, kit -0.209 mA)
   * - inv_2 A to Y
     - outside rails
     - 168
     - 0.9%
     - 51% at 1.6 V in, -1.6 V out (ours 7.26 mA, kit 4.79 mA)
   * - nand2_4 A to Y
     - pull-up
     - 196
     - 2.5%
     - 26% at 0 V in, 0 V out (ours 0.248 mA, kit 0.197 mA)
   * - nand2_4 A to Y
     - pull-down
     - 245
     - 13.8%
     - 33% at 1.6 V in, 1.6 V out (ours -0.482 mA, kit -0.361 mA)
   * - nand2_4 A to Y
     - outside rails
     - 168
     - 1.0%
     - 115% at 1.6 V in, -1.6 V out (ours 14.3 mA, kit 4.32 mA)

Our pull-down is stronger than the kit's by 11 to 14% at the median, which
matches the falls that are faster than the kit's tables at ss
(*Against the kit's tables*). The largest differences outside the rails lie
where the output is a full VDD below ground and the drain junctions conduct
hard. Our Miller capacitances are 1.18 and 1.25 fF for inv_2 (kit 1.13 and
1.54 fF) and 2.77 and 2.38 fF for nand2_4 A (kit 3.36 and 3.17 fF), rise and
fall.
