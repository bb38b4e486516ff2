Driver stages
=============

The solver drives each line of a route with the output stage of a real cell.
That stage is a current source that depends on the voltage at the cell's input
pin and at its output, a Miller capacitor from the input pin to the output, an
output capacitor to ground and an input capacitor to ground. Characterisation
measures these for every arc of every cell at every corner, and the Liberty
writer puts them into the output pin's timing group as a ``ccsn_first_stage``
group, in the form of the kits' CCS noise files. The solver and the benches read
them back from there.

A stage can also serve as a receiver at a net's sink. Its input node then
carries the Miller capacitor to the stage's output and the input capacitor to
ground. The pin's Liberty ``capacitance`` is never used there, because it is
measured with the output switching and so already holds the Miller charge.

What is measured
----------------

One ngspice deck a cell and corner measures every arc, so the device models
load once. The side inputs sit at the arc's first sensitising state (for
nand2_4 from A, B is high).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Quantity
     - Method
   * - ``dc_current``
     - One nested ``.dc`` sweep of the input pin from -VDD to 2 VDD in VDD/40
       steps and of the output from -VDD to 2 VDD in VDD/20 steps. The table
       keeps every input point between the rails and every other one outside
       them (81 x 61 points). The current is the one that leaves the output pin
       into the net, so it is positive where the cell pulls up, as in the kits'
       files.
   * - ``miller_cap_rise``
     - The output is held at 0 V by a source, and the input ramps from 0 to
       VDD and, in a second transient, from VDD to 0, each in 100 ps. The DC
       part of the charge that flows into the holding source is the same both
       ways, so the Miller capacitance is the difference of the two charges
       over 2 VDD. The charge is integrated over the ramp only.
   * - ``miller_cap_fall``
     - The same with the output held at VDD.
   * - ``stage_output_cap``
     - The input is held at each rail in turn while the output source ramps
       over the full swing both ways. The mean of the two capacitances, less
       the mean Miller capacitance, is the output capacitance.
   * - ``stage_input_cap``
     - In the four Miller transients the charge that the input source
       delivers is integrated as well, over the same interval. It charges the
       input's capacitance to ground and the Miller capacitance to the held
       output. The difference of the two charges over 2 VDD, less
       ``miller_cap_rise`` with the output held at 0 V and ``miller_cap_fall``
       with it held at VDD, gives one value for each level, and the input
       capacitance is their mean. The supplies and wells count as ground.

Both axes reach a full VDD past each rail, as in the kits' CCS noise tables,
because coupling drives nodes past the rails. A victim's driver node reaches
-0.52 VDD at ss_n40C_1v44, and a receiver's input on the boundary pin
met2_1000_three reaches -0.87 V (-0.60 VDD) at hd ss_n40C_1v44 in opposite
switching (reference view of ``epoxy-seam boundary`` on 2026-12-23). A stage
used as a receiver reads its input on this axis, so the input axis must reach
as far as the output axis.

Every transient is run again with a 200 ps ramp. An arc whose capacitances move
by more than 1% does not follow the ramp quasi-statically, and its stage fails
by name. nand2_4 from B fails this way at every corner, because its stack node
recharges through the A device at threshold, so its Miller charge keeps growing
with the ramp. It is left out of the library and listed in ``signoff/pending``.
A capacitance below zero also fails its stage by name.

Liberty has no attribute for the output or input capacitance of a CCS noise
stage, so the library declares both with ``define ("stage_output_cap",
"ccsn_first_stage", "float")`` and ``define ("stage_input_cap",
"ccsn_first_stage", "float")``. The stage group carries ``stage_input_cap``
right after ``stage_output_cap``. A library of our own that lacks either fails
to read. The kit's CCS noise files carry neither, and are read without them.
The table template is ``ccsn_dc_81x61`` with the variables ``input_voltage``
and ``output_voltage``. Currents are in the
header's ``current_unit`` and capacitances in its ``capacitive_load_unit``.
OpenSTA and Yosys read the written libraries with no warning.

The unseen-point check
----------------------

Each stage is checked at one point that neither its table nor the NLDM grid
holds. The input slew is the geometric mean of the two middle grid slews of
the arc's ``cell_rise`` table, and the load the geometric mean of its two
middle grid loads. One transient deck runs the extracted cell and the table
stage side by side on the same input ramp, each into its own load capacitor of
that value, for both output edges. The table stage is the behavioural source
that ``driver::table_source`` writes, which interpolates bilinearly exactly as
the solver does. The share is the worst of \|table - cell\| over the larger of
5% of the cell's value and 2 ps, over delay and slew of both edges. A stage
passes at a share of at most 1, and a run in which the table's output left its
axis fails.

Only stages that pass are written. Characterisation writes one line an arc to
``build/char/KIT/CORNER/CELL.drivers``:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Contents
   * - 1, 2
     - related pin, output pin
   * - 3
     - ``pass``, ``miss`` or ``failed``
   * - 4
     - share, ``nan`` when the stage failed
   * - 5
     - the point and the worst figure, or why the stage failed

