Wire and solver
===============

A boundary pin's route is two or three parallel lines. The ladder builder
turns the route into a network of resistors and capacitors, the SPEF writer
writes that network as IEEE 1481 SPEF, and the solver integrates the network
that a SPEF file holds, node by node and element by element. OpenSTA reads the
same file for the static view, and ngspice runs it for the reference.

Route cases
-----------

A route case is a TOML file under ``tests/cases/routes/``. Each line has a
name, a layer, a length of 100 to 1000 um, and its resistance and ground
capacitance per um. Each coupling names two lines, its capacitance per um and
the span along the first line, from its driver end, over which the two lines
run side by side. All lines start at the driver end.

Until the wire geometry is built, the per-unit-length values come from Magic.
``tcl/parallel_lines.sh LAYER WIDTH_UM SPACING_UM LINES LENGTH_UM`` draws the
parallel lines in a scratch folder, checks them against Magic's DRC, extracts
them at the kit's nominal style with coupling capacitance, and reads the
resistance between the two ends of each line from ``extresist``. Every case
file records the command that made its values.

.. list-table:: Route cases (values from ``tcl/parallel_lines.sh``)
   :header-rows: 1

   * - Case
     - Layer, width and spacing
     - Lines and length
     - Coupling span
     - ohm/um
     - Ground fF/um
     - Coupling fF/um
   * - met2_1000_three
     - met2, 0.14 um, 0.14 um
     - 3, 1000 um, victim in the middle
     - whole length, both sides
     - 0.892857
     - 0.0414 outer, 0.0048 victim
     - 0.113636
   * - met2_1000_near_driver
     - met2, 0.14 um, 0.14 um
     - 2, 1000 um
     - 0 to 200 um
     - 0.892857
     - 0.0414
     - 0.113636
   * - met2_1000_near_receiver
     - met2, 0.14 um, 0.14 um
     - 2, 1000 um
     - 800 to 1000 um
     - 0.892857
     - 0.0414
     - 0.113636
   * - met1_500_two
     - met1, 0.14 um, 0.14 um
     - 2, 500 um
     - whole length
     - 0.892858
     - 0.0461
     - 0.112821
   * - met3_100_two
     - met3, 0.30 um, 0.30 um
     - 2, 100 um
     - whole length
     - 0.156667
     - 0.0469
     - 0.105714
   * - met4_600_three
     - met4, 0.30 um, 0.30 um
     - 3, 600 um
     - 0 to 600 um and 300 to 600 um
     - 0.156667
     - 0.0404 outer, 0.0049 victim
     - 0.108046

Over a partial span the ground capacitance per um is the one of the fully
parallel layout. Where no neighbour runs beside the victim its real ground
capacitance is higher, so these cases under-count it there. The wire geometry
will give each stretch its own value.

Ladder and SPEF
---------------

``epoxy-seam spef ROUTE.toml`` writes the route's ladder to
``build/spef/ROUTE.spef``. Its options are the segment type (``--segment L``,
``pi`` or ``T``), the number of segments a line (``--segments``, 50 by
default) and the units (``--units ff,ohm`` by default, or ``pf,kohm``).

.. list-table:: Segment types
   :header-rows: 1

   * - Type
     - One segment of R/N and C/N
     - Elmore delay of N segments from an ideal source
   * - L
     - R/N in series, then C/N at the far node
     - (N+1)/(2N) RC
   * - pi
     - C/2N at both ends, R/N between them
     - RC/2
   * - T
     - R/2N, C/N at the middle node, R/2N
     - RC/2

Each coupling capacitor goes where the segment puts its ground capacitance, in
proportion to the segment's overlap with the coupling span, and connects to
the node of the other line at the same distance from the driver. A neighbour
beside only part of a line therefore couples only there. Each coupling
capacitor is listed in the ``*CAP`` section of both nets, so that each net's
``*D_NET`` total and OpenSTA's reading of each net include it. The solver and
the reference converter count each pair once and fail when the two listings
differ.

