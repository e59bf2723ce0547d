Design review findings
======================

The plan of twinagebench was reviewed before the first line of code, and a second review of the plan
followed. This table keeps the project's own record of every finding: the case that fails without
the fix, how severe it is, what we built, and the test or run that covers it. A finding whose part is
not built yet is marked open and names the part that will cover it, and its part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q and Q_N loaded together. The Q_N driver couples back onto the node that drives Q, so CLK
       to Q of ``sg13g2_dfrbp_2`` came out 6% fast with both outputs loaded.
     - high
     - Each deck sweeps the load of one timed output. Every other output carries the smallest load
       of its own grid.
     - ``tests/test_stimulus.py`` reads the load lines of a deck. ``tests/test_convention.py``
       simulates aged CLK to Q of ``sg13g2_dfrbp_2`` at one point with Q_N at its smallest load,
       which gives the committed table value, and with Q_N at Q's load, which is faster.
       ``signoff`` arcs on Q and Q_N of ``sg13g2_dfrbp_2`` and ``sg13g2_sdfbbp_1``.
   * - 2
     - The 10-year bound depends on an unstated clock period and is no worst case at duty 1.
     - high
     - ``Tclk`` is an assumed constant in ``data/nbti.toml``. ``reports/nbti.md`` gives the shift at
       ``Tclk/10`` and ``10 Tclk``. Duty 1 takes the static stress step, which also caps every
       dynamic shift.
     - ``tests/test_nbti.py``: duty 1 equals the static step, no dynamic shift exceeds it, and the
       bound lies at or above the cycle iteration from 1 to 100,000 cycles.
   * - 3
     - The aged clock-to-Q is faster than fresh on slow clocks, because the aged clock inverter
       trips earlier. A whole-table "aged is slower" check fails on a clean copy.
     - high
     - The polarity check runs at the 18.6 ps clock slew. The pipeline's clock transition is 100 ps.
       Points faster aged by more than the 0.5 ps step resolution are counted in
       ``reports/derate_aged10y.md``, apart from those within it.
     - The ``reversed_shift_polarity`` fault of ``signoff`` (``tests/test_polarity.py``). The derate
       report.
   * - 4
     - The power-up state flips with a small shift, and a crossing counted from time zero landed on
       the initialising edge.
     - high
     - A discarded first phase writes every storage node through the clear pin. Each crossing is
       searched only inside its own phase. No crossing, two crossings, a negative delay or an output
       that has not settled within 1% of its rail, at the start or at the end of its phase, fails the
       point. A value written before a clear or preset edge is given the settling time of the
       largest load.
     - ``tests/test_measure.py`` (an earlier edge of the same direction before the window, crossing
       counts, negative delay, settling). ``tests/test_stimulus.py`` (phases start after the clear
       pin is released, and the written value settles before the asynchronous edge).
       ``tests/test_latch.py`` (a phase that starts while the output still climbs fails).
   * - 5
     - The equivalent gate shift divides by a sensitivity sum that changes sign.
     - high
     - Where ``|sum(S_i)|`` is below 0.2 of ``sum(|S_i|)`` a table's equivalent shift is undefined.
       The report lists the table and the method's errors leave its points out, so the sum is never
       divided.
     - ``tests/test_methods.py``: sensitivities of both signs in both orders, sums just inside and
       just past 0.2, and a zero sum. The run of ``python -m twinagebench methods`` in ``make`` that
       wrote ``reports/methods.md`` found none of its 42 tables undefined at the third point.
   * - 6
     - The full-dimension fit has more unknowns than training samples.
     - high
     - The full-dimension fit is a ridge regression whose penalty five-fold cross-validation picks
       inside the training samples. An unregularised fit with fewer samples than unknowns is
       refused, and the report gives each fit's unknowns and samples and a five-fold figure.
     - ``tests/test_spread_fits.py``: known coefficients recovered from synthetic samples, 90
       unknowns on 70 samples fitted by ridge and refused by the plain fit, and a plain fit
       refused one sample short. ``reports/spread.md`` from ``python -m twinagebench spread``.
   * - 7
     - The methods study could not tell the methods apart.
     - medium
     - Each method builds one aged cell from information fixed before any workload is known, the
       static shift, the ``toggle`` profile's computed stress, or that stress weighted by
       sensitivities taken at the third point of each axis. Each is judged against each profile's
       reference at four table points, both clock slew ends among them.
     - ``reports/methods.md`` from ``python -m twinagebench methods`` in ``make``. Under
       ``hold_low`` its median ageing errors are +86.8 ps for the uniform worst case, -19.0 ps for
       the per-transistor method and -92.8 ps for the equivalent gate shift. Its sample of two
       profiles and two points runs in ``make check``. ``tests/test_methods.py``.
   * - 8
     - The OpenSTA path check could pass on no paths.
     - medium
     - ``report_checks -unconstrained`` with propagated clocks and the clock network expanded. The
       check fails when the path count differs from the pipeline's endpoint count, and when a gated
       stage's path lacks the clock gate's GCLK row.
     - ``tests/test_paths.py``: a netlist with an endpoint removed fails the count, and a gated path
       without its GCLK row fails.
   * - 9
     - CI was undercounted about twofold.
     - high
     - CI rebuilds a sample of the cells' delay tables, now ``sg13g2_slgcp_1`` at both corners, and a
       fixed subset of interval centres.
       ``signoff`` judges libraries merged from the rebuilt fragments and the committed ones. Every
       committed file carries the digests of the runs and the reading code that make it (finding
       28), so a change to the path check or a study leaves the libraries current. A build keeps each
       finished ngspice run and reruns only decks whose inputs changed.
     - ``tests/test_currency.py`` fails on a stale file. ``tests/test_sources.py`` changes a module
       that no kind of file reads and one that a kind reads in a copy, and ``tests/test_resume.py`` stops a build
       and finds that the second run starts only the rest. The CI wall time is recorded with each
       issue's closing note.
   * - 10
     - No step rule was fixed. Defaults with a 10 ps step put the Q fall slew 2 ps high.
     - high
     - The largest step is 3 ps plus 0.15 ps per fF of load, at most 10 ps. Decks set the corner's
       temperature.
     - ``tests/test_step.py``: the template agrees within 0.5 ps with a 0.5 ps maximum-step run at
       the fastest slew and smallest load, on Q and Q_N. ``signoff`` arcs.
   * - 11
     - The reversed-polarity fault needed a full aged rebuild inside the copy that ``signoff``
       plants it in.
     - high
     - The fault is a ``command`` entry that runs one narrow test of two simulations.
     - ``signoff`` faults.
   * - 12
     - A pipeline of all cells fails to link when one cell is left out of one library.
     - medium
     - An arc that misses the accuracy bound is left out alone and its cell stays. A cell is left
       out of a library only when every arc misses at that corner, and the pipeline is generated
       from the cells present in both libraries.
     - ``tests/test_paths.py`` with one cell left out of one library. ``tests/test_build.py`` leaves
       out one arc and all arcs of a corner.
   * - 13
     - ``ngspice -b`` with a ``.control`` block and no ``quit`` logs an error on every run.
     - medium
     - Every ``.control`` block ends with ``quit``. The renderer refuses a template without it, and
       the runner refuses such a deck before ngspice starts, because ngspice 45 with the kit's
       ``.spiceinit`` ran one to the end here and logged no error.
     - ``tests/test_spice.py``.
   * - 14
     - "Nearest to 20 fF" picks 1 fF on ``sg13g2_dfrbp_2``.
     - medium
     - The sample point is the third slew and the third load of the grid of each timed output.
     - ``reports/spread.md`` names the point of every cell and output.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Each PMOS's shift uses its stress fraction with one common clock period, so a device that
       stays stressed for many cycles ages too little by the bound's ``Tclk^(1/4)`` law.
     - high
     - Each PMOS's stress and release intervals are recorded over the profile's transient, and the
       bound takes that device's own mean stress period, the window over its count of stress
       intervals, as well as its fraction.
     - The run of ``python -m twinagebench stress`` whose table is committed. Under ``toggle``, XP1
       of ``sg13g2_dfrbp_2`` (gate D) has a fraction of 0.442 and a period of 3.76 clock periods,
       which gives 4.403 mV against 3.161 mV at the clock period alone, 1.39 times more.
       ``reports/stress_fractions.md`` prints both. ``tests/test_profiles.py`` checks the shift
       at a device's own fraction and period against a hand calculation of the bound.
   * - R2
     - Refining the fresh and aged grids apart can reverse the sign of the ageing between them.
     - high
     - The grid of each output is refined once for the cell. An interval that any state or corner
       needs cut is cut in that output's tables in every state and at both corners, and they are
       all measured again. A miss is put down to the slew axis or the load axis from the grid loads
       that the centre deck also runs, and the interval is cut into the square root of its miss
       ratio, in up to three rounds. Two rounds of midpoints left the helper inverter over the
       bound at slow slews and light loads.
     - ``tests/test_refine.py``. ``twinagebench/characterise.py`` refines both corners together.
       ``tests/test_committed.py`` requires the worst interval centre of every state and table of
       every committed fragment to be listed, standing for all the centres of its grid, and within
       the bound.
   * - R3
     - The merged libraries that users load were never judged, so a merge of stale fragments could
       stay committed.
     - high
     - The merged library's stamp is made from the stamps of its fragments, so it is stale with any
       of them, and the merge refuses a fragment without a stamp. CI merges the committed fragments
       again and requires the committed libraries to be identical.
     - ``tests/test_committed.py`` and ``tests/test_liberty.py``.
   * - R4
     - The set and reset to output delay arcs are missing and not deferred, so OpenSTA finds no
       path from a registered reset through the flip-flop.
     - medium
     - Every clear and preset pin has an arc to every output, in four states with CLK and the
       stored data pin at both levels, a group for each state and one for the slowest. The scan
       flip-flops hold SCE and SCD low on these arcs, because the scan data pin then reaches no
       storage node. ``sg13g2_sdfbbp_1`` has both pins, and with both active its transistors hold
       Q high and Q_N low, which its ``ff`` group states as ``clear_preset_var1 : H`` and
       ``clear_preset_var2 : L``.
     - ``tests/test_arcs.py`` and ``tests/test_liberty.py``. ``tests/test_storage.py`` simulates
       both pins active from either stored value, and shows SCD moving the clear arc of
       ``sg13g2_sdfrbpq_1`` by less than 0.5 ps. ``signoff`` arcs on both outputs.

