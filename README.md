# twinagebench

twinagebench ages IHP SG13G2 sequential cells by negative bias temperature instability (NBTI) and writes fresh and 10-year Liberty libraries that OpenSTA and Yosys read. Each PMOS threshold shift comes from the reaction-diffusion model of "Process Variation and NBTI Tolerant Standard Cells to Improve Parametric Yield and Lifetime of ICs" (section 2.1). The shift enters the kit's transistor netlist as a series gate source, and every table is measured in ngspice by our own decks. The libraries are meant for a library team that has to decide whether to trust an end-of-life corner, so every figure below names the run that made it.

The libraries are `liberty/twinagebench_typ_1p20V_25C.lib` and `liberty/twinagebench_aged10y_1p20V_25C.lib`, and they hold the six cells alone, so a design that uses them needs the kit's library for its other cells. With the kit's library in the same OpenSTA run, each of the six cells takes the tables of the library read last. Read the kit's library first, or a copy of it without the six cells, as the pipeline check reads its helper library beside ours. Either order prints a warning for each timing group that one library's cell has and the other's lacks.

## Running it

Two commands set up and run everything on a fresh machine with the tools below on the path and `PDK_ROOT` pointing at the kits.

| command | what it does |
| --- | --- |
| `make` | creates the virtual environment, runs the activity profiles into the stress table, characterises every cell at both corners, refines the grids, bisects the constraints, and writes the libraries, the derate table and the reports |
| `make check` | runs the tests, runs the sample's `toggle` transients against the stress table, rebuilds the CI sample into `build/liberty/`, bisects the sample's fastest constraint points again, times the pipeline in OpenSTA against ngspice, and runs `signoff run signoff/twinagebench.toml` |
| `.venv/bin/python -m twinagebench build --cells CELL ... --corners CORNER ...` | characterises the named cells again and merges them with the committed others, as described under "Building again" |
| `.venv/bin/python -m twinagebench current [FILE ...]` | names each committed generated file that is stale and why, rendering decks without running any |
| `.venv/bin/python -m twinagebench build --keep-constraint-points` | builds as `make libraries` does, but takes every constraint point and centre check that the committed files settle from them and runs only the rest |

`make check` is the test command, and `.ci/run` calls it. It rebuilds the delay tables of `sg13g2_slgcp_1` at both corners, with the interval centres of the first, middle and last interval of both axes taken together, and it runs the `toggle` transients and bisects the fastest constraint points of `sg13g2_dfrbp_2` and `sg13g2_slgcp_1` at both corners. So every corner is rebuilt in CI, and the flip-flop is rebuilt where ageing acts, in its constraints. The flip-flop's aged delay tables left CI's rebuild when the constraint points came in, since with them a clean clone of 368e69f took 2575 s on two idle cores, past the 40 minutes that leave room for a busy machine within CI's hour. The committed delay tables were measured again from an empty run store when the files came to carry the keys of their runs. The 6681 delay, centre and capacitance decks of the seven cells ran in 131 minutes of wall time on eight cores, which they shared with the study runs, and every table came out as before. The constraint tables were not simulated again, since a replay of their searches renders the very decks that made them, and the profile, methods, spread, path and drain current runs were made again from their inputs and gave the same reports.

## Cells and arcs

The libraries hold the flip-flops, latches and clock gate below. Every arc is measured in each state in which it can switch its output, each state is written as a timing group with its `when` and `sdf_cond`, and one more group without `when` carries the slowest state at every table point.

| cell | storage | arcs (timing_type) | states of each arc |
| --- | --- | --- | --- |
| `sg13g2_dfrbp_2` | `ff`, clear | CLK to Q and Q_N (`rising_edge`), RESET_B to Q (`clear`) and Q_N (`preset`) | Clock arcs with RESET_B high. Reset arcs with CLK and D at both levels. |
| `sg13g2_sdfrbpq_1` | `ff`, clear, scan mux | CLK to Q (`rising_edge`), RESET_B to Q (`clear`) | Clock arcs with SCE low and D clocked, SCD at both levels, and with SCE high and SCD clocked, D at both levels. The reset arc with CLK and D at both levels. |
| `sg13g2_sdfbbp_1` | `ff`, clear and preset, scan mux | CLK to Q and Q_N (`rising_edge`), RESET_B and SET_B to Q and Q_N (`clear` or `preset`) | As for `sg13g2_sdfrbpq_1`, with the other of SET_B and RESET_B held high. |
| `sg13g2_dlhrq_1` | `latch`, clear | D to Q (`combinational`), GATE to Q (`rising_edge`), RESET_B to Q (`clear`), the release of RESET_B to Q (`preset`) | D to Q with GATE and RESET_B high. GATE to Q with RESET_B high. The reset arc with GATE low and D at both levels, and with GATE and D high. The release with GATE and D high. |
| `sg13g2_dllrq_1` | `latch`, clear | D to Q (`combinational`), GATE_N to Q (`falling_edge`), RESET_B to Q (`clear`), the release of RESET_B to Q (`preset`) | As for `sg13g2_dlhrq_1`, with GATE_N at the opposite level. |
| `sg13g2_slgcp_1` | clock gate (`latch_posedge_precontrol`) | CLK to GCLK (`combinational`, `positive_unate`) | GATE high, SCE high, and both high. |