``epoxy-seam check-drivers`` reads every report. It fails on a stage that
missed or failed and is not listed in ``signoff/pending`` as
``epoxy:driver:KIT/CORNER/CELL/RELATED``, on a listed row whose stage passes,
on a missing or garbled report, and on a written library that lacks a passing
stage or holds a left-out one. Corners and cells that ``signoff/pending``
leaves out of the library still have their reports judged, because the solver
benches drive their routes with those stages.

The kit's CCS noise
-------------------

sky130_fd_sc_hd ships CCS noise data at ss_n40C_1v60, a corner that the
project does not otherwise build. ``epoxy-seam drivers --kit sky130_fd_sc_hd
--corner ss_n40C_1v60`` measures the stages there and writes them to
``build/drivers/``. No NLDM grid exists at that corner, so no unseen point is
checked. ``epoxy-seam compare-kit-drivers`` then compares our ``dc_current``
with the kit's at every grid point of the kit that lies inside our sweep. The
points fall into three groups:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Points
   * - pull-up
     - output between the rails, kit current positive
   * - pull-down
     - output between the rails, kit current negative
   * - outside rails
     - output below 0 V or above VDD, where a device conducts backwards or a
       junction is forward biased

Each error is a share of the largest kit current of its group. The comparison
is reported, not bounded, because nobody here knows how the kit's tables were
made. ``doc/accuracy.rst`` gives the figures.

Hand checks
-----------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Test
     - Compares
   * - DriverMeasure.HandCheckOfTheInverterAgainstAnOperatingPoint
     - the table current of hd inv_2 at tt at one pull-up and one pull-down
       bias against an ngspice operating point of the extracted cell, within
       1%
   * - DriverMeasure.ToyStageGivesItsOwnCapacitancesAndCurrent
     - the measurement of a subcircuit of linear elements against its own
       element values (1.5 fF Miller, 2.7 fF output, 3 fF input) within 0.5%
   * - DriverUnseen.MeasuredTablePassesAndHalfTheCurrentMisses
     - the unseen-point check passes the measured inv_2 table and misses one
       at half its current
   * - Stage.NgspiceSourceInterpolatesAsTheTable
     - the behavioural source against ``Stage::at`` at nine points, on a table
       whose values all differ

Measured
--------

``epoxy-seam characterise -j 6`` at commit da76ea7 (2026-12-22) gave these
stages for arc A to Y. Capacitances are in fF.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12

   * - Kit
     - Corner
     - Cell
     - Miller rise
     - Miller fall
     - Output
     - Share
   * - hd
     - tt_025C_1v80
     - inv_2
     - 1.376
     - 1.501
     - 0.702
     - 0.47
   * - hd
     - tt_025C_1v80
     - nand2_4
     - 3.237
     - 2.857
     - 3.471
     - 0.48
   * - hd
     - ss_n40C_1v44
     - inv_2
     - 1.107
     - 1.157
     - 1.044
     - 0.19
   * - hd
     - ss_n40C_1v44
     - nand2_4
     - 2.571
     - 2.195
     - 4.209
     - 0.34
   * - hd
     - ff_100C_1v95
     - inv_2
     - 1.540
     - 1.714
     - 0.465
     - 0.52
   * - hd
     - ff_100C_1v95
     - nand2_4
     - 3.627
     - 3.260
     - 2.949
     - 0.55
   * - hdll
     - tt_025C_1v80
     - inv_2
     - 1.443
     - 1.632
     - 0.696
     - 0.91
   * - hdll
     - tt_025C_1v80
     - nand2_4
     - 3.374
     - 3.113
     - 3.568
     - 0.79
   * - hdll
     - ss_n40C_1v44
     - inv_2
     - 1.154
     - 1.240
     - 1.062
     - 0.21
   * - hdll
     - ss_n40C_1v44
     - nand2_4
     - 2.669
     - 2.357
     - 4.361
     - 0.42
   * - hdll
     - ff_100C_1v95
     - inv_2
     - 1.604
     - 1.862
     - 0.457
     - 0.71
   * - hdll
     - ff_100C_1v95
     - nand2_4
     - 3.758
     - 3.549
     - 3.041
     - 0.72

The worst figure is the falling output's slew in most cases, with the table
1 to 5% slower than the cell. Note that hdll inv_2 at tt comes close to the
bound. The check sits in the middle of the grid, and a design review found
shares up to 2.28 for nand2_4 A at ss with a 9 ps slew and 0.9 fF, where a
single output capacitance for both edges is too large for the rising one. That
weakness stands in ``signoff/pending`` as ``epoxy:driver:output_cap_per_edge``.

The stage decks took 4 to 16 s a cell and the check decks 5 to 13 s, waits for
a free worker included.