Review of the built libraries
-----------------------------

The libraries of the first cell were reviewed by running CI on a clean clone, a full build on a second
clone, and reading the generated libraries and reports. These findings were repaired before the
activity profiles.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Each input pin's capacitance was measured in one state. RESET_B of ``sg13g2_dfrbp_2`` gave
       3.78 fF there, while other states reach 4.70 fF, so the library under-loaded the pin's driver.
     - high
     - Every input is measured in every state in which it moves no output, with each other input
       and the stored value at both levels. The greatest rise and fall are written, and
       ``reports/pin_capacitance.md`` gives the least and greatest of each pin with their states.
     - ``tests/test_capacitance.py``, whose known capacitor of 5 fF is the hand calculation.
       ``signoff`` capacitance.
   * - L2
     - The decks load the untimed output at its smallest load, as the kit does, while ``signoff``
       loads it as the timed output, so the Q tables of a two-output cell read up to 3.4% slow to
       ``signoff`` and a drawn point off the grid reached the whole bound.
     - high
     - The convention stays the kit's. Every table is refined until each interval centre is within
       half the bound, so interpolation and the convention fit inside the bound together. The gate
       on centres stays at the whole bound, and an arc that still misses is left out.
     - ``tests/test_convention.py`` runs both loadings at one point. ``tests/test_refine.py``.
       ``signoff`` arcs.
   * - L3
     - Points whose aged and fresh values differ by a ratio of 0.9999 were counted as aged faster,
       below the 0.5 ps that the step rule resolves.
     - medium
     - A point counts as aged faster or slower only beyond 0.5 ps, and the points within it are
       counted apart.
     - ``tests/test_liberty.py``, with points just inside and just past the resolution in both signs.
   * - L4
     - The committed list of every interval centre and every derate point was a bulk result of
       hundreds of kilobytes.
     - medium
     - Full lists stay in ``build/``. The committed files keep the worst centre of each table and
       the derate summary of each table.
     - ``tests/test_committed.py`` checks every committed row, and ``tests/test_currency.py`` its stamp.
   * - L5
     - An arc that missed its bound took its whole cell corner out of the library, and the CI check
       of the pending list would have refused the row that names it.
     - medium
     - A missed arc alone is left out, and the build prints its ``left-out:`` row with the measured
       error. ``python -m twinagebench pending`` tells such a row from an accuracy row.
     - ``tests/test_pending.py``, ``tests/test_build.py`` and ``tests/test_committed.py``.

