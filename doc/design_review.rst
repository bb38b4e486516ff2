Design review
=============

The architecture of epoxy-seam was reviewed before it was built. The table
below gives each finding with its severity, the fix that was taken into the
plan, and the unit test, run or pending row that covers it. Numbers follow the
sections of *Design review of the architecture*. A finding whose part is not
built yet names the row of ``signoff/pending`` that holds it until the part
exists.

The CI run is ``.ci/run``, which calls ``tests/run``. It builds the project,
runs the unit tests, characterises inv_2 and nand2_4 of both kits at
tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, runs the own checks (pin
capacitance, max_capacitance, SPEF totals, driver stages and length of
diffusion), and then runs ``signoff run`` on
``signoff/hd.toml`` and ``signoff/hdll.toml``. Unit tests are named as
GoogleTest names them (``Suite.Test``).

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 7 24 17

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI built some cells only at tt
     - The plan built all six cells at tt but only two at ss and ff. Because
       ``signoff`` judges every listed cell at every corner, 16 pairs of cell
       and corner would fail ``liberty:CELL/CORNER/present`` in CI.
     - high
     - CI builds every cell of both kits at all three corners and samples only
       receiver pins and routes.
     - The CI run (``tests/run`` and ``signoff run``) for inv_2 and nand2_4.
       The other four cells (a21oi_2, mux2i_1, ebufn_2, dfrtp_1) stand at all
       three corners on the ``hd:liberty:...present`` and
       ``hdll:liberty:...present`` rows.
   * - 2
     - Fixed grid of glitch widths
     - Eight widths at a ratio of 2.13 let a chord miss the curve by up to
       0.099 of its rise above the DC value. With the knee at 40 ps the table
       reads 0.950 VDD where the true immunity is VDD, a 5% miss against the
       3% playback bound.
     - high
     - Refine the width axis by midpoint bisection against 1.5% of VDD, keep
       the knee as a grid point, and play back off the grid in width, in load,
       in both and in the last interval.
     - ``epoxy:noise:immunity`` and ``epoxy:noise:playback``
   * - 3
     - Solver window too short
     - A fixed window of 40,000 steps of 0.25 ps ends at 10 ns. On 1000 um at
       ss with opposite switching, dfrtp_1 crosses 80% at about 15 to 17 ns
       and mux2i_1 at about 40 to 47 ns, so the run finds no crossing.
     - high
     - Each case and switching mode gets its own end time and step from an
       Elmore estimate with a Miller factor of 2. A missing crossing fails as
       "window exceeded", and one test case sits just past 10 ns.
     - Solver.WindowEdgeFailsJustPastAndPassesJustInside and
       Solver.GlitchWindowEdge for ideal ramps, and
       SolverTable.WindowUsesTableResistanceAndInternalDelay and
       SolverTable.WindowEdgeFailsJustPastAndPassesJustInside for table
       drivers.
   * - 4
     - Liberty ranges sized for tt
     - The slew axis ended at 1.5 ns, although the kit's ss header gives
       ``default_max_transition : 5.0``. The ss max_capacitance came out 3.4
       times below the kit's (inv_2 107 fF against 363 fF), so 1000 um routes
       fell off the table and OpenSTA extrapolated 7 to 21% high.
     - medium
     - The slew axis and max_capacitance follow each corner's
       ``default_max_transition``. The report flags every static-view point
       that OpenSTA takes from outside a table.
     - Header.DefaultMaxTransitionDependsOnCorner and the ``signoff`` arcs
       check at ss_n40C_1v44 in the CI run. The static-view flag is on
       ``epoxy:sta:static_view``.
   * - 5
     - Technology LEF lacks width and spacing
     - The technology LEF has no MINWIDTH, gives metal spacing only as a
       SPACINGTABLE, and puts met2 at 0.35 um thick where the Magic tech file
       says 0.36 um. hdll ships no technology LEF.
     - medium
     - Read all geometry from the Magic tech file, with width and spacing
       from its DRC rules (met2.1, met2.2). A layer with no rule fails by
       name.
     - ``epoxy:wire:geometry``
   * - 6
     - hdll slew derate missing from the boundary views
     - hdll has ``slew_derate_from_library : 0.75``, which characterisation
       applied but the solver and reference decks did not. Every hdll slew in
       the gap histogram would be off by a third, biasing the twin comparison
       against hdll.
     - medium
     - Every input ramp is built from slew times derate over the threshold
       span, and every reported slew is divided by the derate, in every view.
     - Characterisation by Ramp.HdllSlewCarriesTheDerate and
       Header.DerateComesFromKitFiles. The solver's views by the
       ``solver_linear``, ``driver_solver`` and ``ladder_fine`` rows of both
       configurations. The transistor-level views are on
       ``epoxy:bench:coupled``.
   * - 7
     - Planted faults do not rebuild
     - A fault is planted in a copy of the project, but the copied CMake tree
       still points at the original sources, so the clean binary stays and
       the fault goes uncaught. A fresh configure works but misses ccache on
       every file, about 3 to 4 min a fault.
     - high
     - Configure ``build/fault`` inside the copy by a relative path, install
       over ``build/bin/epoxy-seam``, and build under ccache with paths made
       relative.
     - The ccache settings in ``.ci/setup`` (``CCACHE_BASEDIR`` at the project
       root, ``CCACHE_NOHASHDIR=true``, ``CCACHE_DIR`` inside ``build/``). The
       ``spef_capacitance_unit`` and ``single_segment`` faults build this way
       in ``signoff run signoff/hd.toml``. The others are on
       ``epoxy:fault:grounded_coupling`` and ``epoxy:fault:wrong_twin_curve``.
   * - 8
     - Verdict bound used up by its inputs
     - The margin is an immunity allowed 3% of VDD minus a glitch height that
       no row bounded, yet the verdict held the margin to 3%. A curve 3% low
       and a glitch 10% high flip a +5% margin while every other row passes.
     - high
     - A spec row holds the solver's glitch height to the transistor-level run
       within 3% of VDD. The verdict calls safe or failing only beyond 6% of
       VDD and marginal in between, and the transistor-level run must agree
       with each call.
     - ``epoxy:bench:coupled`` (glitch height row) and
       ``epoxy:verdict:per_pin``
   * - 9
     - Wrong-twin-curve fault not caught
     - The twins differ only in pfet length (0.15 against 0.18 um), so their
       immunity curves lie within about 1% of VDD away from the knee. That is
       inside the 3% bound, so the fault shows only where the clean model
       misses as well.
     - high
     - Hold the curves that the verdict uses to fresh bisections of that
       twin's receiver within two steps (0.2% of VDD). Place the fault's case
       where the twins differ by at least five steps and record the
       difference.
     - ``epoxy:verdict:curves_used`` and ``epoxy:fault:wrong_twin_curve``
   * - 10
     - Flip-flop receiver state not set
     - A glitch on CLK or RESET_B of dfrtp_1 either flips Q for good or
       hardly moves it, so the output has no second crossing to measure. The
       input levels leave the stored bit open, and with Q already equal to D
       no CLK glitch flips Q and the pin is taken as immune.
     - high
     - Set the stored state by a reset pulse and a clock edge before each
       glitch and check it, judge a flip by Q after the glitch, and write
       propagation tables only for arcs whose output returns. The rule for D
       is case 3 of the next section.
     - ``epoxy:noise:immunity``, ``epoxy:noise:propagation`` and
       ``epoxy:noise:flip_flop_d``, with dfrtp_1 itself on its
       ``hd:liberty`` and ``hdll:liberty`` present rows
   * - 11
     - Single-segment fault caught only by an open row
     - One L segment in place of the ladder adds about 0.31 RC, 69 ps on
       1000 um of met2 with nand2_4 (11 to 15% at the receiver input). The 5%
       solver row catches it only if its reference is the SPEF network, and
       on met3 or met4 the effect drops to 2 to 3%.
     - high
     - Two rows at 5% or 2 ps, one against the solver's own ladder written as
       a deck and one against the SPEF's 50-segment network written element
       by element. The fault's case stays on met1 or met2.
     - The ``solver_linear`` spec row holds the solver to its own ladder
       written as a deck, at every corner of both configurations in the CI
       run. Finding 16 replaced the second row by the ladder against a fine
       line (the ``ladder_fine`` row), and finding 22 moved the fault there
       (the ``single_segment`` fault, finding T7).
   * - 12
     - SPEF unit fault invisible
     - Every SPEF in the plan was written in 1 FF, so a reader that ignores
       ``*C_UNIT`` still reads each one correctly. OpenSTA's ``report_net``
       also prints too few digits for a 1% comparison.
     - medium
     - Hold the same route in femtofarads and ohms and in picofarads and
       kilohms, and compare with ``report_net -digits 6``.
     - ``epoxy-seam check-spef`` in the CI run (every route case in both
       units against the route and OpenSTA), Spef.RoundTripInFemtofaradsAndPicofarads,
       and the ``[[fault]]`` ``spef_capacitance_unit`` in ``signoff/hd.toml``,
       which ``signoff run`` catches on the picofarad totals
   * - 13
     - ``*L_UNIT`` missing
     - OpenSTA's SPEF grammar requires ``*T_UNIT``, ``*C_UNIT``, ``*R_UNIT``
       and ``*L_UNIT`` in that order. The planned header had no ``*L_UNIT``,
       so OpenSTA would reject every file.
     - low
     - The writer emits all four unit lines in order.
     - Spef.UnitLinesInStandardOrder, and ``epoxy-seam check-spef``, which
       fails on any OpenSTA warning or error
   * - 14
     - mux2i_1 from S has two stages
     - The path from S to Y runs through an inner inverter, so a current
       table against the S pin does not describe the output stage.
     - low
     - mux2i_1 from S is a two-stage driver like ebufn_2 and dfrtp_1. Case 4
       of the next section adds the edge that S gates directly.
     - ``epoxy:driver:select_and_enable``. The stage groups themselves are
       built for single-stage arcs (Ccsn.RoundTripKeepsEveryValue and the
       ``check-drivers`` own check).
   * - 15
     - Twin fallback tested on a made-up kit
     - The plan tested the nearest-drive fallback with the kit name
       ``nokit``, although an unknown kit must fail and never fall back.
     - low
     - ``nokit`` fails with a clear error. The fallback is tested on hdll
       nand2_6, nand2_12 and nand2_16, which hd does not ship.
     - Twin.HdllDrivesMissingFromHdFallBack and Kit.UnknownKitFailsClearly,
       with Twin.CommonCellsMapBothWaysWithoutFallback for the six cells