The clear and preset arcs hold SCE and SCD low. With SCE low the scan data pin reaches no storage node, and `tests/test_storage.py` shows SCD moving the clear arc of `sg13g2_sdfrbpq_1` by less than 0.5 ps. With RESET_B and SET_B both low, the transistors of `sg13g2_sdfbbp_1` hold Q high and Q_N low, which its `ff` group states as `clear_preset_var1 : H` and `clear_preset_var2 : L`.

A deck sweeps the load of one timed output, and every other output of the cell carries the smallest load of its own grid, as the kit's tables do. `tests/test_convention.py` shows what this means at one point. It runs CLK to Q of `sg13g2_dfrbp_2` at `aged10y` with a 0.3294 ns clock slew and 0.216 pF on Q. With Q_N at its smallest load of 0.001 pF the rise delay was 629.66 ps, the committed table's value, and with Q_N also at 0.216 pF it was 609.35 ps, 3.2% faster, because the Q_N driver couples back onto the node that drives Q. A design that loads both outputs should therefore expect the Q table to be slow by up to a few percent against a run with both outputs loaded.

Each input pin's capacitance is the charge its source delivers over a full-swing ramp, divided by the swing, for the rise and the fall apart. The pin is measured in every state in which it moves no output, with each other input at both levels and the stored value at both levels. A deck first writes the stored value through the shortest order of single input moves that reaches the state from either power-up value, then moves the pin. The library carries the greatest rise and the greatest fall value over these states, and `capacitance` is the greater of the two, because a timing engineer reads a pin capacitance as the load it can present to its driver.

A latch's D to Q arc is measured only while the latch is open, and a state that closes it is refused. The reset arc of an open latch needs D high, since with D low the output is already low. While the latch is open and D is high, RESET_B rising lets Q rise, and this release is written as a `preset` arc with `positive_unate` sense, as the kit writes it for `sg13g2_dllrq_1`. It exists only in that state, so it has a timing group with its `when` beside the group without. Its deck holds RESET_B low from power-up for the settling time of the largest load that the other clear arcs use, then releases it. A state with D low or the latch closed is refused. In the reports and tables the release is named `RESET_B_release_to_Q`. A deck for the enable arc moves D only after the enable has closed again, so that each phase times the enable's opening edge.

The clock gate's enable latch is written as a `latch` group that is open while CLK is low and stores GATE or SCE, and GCLK carries `function` and `state_function` "CLK * IQ" with the four `clock_gate_*_pin` attributes. Yosys's full Liberty reader takes only `function`, and with it Yosys selects the cell in its `clockgate` pass. With GATE and SCE both low the gate passes no clock edge, and that state is refused. Its setup and hold of GATE and SCE, below, let OpenSTA time the enable check as well.

## Constraints

Setup, hold, recovery, removal, the non-sequential checks and minimum pulse width are measured by bisection for every cell of the library, at both corners. Each table takes the kit's `timing_type`, template and `rise_constraint` or `fall_constraint` groups. A setup or hold table is `CONSTRAINT_4x4`, with the constrained pin's transition on `index_1` and the related pin's on `index_2`, and a pulse width is `mpw_CONSTRAINT_4x4` with one axis. Each table writes its own `index_1` and `index_2`, since refinement adds points between the template's four (below).

| cell | constraints |
| --- | --- |
| `sg13g2_dfrbp_2` | setup and hold of D to CLK rising, recovery and removal of RESET_B to CLK rising, pulse width of CLK high and low and of RESET_B low |
| `sg13g2_sdfrbpq_1` | setup and hold of D, SCD and SCE to CLK rising, recovery and removal of RESET_B to CLK rising, pulse width of CLK high and low and of RESET_B low |
| `sg13g2_sdfbbp_1` | as `sg13g2_sdfrbpq_1`, with recovery and removal of SET_B to CLK rising, `non_seq_setup_rising` and `non_seq_hold_rising` of SET_B to RESET_B, and pulse width of SET_B low |
| `sg13g2_dlhrq_1` | setup and hold of D to GATE falling, recovery and removal of RESET_B to GATE falling, pulse width of GATE high and of RESET_B low |
| `sg13g2_dllrq_1` | setup and hold of D to GATE_N rising, recovery and removal of RESET_B to GATE_N rising, pulse width of GATE_N low and of RESET_B low |
| `sg13g2_slgcp_1` | setup and hold of GATE and of SCE to CLK rising, pulse width of CLK high and low |

A trial is one short transient. Its deck first writes the state through the shortest order of single input moves from power-up, one move every 0.5 ns, as the capacitance decks do. Then it moves the two measured edges: the constrained pin's edge before the related edge by the skew for a setup or recovery, or after it for a hold or removal, and for a pulse width the pin's two edges the width apart at their input thresholds. The trial ends 1 ns after the last ramp. A pulse narrower than its own edges turns back where the two ramps meet, as a driver does, and a width of zero is no pulse. Each output carries the smallest load of its grid, and the largest step follows the delay decks' rule at that load.

A trial passes when the cell's outputs do what they do at a skew or width of 2 ns. The same test serves every cell.