Review of the latches, the clock gate and the build
---------------------------------------------------

The scan flip-flops, the latches, the clock gate and the resumable build were reviewed by running CI on a
clean clone, building both latches by name on a second clone, and comparing every typical table with the
kit's. These findings were repaired before the activity profiles.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - L6
     - With the latch open and D high, RESET_B rising lets Q rise. The kit writes this as a ``preset``
       arc of ``sg13g2_dllrq_1``, and ``signoff`` listed it among the arcs our latch libraries leave out.
     - medium
     - Both latches carry the release of RESET_B to Q as a ``preset`` arc with ``positive_unate``
       sense in the one state that sensitises it, with its ``when`` beside the group without. Its deck
       holds the clear for the settling time of the largest load before the release. A state with D
       low or the latch closed is refused.
     - ``tests/test_latch.py`` refuses those states and compares one point with a plain deck measured
       with ``.meas``. ``signoff`` arcs.
   * - L7
     - A changed kit install changed every run digest but left the committed libraries looking current.
     - medium
     - The run store's key covers the simulator setup, with the kit's model and OSDI files, and each
       included cell netlist, and the reading digest covers the kit's Liberty header and LEF.
     - ``tests/test_kit_digest.py`` with a copied kit, unchanged, with one changed model line, with one
       changed cell netlist, and with a changed header and LEF.