Cases from a second reading of the plan
---------------------------------------

Issue 4 lists six further cases, found by reading the plan and its
specification a second time. They are findings 16 to 21 of *Design review of
the architecture*, section Second review. Nothing was simulated for them when
they were found. Each concerned a part that was not built, so each stood on a
pending row, and the rule in the table is the one that part must follow. Cases
1 and 2 are now built for linear networks, and the last column names their
tests and rows.

.. list-table::
   :header-rows: 1
   :widths: 4 14 34 8 23 17

   * - No.
     - Case
     - Failing case
     - Status
     - Rule for the part
     - Covered by
   * - 1
     - Solver loses where the coupling sits
     - On a 1000 um met2 victim (about 900 ohm) with a 700 ohm holding
       driver, the coupled current returns through about 1500 ohm when the
       aggressor runs beside the last 200 um and about 800 ohm beside the
       first 200 um. The solver spreads the coupling
       evenly, sees about 1150 ohm in both, and reports a true 0.30 VDD
       far-end glitch as about 0.23 VDD, 7% of VDD on the unsafe side.
     - built for linear networks
     - The solver network keeps the position of the coupling along the route,
       either from the SPEF's own nodes and elements or by a reduction that
       preserves it. Spec cases place the coupling only near the driver and
       only near the receiver.
     - The solver reads the SPEF's nodes as written (Ladder.CouplingNearDriverStaysBefore200um,
       Ladder.CouplingNearReceiverStaysAfter800um), and the ``solver_linear``
       row runs met2_1000_near_driver and met2_1000_near_receiver. The
       ``ladder_fine`` row holds the ladder to a 400-section line that
       expands the spans itself, on the same routes
       (FineLine.CouplingNearTheDriverOnlyLandsInTheFirstNodes).
   * - 2
     - Solver window ignores the input edges
     - At ss a 5 ns hd slew is an 8.3 ns ramp with its midpoint at 4.2 ns, but
       a route with a 100 ps time constant gets a window ending at 0.64 ns,
       before the aggressor's driver switches. The glitch reads near zero and
       the pin is called safe, because a safe receiver never crosses and the
       window check cannot tell that from truncation.
     - built for ideal ramps
     - The settling window starts after the last input ramp of victim and
       aggressors has ended, plus the driver's internal delay. A glitch run
       ends when the aggressors have settled and the victim has decayed, not
       on a receiver crossing.
     - Solver.SlowAggressorRampSetsTheWindow, and the slow cases of the
       ``solver_linear`` row at every corner, and for table drivers
       SolverTable.WindowUsesTableResistanceAndInternalDelay and the
       ``driver_solver`` row.
   * - 3
     - dfrtp_1 D always called safe
     - A 0.8 VDD glitch on D as CLK rises makes dfrtp_1 capture 1 where D
       should stay 0. With D's immunity written as VDD the margin is +20% of
       VDD and the verdict says safe, and the confirming run places the glitch
       between clock edges, so it agrees.
     - not built yet
     - D's immunity is bisected with the glitch at its worst position around
       the capture edge and judged by the captured Q. Until that exists no D
       immunity table is written and D is reported as not judged, never as
       safe.
     - ``epoxy:noise:flip_flop_d``
   * - 4
     - Driver and noise tables judged for the sample only
     - The plan compares noise in CI on nand2_4 A alone, so other cells'
       driver and noise tables would ship with no SPICE comparison. For mux2i_1 with A0 at 0, A1 at
       1 and S rising, Y falls through the nfet gated by S itself, while the
       plan drives the last stage from the inner inverter's node, which is
       falling.
     - not built yet
     - Every cell's driver and noise arcs are compared with SPICE at one
       unseen point a corner, and only tables that pass are written, the rest
       listed with their measured error. Select and enable arcs are indexed by
       the gate that drives each edge.
     - ``epoxy:driver:select_and_enable``
   * - 5
     - Setup and hold taken at the metastable limit
     - A trial passes when Q is within 10% of the rail by a deadline that the
       plan leaves open, so bisection finds dfrtp_1's metastable limit, where Q arrives about
       200 ps late on a normal clock-to-Q of about 300 ps. A path with zero
       setup slack then passes STA with a late Q, and a fresh bisection by the
       same rule agrees with the table.
     - not built yet
     - The setup or hold limit is the data edge at which clock-to-Q exceeds
       its early-data value by a fixed share (10%, for example), with Q at the
       correct rail.
     - ``epoxy:characterise:constraint_pushout``
   * - 6
     - Glitches wider than the width axis
     - At ss transitions up to 5 ns allow glitches wider than the 2 ns end of
       the width axis. A receiver at max_capacitance has a time constant near
       3.6 ns, so every tabulated width is immune at VDD, and holding the last
       value calls a 5 ns glitch immune while its true immunity falls toward
       the DC threshold.
     - not built yet
     - The width axis extends at each corner and load until immunity settles
       at its DC value. A glitch outside the axis is reported as not judged,
       and a playback point sits at the widest allowed glitch.
     - ``epoxy:noise:wide_glitch``

