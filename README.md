# epoxy-seam

epoxy-seam signs off the nets at a macro's boundary for crosstalk and noise. For each boundary pin it is meant to show how far OpenSTA's static view, which grounds coupling capacitors, lies from a coupled transistor-level run, and how much coupled noise the integrator's first gate can take. It works on the twin libraries sky130_fd_sc_hd and sky130_fd_sc_hdll, and every number comes from its own ngspice runs.

This release builds the foundation and the wire side. It extracts kit cells from the kits' GDS with Magic, writes each transistor's length of diffusion (`sa`, `sb` and `sd`) from the same layout, characterises their delay and slew tables and pin capacitance in ngspice, and writes Liberty that `signoff` judges against fresh simulations and against the kits' own tables. It writes a route of two or three coupled lines as SPEF, reads SPEF in every unit that IEEE 1481 allows, and runs its own transient solver on the SPEF's network, which `signoff` holds to ngspice on the same network. Each cell's output stage is measured as a CCS noise driver table (`ccsn_first_stage`), checked against the extracted cell at a point off the grid, and written into the Liberty; the solver drives the routes with these tables, and `signoff` holds it to ngspice with the same tables and the route's ladder to a 400-section line. The `boundary` command gives one boundary pin's coupled delays, slews and glitch in two views, the solver with the characterised driver and receiver stages (the model view) and ngspice on the extracted cells and the SPEF element by element (the reference view), and `signoff` holds the first to the second. The static OpenSTA views, SDF, noise tables and the verdict are not built yet. `signoff/pending` lists every part of the mission that is still open.

## Commands

Both commands do all set-up on a fresh Debian machine of this kind (they install their Debian packages as root and build with CMake).

| command | what it does |
|---|---|
| `.ci/setup && build/bin/epoxy-seam run` | the main job on its embedded default: inv_2 and nand2_4 of both kits at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, written to `build/lib/KIT/KIT__CORNER.lib` |
| `tests/run` | the tests: build, unit tests, the main job, the driver stages at the kit's CCS noise corner and their comparison with the kit, the own checks of pin capacitance, max_capacitance, SPEF totals, driver stages, length of diffusion and the boundary views, and `signoff run` on both configurations |

`epoxy-seam help` lists the subcommands, and `epoxy-seam COMMAND --help` a command's own options. Shared options select kits, corners and cells (`--kit sky130_fd_sc_hdll --corner ss_n40C_1v44 --cells inv_2`) and the number of ngspice workers (`-j`, default all cores).

| subcommand | what it does |
|---|---|
| `run`, `extract`, `characterise`, `library` | extraction, characterisation and the written libraries |
| `check-capacitance`, `check-max-capacitance` | own checks of the written pin capacitance and max_capacitance |
| `spef ROUTE.toml` | writes a route case's ladder as SPEF (`--segment L`, `pi` or `T`, `--segments 50`, `--units ff,ohm` or `pf,kohm`) |
| `solve FILE.spef` | runs the solver with ideal ramp drivers and prints delay, slew and glitch at every far end for each switching case |
| `bench-linear` | the solver against ngspice on every route case, the bench of the `solver_linear` spec row |
| `bench-drivers` | the solver with table drivers against ngspice with the same tables on every route case, the bench of the `driver_solver` spec row |
| `boundary` | the model and reference views of boundary pins, from options or a case file, into `build/report/RUN.md` and `RUN.csv` |
| `bench-boundary` | every pin of `tests/cases/boundary/KIT.toml` at the corner that `signoff` gives, model against reference, the bench of the `boundary_quiet`, `boundary_switching` and `boundary_glitch` spec rows |
| `check-boundary` | own check of each receiver stage against the transistor receiver at one point off the grid, and of one pin's reference cases against decks of their own |
| `bench-ladder` | each route's default ladder against a 400-section line, both driven by the nand2_4 stage, the bench of the `ladder_fine` spec row |
| `drivers` | measures driver stages only, at any corner that the kit ships (used at sky130_fd_sc_hd ss_n40C_1v60 for the kit comparison) |
| `check-spef` | own check of every route case's SPEF totals against the route and OpenSTA, in both units |
| `check-drivers` | own check of the driver stage reports (`build/char/KIT/CORNER/CELL.drivers`) against `signoff/pending` and the written libraries |
| `check-lod` | own check of every extracted device's `sa`, `sb` and `sd` against a walk in Magic of the diffusion beside its gate, on every 5 nm row across the gate (`--cells` with all six cells in `tests/run`) |
| `compare-kit-drivers` | our `dc_current` and Miller capacitance at sky130_fd_sc_hd ss_n40C_1v60 (`build/drivers`) against the kit's CCS noise library |
| `header`, `twin` | print a kit header, map a cell to its twin |