| output at 2 ns | the trial passes when |
| --- | --- |
| crosses its threshold | it crosses as often and in the same directions, and each crossing lies within 10% of its delay at 2 ns, the delay counted from the measured edge that moves it there |
| stands still | it moves by less than 10% of the supply over the trial |
| either | it ends within 10% of the supply from the same rail |

The delay is counted from the edge that moves the output, so a latch whose D moves Q while it is open is judged on its D to Q crossing, and a clock gate whose enable falls before CLK must keep GCLK low. Each value is the least passing skew found by 14 halvings of a 4 ns bracket, which leaves 0.244 ps. The first corner's first state of each constraint is searched across the whole bracket. Its other states, and the aged corner, start from the cell of 31.25 ps, seven halvings deep, that holds the value already found at the same point, and move or widen that cell until its ends fail and pass. Every such cell is one that the halvings of the whole bracket reach, and each skew is computed as the mean of its cell's ends, so a search that starts from a guess ends on the same value and writes the same decks as a whole one where the pass test is monotonic in the skew. An aged point within a few picoseconds of its fresh value then takes 9 runs instead of 15. A skew runs from -2 ns to 2 ns and a width from 0 to 4 ns. A bracket whose safe end fails or whose unsafe end passes is a failed point. The build prints it as a `left-out:` row with the cell, corner, constraint, state and point, and writes no table for it. A value is rounded up to 10 fs before it is written, so that the written value is never shorter than a skew that passed, and a negative value is written as it is. Every step is a deck of its own, so each is a task of the pool and an entry of the run store.

Every constraint table starts on the kit's grid, and the build then checks the centre of every interval of either axis at every grid point of the other axis, in every state at both corners. A check is two trials with the same deck and pass test, at the bisection steps just inside 5% or 2 ps, whichever is larger, of the table's interpolation at the centre. The centre passes when the lower trial fails and the upper one passes, so that its least passing skew lies within the bound. Where a centre misses, the build halves that interval of that axis for the constraint, in every state and at both corners, bisects the new points as above and checks the centres that the halving made. The halving puts its new point on the missed centre. The number of halving rounds is the count `ROUNDS` in `twinagebench/constraints/centres.py`, three for the committed libraries, since each further round of the six cells runs thousands to tens of thousands of decks. A table that still misses after the last round is left out of its cell at that corner, and the build bisects its first missed centre, by slew, and prints a `left-out:` row with that centre's error and the count of centres that miss. Its values and halvings are written apart, in `liberty/left_out/CORNER/CELL.lib`, which the merge never reads, so that a later build with more rounds bisects only the points that it adds. The centre of a grid cell, off the grid on both axes, is not checked. Each fragment records the intervals that each round halved, so the currency check replays every round's checks as it replays the searches, apart from the last round's checks of a table that still misses.

The states follow the delay arcs. The clear and preset pins that a constraint does not move are held inactive, and every other side input takes both levels, apart from the data pins that the trial never reads. A latch reads its data while its enable is active, and a flip-flop's master latch reads them while the clock is inactive. A trial in which no latch stands open, such as a clear pulse of a flip-flop with CLK held high, holds D, SCD and SCE low and keeps only the clock's level in the state. Where the scan enable selects one data pin throughout, the other is held low, so a clock pulse of a scan flip-flop is measured capturing either level through D and through SCD. The setup and hold of SCE move the selection and so keep D and SCD, at opposite levels. A held pin is left out of the state's `when`, since the value holds for either of its levels. Data that reach no open latch move a constraint little. In the fragments that the `make` at d3569b6 wrote with D at both levels, the reset pulse of `sg13g2_dfrbp_2` with CLK high lay within 0.49 ps between D high and D low at every point of both corners, two steps of the bisection, while its CLK-high and CLK-low tables lay up to 228 ps apart. A state is measured where the two edges in the safe order and in the unsafe order, or the pulse and no pulse, leave the storage group's outputs different. Its trial writes the stored value for which the safe order moves an output, or else changes the stored value, so that a flip-flop setup captures the opposite of what it holds. The group without `when` carries the greatest value over states, and each state also has a group with its `when` and `sdf_cond` where a table has more than one. Before the bisection the run at 2 ns must start and end at the outputs that the storage group's logic gives, or the point fails.

The non-sequential checks of `sg13g2_sdfbbp_1` place the release of SET_B against the release of RESET_B, both from low, where the transistors hold Q high and Q_N low. Released first, SET_B leaves RESET_B active alone, so the flip-flop clears at SET_B's edge and stays cleared when RESET_B follows. Released second, it leaves Q high throughout, since RESET_B's release leaves SET_B active alone. The `non_seq_setup_rising` of SET_B is thus the least lead of SET_B's release over RESET_B's for which the clear wins cleanly. Its pass test requires Q to fall and Q_N to rise once each, within 10% of their 2 ns delays counted from SET_B's edge, and to end at their rails. The `non_seq_hold_rising` is the least lag of SET_B's release behind RESET_B's for which the preset holds, and its pass test requires Q and Q_N to stand still within 10% of the supply. With CLK low the master latch stands open through both releases, so those states keep the data pins, and with CLK high they are held low.