The nets are named after the lines. Each line is driven by the output pin
``d_LINE:Y`` and loads the input pin ``r_LINE:A``, and its inner nodes are
``LINE:1``, ``LINE:2`` and so on. ``*PORTS`` lists the ports ``in_LINE`` and
``out_LINE`` of the route's Verilog netlist, which OpenSTA links. The header
carries all four unit lines in the standard's order (``*T_UNIT``,
``*C_UNIT``, ``*R_UNIT``, ``*L_UNIT``).

The reader accepts every unit that IEEE 1481 allows (NS and PS, PF and FF, OHM
and KOHM, HENRY, MH and UH, each at a scale of 1, 10 or 100) and returns SI
values. A missing unit line, an unknown unit, a line it cannot parse, a
coupling capacitor to a net without a ``*D_NET`` and an unknown name index
each fail with the file and line.

Solver
------

The solver builds a modified nodal analysis of the SPEF's own nodes, resistors,
ground capacitors and coupling capacitors, with each drive as an ideal ramp
through a series resistor into the net's driver node. It integrates by
backward Euler, or by the trapezoidal rule, at a step that follows the
waveform (see Time step below). A node that an ideal source holds, such as a
table stage's input pin, is known at every time, so only the other nodes are
solved. Their matrix, conductance plus scaled capacitance, is symmetric and
positive definite. The nodes are ordered once a run for little fill (AMD), and
each step size is factorised once (Cholesky) and kept for the run. Only the far
ends and the receivers' nodes are stored. A net with
several loads is measured at the load with the greatest Elmore delay from its
driver over the wire alone, every coupling capacitor counted once, and at the
first of them in file order on a tie.

A net can instead be driven by a cell's output stage, read from the
``ccsn_first_stage`` group of our Liberty (``doc/drivers.rst``). The stage's
input pin is a node held by an ideal ramp, the Miller capacitor joins it to
the net's driver node, and the output capacitor goes from there to ground. The
table current flows into the driver node. Newton solves the table nodes at
every step, with the bilinear interpolation's exact derivative, until every
node moves less than 10 nV and every table node's current balance is within
1 pA. The voltage tolerance lies well below the step control's, because the
step control reads second and third differences of the node voltages, and a
Newton residue of 1 uV made backward Euler's estimates ask for steps below the
least. A step that needs more than 50 iterations fails the run, naming the net
and the time, and so does a node that leaves the table, because the solver
never extrapolates. A table-driven net starts at the level where the table
current is zero with its input at the start of the ramp. Its Miller capacitor
takes the value of the output's edge, and a held input takes the edge that
ends at the held level. The receiver's pin capacitance is a load at the
net's receiver node.

A sink can instead carry a receiver stage, the table stage of the receiver
cell's input pin driving a load of its own, so that the solver follows the path
from the driver input to the receiver output. Each receiver adds one node, its
output. The stage's Miller capacitor joins the sink to the output, its input
capacitance goes from the sink to ground, and its output capacitance and the
load go from the output to ground. The table current flows into the output and
depends on the sink as well, so Newton solves each receiver's sink and output
together with the driver nodes, to the same tolerances and iteration limit. A
step that fails names the receiver. The output starts at the stage's rest level
with the sink at its net's initial level. Its Miller capacitor takes the edge
that the output makes between the rest levels at the net's initial and final
levels, and on a quiet net the edge that ends at the output's rest level.

.. list-table:: Receiver fields and checks (a failure names the receiver)
   :header-rows: 1

   * - Field
     - Meaning
     - Check
   * - name
     - names the receiver in results and messages
     - present and unique
   * - node
     - the SPEF node of its input pin
     - a node that a net of the network names
   * - stage
     - the table stage of the receiver's pin
     - present and passing the stage's own check
   * - load
     - farads from the output to ground
     - finite and not negative, and not zero together with the output and
       Miller capacitance
   * - net levels
     - the sink's initial and final level
     - inside the stage's input axis, allowing 1 uV at either end

A sink rings past a rail during a run, by the driver's Miller dip or by an
aggressor switching the opposite way, so the characterised stages sweep their
input from -VDD to 2 VDD (``doc/drivers.rst``). A sink that leaves even that
axis fails the run as outside the table, naming the receiver and the time,
because the solver never extrapolates.

Each receiver is measured at its sink and at its output, as a far end is. On a
switching net both delays run from the net's own start (the 50% point of its
drive's ramp or its table drive's input ramp), and on a quiet net both nodes
give glitch figures.