`doc/wire_and_solver.rst` describes the route cases, the ladder, SPEF and the solver, and `doc/drivers.rst` the driver stages.

## A boundary pin

A boundary pin is a driver cell, the SPEF of two or three coupled lines and a receiver cell. This example takes the committed route `tests/cases/boundary/met3_100_two.spef` (100 um of met3 at minimum spacing beside one aggressor), inv_2 as the driver and pin A of nand2_4 as the receiver, at tt_025C_1v80:

    build/bin/epoxy-seam boundary --kit sky130_fd_sc_hd --corner tt_025C_1v80 \
        --spef tests/cases/boundary/met3_100_two.spef --victim victim \
        --driver inv_2 --receiver nand2_4:A

The command needs the extracted cells and the characterised cell groups, which `build/bin/epoxy-seam run` writes. It reads the SPEF, takes the nets that share a coupling capacitor with the victim as its aggressors, and gives every aggressor the victim's driver and receiver unless `--aggressor-driver` and `--aggressor-receiver` name others. Every driver input gets a straight ramp of the library slew (`--slew`, 100 ps by default), and every receiver output drives `--load` (5 fF by default). It runs eight cases: `quiet`, `same` and `opposite` for both edges of the victim at the receiver input, and `glitch_low` and `glitch_high`, in which the victim is held while the aggressors switch towards the other rail.

| view | what it runs |
|---|---|
| model | the solver on the SPEF's own nodes, every driver and receiver a table stage from `build/char`, the receiver's input with its Miller capacitance and its input capacitance measured with the output held |
| reference | one ngspice deck with the extracted cells and the SPEF converted element by element by `tcl/spef_to_spice.tcl`, all eight cases inside it |

It writes `build/report/victim.md` and `victim.csv` (the run is named after the victim, or `--run NAME`). The CSV has one row a pin, view, case, sink and figure. The Markdown report puts the views side by side. These lines come from the run above at commit df8516d on 2026-12-23:

| case | sink | figure | model | reference | error |
|---|---|---|---|---|---|
| quiet_rise | r_victim:A | delay to receiver output (ps) | 183.6 | 184.2 | -0.34% |
| opposite_fall | r_victim:A | delay to receiver output (ps) | 150.5 | 144.3 | +4.29% |
| glitch_high | r_victim:A | glitch peak at receiver input (V) | -0.3274 | -0.327 | -0.02% of VDD |

Many pins go in a case file, one `[[pin]]` table a pin with the same keys (`name`, `kit`, `corner`, `spef`, `victim`, `driver`, `receiver`, `slew` in ps, `load` in fF, `aggressor-driver`, `aggressor-receiver`, `views`), and run with `epoxy-seam boundary CASES.toml`. A pin without a `corner` runs at the corners of `--corner`. `tests/cases/boundary/sky130_fd_sc_hd.toml` holds the six pins that `signoff` judges for that kit. A cell that the written library leaves out is still simulated from its characterised group, and the report marks it with its kit error. A bad input fails with the file, the net and the cause: a victim that is no `*D_NET`, a net with no driving point or two, a net with no sink, a coupling to a node of no net in the file, an unknown kit, cell or pin, or a garbled case file.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice | every characterisation run, with one process section of the kit's `libs.tech/combined/sky130.lib.spice` |
| Magic | cell extraction with C-only parasitics |
| KLayout's Python module (`klayout.db`, in `$PYTHON_EXE`, else `python3`) | the length of diffusion of every extracted transistor |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, inside `signoff`; OpenSTA also reads every SPEF in `check-spef` |
| Tcl (`tclsh`) | the reference converter from SPEF to an ngspice netlist |
| `signoff` | the project's sign-off |
| CMake, g++, Eigen, Boost, GoogleTest, zlib, ccache | the build, all served as Debian packages |

`signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` judge the written libraries. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which is not a sign-off.

## Cells and twins

The mission's cells are inv_2, nand2_4, a21oi_2, mux2i_1, ebufn_2 and dfrtp_1. Both kits ship all six at these drives, so no twin falls back to another drive. The twin mapping still reports a fallback by name where a kit lacks a drive (sky130_fd_sc_hdll ships nand2_6, nand2_12 and nand2_16, which sky130_fd_sc_hd lacks), and an unknown kit fails with an error.

## Method