The constraint tables of each cell and corner are a committed fragment of their own, `liberty/constraints/CORNER/CELL.lib`, and the merge folds them into the pins of the cell's group. They carry their stamp like every generated file, and the merge refuses one that is unstamped, garbled, of another cell or of a pin that the cell does not have. The ageing of a constraint is the aged value less the fresh one in ps at each point, never a ratio, since a hold of -300 ps that ages to -270 ps has grown by 30 ps. `liberty/derate_aged10y.csv` gives its least, median and greatest per constraint and state beside the ratios of the delays, and `reports/constraints.md` gives the same for the group without `when`, with each table's median error against the kit's own. Both read every table, delay and constraint alike, as its committed fragment holds it, so they agree with the libraries to the last digit. A table left out at either corner has no ageing in them.

The values at the kit's grid points come from a `make libraries` at 4f6a6cf, which bisected the constraints of every cell at both corners. The refined tables come from the constraint stage of `python -m twinagebench build --keep-constraint-points`, run as one process per cell on eight cores against one run store. It ran first with `ROUNDS` at one, from the fragments of 0d1228a, for 3.5 hours of wall time, and then with `ROUNDS` at two and at three from the files that the run before it wrote, for 3.3 hours, the two largest cells going straight to three. Processor time was not recorded, since stages were stopped and started again from the store. Counted in states and corners from the halvings that the fragments record, the build checked 4158 interval centres on the kit's grids, and 9268, 10712 and 3030 after the first, second and third halvings, and it bisected 3614, 3926 and 1078 new points in those rounds. After the three rounds, 70 of the 74 tables at `typ` and 71 of the 74 at `aged10y` pass every centre and stand in the libraries. The seven that still miss are listed in `signoff/pending` with the error of their first missed centre. The rising CLK pulse of `sg13g2_dfrbp_2` misses by +6.23 ps at `aged10y` both at the centre of its fastest interval after the second halving and at the centre of the half that the third halving left, so that table bends too sharply near the fastest slew for halving to reach. The rising CLK pulse of `sg13g2_sdfbbp_1` misses at `typ` in the same interval by +5.86 ps, and its non-sequential setup of SET_B by +4.15 ps. The falling CLK pulse of `sg13g2_sdfrbpq_1` misses at slow slews, by -17.09 ps at `typ` and +29.66 ps at `aged10y`, and the rising hold of D of `sg13g2_dllrq_1` misses by -2.08 ps at `aged10y`. `reports/constraints.md` and the derate table cover the tables in the libraries alone.

`make check` bisects the fastest-slew point of every constraint table and state of `sg13g2_dfrbp_2` and `sg13g2_slgcp_1` at both corners and requires each within 0.5 ps of its committed entry, in the fragment or among the tables that miss (`python -m twinagebench constraint-check`). `tests/test_constraint_between_points.py` bisects two points between the kit's grid points at `typ`, the low pulse of SET_B of `sg13g2_sdfbbp_1` at a 0.26733 ns slew and the falling hold of D of `sg13g2_dfrbp_2` at 0.0186 and 0.26733 ns, and requires each within 5% or 2 ps of the table in the library, so it fails while either table is left out. `tests/test_constraint_run.py` checks that a flip-flop setup, a clock-gate hold, the setup of D and the recovery of RESET_B of both latches, the setup of SCE of `sg13g2_sdfrbpq_1` capturing either level, and the non-sequential setup and hold of SET_B to RESET_B of `sg13g2_sdfbbp_1` straddle their brackets at the fastest point, that the clock gate's enable latch passes at its safe end, and that tightening the pass test to 5% moves the setup of D of `sg13g2_dfrbp_2` and runs new decks for the steps where the searches part. It also runs the second simulation: plain decks whose crossings and levels come from ngspice's own `.meas`, judged by the same pass test, pass at the written setup of D of `sg13g2_dfrbp_2` and fail 1 ps short of it, and they pass at the written non-sequential setup of SET_B to RESET_B of `sg13g2_sdfbbp_1` and fail 1 ps short of it. At its written low pulse of SET_B they pass, but they still pass 0.25 ps short of it and fail only 0.5 ps short, so the test that asks for 0.25 ps stands as a listed miss in `signoff/pending`. `signoff run` simulates each constraint at one grid point. It finds no input sequence that shows the high pulse of CLK on `sg13g2_slgcp_1` and says so in a note, so a second simulation with plain `.meas` decks stands in for that table too: the clock gate passes at its written high pulse with GATE high and fails 1 ps short of it. It does not simulate the non-sequential checks, nor the RESET_B pulse of a latch held open on D high, and the second simulation covers the non-sequential setup above and the open-latch RESET_B pulse of `sg13g2_dlhrq_1`, which passes at its written value and fails 1 ps short of it.

## Results

Each result lives in one generated report, which names the command that made it.

| report | what it holds |
| --- | --- |
| `reports/nbti.md` | the NBTI constants as assumed values and the 10-year shift |
| `reports/stress_fractions.md` | the stress fraction, period and shift of every PMOS under every activity profile |
| `reports/methods.md` | the ageing methods against the direct-simulation reference of each profile, with the histograms of `reports/methods/` |
| `reports/spread.md` | the Monte Carlo spread of every arc, fresh and aged, and the reduced-dimension response surface against a full-dimension fit |
| `reports/drain_current.md` | the series gate source against the PSP model's own `delvto` |
| `reports/accuracy_centres.md` | the worst interval centre of each arc against bilinear interpolation |
| `reports/derate_aged10y.md` | aged over fresh for every arc, with the points where ageing speeds a cell up by more than the 0.5 ps resolution counted apart from those within it, and aged minus fresh for every constraint |
| `reports/constraints.md` | every constraint table fresh and aged, its ageing in ps and its error against the kit |
| `reports/pin_capacitance.md` | the least and greatest capacitance of every input pin over its states |
| `reports/state_spread.md` | how far apart the fastest and the slowest state of each arc lie at the grid's corners |
| `reports/paths.md` | the pipeline's paths in OpenSTA against a transistor-level ngspice run |