Second round of the plan review
-------------------------------

The plan's sections on activity profiles, the methods study and the spread were reviewed once more
after the first cell landed. Its findings keep the plan review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The switch-level evaluation refuses normal clocking, because the master transmission gate and
       its clocked feedback conduct together for one pass on many clock edges.
     - high
     - A node in conflict during a pass is carried as unknown, a switch whose gate is unknown
       conducts in no pass, and only a node still unknown once the passes settle, inside the
       measured window, is refused. A group that reaches no rail keeps the charge of its gate and
       port nodes.
     - ``tests/test_profiles.py``: ``sg13g2_dfrbp_2`` with random data stores D at each of its 64
       rising edges, a settled contention and a ring that never settles are refused, and a write
       against a feedback gate that conducts for one pass settles. Every cell evaluates under every
       profile in ``reports/stress_fractions.md``, whose computed fractions lie within 0.0026 of
       the measured ones.
   * - 16
     - CI had no source for the aged netlists of the cells it does not rebuild once the aged corner
       uses measured stress. Under ``toggle``, ``sg13g2_sdfbbp_1`` holds four PMOS on for life, so a
       netlist rebuilt from the duty 0.5 fallback would be far faster than the committed table.
     - high
     - The fraction, period and shift of every PMOS of every cell under every profile are committed
       in ``liberty/stress.csv`` with its stamp. Every aged netlist is built from its
       ``toggle`` rows, and a cell or PMOS without a row is refused. The profile deck's step of 10 ps
       is set by the fractions it must resolve.
     - ``tests/test_currency.py`` fails on a stale stress table. ``make check`` runs the ``toggle``
       transients of ``sg13g2_dfrbp_2`` and ``sg13g2_slgcp_1`` again and fails when a fraction
       moves more than 0.01 from its row. ``tests/test_profiles.py`` refuses a table that lacks a
       PMOS, and ``tests/test_profiles_run.py`` runs the template's step against a 1 ps step.
   * - 17
     - ``clock_stopped`` could not have random data, since data was drawn at each active clock edge
       and the clock never moves.
     - medium
     - Random data is drawn once every stress clock period, a quarter period after the period
       starts, whatever the cell's clock does.
     - ``tests/test_profiles.py`` finds D of ``sg13g2_dlhrq_1`` moving inside the ``clock_stopped``
       window.
   * - 18
     - One Monte Carlo deck that measures every arc would load Q and Q_N together.
     - medium
     - The sample deck holds one instance for each timed output, fresh and aged, with the same
       offsets. Each loads its timed output at the sample point and every other output at the
       smallest load of its grid.
     - ``tests/test_spread_run.py``: the nominal sample of ``sg13g2_dlhrq_1`` agrees with the
       shipped tables within 0.5 ps. ``tests/test_spread.py`` reads the loads of a
       ``sg13g2_dfrbp_2`` deck. The study of every cell stops where its nominal sample misses.

