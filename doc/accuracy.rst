Accuracy
========

Every table in the written libraries comes from the project's own ngspice
runs of the cells that Magic extracted from each kit's GDS, with each
transistor's length of diffusion (``sa``, ``sb`` and ``sd``) taken from the same
layout. ``signoff run`` judges the tables twice. Its arcs check simulates the
extracted netlist again at points off the grid, and its reference check
compares each table entry with the kit's own Liberty. A cell whose tables miss
the kit by more than the specification's bound is left out of the written
library and listed in ``signoff/pending`` with its measured error.

The error is our value over the kit's value, minus one. The medians are taken
from the reference csv files that ``signoff`` writes under
``build/signoff/NAME/models/``, by a script outside the project.

Against the kit's tables
------------------------

The figures below come from the CI run of commit 25b6233 on a clean clone
(``.ci/run`` on 8 cores, 2026-12-23).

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
     - 1824
     - 4.55%
   * - sky130_fd_sc_hd
     - ss_n40C_1v44
     - inv_2
     - 624
     - 9.49%
   * - sky130_fd_sc_hd
     - ff_100C_1v95
     - nand2_4
     - 1288
     - 9.36%
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - inv_2, nand2_4
     - 1784
     - 5.10%
   * - sky130_fd_sc_hdll
     - ss_n40C_1v44
     - inv_2, nand2_4
     - 1768
     - 6.52%
   * - sky130_fd_sc_hdll
     - ff_100C_1v95
     - nand2_4
     - 1252
     - 4.20%

Length of diffusion
-------------------

Magic's netlists carried no ``sa``, ``sb`` or ``sd`` before commit 9735e72, so
the stress terms of the kit's BSIM4 models were never applied, and
single-finger devices missed the kit's tables most. The table below gives
every first cell-corner without and with the values that the extraction now
writes, including the cell-corners that the written libraries leave out. Each
row comes from ``epoxy-seam run -j 6`` followed by ``signoff run
--only reference,arcs`` on a copy of each configuration that lists inv_2 and
nand2_4 at all three corners with every characterised cell in the library,
2026-12-23. The rows without the values were made at commit 7ccc4f2 and the
rows with them at commit 9735e72, each in a clean work tree. The arcs check
passed 81 of 81 items in each kit in both runs, so fresh ngspice runs agree
with every table of both builds. Median is the median of the absolute error,
and the other columns are signed medians by table.