Input ramps are built from a library slew as slew times
``slew_derate_from_library`` over the slew threshold span, and every measured
slew is divided by the derate, so that hdll slews mean what OpenSTA means by
them. Delay runs from the ramp's own 50% point to the far end's last 50%
crossing in the switching direction, and slew from the last lower to the last
upper crossing. A glitch is the largest excursion of a quiet far end from its
initial level, and its width is the full width at half that height. A floating
victim that never comes back has no width.

.. list-table:: Window and stop rules
   :header-rows: 1

   * - Item
     - Rule
   * - time constant
     - tau, the largest far-end Elmore delay of the driven nets, with the
       drive's resistance ahead of the line and every coupling capacitor
       counted twice, whichever net lists it. A table stage stands for its
       resistance with VDD/2 over its current at the output's midpoint, with
       its output and Miller capacitance on the driver node. A receiver puts
       its input capacitance and twice its Miller capacitance on its sink.
       Tau is then raised to the slowest receiver's own time constant, the
       resistance of its output edge times its load, output and Miller
       capacitance, where that is longer.
   * - end
     - the last ramp's end, plus 4 ln 5 tau (four times the estimate of the
       far end's 80% crossing), plus the slowest receiver's own delay. A table
       stage's ramp ends later by its internal delay, ln 2 times its
       resistance times its output and Miller capacitance. A receiver's own
       delay is ln 2 times the resistance of its output edge times its load,
       output and Miller capacitance.
   * - steps
     - the largest step is the end over 200, the first step and the first
       after each ramp corner the end over 20,000, and the least 1 fs
   * - switching stop
     - every switching far end, receiver sink and receiver output has crossed
       all three thresholds, every one of them on a driven net is within 1%
       of VDD of its final level (a receiver output of its rest level at the
       net's final level), and 5 tau have passed since the last crossing of
       any of them
   * - glitch stop
     - 5 tau after the last ramp, every driven far end and receiver node
       within 1% of VDD of its final level, and every quiet far end and
       receiver node moving less than 1% of VDD over one tau
   * - at the end
     - a missing crossing or settling fails the case as "window exceeded",
       naming the far end or the receiver node (``receiver NAME output has
       not crossed 0.36 V falling``)

Note that the end lies about 6.4 tau after the last ramp, while a single RC
line crosses 80% at about 1.6 tau. The switching stop's 5-tau tail is
therefore often cut short by the end. The run then returns its measurement,
because every crossing and settling is present, and says that the tail was
cut.

The receiver's own delay covers its output's 50% crossing, while its 1%
settling takes about ln 100 of its time constants. A receiver whose time
constant is longer than the wire's tau would therefore settle past the end,
which is why its time constant joins tau. A 3 kohm linear receiver with 19 fF
on its output (57 ps) behind a 42 ps wire failed as window exceeded before it
did.

Time step
~~~~~~~~~

After each step the solver estimates two errors at every node from the
divided differences of the points since the last ramp corner. The first is the
step's local truncation error, h^3 |v'''| / 12 for the trapezoidal rule and
h^2 |v''| / 2 for backward Euler. The second, at the nodes that are measured
(far ends and receiver nodes), is the error of reading the waveform by
straight lines between points, h^2 |v''| / 8, which is how crossings, glitch
peaks and widths are read. A step is accepted when neither error exceeds its
tolerance, else it is taken again at a smaller step. The truncation tolerance
is the tighter, because on a slow glitch the error of many steps builds up
(a parabola through three points in place of the straight line moved the worst
width by 0.003 of its bound only). The next step is the one
at which the larger error would be 0.8 of the tolerance, at most twice the
last.

.. list-table:: Step control
   :header-rows: 1

   * - Item
     - Rule
   * - tolerances
     - the truncation error 5e-5 of VDD (90 uV at 1.8 V) at every node, and
       for backward Euler 4e-7 of VDD (0.72 uV) at a measured node. The
       reading between two points 2e-4 of VDD (0.36 mV) at a measured node
   * - step sizes
     - the largest step divided by a power of the square root of 2, so that
       each size is factorised once a run. A step is cut short to land on a
       breakpoint
   * - ramp corners
     - the start and end of every drive's ramp and every table input's ramp.
       A step never passes one. After it the run starts again with one
       backward Euler step at the first step size, and the differences start
       afresh, because the slope of a driven node jumps there
   * - table rows
     - the times at which a table drive's input ramp crosses a row of its
       stage's input axis, where the table current bends. A step never passes
       one either, but the run goes on without starting again
   * - least step
     - 1 fs. A step that the error control would cut below it fails the run as
       ``StepTooSmall``, naming the node, its net or receiver and the time,
       never with a default step
   * - Newton
     - 10 nV and 1 pA, at most 50 iterations a step

Backward Euler is first order, so its error over an edge grows with the step
where the trapezoidal rule's grows with its square. During a slow ramp through
a table stage (a 1.5 ns aggressor), a backward Euler step that met the
trapezoidal rule's tolerance left the aggressor delay 1 to 10 ps off, and only
a much tighter tolerance brought it within 0.04 of its bound. Backward Euler's
measured nodes therefore have a tolerance of their own. It is not applied at
the other nodes, because a light-loaded driver node at ff settles within a
picosecond after a ramp corner, and holding its truncation error to 0.72 uV
asked for steps below 1 fs (hdll ff_100C_1v95, met3_100_two L 50 driven by
inv_2). That error dies out with the node's own time constant instead of
building up. The trapezoidal rule, which the boundary command uses, takes about
200 to 300 steps a case in the test below, and backward Euler 3,800 to 7,400.

The tolerances were chosen on the benches of the three solver rows, comparing
every solver figure with the same bench at commit 8af606e, whose solver takes
the fixed step of the old rule (the larger of 0.25 ps and the end over
200,000), on the same characterised cells. Both ran as ``SIGNOFF_CORNER=CORNER
build/bin/epoxy-seam bench-ROW --kit KIT -j 2`` on 2026-12-23. The
trapezoidal rule at a truncation tolerance of 2e-4 of VDD moved the glitch
width of met3_100_two driven by nand2_4 under a slow aggressor at hdll
ss_n40C_1v44 by 0.14 of its bound, at 1e-4 by 0.056, and at 5e-5 by 0.037.

.. list-table:: Largest change of a solver figure against the fixed step, as a share of its bound
   :header-rows: 1

   * - Bench
     - Trapezoidal
     - Backward Euler
     - Where (the larger)
   * - ``bench-linear``, all six kit-corners
     - 0.009
     - 0.026
     - met2_1000_three L 1, slow same rise, aggressor delay, hdll tt and ff
   * - ``bench-drivers``, all six kit-corners
     - 0.037
     - 0.053
     - met2_1000_three pi 50 driven by nand2_4, slow same fall, aggressor
       delay, hdll ss
   * - ``bench-ladder``, all six kit-corners
     - 0.020
     - not run
     - met2_1000_three, quiet fall, aggressor glitch width, hd ss

Without the table-row breakpoints, at the trapezoidal tolerance of 2e-4, the
aggressor delay of met2_1000_three L 50 driven by inv_2 at hd tt, slow same
fall, moved by 0.035 of its bound, and with them by 0.009.

``SolverStep.DefaultStepsMatchAFineFixedStep`` holds ideal, table and receiver
cases (opposite switching, a 1.5 ns aggressor, a glitch) to a fixed step of
0.05 ps, within 0.02 of each figure's bound for the trapezoidal rule and 0.05
for backward Euler, and counts the steps of each.

``epoxy-seam solve FILE.spef --kit KIT --corner CORNER`` runs the solver on a
SPEF and prints the delay and slew at every line's far end for aggressors
quiet, switching the same way and switching the opposite way, and the glitch
on a quiet and on a floating victim. Its options set the victim net, the
method (``be`` or ``trap``), and the resistance and library slew of the victim
and the aggressors.

Checks
------

.. list-table:: Checks of the wire and the solver
   :header-rows: 1

   * - Check
     - Reference
     - Bound
     - Judged by
   * - solver on linear networks
     - ngspice on the same SPEF, converted element by element by
       ``tcl/spef_to_spice.tcl``, which reads the SPEF itself
     - 5% or 2 ps for delay, slew and glitch width, 5% or 1% of VDD for glitch
       height and a floating victim's level, 1% of VDD for that level against
       charge sharing
     - ``[[spec]]`` row ``solver_linear`` in both configurations
   * - the route's ladder against a fine line
     - ngspice on the route expanded into 400 pi sections a line by
       ``boundary::fine_line``, which never calls the ladder builder, with the
       same driver table
     - 5% or 2 ps for delay, slew and glitch width, 5% or 1% of VDD for glitch
       height
     - ``[[spec]]`` row ``ladder_fine`` in both configurations
   * - solver with table drivers
     - ngspice on the same converted SPEF, with each driver's table as a
       behavioural source that interpolates bilinearly (``decks/table.sp``)
     - 5% or 2 ps for delay, slew and glitch width, 5% or 1% of VDD for glitch
       height
     - ``[[spec]]`` row ``driver_solver`` in both configurations
   * - SPEF totals
     - the route case, the project's SPEF reader, and OpenSTA's ``report_net
       -digits 6`` of the same file in 1 FF and 1 OHM and in 1 PF and 1 KOHM
     - 1%, and no OpenSTA warning or error
     - ``epoxy-seam check-spef`` in ``tests/run``
   * - SPEF resistance
     - the route case against the project's SPEF reader
     - 1%
     - ``epoxy-seam check-spef``

The bench of the ``solver_linear`` row is ``epoxy-seam bench-linear``. At each
corner's supply and with each kit's thresholds and derate it writes every
route case as L, pi and T ladders of 1, 3, 10 and 50 segments, reads each file
back, and runs both integration methods and ngspice on every case. The cases
are aggressors quiet, same and opposite switching with the victim rising and
falling, the glitch on a victim held low and held high, and on three-line
routes a floating victim. The victim is driven through 1000 ohm and the
aggressors through 500 ohm, with 100 ps library slews. The short met3 route
and met2_1000_three also run with the aggressor slew at the corner's
``default_max_transition``, which is a ramp that ends long after a window
taken from the network alone would have closed. met2_1000_three also runs
opposite switching with the aggressors 0.8 ns late, so that the victim crosses
50% three times, and a floating victim loaded at its receiver by its own
coupling capacitance, which settles near half the swing. The row holds the
worst error, as a share of its bound, to at most 1.

The bench of the ``driver_solver`` row is ``epoxy-seam bench-drivers``. It
reads the stage of arc A to Y of nand2_4 and inv_2 from the cell groups that
characterisation wrote (``build/char/KIT/CORNER/CELL.lib``), and the same
cell's pin A capacitance as every net's receiver. Each cell drives every net of
every route case, written as L, pi and T ladders of 50 segments. The cases are
aggressors quiet, same and opposite switching with the victim rising and
falling, and the glitch on a victim held low and held high by its driver, all
with 100 ps library slews at the driver inputs. The short met3 route and
met2_1000_three also run the switching and glitch cases with the aggressor
slew at the corner's ``default_max_transition``. Delay runs from the driver
input's 50% crossing to the receiver's last one. The solver runs both
integration methods, and ngspice runs one deck a network and cell, in which
every case sets its input ramps and the Miller capacitors of its output edges.
Each ngspice case also records the lowest and highest level of every driver
node, and a node that left its table's output axis fails the case, because
the behavioural source extrapolates past the table's ends. Any failed run
fails the bench by name. The row holds the worst error, as a share of its
bound, to at most 1.

The bench of the ``ladder_fine`` row is ``epoxy-seam bench-ladder``. For
every route case it writes the default ladder (50 L segments a line) afresh by
running the installed ``build/bin/epoxy-seam spef`` as its own process, so that
a fault planted in a copy of the ladder builder reaches it. The solver runs
that SPEF by the trapezoidal rule, and ngspice runs the route expanded into 400
pi sections a line, each coupling capacitor placed by its section's overlap
with the span. Both are driven by the nand2_4 stage of arc A to Y and loaded by
its pin A. The cases are aggressors quiet, same and opposite switching with the
victim rising and falling, and the glitch on a victim held low and held high,
with 100 ps library slews. The routes include met2_1000_three at minimum
spacing and the spans near the driver only and near the receiver only.

The three benches share their references' time rules. A case's transient
ends 5 tau after its last ramp, where tau is the largest net's lumped
resistance (drive or table resistance and the wire) times its capacitance
(ground, twice the coupling, the loads, and a table stage's output and Miller
capacitance), and its step is the smaller of the end over 500 and the
fastest switching ramp over 50. In a table deck the step is also at most a
fifth of the shortest such time constant of a switching net, because a strong
stage on a short route makes an output edge far faster than its input ramp.
ngspice's own error control takes shorter steps where it needs them. ``BenchReference.LinearDeckConvergesAtItsStep``
and ``BenchReference.TableDeckConvergesAtItsStepAndFailsWhenCoarse`` run
decks of met2_1000_three at that step and at a quarter of it, and no figure
may move by more than 0.1 of its bound (at most 0.005 was measured). The
second test also runs the deck at 8 times the step, where the check fails
(0.18). ``BenchReference.FastEdgeOnAShortRouteConvergesAtItsStep`` does the
same for a strong stage on met3_100_two pi 50 (0.011, and 0.083 without the
time-constant limit).

All decks of a route and corner run in one ngspice process, which sources
each network's deck in turn with an echoed line before it, and the log is
split at those lines. An error anywhere in that process fails the route. A
table deck is parsed once. Each case sets its input ramps with ``alter
@VIN[pwl]`` and its Miller capacitors with ``alter``, and starts from
ngspice's operating point with its inputs at their first level, which is
every stage's rest level, since every net of a table deck is held by its
driver (``TableReference.OperatingPointStartAgreesWithRestLevelsAsInitialConditions``).
A linear deck keeps ``.ic`` with ``uic`` and ``reset``, because a floating
net has no operating point. The behavioural source of a table finds the
input's cell by a tree of comparisons and interpolates between its two rows,
so that ngspice evaluates two rows at a time rather than all of them. On the
bench-drivers deck of met2_1000_three L 50 driven by nand2_4 at
sky130_fd_sc_hd tt_025C_1v80 (14 cases, ``ngspice -b`` on one core,
2026-12-23), it gave all 234 measurements to the last printed digit of the old
sum over rows, in 1.43 s against 3.17 s.

The planted fault ``single_segment`` replaces every ladder by a single L
segment a line. The receiver then becomes faster, not slower, because the
whole line's capacitance sits at its far end behind the full resistance while
the driver saturates. ``signoff`` builds the fault in a copy and runs the
``ladder_fine`` row there, which must fail on its value.

The planted fault ``spef_capacitance_unit`` (``tests/faults/``) makes the
reader take every capacitance as femtofarads. ``signoff`` builds it in a copy
and runs ``check-spef``, whose picofarad files then read 1000 times low
against OpenSTA and the route.

Hand checks
-----------

.. list-table:: Hand checks in the unit tests
   :header-rows: 1

   * - Test
     - Check
   * - Ladder.ElmoreOfLSegments, Ladder.ElmoreOfPiAndTSegments
     - the Elmore delay of the builder's ladder is (N+1)/(2N) RC for L at N =
       1, 3, 10 and 50 (exactly 2/3 RC at N = 3) and RC/2 for pi and T
   * - Resistance.LectureCopperLine
     - 1 mm of copper at 2.2 micro-ohm cm, 0.125 um wide and 0.22 um thick, is
       800 ohm, at 0.1 ohm a square
   * - Solver.DistributedLineAgainstTheoryAndNgspice
     - the 50% delay of 50 segments from a step lies within 2% of 0.38 RC and
       of ngspice's uniform distributed RC line
   * - Solver.FloatingVictimSharesCharge
     - a floating victim between two rising aggressors settles at VDD times its
       coupling over its total capacitance
   * - Solver.SingleRcMatchesAnalyticWithBothMethods
     - one resistor and one capacitor reach 50% at RC ln 2
   * - SolverTable.LinearTableMatchesTheIdealRampThroughItsResistance
     - an inverting table that is a linear resistor gives the ideal ramp's
       delay and slew through that resistor within 1e-6, both methods
   * - SolverTable.MillerFeedthroughMatchesTheAnalyticWaveform
     - one node with a table resistor and a Miller capacitor against its
       closed-form waveform; a swapped edge, twice the Miller value or none
       moves the delay or slew by more than 5%
   * - FineLine.DistributedLineAgainstNgspiceUrc
     - the 400-section line against ngspice's uniform RC line within 2%
       through 1 ohm and 300 ohm, and 0.38 RC within 2% through 1 ohm
   * - SolverReceiver.LinearReceiverMatchesTheExactWaveform
     - a 3 kohm linear receiver behind 2 kohm from an ideal ramp against the
       closed-form waveform of its two nodes, within 0.1% (trapezoidal) and
       0.5% (backward Euler) in sink delay, output delay and output slew.
       Doubling or halving any capacitor, or the other edge's Miller value,
       moves a figure by 7 to 47%
   * - SolverReceiver.MillerCapacitorTakesTheOutputEdge
     - with Miller values of 2 and 9 fF in both orders, a rising net takes
       miller_fall and a falling net miller_rise, within 0.1% of the closed
       form, and the other value is 45 to 81% away
   * - SolverReceiver.ReceiverInputCapacitanceIsALoadAtItsPin
     - a receiver without Miller capacitance gives the far-end figures of a
       plain load of its input capacitance within 1e-9
   * - SolverReceiver.CoupledMirrorLinesMatchTheirGroundedEquivalents
     - two identical coupled lines with antisymmetric linear drivers and
       receivers. The victim's receiver output delay in opposite switching
       equals a quiet run with every coupling capacitor replaced by twice its
       value to ground at both ends, and in same switching a run without the
       coupling, within 0.5% (measured within 1e-12). Once or four times the
       coupling to ground misses by 42 to 56%, and swapping same and opposite
       by 71% or more
   * - SolverReceiver.CoupledUnequalEdgesStayNearTheirGroundedEquivalents
     - the same with transistor-like stages whose edges differ by 15%. Same
       switching stays within 0.5%. Opposite switching is bounded by 5% and
       measured +4.8% with the victim rising and -7.2% falling, so the
       falling case misses its bound and stands on ``signoff/pending`` as a
       listed miss, while a factor of 2 in the coupling misses by 37 to 59%
   * - TableReference.LinearStageDelaysMatchALumpedHandEstimate
     - the table deck of a 20 kohm linear stage on the hand network gives
       the victim delay of one lumped node with the Miller capacitor of the
       output edge within 2%, and the other edge's Miller value would move it
       by more than 8%

Measured
--------

The figures come from the CI run of commit 63cd723 on a clean clone
(``CI=true taskset -c 0,1 bash .ci/run``, 2026-12-22), from the logs that
``signoff run`` keeps under ``build/signoff/NAME/spec/solver_linear/CORNER/``,
and for sky130_fd_sc_hdll also from the CI run of commit b5a828e, which ran
the same bench. Each corner compared 8,112 figures in 816 cases. In 144 glitch
figures neither run came back across half height (floating victims), so no
width was compared there.

.. list-table:: Worst error of the solver against ngspice, as a share of the bound
   :header-rows: 1

   * - Kit
     - Corner
     - Overall
     - Backward Euler
     - Trapezoidal
     - L
     - pi
     - T
   * - sky130_fd_sc_hd
     - tt, ss and ff
     - 0.0247
     - 0.0247
     - 0.0064
     - 0.0242
     - 0.0247
     - 0.0243
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - 0.0304
     - 0.0304
     - 0.0048
     - 0.0293
     - 0.0304
     - 0.0298
   * - sky130_fd_sc_hdll
     - ss_n40C_1v44
     - 0.0312
     - 0.0312
     - 0.0048
     - 0.0295
     - 0.0312
     - 0.0304
   * - sky130_fd_sc_hdll
     - ff_100C_1v95
     - 0.0305
     - 0.0305
     - 0.0048
     - 0.0295
     - 0.0305
     - 0.0292

The networks are linear and the thresholds are shares of VDD, so the figures
hardly change with the corner. The worst backward Euler case of
sky130_fd_sc_hd is the victim slew of met2_1000_near_driver as one pi segment
in opposite switching (161.910 ps against 161.710 ps), and the worst
trapezoidal case is an aggressor delay of met2_1000_three as one T segment
(92.228 ps against 92.257 ps).

One solver run of met2_1000_three as 50 pi segments a line, opposite switching
with the victim rising, took 0.10 to 0.52 s, and one ngspice run of the same
network, including its start, 0.14 to 0.58 s. The spread comes from the other
benches and checks that shared the 2 cores.

``epoxy-seam check-spef`` passed 56 of 56 nets in the same run (6 routes, 2
kits, 2 units). Every total from the reader agreed with the route to the
printed digit, and OpenSTA's agreed to its last printed digit (at most
0.003%). The ``spef_capacitance_unit`` fault was caught in ``signoff run
signoff/hd.toml``, where ``check-spef`` exited with 1 and printed that the
SPEF totals disagree in 1 PF, 1 KOHM. With the patch applied by hand to a
scratch copy, every picofarad total of the reader was 1000 times low (232.086
fF read as 0.232086 fF for the met2_1000_three victim), and every femtofarad
file still passed.