Findings while building
-----------------------

These were found by ``signoff`` runs on the first libraries, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - B1
     - ngspice ran without the kit's compatibility mode
     - The characterisation decks ran ngspice with no init file, while the
       kit's own ngspice set-up asserts ``ngbehavior=hsa``. signoff's arcs check
       then found sky130_fd_sc_hdll__inv_2 at ss_n40C_1v44 14% slower than the
       table (1514 ps against 1298 ps at 259 ps and 101.9 fF), and the same
       deck run without the mode gave 1300 ps.
     - Every run folder gets a ``.spiceinit`` with ``ngbehavior=hsa`` and
       ``ng_nomodcheck``, and ngspice reads no other.
     - The CI run, where signoff's arcs check passes for every written cell
       at all three corners of both kits.
   * - B2
     - The kit's ss and ff tables disagree with the combined models
     - With tables that fresh ngspice runs confirm, the median error against
       the kit was 14.0% at ss and 10.5% at ff for sky130_fd_sc_hd, and 13.2%
       at ss for sky130_fd_sc_hdll. Our falls are about 17% faster than the
       kit's at ss and about 8% slower at ff, and inv_2's rises are slower at
       every corner. A probe of parasitics, simulator options, input shape,
       model sections and model files found no choice of ours that explains
       the pattern.
     - Each cell whose own median error exceeds 10% at a corner is left out
       of that corner's library by a row of ``signoff/pending`` that gives the
       error, and a corner with no cell left gets no library.
     - The ``liberty:...present`` rows of ``signoff/pending`` and
       Pending.PresentRowsLeaveCellsOut, Pending.CornerRowLeavesTheWholeCornerOut.
       ``doc/accuracy.rst`` gives the figures.
   * - B3
     - A corner without a library stopped being reported
     - Once the ``solver_linear`` spec row ran at every corner, ``signoff``
       no longer raised ``hd:liberty:ss_n40C_1v44/present``, because something
       was now judged at that corner. The pending row then had nothing failing
       under it and failed the CI run, although sky130_fd_sc_hd still has no
       library at ss_n40C_1v44.
     - The corner stood on a row of the project's own,
       ``epoxy:corner:hd/ss_n40C_1v44``, whose reason started with ``tool:``,
       and the library writer left the corner out by that row as well. The
       row went once inv_2 returned to that corner with the length of
       diffusion (``doc/accuracy.rst``), and the writer still reads such a
       row.
     - Pending.CornerRowLeavesTheWholeCornerOut

Findings on the changed plan
----------------------------

Findings 22 to 26 of *Design review of the architecture*, section Review of
the changed plan, came from one reviewer who worked cases by hand after
findings 16 to 21 were taken in.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 22
     - The single-segment fault moved the transistor-level reference
     - On 1000 um of met2 with nand2_4 one L segment reaches 50% at 0.69 RC
       (148 ps) against 0.38 RC (81 ps) for the line. The transistor-level
       decks read the SPEF that the ladder builder wrote, so with the fault
       both sides see one segment.
     - The fault names the row of the ladder against a fine line, whose
       reference expands the route itself, and that row's bench writes the
       SPEF afresh with the installed binary.
     - The ``single_segment`` fault, which names the ``ladder_fine`` row
       (finding T7)
   * - 23
     - The immunity axis could not reach its DC value
     - Immunity approaches its DC value about as 1/width, so settling within
       one bisection step needs widths of about 0.5 us at tt and 1.8 us at ss,
       more than the 16-width cap.
     - The axis ends at the widest glitch the corner can produce. The DC
       immunity comes from a DC sweep and judges any wider glitch.
     - ``epoxy:noise:wide_glitch``
   * - 24
     - Push-out has nothing to measure for removal and hold
     - A correct removal run ends with no capture, so bisecting for push-out
       finds the recovery edge, 72 ps short of removal in the kit's tt table.
     - Setup and recovery keep the 10% push-out. Hold and removal are the edge
       at which Q first moves by more than 10% of VDD from its held value.
     - ``epoxy:characterise:constraint_pushout``
   * - 25
     - A glitch run on a floating victim could never end
     - A 1000 um met2 victim between two aggressors with no driver settles by
       charge sharing and stays there, so a run that waits for the victim to
       return to its rail fails as "window exceeded".
     - A glitch run ends when the aggressors have settled and the victim has
       stopped moving (less than 1% of VDD over one time constant).
     - Solver.FloatingVictimSharesCharge and Solver.FloatingVictimKeepsItsInitialLevel,
       and the floating cases of the ``solver_linear`` row at every corner
   * - 26
     - The CI budget had no row for dfrtp_1's constraints
     - Six constraint groups a kit and corner, with one deck a bisection round,
       make 540 decks and about 1,840 core-seconds of model loading.
     - Each arc's bisection runs in one ngspice process with ``alter``, within
       a budget row of 3 minutes.
     - ``epoxy:characterise:constraint_pushout`` and the dfrtp_1
       ``liberty:...present`` rows

Findings on the plan for SPEF and the solver
--------------------------------------------