Every table starts on the kit's grid. The build then measures the centre of every interval of both axes and compares it with the bilinear interpolation that OpenSTA applies. Where the centre of a delay or slew table misses half the specification's bound, that is 2.5% or 1 ps, whichever is larger, the interval is cut and the table measured again, for at most three rounds. Half the bound leaves room for the untimed-output convention above. A constraint table's centres are held to the whole bound of 5% or 2 ps, as the Constraints section describes. The gate on every committed centre stays at the whole bound. A refinement round runs only the decks of new grid points and of the intervals it cut, since an interval whose four corners stand keeps its check.

Full lists stay in `build/` and the committed reports are short. `make` writes every interval centre to `build/accuracy_centres_full.csv` and every derate point to `build/derate_aged10y_points.csv`, and commits the worst centre of each cell, corner, arc, state and table in `reports/accuracy_centres.csv` and the derate summary of each table in `liberty/derate_aged10y.csv`.

An arc whose interval centres still miss the accuracy bound after refinement is left out of its cell at that corner with all its timing groups, and the rest of the cell stays. A constraint table that still misses is left out in the same way, as `left-out:CELL/CORNER/CONSTRAINT`. A cell whose arcs all miss at a corner has no fragment there. The build prints a `left-out:CELL/CORNER/ARC` row with the worst error for each left-out arc, and `signoff/pending` lists it. A test requires every arc missing from a committed fragment to be listed and every listed arc to be missing. An accuracy row may never stand on the pending list, and `python -m twinagebench pending` fails when one does, as `.ci/run` requires.

The kit median error of the typical corner is a figure of `signoff run`, in `build/signoff/twinagebench/report.json`.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 with the kit's OSDI models | every measurement |
| yosys | mapping the pipeline onto each library |
| sta (OpenSTA) | the timed paths |
| signoff | the project's sign-off |
| python3 3.11 | the package, in `.venv` |

`signoff` is a tool the project needs. It simulates our libraries again against the same netlists, reads them in OpenSTA and Yosys, and compares the typical corner with the kit's own tables. Only SIGNOFF PASS, its last line, is signed off. Until every part of the specification is built, the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still missing.

## Layout

| path | holds |
| --- | --- |
| `twinagebench/` | the package: kit reader, cell resolution, NBTI model, netlist ageing, ngspice runner, run store and worker pool, measurements, tables, characterisation, constraints by bisection (`constraints/`), Liberty writer, timed paths |
| `decks/` | ngspice deck templates |
| `data/nbti.toml` | every NBTI constant with its unit and source |
| `data/profiles.toml` | the activity profiles |
| `liberty/` | the committed fragments (`cells/CORNER/CELL.lib` and `constraints/CORNER/CELL.lib`), the merged libraries, the helper inverter library, the grids, the derate summary of each table and the stress table |
| `reports/` | short reports, each naming the command that made it |
| `manifests/` | for each generated file, the files its reading digest covers and the first characters of each of its decks' keys, from which the currency check names why a file is stale |
| `designs/`, `synth/`, `sta/` | the pipeline, its Yosys script and its OpenSTA script |
| `doc/design_review.rst` | the findings of the plan's design review and what covers each |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, with `cases/` for inputs we write and `faults/` for planted bugs |

## Building again

Each generated file carries two digests and the simulator setup that ran its decks. The runs digest covers the sorted store keys of every deck whose raw files its values come from, and a key already covers the deck's text, the files it includes and the simulator setup. The reading digest covers the modules that read raw files, assemble the values and write the file, with the data files they read and, where the values take units, thresholds or areas from the kit, the kit's typical Liberty file and LEF. Each kind of file names those modules in `twinagebench/sources.py`. Modules that only render decks or schedule runs, such as the stimulus, the corners, the netlist writer, the pool and the store, are named nowhere there, since the decks they render are judged by their keys. A file made from other generated files, such as a merged library or a report over every cell, carries the digests of its inputs' stamps with its own reading digest.

`python -m twinagebench current` decides whether each committed file is current by rendering its decks without running them, and `make` rebuilds only what it finds stale. The delay, slew, centre and capacitance decks of a cell follow from the grid of each of its refinement rounds, which `liberty/grids.json` records as the cell's history. The profile, methods, spread and path decks follow from their inputs and seeds, and the methods study's second batch from the sensitivities in `reports/methods_sensitivities.csv`. Each bisection is replayed from its written value: a skew that a search visits passed exactly when it lies at or above the step that the written value was rounded up from, and each constraint fragment names the corners whose searches ran together, since one corner's values start another's searches. A search's last halving visits the same skews whichever of its two steps is the value, so the runs digest of a constraint fragment also covers the outcome that the search took from each trial. A build with `--keep-constraint-points` reads the same replay the other way: it takes the value of every point in the committed constraint files, and the outcome of every centre check that they settle, and bisects and checks only what a change of the code or of `ROUNDS` adds. The last round's checks of a table that still misses are not settled, since the files do not say which of them missed, so they run again. A stale file is named with its reason, the first deck whose key or outcome differs from its manifest in `manifests/`, or the module or data file whose text differs. Without ngspice on the path the check still renders every deck, and takes the simulator setup as each file records it. A change to a deck template that renders the same decks, or to the pool or the store, therefore stales nothing, and a change to the raw reader stales every file that reads raw files.