Table drivers and the fine line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit 5ce72f0 on a clean clone (``CI=true taskset -c 0,1 bash
.ci/run``, 2026-12-22) gave these worst shares, from the logs under
``build/signoff/NAME/spec/ROW/CORNER/``. Each ``driver_solver`` corner
compared 3,408 figures in 360 cases, and each ``ladder_fine`` corner 224
figures in 48 cases.

.. list-table::
   :header-rows: 1

   * - Kit
     - Corner
     - ``driver_solver``
     - ``ladder_fine``
   * - sky130_fd_sc_hd
     - tt_025C_1v80
     - 0.045
     - 0.272
   * - sky130_fd_sc_hd
     - ss_n40C_1v44
     - 0.026
     - 0.269
   * - sky130_fd_sc_hd
     - ff_100C_1v95
     - 0.048
     - 0.456
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - 0.045
     - 0.153
   * - sky130_fd_sc_hdll
     - ss_n40C_1v44
     - 0.030
     - 0.141
   * - sky130_fd_sc_hdll
     - ff_100C_1v95
     - 0.051
     - 0.536

The worst ``ladder_fine`` figures are slews at the receivers, where 50 L
segments are a few percent slower than the 400-section line. In the same run
the ``single_segment`` fault was caught by ``ladder_fine`` with shares of
16.9 to 27.0 at the three corners of sky130_fd_sc_hd. In a separate run of the
faulty bench at hd tt in a scratch clone (2026-12-22), 88 of the 224 figures
were past their bound. On met2_1000_three the victim delay became 10.4 to 10.9% shorter and its
slews 10 to 37% longer.