Before the SPEF writer and reader, the ladder builder and the linear solver
were finished, their plan was given to a reviewer who had no part in it, with
the request to break it with worked cases at the worst corner. The reviewer ran
small ngspice decks and one OpenSTA read of its own. The plan was changed as
each fix says.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A glitch run stopped on its plateau
     - met3, 100 um, victim held through 1000 ohm, aggressor ramp of 8.33 ns
       at hd ss. The victim sits on a flat 1.85 mV plateau, so the rule "less
       than 1% of VDD of change over one tau" holds as the ramp ends and the
       width is lost, while ngspice measures 8.333 ns.
     - A glitch run cannot stop before 5 tau after the last ramp, which still
       lies inside the window.
     - Solver.SlowAggressorRampSetsTheWindow, and the slow cases of the
       ``solver_linear`` row
   * - S2
     - A converter that writes every listing doubles the coupling
     - Each coupling capacitor is listed in both nets. Written element by
       element from both listings, the opposite-switching delay of
       met2_1000_three reads 986 ps against 506 ps.
     - The converter and the solver count each pair once and fail when the
       two listings differ.
     - BenchLinearScript.ConvertsHandNetworkElementByElement and
       Solver.CouplingListedInBothNetsCountsOnce
   * - S3
     - The charge-sharing check could not see a factor of 2
     - A floating met2 victim settles at 0.950 VDD. Doubled coupling gives
       0.974 VDD, inside a bound of 5% of the level.
     - Charge sharing uses the sum of all coupling, has a bound of 1% of VDD,
       and runs also with a load that brings the level near half the swing.
     - The ``floating loaded`` cases of the ``solver_linear`` row,
       BenchLinearShare.ChargeSharingJustInsideAndPastOnePercentOfSupply and
       BenchLinearCompare.LoadsCountAsGroundInChargeSharing
   * - S4
     - Nearest-node pairing could make two nets list different capacitors
     - Victim 1000 um, aggressor 200 um, three L segments. Pairing placed
       from each net's side lists 22.8 fF in one net and three 7.6 fF
       capacitors in the other.
     - Each coupling capacitor is built once and written into both nets.
     - Ladder.UnequalLengthsPairNearestNodes and
       Spef.WriterRejectsOneSidedCoupling
   * - S5
     - No case exercised the last crossing
     - In every bench case the victim crossed each threshold once, so a
       measurement of the first crossing passed. With the aggressors falling
       0.8 ns late the victim crosses 50% at 298, 915 and 1162 ps.
     - Late opposite-switching cases in the bench.
     - The ``late opposite`` cases of the ``solver_linear`` row and
       BenchLinearReference.LateOppositeDelayRunsToTheLastCrossing
   * - S6
     - The slow-ramp glitch lay under the height bound's floor
     - The met3 100 um glitch is 1.85 mV against a floor of 14.4 mV, so a
       solver that returned zero would pass.
     - The slow cases run on met2_1000_three too, where the glitch is about
       57 mV at ss.
     - The slow cases of the ``solver_linear`` row
   * - S7
     - Resistance units were never compared
     - ``report_net`` prints only capacitance, so a reader that ignores
       ``*R_UNIT`` reads 893 ohm as 0.893 ohm and no check sees it.
     - ``check-spef`` also compares each net's resistance from the reader with
       the route's. The fault patch still parses ``*C_UNIT`` and only takes the
       wrong scale, so it fails on a value.
     - SpefTotalsCompare.ResistanceJustInsideAndJustPast, and the
       ``spef_capacitance_unit`` fault run
   * - S8
     - ngspice could not start a floating victim
     - Without ``uic`` the floating victim's deck reports a singular matrix
       and reaches 0 V only through a fallback.
     - The reference deck starts every node from ``.ic`` with ``uic``, and any
       log line that a clean run does not print fails the run.
     - BenchLinearReference.MissingOrGarbledMeasurementFails and the floating
       cases of the ``solver_linear`` row

Findings on the plan for driver tables
--------------------------------------

Before the driver stages, the solver's table drives and the ladder against a
fine line were finished, their plan was given to a reviewer who had no part in
it, with the request to break it with worked cases at the worst corner. The
reviewer ran its own ngspice decks on the extracted hd cells, with table
drivers written as ``driver::table_source`` writes them. The share is
\|table - reference\| over the larger of 5% of the reference and 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The output axis stopped at -VDD/2
     - met2_1000_three at ss_n40C_1v44, opposite switching with the victim
       rising, nand2_4 A drivers: the victim's driver node dips to -0.75 V
       (-0.52 VDD) in the transistor-level run, past the table's -0.72 V, and
       to -0.94 V with inv_2. The solver and the reference both fail there
       rather than extrapolate.
     - The output axis runs from -VDD to 2 VDD, as in the kits' CCS noise
       files.
     - DriverMeasure.ToyStageGivesItsOwnCapacitancesAndCurrent (the axes),
       and the opposite cases of the ``driver_solver`` and ``ladder_fine``
       rows at ss_n40C_1v44
   * - T2
     - The unseen point was not named
     - The worst share of nand2_4 A ranges from 0.11 to 2.28 with the point:
       2.28 at 9 ps and 0.9 fF at ss, 0.13 at 140 ps and 120 fF.
     - The point is the geometric mean of the two middle grid values of each
       NLDM axis of the arc, and the report names it. Light loads are not
       judged yet.
     - DriverUnseen.PointInTheMiddleIntervalOfEachAxis, and
       ``epoxy:driver:output_cap_per_edge`` for light loads
   * - T3
     - One output capacitance serves both edges
     - nand2_4 A at ss: the rising slew is 5.9 ps slow at every load from 0.9
       to 120 fF. A rising-edge output capacitance of 3.36 fF brings that
       edge from 2.28 to 0.35, but the same value takes the falling edge to
       1.04.
     - Not built. A value per edge over the 20 to 80% band is the proposed
       fix.
     - ``epoxy:driver:output_cap_per_edge``
   * - T4
     - nand2_4 B has no quasi-static Miller charge
     - The stack node recharges from the held output through the A device at
       threshold, so miller_cap_fall keeps growing with the ramp (4.16 fF at
       100 ps, 4.30 fF at 200 ps and 4.52 fF at 3.2 ns at ss_n40C_1v44). The
       B table misses the cell by a share of 5.1 at ss.
     - Every stage deck runs its transients at the ramp and at twice the
       ramp, and an arc whose values move by more than 1% fails by name. B
       stays out of the library at every corner.
     - DriverMeasure.RampAndTwiceTheRampAgreeWithinOnePercent,
       DriverMeasure.GarbledOrTruncatedRunFails, and the six
       ``epoxy:driver:KIT/CORNER/CELL/B`` rows that ``check-drivers`` judges
   * - T5
     - The input axis was too coarse
     - Against an 81 x 161 table of the same cell, the 21 x 41 grid alone
       moves the delay of inv_2 at ss (4.2 ns, 0.9 fF) by 34 ps, a share of
       1.17.
     - The input axis has VDD/40 steps (41 points).
     - The unseen-point shares of the ``check-drivers`` report
   * - T6
     - The kit comparison mixed the two networks
     - Below ground the on nfet conducts backwards with a positive current,
       so inv_2's pull-up was scaled by 0.973 mA, while its largest true
       pull-up current is 0.129 mA. A pfet table wrong by a factor of 2 read
       as 6.6%.
     - Pull-up and pull-down hold only points with the output between the
       rails. The points outside the rails are reported as a third group.
     - KitCompare.RailsBoundTheGroups and
       KitCompare.ErrorIsAShareOfTheLargestKitCurrentOfItsGroup
   * - T7
     - The single-segment fault makes the receiver faster
     - With a table driver one L segment moves the receiver delay by -6.7% at
       ss and the slew by a share of 5.2 to 16.5. The figure of +69 ps in
       finding 11 has the wrong sign. With 4.2 ns input slews at ss the fault
       escapes (worst share 0.97).
     - The ``ladder_fine`` bench drives its routes with 100 ps slews, and the
       fault is judged on the worst share of any figure.
     - The ``single_segment`` fault in ``signoff run signoff/hd.toml``
   * - T8
     - Miller capacitances differ from the kit's
     - At ss_n40C_1v60 ours and the kit's differ by +4.7% and -18.5% (inv_2
       rise and fall) and -17.5% and -24.8% (nand2_4 A). Swapping the hold
       levels fits no better. Integrating past the ramp adds 3.9 fF to a
       1.18 fF value.
     - The charge is integrated over the ramp only. The comparison is
       reported, not bounded, because the kit's method is not known.
     - ``compare-kit-drivers`` in ``tests/run``
   * - T9
     - No NLDM grid at ss_n40C_1v60
     - The unseen point is taken from the arc's NLDM axes, which the project
       does not build at ss_n40C_1v60.
     - ``drivers`` measures stages there for the comparison only and says
       that no unseen point is checked.
     - DriverCorner.NameGivesProcessTemperatureAndVoltage, and the
       ``drivers`` step of ``tests/run``