Each cell is extracted by Magic from the kit's GDS into a flat netlist with C-only parasitics, one device line for each finger. Magic writes no `sa`, `sb` or `sd`, so without them the models' stress terms (BSIM4's length of diffusion) are never applied, and a single-finger device, whose diffusion ends closest to its gate, is simulated furthest from its layout. Magic's `ext2spice` therefore writes each device's position (the lower-left corner of its gate), and `klayout/lod.py` reads the same cell from the GDS and finds the gate (diffusion and poly) under that position. Its length and width must equal the line's `l` and `w` within 1 nm, each gate must get one device and no more, and anything else fails by the device's name. `sa` is the distance from the gate to the first end of the diffusion met on the side of lower x (lower y for a horizontal gate), and `sb` the distance on the other side. Both run through any neighbouring gates, since the diffusion runs under them, so each finger gets its own term of BSIM4's sum for a multi-finger device. Where the diffusion is not a rectangle, the gate's width is cut into strips at the diffusion's corners and the distances are averaged as BSIM4 does for an irregular diffusion, 1/(`sa` + `l`/2) being the width-weighted mean of the strips' 1/(distance + `l`/2). `sd` is the spacing to the nearest other gate on the same diffusion, and 0 for a gate that stands alone (BSIM4 reads it only for `nf` above 1, and every device here has `nf` = 1). The values are in micrometres, like `w` and `l`, because the kit's models scale all of them by `.option scale=1.0u`. Each cell's report, `build/extracted/KIT/CELL.lod`, lists every device with its position and values. `check-lod` walks Magic's tiles outward from each gate on every 5 nm row across its width, averages the rows in its own code, and compares `sa`, `sb` and `sd` with the netlist within 1 nm.

Units, thresholds, slew derate and `default_max_transition` are read from each kit's Liberty header at each corner, and the written Liberty carries them. The input is a straight ramp whose full swing takes the library slew times `slew_derate_from_library` over the slew threshold span, so that an hdll slew means what OpenSTA means by it. The delay runs from the ramp's own threshold crossing, whose time is known from the ramp, to the output's. The slew axis runs from 5 ps to the corner's `default_max_transition`, and the load axis from 0.5 fF to `max_capacitance`, the load at which the output slew reaches that transition.

Each table is refined until bilinear interpolation agrees with ngspice within 2.5% or 1 ps at the midpoints of its intervals, up to 14 points an axis. Every midpoint of an interval along either axis is simulated. A cell's centre is simulated only where the misses at the midpoints of its four edges predict a miss of more than half that tolerance, because for a smooth table the centre misses by the sum of the mean misses along each axis. A table that reaches 14 points on an axis keeps the misses that remain, and `run` prints the largest. Each refinement round of an arc is one ngspice deck (two when centres are simulated) in its own folder under `build/runs/`, run with one thread. Every transient stops once the output is 1% of the supply past the last threshold it must cross, so the time after the edge costs nothing, and a window that ends before that point fails the run by name. The decks load one process section of the kit's combined device models, cut by `epoxy-seam` to the parameter files and the files that define the cell's own devices and written to `build/models/SECTION__DEVICES.lib`, because reading the combined library costs about 6 s a deck and the cut file about 0.08 s. At the end, `run` prints the decks, analyses, refinement trials and core-seconds of each kind of deck, with model loading apart.

| folder | contents |
|---|---|
| `src/kit` | kit and corner tables, Liberty header reader, twin mapping, LEF sizes |
| `src/liberty` | Liberty reader and writer |
| `src/spice` | deck templates, worker pool, ngspice output readers |
| `src/characterise` | arcs and side states, grids and refinement, benches, pin capacitance |
| `src/wire` | route cases, ladder builder, SPEF writer and reader, Elmore delay, Verilog of a route |
| `src/solver` | the transient solver (modified nodal analysis, backward Euler and trapezoidal, at a step that follows the waveform) |
| `src/boundary` | switching cases, the ngspice reference of a SPEF, the linear, driver and ladder benches, SPEF totals against OpenSTA, boundary pins with their model and reference views, report and bench |
| `src/app` | the `epoxy-seam` command, one file a subcommand |
| `decks` | ngspice deck templates |
| `tcl` | the Magic scripts (cells, parallel lines, the gate and diffusion measurement of `check-lod`), the OpenSTA SPEF script and the SPEF-to-SPICE converter |
| `klayout` | the length-of-diffusion script, run on every extracted cell |
| `signoff` | sign-off configurations, locked limits and `pending` |
| `tests` | unit tests, test cases (`tests/cases`, with the route cases under `routes/` and the boundary pins under `boundary/`), planted faults (`tests/faults`) and the test command |
| `doc` | CI timing (`doc/ci.rst`), measured accuracy (`doc/accuracy.rst`), wire and solver (`doc/wire_and_solver.rst`), driver stages (`doc/drivers.rst`) and the design review table (`doc/design_review.rst`) |