Every finished ngspice run is kept in a run store, `build/runs/` unless `TWINAGEBENCH_RUNS` names another folder, so that clones and machines can share one store. A run is filed under its key, the digest of the deck's text, of the raw files it writes, of each file it includes and of the simulator setup that ran it. The setup is the ngspice binary and the kit's `.spiceinit`, model and OSDI files. A deck names each netlist it includes by its file name alone, and the netlist is copied beside the deck when it runs, so that two clones holding the same files give the same key. A deck that reads any other file, except the kit's models, is refused before it runs. A later deck with a key that the store holds starts no simulator and reads the stored raw files. A build that was stopped part way therefore reruns only the decks that had not finished, a build after a change to the measurement or Liberty code reruns no deck at all, and a job that is renumbered or a second clone finds the runs that another made. A job's name serves only its progress lines and errors. A failed run is kept for reading under `failed/` in the store and is never found again, so it runs again next time, and so does a stored run whose key file is garbled or whose raw file is missing.

A library engineer who changes one cell names it:

    .venv/bin/python -m twinagebench build --cells sg13g2_dlhrq_1 sg13g2_dllrq_1

With only `--cells`, each named cell is characterised at every corner from the kit's grid and refined as in `make`. With `--corners`, each named cell is measured at those corners through the rounds of its committed history in `liberty/grids.json`, so that it runs the decks of the build that refined its grid, since one grid serves all corners of a cell. The named fragments are written into `liberty/cells/` and merged with the committed fragments of the other cells. The build refuses to start when another cell's committed fragment is stale, and names why, and it refuses to build an aged corner from a stale stress table. A cell built at every corner writes its grid and history into `grids.json`. The reports cover every cell, so `make` rewrites them.

Every build ends with benchmark lines in its log. They give, for each cell's grid, centre, capacitance and constraint stages and for the whole build, the decks run and kept and the processor and wall time, with the cores used.

## Running on several machines

Every deck is an independent run, so the build can hand its decks to a Dask cluster instead of its local pool. Each machine of the cluster needs ngspice on its path, the kit under its own `PDK_ROOT` and a clone of this project with its virtual environment, since the workers import `twinagebench` to run a task. No file system is shared. A task carries the deck and the files it includes, runs ngspice in a scratch folder on the worker, and returns the raw files and the log, which the build files in its own run store.

Start the scheduler on one machine and the workers on every machine, one thread to a worker process and as many processes as the machine has cores:

    .venv/bin/dask scheduler --port 8786 --no-dashboard
    .venv/bin/dask worker tcp://SCHEDULER:8786 --nworkers 8 --nthreads 1 --no-dashboard

Then point the build at the scheduler, either for one build or for the whole `make`:

    .venv/bin/python -m twinagebench build --scheduler tcp://SCHEDULER:8786
    TWINAGEBENCH_SCHEDULER=tcp://SCHEDULER:8786 make

Each worker hashes its own ngspice and kit when it starts, and every task carries the digest of the setup that the build itself has. A worker whose setup differs fails the task with both digests and returns nothing, so a run from another simulator or kit release never enters the store under this one's key. A scheduler that cannot be reached stops the build with an error that names its address, and no deck runs locally in its place.

`python -m twinagebench pool-benchmark --cells CELL` characterises the named cells as `build --cells` does, once through the local pool and once through a Dask `LocalCluster` with the same number of single-thread workers, each from an empty run store. It checks that both give the same tables and prints both wall times. It writes no library.

## Corners

| corner | netlist | supply | temperature |
| --- | --- | --- | --- |
| `typ` | the kit's schematic | 1.20 V | 25 C |
| `aged10y` | the kit's schematic with each PMOS's 10-year shift under the `toggle` profile | 1.20 V | 25 C |

The aged corner differs from `typ` only by the shifts. The stress that produced them (10 years at 125 C, gate bias at the supply, an assumed stress clock period of 10 ns) is stated in `data/nbti.toml` and `reports/nbti.md`, and the stress fraction and period of each PMOS come from the activity profile below.

## Activity profiles

A PMOS ages by the share of its life that it spends stressed, so the aged corner takes each PMOS's shift from the workload that the default profile, `toggle`, puts on it. `data/profiles.toml` names seven profiles. Each drives every input pin of each cell it applies to for 64 stress clock periods, with a fixed seed.