.. list-table:: Error against the kit's tables without and with sa, sb and sd
   :header-rows: 1
   :widths: 16 10 10 8 8 10 10 14 14

   * - Kit and corner
     - Cell
     - sa, sb, sd
     - Entries
     - Median
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - hd tt_025C_1v80
     - inv_2
     - without
     - 728
     - 6.7%
     - +16.1%
     - 0.0%
     - +9.3%
     - +2.9%
   * - hd tt_025C_1v80
     - inv_2
     - with
     - 672
     - 5.9%
     - +6.5%
     - +7.6%
     - +7.0%
     - +3.8%
   * - hd tt_025C_1v80
     - nand2_4
     - without
     - 1196
     - 3.3%
     - -0.7%
     - +0.7%
     - -2.6%
     - -5.2%
   * - hd tt_025C_1v80
     - nand2_4
     - with
     - 1152
     - 3.7%
     - -1.5%
     - +1.7%
     - -3.1%
     - -5.1%
   * - hd ss_n40C_1v44
     - inv_2
     - without
     - 728
     - 10.6%
     - +9.4%
     - -17.2%
     - +10.2%
     - -4.4%
   * - hd ss_n40C_1v44
     - inv_2
     - with
     - 624
     - 9.5%
     - -5.2%
     - -12.1%
     - -9.8%
     - -3.7%
   * - hd ss_n40C_1v44
     - nand2_4
     - without
     - 1092
     - 15.7%
     - -8.4%
     - -18.4%
     - -16.6%
     - -18.2%
   * - hd ss_n40C_1v44
     - nand2_4
     - with
     - 1144
     - 15.6%
     - -9.2%
     - -17.2%
     - -17.4%
     - -17.7%
   * - hd ff_100C_1v95
     - inv_2
     - without
     - 728
     - 18.3%
     - +27.4%
     - +10.9%
     - +28.2%
     - +1.1%
   * - hd ff_100C_1v95
     - inv_2
     - with
     - 728
     - 16.6%
     - +20.3%
     - +14.0%
     - +24.4%
     - +2.3%
   * - hd ff_100C_1v95
     - nand2_4
     - without
     - 1288
     - 9.0%
     - +10.0%
     - +7.7%
     - +12.2%
     - -5.1%
   * - hd ff_100C_1v95
     - nand2_4
     - with
     - 1288
     - 9.4%
     - +9.6%
     - +8.7%
     - +12.1%
     - -4.5%
   * - hdll tt_025C_1v80
     - inv_2
     - without
     - 728
     - 4.8%
     - +14.8%
     - -0.2%
     - +7.6%
     - +1.4%
   * - hdll tt_025C_1v80
     - inv_2
     - with
     - 728
     - 4.6%
     - +5.7%
     - +6.4%
     - +5.1%
     - +2.6%
   * - hdll tt_025C_1v80
     - nand2_4
     - without
     - 1156
     - 5.1%
     - -1.5%
     - -1.0%
     - -6.5%
     - -7.7%
   * - hdll tt_025C_1v80
     - nand2_4
     - with
     - 1056
     - 5.7%
     - -2.2%
     - -0.9%
     - -7.1%
     - -8.6%
   * - hdll ss_n40C_1v44
     - inv_2
     - without
     - 624
     - 17.8%
     - +16.3%
     - -16.6%
     - +26.2%
     - -10.6%
   * - hdll ss_n40C_1v44
     - inv_2
     - with
     - 676
     - 2.5%
     - +1.8%
     - -12.5%
     - +1.9%
     - -8.7%
   * - hdll ss_n40C_1v44
     - nand2_4
     - without
     - 1040
     - 6.0%
     - -2.1%
     - -19.0%
     - -4.6%
     - -20.9%
   * - hdll ss_n40C_1v44
     - nand2_4
     - with
     - 1092
     - 7.2%
     - -3.1%
     - -17.8%
     - -6.1%
     - -20.0%
   * - hdll ff_100C_1v95
     - inv_2
     - without
     - 728
     - 13.7%
     - +21.4%
     - +10.9%
     - +13.3%
     - -0.4%
   * - hdll ff_100C_1v95
     - inv_2
     - with
     - 672
     - 10.9%
     - +14.1%
     - +14.4%
     - +11.4%
     - +0.7%
   * - hdll ff_100C_1v95
     - nand2_4
     - without
     - 1252
     - 4.3%
     - +3.1%
     - +6.8%
     - -0.9%
     - -6.5%
   * - hdll ff_100C_1v95
     - nand2_4
     - with
     - 1252
     - 4.2%
     - +2.4%
     - +7.6%
     - -1.3%
     - -6.1%


The kits' device models give the nfet a negative ``ku0``, so an nfet finger
near the end of its diffusion becomes slower, while a pfet finger there becomes
faster. Single-finger inv_2 therefore rises faster and falls slower than
before. Its cell_rise came about 9 points nearer the kit at tt in both kits, while
its cell_fall moved from 0.0% to +7.6% (hd) and from -0.2% to +6.4% (hdll).
nand2_4, whose eight fingers a row share one diffusion, moved by less than 2
points in every table and corner.

Two cell-corners returned to the library: hd inv_2 at ss_n40C_1v44 (10.6% to
9.5%) and hdll inv_2 at ss_n40C_1v44 (17.8% to 2.5%). With inv_2 back,
sky130_fd_sc_hd has a library at ss_n40C_1v44 again. The values do not
explain the rest of the miss. At ss our cell_fall stays 12 to 18% below the
kit's, and at ff every inv_2 table stays above the kit's.

The values are checked apart from the code that writes them.
``epoxy-seam check-lod`` walks Magic's own tiles outward from each gate, on
every 5 nm row across the gate's width, averages the rows as BSIM4 does, and
compares ``sa``, ``sb`` and ``sd`` with the netlist within 1 nm. In the same
run all 164 devices of the six mission cells in both kits agreed, among them
hd dfrtp_1 X9, whose diffusion falls into three strips (``sa`` 0.7071 and
``sb`` 0.6136, where its middle row alone would give 3.33 and 2.98).

A probe on 2026-12-22, before the values were written, looked for other
causes on sky130_fd_sc_hd__inv_2 at four interior points of the kit's tables
at each corner, both edges (97 ngspice runs, with scripts outside the
project). Copies of our decks gave our table values within 0.6 ps. Changing
one choice at a time gave these results.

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
equalled the kit's (99.0 ps) while our delay was 66 ps shorter, which points
to a different switching threshold in the devices, not a different drive. The
kit's tables therefore look to have been made with device models other than
the ones installed here. The project keeps the combined models, because they
are the models that ``signoff`` simulates, and leaves each missing cell-corner
out.

Cells and corners left out
--------------------------