Findings on the plan for cheaper characterisation
-------------------------------------------------

Before the centre prediction of the refinement was kept, the plan that makes
characterisation cheaper was given to a reviewer who had no part in it, with
the request to break it with worked cases at the worst corner. The plan had
four parts: decks that load one process section of the device models, a
transient that stops once its output is past its last threshold, a delay
triggered at the input ramp's own crossing time, and cell centres simulated
only where the edge midpoints predict a miss. The reviewer replayed the
refinement on the logged runs of all 18 arcs of the first build, ran about 30
ngspice decks of its own, and ran a build of the plan on mux2i_1 and a21oi_2
(both kits, all three corners, 36 arcs) with every skipped centre simulated
afterwards. A share is a miss over the refinement tolerance (2.5% or 1 ps).

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The centre prediction fails where the picked side state changes
     - hd ff_100C_1v95 mux2i_1 S to Y, cell at a 336 ps ramp and 0.913 fF:
       the slowest combination switches between two states whose rise slews
       differ by 19 ps while their delays differ by under 1 ps. The
       rise_transition centre was predicted at 0.07 and missed by 1.82.
     - A centre is also simulated when its four corners and four edge
       midpoints did not all pick the same state and input edge, for either
       output edge.
     - Grid.CentreWhoseNeighboursPickedAnotherStateIsSimulated and
       Grid.MixedLabelsWithoutAPointFail
   * - C2
     - The step cap follows the arc's slowest edge
     - hdll ss_n40C_1v44 a21oi_2 B1 to Y: the window follows the slowest edge
       at that load, so a 22 ps fall gets steps of up to 7.7 ps, and a centre
       predicted at 0.49 misses by 1.12. hd ss mux2i_1 S: fall_transition
       71.0 ps against 62.1 ps with a step of a thousandth of the window. For
       inv_2 and nand2_4 the step error stays at or under 0.06.
     - Not fixed. Each edge needs its own window before a21oi_2 and mux2i_1
       are characterised, and the centre prediction must then be judged
       again on them.
     - ``epoxy:characterise:step_per_edge`` in ``signoff/pending``
   * - C3
     - The evidence for the prediction was taken on final grids only
     - On the final grids every simulated centre passes by construction. On
       every round's grid of the 18 arcs the prediction is off by up to 0.75
       (hd ss inv_2 round 0, fall_transition, predicted 0.61, simulated
       1.36). With the prediction in use, the 18 arcs end on the same grids
       as before, and no skipped centre misses by more than 0.61.
     - The threshold stays at half the tolerance, and the written tables are
       compared with those of the first build on every grid.
     - Grid.CentrePredictedJustPastItsShareIsSimulated, and the comparison
       of the written tables in ``doc/ci.rst``
   * - C4
     - The cost estimate of the plan did not hold
     - The prediction saves 17% of the transients, not 23%, because a
       centre is simulated when any of its four tables predicts a miss, and
       it adds a deck a round. The reviewer's run of the plan took 241
       core-seconds in the NLDM decks, 2% inside a quarter of the first
       build's whole run.
     - The decks load only the files of the section that define the cell's
       devices, with the parameter files (0.08 s a deck against 0.3 s). A
       device that no file defines fails by name.
     - Models.TrimmedSectionKeepsParametersAndUsedDevices,
       Models.DeviceThatNoFileDefinesFails and
       Transient.CellModelsGiveTheCombinedLibrarysValues (tt, ss and ff)
   * - C5
     - The early stop holds
     - 13,632 measurements of 4,544 runs (nand2_4 B at all six corners, hd ff
       and ss inv_2, hdll ss nand2_4 A) were the same to every printed digit
       with and without the stop. Without ``delete all`` the second run of a
       deck stops at once and every later measurement fails.
     - None needed.
     - Transient.StopEndsEarlyWithTheSameMeasurements and
       Transient.StopBeforeTheInputThresholdKeepsTheDelay
   * - C6
     - The computed input crossing holds
     - The crossing time and ngspice's own trigger on the input agree within
       1 fs for rising and falling inputs at all three corners of both kits.
       The kits' 50% thresholds cannot show a swapped edge.
     - None needed.
     - Transient.InputCrossingMatchesHand (40% and 30% thresholds)
   * - C7
     - The section file holds
     - Ours against the combined library: the same to every printed digit at
       tt, ss and ff in both kits (8,676 values). A file named by section
       alone would be overwritten by a second library with the same section
       name.
     - The file is named by section and devices, and its first line names
       the library it was cut from.
     - Models.KitCellFileSaysHowItWasMade

Findings on the plan for the length of diffusion
------------------------------------------------