With the step that follows the waveform
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst share of each solver row, from the benches of commit 7ccc4f2 and of
commit 8fd6568 at every corner of both kits (``SIGNOFF_CORNER=CORNER
build/bin/epoxy-seam bench-ROW --kit KIT -j 2`` on 2 cores each, 2026-12-23),
each tree with its own characterised cells. No row moved by more than 0.03.
The CI run of 8fd6568 in ``doc/ci.rst`` gave the same values for 8fd6568.

.. list-table:: Worst share of the bound, 7ccc4f2 and 8fd6568
   :header-rows: 1

   * - Kit
     - Corner
     - ``solver_linear``
     - ``driver_solver``
     - ``ladder_fine``
   * - sky130_fd_sc_hd
     - tt_025C_1v80
     - 0.025, 0.026
     - 0.045, 0.044
     - 0.272, 0.292
   * - sky130_fd_sc_hd
     - ss_n40C_1v44
     - 0.025, 0.016
     - 0.026, 0.048
     - 0.269, 0.270
   * - sky130_fd_sc_hd
     - ff_100C_1v95
     - 0.025, 0.026
     - 0.048, 0.031
     - 0.456, 0.455
   * - sky130_fd_sc_hdll
     - tt_025C_1v80
     - 0.030, 0.036
     - 0.045, 0.060
     - 0.153, 0.174
   * - sky130_fd_sc_hdll
     - ss_n40C_1v44
     - 0.031, 0.016
     - 0.030, 0.051
     - 0.141, 0.164
   * - sky130_fd_sc_hdll
     - ff_100C_1v95
     - 0.030, 0.036
     - 0.051, 0.055
     - 0.536, 0.508