Third round of the plan review
------------------------------

The next release's sections on constraints, the hot corner, sizing and running beyond one machine were
reviewed before they were planned into issues. Its findings keep the plan review's numbers. The
constraints of all six cells are built, and findings 19 to 21 and 23 are covered by their tests and
runs. Sizing is not built, so finding 22 is open and ``spec:next:sizing`` stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A pass test written for a flip-flop fails the safe end of every bracket of a latch setup, a
       latch recovery and a clock-gate hold.
     - high
     - One pass test for every cell, judged against the outputs at a 2 ns skew.
     - ``tests/test_constraint_run.py``: the setup of D of ``sg13g2_dfrbp_2``, both holds of GATE
       of ``sg13g2_slgcp_1``, the setup of D and recovery of RESET_B of both latches, the setup of
       SCE of ``sg13g2_sdfrbpq_1`` capturing either level, and the non-sequential setup and hold of
       SET_B to RESET_B of ``sg13g2_sdfbbp_1`` straddle their brackets at the fastest point. The falling GATE setup of the clock gate
       keeps GCLK low at 2 ns and passes at its safe end. ``tests/test_constraint_bisection.py``
       judges made-up traces just inside and just past each bound.
   * - 20
     - A second simulation that requires capture to fail 1 ps short of the written setup can never
       pass, since the written value carries the 10% push-out.
     - high
     - The second simulation judges plain ``.meas`` decks by the bisection's own pass test.
     - ``tests/test_constraint_run.py``: decks whose crossings and levels come from ngspice's
       ``.meas`` pass at the committed setup of D of ``sg13g2_dfrbp_2`` at its fastest point and
       fail 1 ps short of it. The same holds for the committed CLK high pulse of
       ``sg13g2_slgcp_1``, which ``signoff`` does not simulate. The committed non-sequential setup of
       SET_B to RESET_B of ``sg13g2_sdfbbp_1`` passes and fails 1 ps short of it. Its committed SET_B
       low pulse passes, but still passes 0.25 ps short of it and fails 0.5 ps short, a listed miss.
   * - 21
     - Full constraint tables in CI would take it past 140 minutes on 2 cores.
     - high
     - Constraint tables are committed fragments of their own. CI bisects the fastest-slew point of
       each table of its sample, and the study samples leave CI.
     - The study samples left ``make check`` with finding 26's repair. ``make check`` bisects the
       fastest-slew point of every constraint table and state of the sample cells at both corners
       and compares each with its committed entry within 0.5 ps. With these points CI took 2575 s
       on 2 idle cores, so the aged delay tables of ``sg13g2_dfrbp_2`` left CI's rebuild, which
       keeps ``sg13g2_slgcp_1`` at both corners, and the sample's interval centres narrowed to the
       first, middle and last interval of both axes together. CI's wall time on 2 cores is in each
       closing note.
   * - 22
     - The sizing search had no model at three of its four study points, 25 sizings of 100 samples
       would cost about 900 processor minutes for ``sg13g2_dlhrq_1`` alone, and its check reused the
       seed that trained the model.
     - high
     - Each candidate's worst delay comes from a surface fitted on a design of experiments that
       measures every arc at the four study points. The chosen sizing is checked by 100 direct
       samples with a second seed within 5% or 2 ps.
     - Open: the sizing report's run counts and the direct check with its seed.
   * - 23
     - A ratio misreads constraint ageing: a hold of -300 ps that ages to -270 ps reads 0.90.
     - medium
     - Constraint ageing is aged minus fresh in ps.
     - ``tests/test_constraint_ageing.py``: a hold of -300 ps that ages to -270 ps gives +30 ps,
       and one of -5 ps that ages to +3 ps gives +8 ps.