Before the extraction wrote ``sa``, ``sb`` and ``sd``, the plan was given to a
reviewer who had no part in it, with the request to break it with worked cases
at the worst corner. The plan had five parts: positions written by Magic's
``ext2spice``, the gate under each position found in the GDS by KLayout, ``sa``
and ``sb`` by BSIM4's definitions with its rule for an irregular diffusion,
``sd`` as the spacing to the nearest gate, and all values in micrometres. The
reviewer extracted nine cells of each kit with the plan's Magic edit, scanned
every cell of both kits in KLayout for awkward geometry, read the BSIM4 code of
ngspice, and ran its own ngspice decks, one point a cell, corner and edge, and
the A arc over the kit's 7 by 7 grid with and without the new values. It found
no fault that gives a wrong value without failing. D4 was found while building.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - D1
     - No test or hand check reached the rule for a diffusion that is not a
       rectangle
     - 22 devices of ebufn_2 and dfrtp_1 in both kits sit on such diffusion.
       hd dfrtp_1 X9 (w=0.64) has three strips, and BSIM4's rule gives
       sa=0.7071 and sb=0.6136. Its middle line gives 3.33 and 2.98, the
       nearest edge 0.25 and 0.27, and a plain mean of the strips 2.110 and
       1.794. On rectangles, as in the toy layout and inv_2, all four readings
       agree.
     - The toy layout gains a diffusion in three strips with its value worked
       by hand and a finger that reaches through two gates. ``check-lod``
       walks Magic's tiles outward from the gate on every 5 nm row across its
       width and averages the rows by BSIM4's rule in its own code, for every
       device of the six cells in both kits. The distance is the first
       diffusion edge met along the row.
     - Lod.test_hand_measured_values (X5 to X8),
       LodCheck.StripsAreAveragedAsBsim4Does, and ``check-lod`` in
       ``tests/run`` (164 devices, hd dfrtp_1 X9 at 0.7071 and 0.6136)
   * - D2
     - The plan expected no direction of change and gave no rule for a cell
       in the library that fails afterwards
     - The nfet's bins have ku0 below zero, so every nfet finger near a
       diffusion end gets slower while the pfet fingers get faster. The
       reviewer's grid moved inv_2's cell_fall signed median from -1.4% to
       +4.1% at hd tt, and nand2_4's median error rose at 4 of its 6
       cell-corners, at hd ff from 7.15% to 7.77%, where nand2_4 was the only
       cell.
     - The expected signs are written in ``doc/accuracy.rst``. A cell-corner
       that misses after the change leaves the library with its new error, by
       the rule of B2, and a corner whose last cell leaves loses its ``lib``.
       No cell in the library missed after the change (hd ff nand2_4 went
       from 9.0% to 9.4%).
     - ``doc/accuracy.rst``, section Length of diffusion, and the CI run, whose
       reference check passes at every corner of both kits
   * - D3
     - The hdll pull-up pfet sits on a length bin edge of the models
     - hdll's pfet_01v8_hvt has l=0.18, where the bins meet and saref jumps
       from 1.1 to 1.25 um. With sa=0.27 and sb=0.74 its current at tt rises
       by 10.3% under ``ngbehavior=hsa`` and by 9.5% without it, and hdll inv_2's
       rise at ss shortens by 13.2% and 10.9%.
     - None needed beyond B1. Every deck of the project and of ``signoff``
       runs with ``ngbehavior=hsa``, so the tables and the arcs check pick
       the same bin.
     - B1, and the CI run, where the arcs check passes at every written
       hdll cell and corner
   * - D4
     - Magic's first chunk selection of a session reports a box of no paint
     - In the first version of the walk, the first device of each Magic
       session (hd inv_2 X0 and hdll inv_2 X0, both pfets) took a chunk of
       the nfet gate type, which has no paint there, and Magic reported a box
       at the origin larger than the probe. The walk took it for the gate and
       failed both devices.
     - A gate is taken only when its rectangle holds the probe square.
     - ``check-lod`` in ``tests/run``, which passes at the first device of
       each kit

Findings on the boundary command
--------------------------------

Findings 27 to 31 of *Design review of the architecture*, section Review of the
boundary command, came from one reviewer who worked cases on a built copy of
the project before the command was planned in detail. Finding 29 belongs to
the time step of each edge and stands on ``signoff/pending`` as
``epoxy:characterise:step_per_edge`` until that repair.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - 27
     - The model view and our static view had no stage or table for a cell
       that the kit-median gate leaves out
     - inv_2 driving nand2_4 A: the written libraries leave inv_2 out at hd
       ff and hdll ff, and nand2_4 at hd ss, although fresh ngspice runs
       agree with every one of their tables.
     - Every pin reads its stages from the characterised cell groups in
       ``build/char``, and the report marks a cell that the written library
       leaves out with the reason of its ``signoff/pending`` row.
     - BoundaryPin.CellsArcsAndMissingStages and
       BoundaryReport.RowsHoldDeltasFailuresAndMarks, and the CI run, in which
       the three boundary rows are met at all three corners of both kits with
       inv_2 pins at ff and nand2_4 pins at hd ss
   * - 28
     - The receiver's input load was counted twice
     - hd inv_2 through met3_100_two into nand2_4 A at tt: the pin
       capacitance and the Miller capacitance together made the path 11.4%
       slow on the load alone.
     - The receiver is a table stage whose input carries its Miller
       capacitor to its output and ``stage_input_cap``, measured with the
       output held, to ground, and never the pin capacitance.
     - DriverMeasure.InputCapacitanceFromTheInputSourcesCharge,
       SolverReceiver.ReceiverInputCapacitanceIsALoadAtItsPin,
       ``check-boundary`` in ``tests/run``, and the met3_100_two pin of the
       ``boundary_quiet`` row (hd tt quiet_rise 183.6 ps against 184.2 ps to
       the receiver output)
   * - 30
     - The CI budget no longer fits
     - The benches of the solver rows took 21 of CI's 28 minutes on 2 cores,
       and the boundary decks, the grounded-coupling fault and the rest of
       the library had no room left.
     - ``doc/ci.rst`` measures the boundary benches and the fault on 2 cores.
       The repair that makes the solver benches four times cheaper is the
       next issue, before the rest of the library.
     - ``doc/ci.rst``, section CI with the boundary command
   * - 31
     - OpenSTA drops a coupling capacitor that a SPEF lists only in the other
       net
     - met2_1000_three with the couplings only in the aggressors' sections:
       OpenSTA gives the victim 9.3 fF in all instead of 236.4 fF.
     - The reader and the reference converter count such a capacitor once,
       on both of its nets, and so do the reference's stop time and the
       solver's window (R3 below). The comparison of OpenSTA's totals with
       the reader's belongs to the static views.
     - BoundaryPin.OtherToolsSpefReadsAsExpected,
       BoundaryPin.CouplingListedInOneNetLoadsBothNets, ``epoxy-seam
       boundary`` on ``tests/cases/boundary/other_tool.spef``; the OpenSTA
       side stands on ``epoxy:sta:static_view``

Findings on the plan for the boundary views
-------------------------------------------