| profile | cells | inputs |
| --- | --- | --- |
| `toggle` | all six | The clock runs and every data pin is random with probability 0.5. Set and reset stay inactive and scan enable stays low. The clock gate's GATE is random. |
| `hold_high` | flip-flops and latches | The clock runs and every data pin is held high. |
| `hold_low` | flip-flops and latches | The clock runs and every data pin is held low. |
| `clock_stopped` | flip-flops and latches | The clock or enable is held at its idle level while the data stays random. |
| `scan_shift` | the two scan flip-flops | Scan enable is high, and the scan data and D are random. |
| `gate_open` | the clock gate | GATE is held high. |
| `gate_closed` | the clock gate | GATE and SCE are held low. |

A random pin takes a new value once every stress clock period, a quarter period after the clock's falling edge, whether or not the cell's clock runs. `python -m twinagebench stress` runs each profile once on the fresh cell in ngspice, at the stress temperature and bias, after a first period that writes every storage node. A PMOS is stressed while the higher of its two diffusions stands more than half the supply above its gate. Stress and release intervals shorter than 2% of the clock period are edge glitches and are merged into their neighbours, and the window is read as a ring because the profile repeats for the lifetime. A PMOS stressed throughout takes the static shift, one never stressed takes none, and every other takes the bound at its own stress fraction and mean stress period, capped by the static shift. The mean period matters. Under `toggle`, XP1 of `sg13g2_dfrbp_2` is stressed for a fraction of 0.44 with a period of 3.76 clock periods, and the bound at the clock period alone would age it 1.39 times too little.

The profile deck's largest step is 10 ps, set by the fractions it must resolve rather than by the delay decks' step rule, and `tests/test_profiles_run.py` holds it within 0.005 of a 2 ps step in every fraction.

The fraction, period and shift of every PMOS of every cell under every profile are written to `liberty/stress.csv`, and `reports/stress_fractions.md` lists them with the count of PMOS that each profile holds on, switches and never stresses. Every aged netlist, for the characterisation, the path check and `signoff`, is built from the `toggle` rows of that table, and a cell or PMOS without a row is refused. `make check` runs the `toggle` transients of its two sample cells and fails when a fraction moves more than 0.01 from its row. On a clean clone the run store is empty and the transients run again, while a store that already holds them returns the same runs.

The stress fractions are also computed without an analog run, by a zero-delay switch-level evaluation of the same input sequence through each cell's transistors. Each channel-connected group takes the rail that its conducting switches reach, and a group that reaches no rail keeps its charge. A node driven to both rails during one pass, as where the master pass gate and its clocked feedback conduct together while the clock buffers settle, is carried as unknown, and only a node still unknown once the passes settle is refused. `reports/stress_fractions.md` gives the computed fraction and period beside the measured ones.

## Ageing methods

A library team ships one aged corner for every workload, so the study asks which way of building that corner is honest. Each method builds one aged cell before any workload is known.

| method | shift on each PMOS |
| --- | --- |
| uniform worst case | the static shift |
| per-transistor | the bound at the fraction and period that the switch-level evaluation computes under `toggle` |
| equivalent gate shift | for each Liberty table, `dVgate = sum(S_i dV_i) / sum(S_i)` on every PMOS, with `dV_i` the per-transistor shift and `S_i` the table's sensitivity to that PMOS |

The reference for each profile is a direct simulation with each PMOS's shift from that profile's measured fraction and period in `liberty/stress.csv`. The study runs every clock-to-Q, latch D-to-Q and gated clock arc in every sensitising state at four points of the kit's grid: the fastest slew at the smallest load, the slowest slew at the smallest and at the largest load, and the third point of each axis. `reports/methods.md` gives, per method, profile, arc class and cell, the error of the aged delay against the reference and the error of the ageing itself, the method's aged minus fresh delay less the reference's. A method is optimistic at a point where its ageing falls short of the reference's by more than 0.5 ps. These errors are findings, not a gate.

The sensitivity of a table to one PMOS is the central difference of its delay over that PMOS's threshold raised and lowered by 10 mV, in the fresh cell at the third point of each axis. Each Liberty table (arc, state and edge) is characterised on its own, so the equivalent shift is set per table, and its aged cell carries that one shift on every PMOS. The shift may come out negative where some sensitivities are, and it is then applied as it is. Where the sensitivities nearly cancel, the normalised weights grow without bound, so where `|sum(S_i)|` is below 0.2 of `sum(|S_i|)` the table's shift is undefined and the report lists the table instead. The study also measures the PMOS of greatest sensitivity in its first table at 20 mV and stops unless the two sensitivities agree in sign and within 20%.

The report ends with histograms of both errors for each method and arc class, drawn as PNG files in `reports/methods/` with the counts in a table beside each, the paper's averaged delay of equation 1 for each cell, method and profile, and an answer drawn from the same run: which method is closest under each profile, and where and by how much each is optimistic. The averaged delay is the mean of the cell's rising delays and the mean of its falling delays, averaged, over every studied arc and state at one study point. The full lists of points, sensitivities and averaged delays go to `build/`.

`make` runs the whole study. `tests/test_methods_run.py` runs the sensitivity check on its own, on the first table of `sg13g2_dfrbp_2`. `python -m twinagebench methods --sample` runs a small sample of the study into `build/methods_sample.md`, for a quick look. It takes the CLK to Q arc of `sg13g2_dfrbp_2` and runs every method under `toggle` and `hold_low` at the fastest and slowest clock slew and the smallest load.

## Spread