Fourth round of the plan review
-------------------------------

The per-stage reduced model, the rewritten sizing, the run store and the Dask executor were reviewed
once more. Its findings keep the plan review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The sizing compared a worst of 1,000 surface draws with a worst of 100 samples, which differ
       by about 0.7 standard deviations for a Gaussian delay.
     - high
     - Every worst is the mean plus three standard deviations, and the check compares standard
       deviations within 25%.
     - Open: the sizing's test with a known linear delay and a surface scaled by 2.
   * - 25
     - ``t0`` existed only at the spread study's point, while the sizing's constraint holds at four
       study points.
     - high
     - ``t0`` is taken at each study point from the design-of-experiments surface.
     - Open: the sizing report's ``t0`` per study point.
   * - 26
     - The run store's key described the building machine's ngspice and kit, while a Dask worker
       runs its own. A worker with another ngspice or kit release would file its raw files under the
       build's key, and a second clone would then print ``decks run 0`` over tables from another
       simulator.
     - high
     - Each worker hashes its own ngspice, ``.spiceinit``, model and OSDI files when it starts. Each
       task carries the setup digest that the build expects, and a worker whose digest differs
       fails the task, names both digests and returns nothing to store.
     - ``tests/test_cluster.py``: a ``LocalCluster`` whose workers find an ngspice that differs from
       the build's by one byte fails the task with both digests and leaves the store empty.
       ``tests/test_pool.py`` runs the same refusal through the local pool.
   * - 27
     - A bisection kept in one ngspice process, with Python choosing each next skew, is neither a
       task that a worker can run alone nor a run that the store can key.
     - medium
     - Each bisection step is its own deck, task and store entry.
     - ``tests/test_constraint_run.py``: with the bound tightened from 10% to 5%, the setup of D of
       ``sg13g2_dfrbp_2`` grows, the steps both searches share come from the run store, and the
       steps where they part run new decks. A search that starts from an earlier wave's value
       computes each skew as the whole bracket's halvings do, so it writes the same decks, and
       ``tests/test_constraint_bisection.py`` shows it ending on the whole search's value. The count
       of runs per point is then bounded rather than fixed.

Fifth round of the plan review
------------------------------

The built constraints were reviewed with decks written from scratch, a trial of the slow corner and the
real design timed on the libraries. Its findings keep the plan review's numbers, and each is entered
here with the part that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A committed file was stale whenever any module of its generator's import closure changed. The
       library's closure held the constraint code, so the constraints staled every delay table, and
       on a machine with an empty run store the tables had to be simulated again (6681 decks, about
       18 hours of processor time) to come out unchanged.
     - high
     - Each generated file carries a runs digest over the store keys of the decks it read and a
       reading digest over the code from raw file to written file, which ``twinagebench/sources.py``
       names for each kind of file. The currency check renders every deck without running it: the
       delay decks from each cell's refinement history in ``liberty/grids.json``, the study decks from
       their inputs and seeds, and each bisection from its written value, with the outcome each
       trial gave. A stale file is named with the first deck or module that differs.
     - ``tests/test_currency.py``: an empty run store with no ngspice on the path shows every
       committed file current and runs no deck; a template that renders the same decks, and a
       change to the pool, the store or the deck rendering, stale nothing; a change to the raw
       reader stales every kind that reads raw files; a load moved in one cell's history changes
       that cell's decks at both corners and no other cell's, and is named by its first deck; the
       planned delay decks are those that a characterisation runs; replayed searches render the
       trials of the searches they replay; a value moved one step either way renders other
       trials; a written value is read as its step from just above it to just under 10 fs past it
       and refused beyond; a missing, repeated or garbled digest line is refused with the file
       named.
   * - 29
     - Constraint tables kept the kit's four points per axis and missed 5% or 2 ps between them,
       by -41.6 ps.
     - high
     - Interval centres are checked and missed intervals halved. Tables that still miss are left out.
     - ``tests/test_constraint_between_points.py``