Before the receiver stages were built into the characterised groups, the
changed plan was given to a reviewer with no part in it, with the request to
break it with worked cases at the worst corner. The plan took the stage's
input axis past the rails, measured ``stage_input_cap`` with the output held,
chose the receiver's Miller capacitor by its output edge, and gave the model
view, the reference deck, the three rows and the grounded-coupling fault. The
reviewer ran the reference view at all 36 pin-corners, its own decks with the
extracted receiver replaced by a table of its stage, and the fault by hand.
It found no fault in a gated row. E1 to E5 were found while building.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A receiver stage misses the transistor receiver at a light load
     - With 5 fF on the output, nand2_4 A's stage is 5.4% to 7.8% slow at 4
       of 6 kit-corners (hd ff 44.2 ps against 41.0 ps), and inside the
       boundary networks it carries 4.6 of the 5.4 points of the worst
       switching error. ``check-boundary`` measured the same through a 100 um
       line: at the load interval that holds 5 fF, 10 of 12 receivers miss
       on the output slew (worst share 2.21, hdll ff nand2_4 A, 52.9 ps
       against 47.7 ps). A Miller capacitance taken with the output held at
       VDD/2 (2.61 fF against 3.62 fF for hd ff nand2_4) passes the light load
       only if the output capacitance is not raised by the same amount, so it
       does not explain the miss. The dc_current table agrees with the
       transistor cell within 1% over the band where hd ff inv_2's output
       falls (operating points between the grid points), so the miss lies in
       the constant Miller and output capacitances, which a fast output edge
       at a light load does not see.
     - Open. The receiver stage is held at the driver check's mid-grid point,
       where all 12 pass (worst share 0.75), and the light-load point stays
       in ``check-boundary`` as a listed miss. The boundary rows, which judge
       the path to the receiver output, pass with their worst share at 0.54.
     - ``check-boundary`` and ``epoxy:test:receiver_light_load``
   * - R2
     - A held receiver takes the Miller capacitance measured at the other
       level, and the output peak flips sign
     - ``miller_cap_rise`` is measured with the output held low, and the rule
       gives it to an output resting high. The worst glitch peak moves only
       from 1.53% to 1.63% of VDD with the level's own value. The receiver
       output at hd ss met2_1000_three glitch_high dips to -83.8 mV and then
       rises to +70.3 mV, so its largest excursion flips sign with a 15%
       change.
     - The rule stays that of a held driver, since the gated peak hardly
       moves. The output peak is taken in the direction that the input glitch
       drives the output (down for an inverting receiver under a rising
       glitch), in both views, and is reported, not judged.
     - The ``boundary_glitch`` row, BoundaryCheck.OutputExcursionFollowsTheInputGlitch
       and SolverReceiver.QuietNetReceiverGivesGlitchFigures
   * - R3
     - The reference stop counted couplings by where they are listed
     - A copy of met2_1000_three with the couplings only in the aggressors'
       sections ended its transients at 12.2 ns instead of 20.2 ns. No figure
       moved, and the solver's window read the net's own listing the same way.
     - The stop and the window count every coupling capacitor once on both
       of its nets, whichever net lists it.
     - BoundaryPin.CouplingListedInOneNetLoadsBothNets
   * - R4
     - The glitch width has no bound
     - At hdll ff met3_100_two glitch_low the model's width is 116.1 ps
       against 143.5 ps (-19.1%), from the driver stages.
     - Reported. The verdict reads the width, so it needs a row first.
     - ``epoxy:boundary:glitch_width``
   * - R5
     - A second simulation without ``ngbehavior=hsa`` reads other bins
     - hdll inv_2 at ss pulls up 85.3 uA at 0 V in and out without it and 73.4
       uA with it.
     - Every deck of ``check-boundary`` runs through the worker pool, which
       writes the ``.spiceinit`` with ``ngbehavior=hsa``.
     - ``check-boundary``, whose single-case decks agree with the reference
       view to the last digit
   * - E1
     - Receiver inputs ring past the rails
     - The reference view takes a victim's sink to -0.87 V (-0.60 VDD) at hd
       ss met2_1000_three in opposite switching, and the reviewer found
       -0.894 V in hdll and +0.19 VDD on a quiet aggressor's sink. A stage
       whose input axis ends at the rails failed every case by name.
     - The dc_current input axis runs from -VDD to 2 VDD, as the kits' CCS
       noise tables do, in VDD/40 steps between the rails and VDD/20 outside
       them. Every case keeps at least 0.38 VDD to spare.
     - DriverMeasure.ToyStageGivesItsOwnCapacitancesAndCurrent,
       SolverReceiver.InputPastTheTableDuringTheRunFailsByName, and the
       boundary rows
   * - E2
     - A receiver slower than its wire settled after the window
     - The window added only ln 2 of the receiver's own time constant, so a
       57 ps receiver behind a 42 ps wire failed as "window exceeded".
     - The receiver's time constant joins tau, which the stop rules use.
     - SolverReceiver.LinearReceiverMatchesTheExactWaveform and
       SolverReceiver.WindowCountsReceiverCapacitanceAndDelay
   * - E3
     - The opposite-switching hand check holds only for mirror waveforms
     - With transistor-like stages whose pull-up and pull-down differ, the
       opposite case is -7.17% from a quiet run with twice the coupling to
       ground (victim falling), past the 5% that the test set before it ran.
     - The mirror case stays the tight check (3e-13). The unequal case stays
       in as a listed miss, and still catches a factor of 2 (37 to 59%).
     - SolverReceiver.CoupledUnequalEdgesStayNearTheirGroundedEquivalents and
       ``epoxy:test:unequal_edges_opposite``
   * - E4
     - The benches' table sources doubled in cost with the input axis
     - The behavioural source sums a term a row, and the input axis went from
       41 to 81 rows, while the benches' inputs stay between the rails.
     - A table source writes only the rows whose hat reaches the input's
       range.
     - Stage.NgspiceSourceInterpolatesAsTheTable
   * - E5
     - ``$SIGNOFF_NETLIST`` is empty for a bench that names no cell
     - The boundary bench names several cells, so ``signoff`` gave it an
       empty netlist and every reference deck failed with an unknown subckt.
     - The bench loads the corner's models from ``$SIGNOFF_HEADER`` and the
       extracted netlists that the configurations name as the library's.
     - The ``boundary`` bench in the CI run

Findings on the plan for the cheaper solver and benches
-------------------------------------------------------