These cell-corners miss the 10% bound in the runs with the length of
diffusion above. They are listed by name in ``signoff/pending`` and are not in
the written libraries.

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Corner
     - Median error
   * - sky130_fd_sc_hd
     - nand2_4
     - ss_n40C_1v44
     - 15.6%
   * - sky130_fd_sc_hd
     - inv_2
     - ff_100C_1v95
     - 16.6%
   * - sky130_fd_sc_hdll
     - inv_2
     - ff_100C_1v95
     - 10.9%

Against fresh simulation
------------------------

``signoff``'s arcs check passed 54 of 54 items for sky130_fd_sc_hd and 72 of 72
for sky130_fd_sc_hdll in the CI run of commit 25b6233, and its logic check
passed 4 of 4 and 5 of 5. Each table is refined until bilinear interpolation agrees with ngspice
within 2.5% or 1 ps at the midpoints of its intervals.

Pin capacitance
---------------

Pin capacitance is the charge that the input source delivers from the start of
its ramp until the cell has settled, divided by the swing. It therefore holds
the Miller charge drawn after the input edge, so a cell that drives several
nand2_4 A inputs from a fast edge is timed more than 10% slow
(``epoxy:paths:timed``). ``epoxy-seam check-capacitance`` compares each written
input pin with a hand estimate from the extracted netlist, the gate area on the
pin times the oxide capacitance of a 4.148 nm oxide, and fails outside 0.75 to
1.5 times the estimate, so a factor of 2 fails. In the CI run of commit 25b6233
all 14 written pins passed with ratios from 0.96 to 1.22.

.. list-table:: Pin capacitance at tt_025C_1v80
   :header-rows: 1

   * - Cell
     - Pin
     - Written
     - Gate-area estimate
     - Ratio
   * - sky130_fd_sc_hd__inv_2
     - A
     - 4.735 fF
     - 4.121 fF
     - 1.15
   * - sky130_fd_sc_hd__nand2_4
     - A
     - 9.403 fF
     - 8.241 fF
     - 1.14
   * - sky130_fd_sc_hdll__inv_2
     - A
     - 5.124 fF
     - 4.620 fF
     - 1.11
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
``max_capacitance``. In the CI run of commit 25b6233 all nine written outputs
passed with ratios from 0.999 to 1.000.

Driver stages
-------------

Each driver stage is checked at one point off the grid against the extracted
cell (``doc/drivers.rst``). In the CI run of commit 25b6233 every stage of arc
A to Y passed at every corner, with worst shares of 0.19 to 0.55 for
sky130_fd_sc_hd and 0.28 to 0.75 for sky130_fd_sc_hdll, the largest being
hdll inv_2 at ff. The stages of nand2_4 from B failed their measurement at
every corner and are left out.

Receiver stages
~~~~~~~~~~~~~~~

A stage also serves as the receiver of a boundary pin, whose input carries the
Miller capacitor and ``stage_input_cap``. ``check-boundary`` drives inv_2 A and
nand2_4 A through a 100 um line from an ideal ramp, in the solver with the
stage and in ngspice with the extracted cell, at the driver check's point
between the grid points. In the CI run of commit 6e4104e all 12 kit-corner
receivers passed, with worst shares of 0.19 to 0.55 for sky130_fd_sc_hd and
0.28 to 0.75 for sky130_fd_sc_hdll. At the load interval that holds the 5 fF
of a boundary pin, 10 of the 12 miss on the output slew, by 3 to 11% (worst
share 2.21, hdll ff nand2_4 A, 52.9 ps against 47.7 ps with a rising input).
That case stays in the check as a listed miss,
``epoxy:test:receiver_light_load``.

Against the kit's CCS noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``epoxy-seam drivers --kit sky130_fd_sc_hd --corner ss_n40C_1v60`` and
``epoxy-seam compare-kit-drivers`` in the CI run of commit 25b6233 compared our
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
     - 0.8%
     - 12.5% at 0 V in, 0 V out (ours 0.145 mA, kit 0.129 mA)
   * - inv_2 A to Y
     - pull-down
     - 236
     - 7.8%
     - 11.3% at 1.28 V in, 1.6 V out (ours -0.202 mA, kit -0.161 mA)
   * - inv_2 A to Y
     - outside rails
     - 168
     - 0.7%
     - 51% at 1.44 V in, -1.6 V out (ours 7.22 mA, kit 4.77 mA)
   * - nand2_4 A to Y
     - pull-up
     - 196
     - 2.8%
     - 27% at 0 V in, 0 V out (ours 0.250 mA, kit 0.197 mA)
   * - nand2_4 A to Y
     - pull-down
     - 245
     - 12.8%
     - 32% at 1.6 V in, 1.6 V out (ours -0.476 mA, kit -0.361 mA)
   * - nand2_4 A to Y
     - outside rails
     - 168
     - 1.0%
     - 115% at 1.6 V in, -1.6 V out (ours 14.3 mA, kit 4.32 mA)