The spread study asks how far process variation spreads each arc, with and without ten years of ageing, and whether the paper's reduced-dimension model predicts that spread as well as a fit on every transistor. Each cell is drawn 100 times from the seed in `data/variation.toml`. Every transistor gets a Gaussian threshold offset and a Gaussian length offset with the kit's own mismatch parameters, which the file states with their source.

| offset | sigma | enters the netlist through |
| --- | --- | --- |
| threshold | `A / sqrt(W L m)`, with `A` of 2.2 mV um for the lv PMOS and 3.9 mV um for the lv NMOS | the series gate source, raising a PMOS gate and lowering an NMOS gate so that a positive offset weakens either |
| length | 2 nm | the instance's `l` |

One deck per sample holds an instance of the cell for each timed output, fresh and aged as the shipped library, all with the same offsets. Each instance loads its timed output at the sample point and every other output at the smallest load of its grid, as the library's decks do. The sample point is the third slew and the third load of the grid of each output, and the report names it. Every arc runs in its first state, as its own transient from the operating point, and arcs with the same input waveforms share one transient. An earlier arrangement ran the arcs one after another in a single transient, and the release of `sg13g2_dlhrq_1` then came out 1 ps fast, because a floating node kept what the arc before it had left. With every offset at zero the sample must agree with the committed table at its point within 0.5 ps, and the study stops where it does not.

The reduced-dimension model follows section 2.4 of the paper. The cell splits into channel-connected components, each with its pull-up paths (PMOS chains from VDD to an output node of the component) and pull-down paths (NMOS chains from such a node to VSS). A path's value is the sum of its devices' offsets. The paper leaves open which components and which paths enter the equivalent parameters of one delay, so the study fits three readings of it on the same samples and split, each through the PCA of equation 12 into the linear response surface of equation 13.

| reading | variables of one edge |
| --- | --- |
| literal | the worst threshold (the greatest pull-up path plus the greatest pull-down path) and the best (the least of each), and the same two of the length, summed over every component that the zero-delay evaluation of the arc's input sequence shows switching |
| edge-aware | the same four, summed over the components on the edge's path, each over the chains of the one network that drives its node to its new level |
| per-stage | a worst threshold and a worst length for each component on the path, each the greatest over the chains of that network that conduct once the edge has settled |

A component is on the edge's path when a chain of gate connections runs from the switching pin to the timed output through nodes that settle one after another, pass by pass, in the zero-delay evaluation of the edge. The network that drives a node to its new level is the pull-up where the node rises and the pull-down where it falls, and a chain conducts when each of its devices is on once the edge has settled. On `sg13g2_dfrbp_2` the rise of Q after CLK rises passes through `clkneg`, `net5`, `net1` and Q, so its per-stage surface has eight variables. The report also fits the averaged delay of equation 1 over every arc of the cell, with each reading's variables of every edge side by side, less any column that repeats earlier ones or is their linear sum.

The full-dimension fit takes every transistor's two offsets, 41 to 97 unknowns, against 70 training samples. For the flip-flops, with 69 to 97 unknowns, least squares would only measure the shortage of samples, so the fit is a ridge regression whose penalty five-fold cross-validation picks inside the training samples, and an unregularised fit with fewer samples than unknowns is refused. Every fit trains on the first 70 samples and is judged on the last 30 by R squared and the worst error, and the report gives the unknowns and samples of each fit and a five-fold figure over all 100 samples. It also gives the paper's Table 3 figures for each arc: the nominal delay, the worst delay under variation alone, and the worst under variation and ageing.

In the run of `python -m twinagebench spread` that wrote `reports/spread.md`, the per-stage reading had the highest median held-out R squared of the three readings in every cell, from 0.706 (`sg13g2_slgcp_1`) to 0.927 (`sg13g2_dfrbp_2`), against 0.022 to 0.261 for the literal reading and 0.321 to 0.619 for the edge-aware one. The ridge fit on every transistor's offsets lay between 0.676 (`sg13g2_sdfbbp_1`, 97 unknowns) and 0.999 (the latches and the clock gate). So the report names the per-stage reading as the one fit for predicting a cell's worst delay, and on `sg13g2_sdfbbp_1` it is ahead of the ridge fit. Its weakest fits are asynchronous arcs with two stages, such as 0.004 on SET_B to Q_N fall of `sg13g2_sdfbbp_1`. Variation alone put the worst sample 2.7% to 7.4% above the nominal delay. Ten years of `toggle` ageing moved that worst sample by -0.1 to +1.8 ps, except on `sg13g2_sdfbbp_1`, where it slowed CLK to Q rise by 90 ps and CLK to Q_N fall by 84 ps and sped both RESET_B arcs up by about 3 ps.

`make` runs the study of every cell into `reports/spread.md`, and `python -m twinagebench spread --sample` runs `sg13g2_dlhrq_1` alone into `build/spread_sample.md`. The tests check the drawn offsets against their sigmas, the nominal sample against the shipped tables, and a length offset against a second simulation of a netlist copy with that length written in. `tests/test_spread_stages.py` finds the stages of a two-stage chain whose path, driving networks and conducting chains are known, on both edges, leaves out a component off the path and refuses an edge that reaches no timed output. A planted fault, `tests/faults/swapped_min_max.patch`, swaps the greatest and least path values of the literal reading, and the `swapped_min_max` entry of `signoff` runs the unit test that catches it.