The plan for a step that follows the waveform and for cheaper references was
given to a reviewer with no part in it, with the request to break it with
worked cases at the worst corner. The reviewer prototyped the planned step
control in a branch of its own and ran it, and the reference rules, at
ss_n40C_1v44 and ff_100C_1v95 of both kits. The review ran while the step
control was being built, and every finding below was taken into the built
version before it was merged. B1 to B7 were found while building. Each change
of a solver figure is given as a share of its bound (5% or 2 ps, 5% or 1% of
VDD) against the same bench on the fixed step of the old rule (the larger of
0.25 ps and the end over 200,000).

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 24 22

   * - No.
     - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The planned truncation error per unit step (error times tau over the
       step) fails runs by name
     - With tolerances of 1e-4 and 1e-3 of VDD, 386 backward Euler runs of
       ``bench-linear``, 649 and 256 of the 720 runs of ``bench-drivers`` and
       46 and 27 of the 48 of ``bench-ladder`` asked for steps below 1 fs
       (met1_500_two L 50, quiet rise, at 0.12 ps). tau is thousands of times
       the time constant of a driver node, whose error dies out with its own
       time constant.
     - The truncation error of a step is held to a tolerance a step.
     - ``SolverStep.DefaultStepsMatchAFineFixedStep`` and the three benches
       at every corner of both kits
   * - S2
     - The trapezoidal rule's error builds up on a slow glitch
     - The width of a glitch on a held victim under a 1.5 ns aggressor,
       met3_100_two T 50 driven by nand2_4 at hdll ss_n40C_1v44, moved from
       743.18 ps to 747.12 ps in the prototype at 1e-4 of VDD (0.106). In the
       built solver it moved by 0.14 at 2e-4 and by 0.056 at 1e-4. Reading the
       half-height crossings by a parabola through three points in place of
       a straight line moved it by 0.003 only, so the error is the
       integration's.
     - The truncation tolerance is 5e-5 of VDD, and the reading of a
       measured node between two points keeps 2e-4. The case moved by 0.037.
     - ``SolverStep.DefaultStepsMatchAFineFixedStep`` (its table slow glitch
       case) and ``driver_solver`` at hdll ss_n40C_1v44
   * - S3
     - Backward Euler does not keep within 0.02 at any saving
     - met2_1000_three L 50 driven by inv_2 at hd ss_n40C_1v44, slow same
       fall, aggressor delay 1137.4 ps on the fixed step: 0.265 at 1e-5 of
       VDD a step, 0.086 at 1e-6, 0.028 at 1e-7, the last at 6,400 steps a
       run.
     - Backward Euler's truncation error at a measured node is held to 4e-7
       of VDD. The case moved by 0.049 (1134.7 ps), within the tenth of a
       bound that the issue takes as equal accuracy, at 3,800 to 7,400 steps
       a case.
     - ``SolverStep.DefaultStepsMatchAFineFixedStep`` and ``driver_solver``
       at hd ss_n40C_1v44
   * - S4
     - The solver is not 20 times faster than ngspice once ngspice runs the
       cheaper deck
     - On met2_1000_three pi 50, opposite rise, ngspice took 0.03 to 0.04 s
       under the new rule against 0.12 to 0.13 s under the old, and the
       prototype solver 8 ms.
     - ``bench-linear`` times both on the new deck, the least of five runs
       each, and ``doc/ci.rst`` gives the ratio against both decks.
     - ``bench-linear``'s figures ``solver_seconds_50`` and
       ``ngspice_seconds_50``
   * - S5
     - Factorisations take most of the solver's time
     - Step sizes a quarter octave apart gave 22.6 factorisations a run,
       3.3 ms of a 5.4 ms run in the prototype.
     - Step sizes are half an octave apart. A held node is taken out of the
       solved system, which is then symmetric and positive definite, so the
       nodes are ordered once a run (AMD) and each size is factored by
       Cholesky (on met2_1000_three pi 50, 153 unknowns, about 40 us against
       230 us for the sparse LU with its analysis).
     - ``bench-linear``'s ``solver_seconds_50``
   * - S6
     - The reference step has little margin at ff, and the planned test
       checks the wrong route
     - With the step at a 25th of the ramp, met3_100_two pi 50 driven by inv_2
       at hd ff_100C_1v95, slow opposite fall, read a slew of 56.27 ps
       against 56.52 ps (0.090). The stage's output edge is far faster than
       its 167 ps input ramp.
     - The step is a 50th of the ramp, and in a table deck at most a fifth of
       the shortest time constant of a switching net. The check runs a strong
       stage on met3_100_two pi 50 as well (0.011).
     - ``BenchReference.FastEdgeOnAShortRouteConvergesAtItsStep``
   * - S7
     - The log of a shared run puts an error under the wrong network
     - A warning of a broken deck appeared inside the section of the deck
       before it, because ngspice buffers its standard output and not its
       errors.
     - The whole log of a route is judged first, and any line that a clean
       run does not print fails the route.
     - ``BenchShared.DecksRunInOneProcessSplitByDeck``
   * - S8
     - One process a route saves little
     - On met2_1000_three at hd ss (48 decks) one process took 13.55 s
       against 12.95 s for separate processes.
     - Kept, since the issue asks for it, and S7 makes its failures honest.
     - ``BenchShared.DecksRunInOneProcessSplitByDeck``
   * - S9
     - A table deck without ``reset`` must drop its ``.ic`` lines
     - With ``.ic`` kept, every case started from case 0's levels and 26 of
       176 figures went missing.
     - A table deck has no ``.ic`` and starts from the operating point.
     - ``TableReference.OperatingPointStartAgreesWithRestLevelsAsInitialConditions``
       and ``TableReference.LateRampSharesADeckAndKeepsItsFigures``
   * - B1
     - Newton's residue reads as a truncation error
     - With backward Euler held to 3e-7 of VDD, seven ``bench-drivers`` runs
       at hd tt asked for steps below 1 fs at the end of a ramp, because
       Newton stopped at a change of 1 uV.
     - Newton runs until every node moves less than 10 nV.
     - ``bench-drivers`` at every corner
   * - B2
     - A step over a row of a table bends the current inside the step
     - Trapezoidal, met2_1000_three L 50 driven by inv_2 at hd tt, slow same
       fall, aggressor delay: 0.035 with steps across the rows, 0.009 with
       steps that land on the times at which the input crosses a row.
     - Those times are breakpoints on which a step lands, without starting
       again.
     - ``SolverStep.DefaultStepsMatchAFineFixedStep`` (table slow same)
   * - B3
     - A row crossing at the start of a ramp cut a step to nothing
     - An input ramp that starts at a row crossed it within rounding of its
       start, and the next step was cut to about 1e-26 s, whose differences
       asked for steps below 1 fs.
     - A row crossing within 1e-6 of a ramp's ends, or within a sixteenth of
       the first step of the current time, is not landed on.
     - ``SolverStep.DefaultStepsMatchAFineFixedStep`` (every table case
       starts at a row)
   * - B4
     - Backward Euler's tight tolerance at a driver node asks for steps below
       1 fs
     - hdll ff_100C_1v95, met3_100_two L 50 driven by inv_2, quiet rise: the
       driver node settles within a picosecond after the ramp's end, and
       holding its error to 0.72 uV failed the run.
     - The tight tolerance holds at measured nodes only, and every node keeps
       the trapezoidal one.
     - ``driver_solver`` at hdll ff_100C_1v95
   * - B5
     - The table source evaluated every row at every time point
     - The sum of each row's hat times its pwl cost ngspice 3.17 s on the
       met2_1000_three L 50 deck of nand2_4 at hd tt.
     - A tree of comparisons picks the input's cell, and the source
       interpolates between its two rows, with every measurement the same
       to the last printed digit in 1.43 s.
     - ``Stage.NgspiceSourceInterpolatesAsTheTable``
   * - B6
     - Tests that compared two formulations to 1e-9, or cut a window half a
       step before a time point, read the step control instead
     - ``SolverReceiver.ReceiverInputCapacitanceIsALoadAtItsPin`` and the
       window-edge tests failed, since two networks take other steps.
     - Those tests run on a window of one fixed step (``test::fixed_window``),
       which the error control never rejects.
     - the tests named
   * - B7
     - The operating point of a synthetic stage needs gmin stepping
     - ngspice printed "Starting dynamic gmin stepping" and "Dynamic gmin
       stepping completed", which the clean-run check refused.
     - The two notes are lines of a clean run. A failed operating point
       still prints an error and fails.
     - ``BenchDriversRun.SyntheticStageOnOneRoute``