The length of diffusion brought inv_2 nearer the kit's CCS noise in both
groups. Before it, at commit dcf0204, the medians were 3.9% (pull-up) and
11.3% (pull-down) for inv_2, and 2.5% and 13.8% for nand2_4. Our pull-down is
still stronger than the kit's, by 8 to 13% at the median, which matches the
falls that are faster than the kit's tables at ss (*Length of diffusion*). The
largest differences outside the rails lie where the output is a full VDD below
ground and the drain junctions conduct hard. Our Miller capacitances are 1.20
and 1.29 fF for inv_2 (kit 1.13 and 1.54 fF) and 2.77 and 2.38 fF for nand2_4
A (kit 3.36 and 3.17 fF), rise and fall.

Boundary pins
-------------

``bench-boundary`` runs the six pins of ``tests/cases/boundary/KIT.toml`` at
each corner, the model view (the solver with the characterised stages)
against the reference view (ngspice on the extracted cells and the SPEF
element by element). Each row's figure is its worst share of its bound: 10% of
the reference delay to the receiver output for the quiet path and for the same
and opposite cases, and 3% of VDD for the glitch peak at the receiver input.
The figures below come from the CI run of commit 6e4104e on a clean clone, and
every worst case falls on the victim's one sink.

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - Kit
     - Corner
     - Row
     - Worst share and where it falls
   * - hd
     - tt_025C_1v80
     - quiet
     - 0.38, met3_100_two quiet_fall, delay 139.3 ps against 134.3 ps
   * - hd
     - tt_025C_1v80
     - switching
     - 0.43, met3_100_two same_fall, delay 116 ps against 111.2 ps
   * - hd
     - tt_025C_1v80
     - glitch
     - 0.26, met2_1000_three glitch_high, peak -1027 mV against -1041 mV
   * - hd
     - ss_n40C_1v44
     - quiet
     - 0.42, met3_100_two quiet_fall, delay 272.7 ps against 261.6 ps
   * - hd
     - ss_n40C_1v44
     - switching
     - 0.49, met3_100_two same_fall, delay 224.9 ps against 214.4 ps
   * - hd
     - ss_n40C_1v44
     - glitch
     - 0.29, met3_100_two glitch_high, peak -358.3 mV against -345.6 mV
   * - hd
     - ff_100C_1v95
     - quiet
     - 0.43, met3_100_two quiet_fall, delay 112.2 ps against 107.6 ps
   * - hd
     - ff_100C_1v95
     - switching
     - 0.51, met3_100_two same_fall, delay 93.65 ps against 89.14 ps
   * - hd
     - ff_100C_1v95
     - glitch
     - 0.51, met2_1000_three glitch_high, peak -1046 mV against -1076 mV
   * - hdll
     - tt_025C_1v80
     - quiet
     - 0.42, met3_100_two quiet_fall, delay 138.3 ps against 132.8 ps
   * - hdll
     - tt_025C_1v80
     - switching
     - 0.48, met3_100_two same_fall, delay 114.3 ps against 109.1 ps
   * - hdll
     - tt_025C_1v80
     - glitch
     - 0.22, met2_1000_three glitch_high, peak -1049 mV against -1061 mV
   * - hdll
     - ss_n40C_1v44
     - quiet
     - 0.47, met3_100_two quiet_fall, delay 281 ps against 268.6 ps
   * - hdll
     - ss_n40C_1v44
     - switching
     - 0.54, met3_100_two same_fall, delay 233 ps against 221.1 ps
   * - hdll
     - ss_n40C_1v44
     - glitch
     - 0.31, met3_100_two glitch_high, peak -369.9 mV against -356.6 mV
   * - hdll
     - ff_100C_1v95
     - quiet
     - 0.45, met3_100_two quiet_fall, delay 109.9 ps against 105.2 ps
   * - hdll
     - ff_100C_1v95
     - switching
     - 0.52, met3_100_two same_fall, delay 91.52 ps against 87 ps
   * - hdll
     - ff_100C_1v95
     - glitch
     - 0.29, met2_1000_three glitch_high, peak -1059 mV against -1076 mV

The worst delays fall on met3_100_two, the shortest route, where the two
stages make most of the path, and on the falling victim, whose receiver output
rises. The worst glitch peaks fall on met2_1000_three, where the held victim
swings by more than half the supply. Glitch widths and slews are reported in
``build/report`` and not bounded. The model's slews at both ends of
met3_100_two run 9 to 22% above the reference, from the stages' slews at a
light load (*Receiver stages*).
