Design review
=============

The design review of the method looked for faults of three kinds: in ordinary operation (R), in limits, errors and mode changes (L), and in the CI budget (B). Each row below gives the case that failed, its severity, the fix and the test or run that covers it. The fix column says which part of the fix is built and which is not. A second reading of the method gave five more cases (S2-1 to S2-5). All five lie in parts that are not built yet, so none was simulated. Their figures were recomputed and hold for the method as written, and their fix column is the rule the part must follow, given here and nowhere else. A third reading of the changes of 2026-12-20 gave four more (T3-1 to T3-4), and a fourth reading of the changes of 2026-12-21 eight (F4-1 to F4-8). This table holds those of them that are built. A row whose check is not built yet is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's Liberty writes a default group without ``when`` beside the conditional ones, so the union of all groups of a tuple is 1 for 41 of the 44 shipped tuples of these cells. A correct ``!SE`` on the SDFHx1 D setup would compare unequal, and a fault that drops it would compare equal.
     - high
     - Built: arcs are compared as (pin, related pin, timing type, timing sense) with a condition. Where a tuple has conditional groups, its default group is ignored. A tuple with only a default group has condition 1.
     - ``tests/arcset.test`` for the rule, ``tests/arcset_kit.test`` for the delay and constraint arcs of all nine cells. The planted fault ``tests/faults/sdfh_scan_enable_when.patch`` drops the scan-enable ``when`` and must fail ``tests/arcset_kit.test`` on SDFHx1 (a ``[[fault]]`` of ``signoff/epsid.toml``).
   * - R2
     - The DFFHQNx2 clock arc toggles only where D differs from the stored state, which gives ``(D & !IQ) | (!D & IQ)``. The DHLx1 D-to-Q arc would carry ``CLK``. The kit's arcs have no ``when``.
     - high
     - Built: the stored state is quantified out and the arc's own enabling condition is dropped. A ``when`` is written only where the arc has more than one group between the same pins, or more than one side state but not all of them (``doc/method.md``, Discovery).
     - ``tests/discovery.test`` and ``tests/arcset_kit.test``.
   * - R3
     - With INVx1 as the only combinational cell, ``dfflibmap`` maps the flops and ABC then stops with "Current library is not available". A two-flop design maps once BUFx2 and NAND2xp33 are added.
     - high
     - Built: INVx1, BUFx2 and NAND2xp33 are characterised with the first cells and are part of every library written.
     - ``make yosys`` in CI (``tests/flow/map.tcl``).
   * - R4
     - Scaling the load index with supply makes the DFFHQNx2 axis start at 14.7 fF at 0.35 V. Extrapolating to 1.44 fF then misses simulation by up to 14%, the Monte Carlo reference load becomes 58.8 fF, and one NLDM point at 995 fF ran for over 900 s.
     - high
     - Built: the load index is in fF at every supply and starts at 0.18 fF; only the slew index scales, by the reference ratio (``epsid::reference::slew_index``). Not built yet: the Monte Carlo reference load taken from the load index, which comes with the Monte Carlo stage.
     - ``tests/liberty.test``: ``coverage-sample-library`` and ``coverage-sample-0p40v`` (the first load index of every table of the committed 0.70 V and 0.40 V libraries against their smallest input capacitance, 0.32 fF on NAND2xp33 A at 0.70 V), and signoff's arcs check on the 0.40 V library in ``make test`` (``signoff/epsid-0p40v.toml``).
   * - R5
     - The DFFASRHQNx1 SETN pin raises QN (40.6 ps) while RESETN is held low, a ``preset`` beside the ``clear``. Written as ``clear`` alone, OpenSTA drops the rising edge without a warning. ICGx1 has both ``combinational`` and ``combinational_fall`` from CLK to GCLK.
     - medium
     - Built: the timing type follows the output edges seen in the sensitisation runs. An asynchronous pin is a ``preset`` where it drives the output up and a ``clear`` where it drives it down, and a side state that causes only one edge adds a one-edge arc beside the ``combinational`` one (``doc/method.md``, Delay arcs).
     - ``tests/arcset_kit.test`` on DFFASRHQNx1 and ICGx1, and the unit tests ``async-preset-and-clear`` and ``one-edge-arc`` in ``tests/discovery.test``.
   * - L1
     - DFFHQNx2 at 0.35 V: one sample's QN crossed 50% at 1.26 ns and fell back, yet a delay was measured. 4 of 95 samples did not store, 5 to 8 of 100 operating points failed without defined states, and the shared-shift fault crashed with "Timestep too small" instead of being caught.
     - high
     - Built: every deck sets the loop nodes with ``.ic`` and runs with ``uic``. A delay point counts only once the output is within 10% of its rail two thirds into the window and at its end, and a point that misses fails its table. A deck that stops with a convergence message is run once more with the fixed fallback solver setting, which its cached result records, and a deck that fails both ways leaves its cell out of the library with the deck named (``doc/method.md``, Simulator settings). Not built yet: in Monte Carlo, a miss rerun once with a window four times longer and then counted as a functional failure, reported as a fraction and kept as a censored value.
     - ``tests/liberty.test`` for the NLDM and capacitance decks of DFFHQNx2 and DHLx1. ``tests/flow.test`` for the fallback on a NAND3xp33 discovery deck and an AO21x1 table point, and for a cell whose deck fails both ways. A Monte Carlo deck whose forced shift stops the flop, which must count as a failure and give no delay, and the shared-shift fault caught by the chain study's square-root check. Not built yet, and listed in ``signoff/pending``.
   * - L2
     - INVx1 at 0.35 V (99 samples, skew 5.6): the method-of-moments log-normal put tau below zero and gave a 0.135% quantile of -60.2 ps and an early derate of -0.370.
     - high
     - Not built yet: tau is fitted by profile likelihood and held in [0, smallest sample). The arc fails when a fitted figure leaves the bootstrap interval of the plain figure. The sample-minimum test on quantiles is replaced as S2-4 gives.
     - Statistics unit tests on fixed samples, one with skew above 5 that must give positive quantiles and one that must fail the fit. Not built yet, and listed in ``signoff/pending``.
   * - L3
     - Two plain 100-sample sigmas of the DFFHQNx2 clock-to-QN fall at 0.35 V were 1,061 ps and 883 ps (16.8% apart). One sigma reproduces within 15% with probability 0.86 for normal data and 0.46 for log-normal data with sigma_ln 0.7, and all 12 CI sigmas pass together about 16% of the time even for normal data.
     - high
     - Not built yet: the written statistics come from a fitted shifted log-normal whose log-domain mean and variance use a regression on the known threshold draws. The release sample count is set per supply from the residual variance.
     - The fresh-seed check in CI at 0.70 V and 0.40 V, an arc that misses being left out and listed. Not built yet, and listed in ``signoff/pending``.
   * - L4
     - DFFHQNx2 followed by two INVx1 at 0.70 V with the one-sigma reading: the derated late arrival is 174.2 ps against a path quantile of 154.6 ps (+12.6%). The early arrival is just inside (-9.5%).
     - high
     - Not built yet: only the one-arc path (flop straight into flop) is gated, which shows that the derates land on the right cells and edges and carry from the reference load to the real one. The gap on deeper paths is measured and reported, and it is the case for LVF with the skew-normal mode of OpenSTA.
     - The path study in CI at 0.70 V. Not built yet, and listed in ``signoff/pending``.
   * - B1
     - CI would take about 150 minutes on two cores, not 41. A 16-stage chain sample takes 36 s (27 s at a 5 ps step) against 5 s planned, the sampler fault reruns the chain without a cache hit, constraints had no budget line, and NLDM needs about 85 runs per arc and supply, not 49.
     - high
     - Built: discovery and capacitance decks take a largest step of a fiftieth and a hundredth of their window. Delay decks take a largest step of a four-hundredth of the window, not truncation control alone, because coarser steps moved 10-90% transitions by up to 0.93 of the table bound (``doc/method.md``, Simulator settings). The budget of about 6,100 core-seconds (51 minutes on two cores) stands. Not built yet: the chain of 8 at 0.70 V with 50 samples and the sampler fault on 20, and the constraint stage with its own line.
     - ``.ci/run`` prints the time of each step, and every closing note compares it with the budget lines. A stage's line is measured when the stage is built.
   * - B2
     - DFFHQNx2 at 0.35 V has a median of 2.3 to 2.7 ns, a largest sample of 15 ns and one sample that never switched in 60 ns. Decks long enough for the tail take 13 to 26 s.
     - high
     - Not built yet: windows come from a 20-sample pilot, four times its largest delay and at least 20 times the nominal delay, with the rerun and failure rule of L1.
     - The Monte Carlo run at 0.40 V in CI, which reports its failure fraction. Not built yet, and listed in ``signoff/pending``.
   * - B3
     - At 100 samples, N = 50 gives only 2 sampled maxima, and the gap between the normal and log-normal predictions of the maximum (0.22 sigma) is below the spread of the mean sampled maximum (0.41 sigma). This concerns equations 3.14 and 3.15 of "Design Technologies for Nanoelectronic Systems Beyond Ultimately Scaled CMOS", chapter 3, section "Impact of Within-Die Variations on the Maximum Critical Path Delay Distribution".
     - medium
     - Not built yet: the whole-sample F to the power N is compared with a bootstrap interval. Sampled maxima come from 2,000 single-stage samples in the release run, which prints the smallest gap its count resolves. In CI the comparison is a smoke test and gates nothing.
     - The chain study's release run. Not built yet, and listed in ``signoff/pending``.
   * - S2-1
     - The late derate divides the largest 99.865% quantile of the cell by a nominal value, so the arc with the largest delay sets it. With a DFFASRHQNx1 clock arc of 60 ps nominal and 78 ps quantile (1.30) and a SETN arc of 30 ps and 48 ps (1.60), the cell gets 1.30 and OpenSTA times SETN at 39 ps late instead of 48 ps. The early derate fails the same way, and the one-arc path study cannot show it because DFFHQNx2 has a single delay arc.
     - high
     - Not built yet: each arc's and edge's quantile is divided by its own nominal value at the reference point. The smallest ratio is the early derate and the largest ratio is the late derate.
     - An SDC writer unit test on a hand-built two-arc cell with the figures of the case, which must write 1.60 late. Not built yet, and listed in ``signoff/pending``.
   * - S2-2
     - On ICGx1 with the enable latched at 1, ENA falls just before CLK rises, so GCLK starts to rise and falls back as the latch reaches 0. The trial passes because the output ends at 0, and the 10% delay limit has no output edge to compare with, so the setup written is too short and admits a runt clock pulse. On DHLx1 before the closing edge Q follows D, so the clock-to-output delay moves with the offset and says nothing about setup.
     - high
     - Where the output must stay still, a trial fails if the output leaves its rail by more than 10% of the swing at any time (``templates/constraint.sp.tpl``). A latch's setup is timed from D: the functional model finds that Q moves at D's edge, and the 10% limit holds the D-to-Q delay.
     - ``tests/constraint_cells.test``: ``s2-2-icg`` finds an offset short of ICGx1's ENA fall setup where GCLK rises past 10% of the swing and falls back to 0, and the search's own trial fails there. ``s2-2-dhl`` checks that DHLx1's D rise setup is timed from D, that Q rises and falls back just short of the written value and is within 10% of the relaxed D-to-Q delay at it. ``tests/constraint.test`` (``constraint-search-5``) fails a made-up runt of 0.071 V on a 0.7 V rail and passes one of 0.069 V.
   * - S2-3
     - No late derate is written where the failure fraction can exceed 0.135%. With no failure in 200 samples the 95% upper bound is still about 1.5%, so read with the interval the rule removes every late derate. Read with the measured fraction, a cell that fails in 0.5% of samples shows no failure in 200 with probability 37% and gets a finite late derate. About 2,220 failure-free samples are needed to show 0.135% at 95% confidence.
     - high
     - Not built yet: the failure fraction is bounded with importance samples shifted towards failure, or with about 2,220 plain samples. A late derate is written only where the 95% upper bound is below 0.135%.
     - A unit test of the derate rule on failure counts just either side of the bound, and the Monte Carlo run that reports the bound. Not built yet, and listed in ``signoff/pending``.
   * - S2-4
     - The fit fails when a fitted quantile lies below the sample minimum. For an exact fit, the 0.135% quantile lies below the fastest of 200 samples with probability 76% (87% for 100 samples), so most correct arcs fail. Those that pass have early quantiles that are too slow, which raises the early derate and hides hold violations. Only the upper quantile gets an importance-sampling check.
     - high
     - Not built yet: the sample-minimum test is dropped for the 0.135% quantile. That quantile is checked with importance samples shifted to the fast tail, as the upper one is.
     - A statistics unit test on a sample from a known shifted log-normal whose 0.135% quantile lies below the sample minimum, which must pass the fit, and the fast-tail importance check in the release run. Not built yet, and listed in ``signoff/pending``.
   * - S2-5
     - The five cells at 0.40 V need a signoff configuration of their own, because signoff judges every listed cell at every corner, yet ``make test`` runs signoff only on ``signoff/epsid.toml``. A change that breaks the slew scaling or the tables at 0.40 V alone leaves CI green, and no low-supply table is judged before the release run.
     - medium
     - Built: the 0.40 V configuration is its own file (``signoff/epsid-0p40v.toml``, with ``unlike_kit`` and its reason and a ``[[rebuilt]]`` entry for ``liberty/epsid_tt_0p40v.lib``). ``make test`` builds the library in its ``lib_0p40v`` step and runs ``signoff run`` on it in its ``signoff_0p40v`` step, which must exit with status 0 like the ``signoff`` step.
     - ``make test`` (``tests/ci.tcl``), whose ``tests/ci.test`` case ``ci-needs`` shows that a failed ``lib_0p40v`` step fails the run and stops the steps that read its library. The CI runs that took it are in ``doc/results.md``.
   * - T3-1
     - SDFHx1 reached CharLib's old 300 s limit on eight busy cores and ended with a CharLib error at 282 s on two quiet ones, so a CI run on two cores failed on a row that expected the limit. A fixture written on the busy machine would carry the same input hashes as one written on the quiet machine and would drop SDFHx1 from the comparison without a word.
     - high
     - Built: CharLib runs in ``make charlib``, outside CI, and its output is kept under ``tests/fixtures/charlib/`` with a header that gives the generator, the date, the CharLib and PySpice versions, whether the run finished or hit the guard, and the SHA-256 of every input (configuration, library settings, subcircuit, option line, model card, OSDI file, adapter and the guard itself). The guard is an hour and only stops a hang. CI compares the arc sets with the fixtures and installs nothing from a registry.
     - ``tests/charlib_read.test``: a stale input named with its cell (``charlib-stale-2``, ``charlib-stale-3``), a missing and a doubled fixture, fifteen garbled headers, and a fixture stopped by the guard, which fails unless a row of ``signoff/pending`` names its cell (``charlib-pending-guard``). ``tests/charlib.test`` runs the comparison on the committed fixtures of the nine cells.
   * - T3-2
     - The late derate needs the 95% failure bound below 0.135%. With 200 plain samples and no failure that bound is 1.49%, so DFFHQNx2 at 0.70 V would get no late derate in CI and the one-arc path gate could not run. The two-tail importance samples had no budget line.
     - high
     - Not built yet: CI runs 100 importance samples towards failure for DFFHQNx2 at 0.70 V. Built: their budget line and the two-tail line stand in ``tests/ci_budget.txt`` (about 500 CPU-s, 250 s on two cores).
     - The Monte Carlo and path study CI runs, each measured on two cores against its line. Not built yet, and listed in ``signoff/pending``.
   * - T3-3
     - The kit's HAxp5 has three SN groups related to its CON output and FAx1 seven. The sensitisation search toggles inputs only, so it cannot find an arc related to an output that feeds gates inside the cell, and both cells would differ from the kit's arc set.
     - medium
     - Not built yet: an arc related to such an output is timed from that output's 50% crossing in the same sensitisation decks, with its ``when``. The port direction rule that keeps CON an output is built.
     - The arc-set comparison on HAxp5 and FAx1 once the method is extended to them. Not built yet, and listed in ``signoff/pending``.
   * - T3-4
     - A first load index of 0.72 fF (1.44 fF by drive) lies above NAND2xp33's 0.337 fF input, which would fail the first-load-index test and leave the one-arc path's real load below every table.
     - low
     - Built: every load index starts at 0.18 fF.
     - ``tests/liberty.test`` (``coverage-sample-library`` on the committed library, ``coverage-just-above`` and ``coverage-at-limit`` on made-up tables).
   * - F4-1
     - The same 4,584 ngspice runs took 1,909 s and 1,122 s of two-core CI steps at e68f8b6 and 80b1c3a (lib 1.63, unit 2.19, signoff 1.98 times apart), so a budget with a margin of 1.5 would pass the 55-minute guard on one machine and fail it on another.
     - high
     - Built: ``tests/ci.tcl`` times the committed calibration deck ``tests/cases/calibration/delay.sp`` 20 times before the ``lib`` step and prints every step in wall seconds and deck units, and every stage of the ``lib`` step in core-seconds and deck units, beside the lines of ``tests/ci_budget.txt``, which hold deck units and the seconds of the run they came from. The budget's ceiling is 55 / 1.7 minutes, about 1,940 s, at the quicker pace. A missing or garbled calibration fails the run, and a line gates nothing.
     - ``tests/budget.test`` (budget lines, stage figures, the median of the calibration runs in both orders, and six garbled or failed calibrations), ``tests/ci.test`` (``ci-calibration`` and ``ci-calibration-fails``), and the two-core CI run of every issue against its lines (``doc/results.md``).
   * - F4-2
     - NLDM is 46% and constraints 38% of the ``lib`` step, so taking them to 0.65 and 0.8 gives 711 s, not 650 s, and 265 core-seconds at 0.40 V cannot run in 100 s on two cores.
     - medium
     - Built: the rows read 711 s and 92 s with their bases. The point rule and the delay-based constraint step are built, and their saving is measured side by side (``doc/results.md``).
     - The side-by-side two-core run of 80b1c3a and this change, and the equal-load runs of ``doc/results.md``. The 0.40 V line waits for the supply issue.
   * - F4-3
     - Discovery writes ``IQN`` for DFFHQNx2's QN, ``IQ`` for DHLx1's Q and ``CLK & IQ`` for ICGx1's GCLK. A function check over the cell's pins alone would leave six of the nine cells out, and DHLx1's positive-unate D to Q arc cannot be decided from ``IQ`` alone.
     - high
     - Built: a function parses over the cell's pins and the state variables of its group. A combinational arc is checked against the output's function, a latch's data arc through ``data_in`` composed with it, and a preset or clear arc through its own expression composed the same way. An edge arc must be non-unate and is not checked against the function.
     - ``tests/discovery.test`` on the stored files of DFFHQNx2, DHLx1 and ICGx1, which pass, and on edited ones that fail. ``tests/inputs.test``: ``inputs-discovery-file-function-sense`` (``A`` against INVx1's negative-unate arc) and the other ``inputs-discovery-file-*`` cases, each of which leaves INVx1 out and writes NAND2xp33.
   * - F4-4
     - A fitted window that ends mid-swing prints no ``transition`` line, and the runner failed every run that lacked an expected measurement, so the table failed and the cell left the library instead of taking its rerun.
     - medium
     - Built: a delay point with a fitted window names its delay and transition as optional measurements. ngspice's error line for such a measure is then no problem, the point counts as unsettled, and it runs once more with the long window. Only a point that misses there, or a run that fails for another reason, fails its table.
     - ``tests/tables.test`` on a made-up table kind through the rounds: ``tables-window-moving``, ``tables-window-mid-swing``, ``tables-window-long-misses``, ``tables-window-screen-misses`` and ``tables-window-failed-run``. ``tests/runner.test``: ``runner-optional-parse``, ``runner-optional-run`` and ``runner-optional-entry``.
   * - F4-6
     - The 0.20 V and 0.40 V figures of 80b1c3a were taken on a slew index of 5 to 320 ps at every supply, while the slew index of a lower supply is the nominal one times the reference ratio (4.146 at 0.40 V, 475 at 0.20 V), and a finer step and a longer settling in EPSID's deck alone could not show whether signoff's run or EPSID's differed.
     - medium
     - Built: both runs repeated on the scaled index, and EPSID's deck compared with signoff's own deck. At 0.20 V the DFFHQNx2 clock to QN fall misses came from the start of EPSID's decks: a p stack node with no level started at 0 V and stayed there below threshold, while signoff's clocked history leaves it at VDD. Such nodes now start at their rail (``doc/method.md``, Defined storage states).
     - ``make test`` at 0.40 V, ``make bottom`` at 0.20 V outside CI, and the runs in ``doc/results.md``.
   * - F4-7
     - At 80b1c3a, ``bin/epsid discover --vdd 0.20`` on INVx1 failed on its probe level and deleted the stored nominal ``discovery.json``, after which ``liberty`` at 0.20 V stopped with "has no discovery file". A ``discover --corner ss`` that succeeded would have replaced the file that every corner's tables read.
     - high
     - Built: discovery runs with the TT model at the kit's nominal voltage whatever ``--corner`` and ``--vdd`` say, its file records that corner and supply, the loader refuses a file of any other, and a discovery that fails keeps the file it had.
     - ``tests/inputs.test``: ``inputs-discovery-nominal-supply`` and ``inputs-discovery-nominal-corner`` (no ngspice run, the file unchanged), ``inputs-discovery-file-corner``, ``inputs-discovery-file-supply`` and ``inputs-discovery-failed-keeps``.
   * - G5-6
     - Points and searches started from ``.ic`` levels, so DFFHQNx2 hold read up to 4.4 ps optimistic at fb9350d.
     - high
     - Built: sequential cells start from a clocked history's end state, others from the operating point.
     - ``tests/state.test``, ``tests/history.test``
