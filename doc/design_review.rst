==================================
bawosc design review
==================================

1 Method
========

The plan was reviewed before design work by reading and hand calculation in
three independent passes (typical operation; limits, errors and mode
changes; budgets and CPU time), and a second time by reading the plan and the
specification. Each finding below was worked as a concrete case. The table
gives the failing case, its severity, the fix now in the design, and the test
or run that covers it. Tests marked CI run in every ``.ci/run``; records are
make targets whose results are kept under ``doc/runs/``.

2 Findings
==========

The first eight findings come from the first review and the last three from
the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - While disabled XP, XN and CM sit near VDD. At enable CM falls about
       0.5 V in tens of ns, a DC-coupled peak hold droops far slower, and DET
       reads high at the first samples, so the boost ends near 0.1 us and
       start-up reaches 2.45 us at fast.
     - fails startup
     - Followers AC-coupled from XP and XN, with the replica, biased from one
       detector level. Hold node clamped to the replica and DET held low
       while DET_EN is low. DET_EN rises four clocks after the reset release
       and DET counts only on two consecutive samples.
     - CI: det_trip (false_trip with a 0.5 V common-mode fall), logic_bench
       (20 ns DET pulse in the first 100 ns keeps BOOST high; two wakes
       1 us apart both trip). Record ``make record-r1``: symmetric wake with
       no seed ends in TIMEOUT.
   * - R2
     - EN low pulls VT to VSS but leaves the IREF path closed, so the 10 uA
       reference flows while disabled (10.09 uA against 100 nA).
     - fails standby_current
     - EN-gated series switch between IREF and the diode. The testbench
       reference is a PMOS current source on the measured VDD.
     - CI: standby at fast, whole VDD current with that source.
   * - R3
     - With followers on the DC level of XP and XN, CM is about 0.38 V at
       the slow corner and the replica cuts off, moving the trip from
       0.35 V to about 0.62 V.
     - fails startup at slow
     - AC coupling as in R1, with a detector level that puts every follower
       output near 0.3 V.
     - CI: det_trip at all three corners (det_threshold row). Record
       ``doc/runs/r3_detector_op.txt``: sink Vds at slow and fast.
   * - R4
     - Where the supply clips, the boosted swing is no larger than the
       nominal one, so a dead detector with BOOST held for 3 us still
       enters the 1 dB band and start-up passes.
     - dishonest figure
     - startup_us is the later of the boost release and the last entry into
       the band. A wake with no release or with TIMEOUT prints no start-up
       figure. The wake ends at 2.5 us.
     - CI: tests/test_wake_post.py. Record ``make record-r4``: threshold out
       of reach at three corners.
   * - R5
     - Gear-2 at T/50 halves the resonator Q, and the trapezoidal rule at
       T/50 warps the frequency by -1300 ppm.
     - dishonest figures
     - Trapezoidal rule with a 4 ps maximum step in every resonator bench
       (-338 ppm measured, no damping). Lm chosen from a 2 ps run.
     - CI: tests/test_resonator.py (Q within 2 % of 1000, frequency within
       400 ppm) and tests/test_decks.py. Record ``make record-r5``:
       half-step typical wake.
   * - R6
     - CI time unbudgeted: a wake is about 630,000 steps and a standard-cell
       sequencer would add ten times the devices.
     - CI over time
     - Sequencer through d_cosim and Icarus. Faults aimed at short benches.
     - Record ``doc/runs/r6_cpu_time.txt``: one wake and the whole signoff
       run.
   * - R7
     - Tripling the tail current in moderate inversion raises gm only about
       2.1 times, and gm at fixed current is lowest hot, so nominal G/Gcrit
       is about 1.6 at fast and boosted growth takes 550 to 700 ns.
     - risk
     - Nominal tail sized for G/Gcrit of at least 1.5 at fast with losses.
     - CI: core_gm prints nominal and boosted G/Gcrit and amplitude at each
       corner (core_margin row).
   * - R8
     - The kT/C seed of 14 uV across XP/XN can be smaller than the kick of a
       1 % imbalance in the 0.5 V common-mode step at enable.
     - risk to model_agreement
     - Symmetric core and, once drawn, symmetric layout.
     - Record ``make record-r8``: wakes with +0.3 mV and -0.3 mV seeds.
   * - S1
     - The rectifier and replica followers share one gate level and equal
       sinks, so their outputs match at zero amplitude and DET can rise as
       soon as DET_EN does. BOOST then ends after 3 of 10 e-folds and
       start-up still passes, with mismatch deciding when boost ends.
     - fails the function silently
     - Replica matched to both followers, with a designed offset equal to
       the rectified output at 70 % of the typical amplitude.
     - CI: det_trip at all three corners (det_threshold and det_false_trip
       rows).
   * - S2
     - Amplitude, start-up, pushing and model agreement bind on extracted
       netlists, but nothing makes wake, pushing or model use them. 100 fF
       of layout across XP and XN raises Gcrit by 19 %.
     - dishonest figures once drawn
     - Once core and bias are drawn, wake, pushing and model run on the top
       level with both extracted netlists and fail if either is missing.
     - Not built yet: listed in signoff/pending.
   * - S3
     - READY "rises with the release" can be read as the reset release, two
       clocks after EN, when CLK carries no clock yet.
     - fails the function for the radio
     - READY stays low throughout the boost and rises when BOOST falls after
       the detector has seen the amplitude. After a timeout READY stays low
       and TIMEOUT is high.
     - CI: logic_bench (READY never high with BOOST, READY at the release,
       READY low after a timeout).

The buffer was later changed from the plan's self-biased inverter and
driver to a pad-biased gain stage, a self-biased inverter and a DC-coupled
output inverter with P/N 3. The change was reviewed in the same way, with
short duty runs at slow and fast-and-hot at 1.08 V, and gave the findings
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - At ss, 1.08 V and -20 C, 20 mismatch samples give duty from 37.75
       to 70.57 %, 16 of them outside 45 to 55 %. CLK is a slew-limited
       triangle there, so its crossing follows the output inverter's
       pull-up to pull-down ratio, which the mismatch of its small NMOS
       spreads.
     - fails duty under mismatch
     - Fourth cut: every gain stage is biased from the reference (split
       gates), and the output inverter is self-biased on its own threshold
       (see L1).
     - CI: duty_cycle_mismatch, 20 samples at typ, slow and fast.
   * - B2
     - CLK swings 0.25 to 0.89 V at slow (59 % of VDD).
     - fails buffer_swing
     - As B1.
     - CI: buffer_swing at every corner.
   * - B3
     - The duty bench reads 280 to 300 ns after a 10 V seed. At slow the
       amplitude is 343 mV there and 409 mV at 780 ns, and the duty moves
       from 52.2 to 49.8 %.
     - dishonest figure
     - The duty bench is seeded at each corner's settled amplitude, 100 ns
       after enable (see L4). The seeds were first found by a short first
       pass in every run, and are now a table made by ``make seeds``.
     - CI: duty_settling row, amplitude change across the read window.
   * - B4
     - Duty is taken at VDD/2. At slow a divider threshold at 0.45 VDD sees
       57.3 % and one at 0.55 VDD sees 47.1 %.
     - risk
     - The datasheet states the threshold with the duty cycle. Sharper
       edges (B1) reduce the spread.
     - Datasheet, section 4.
   * - B5
     - buffer_loop and buffer_start hold the pad at VDD - 0.55 V, while the
       core's PMOS Vsg is 0.60 to 0.62 V at slow and 0.44 V at fast, 85 C
       and 1.08 V. The first stage takes its current from that level.
     - risk
     - buffer_loop and buffer_start drive the buffer from the real bias
       block and core.
     - CI: buffer_loop and buffer_start at every corner.
   * - B6
     - buffer_cin set its supplies at 0.9 and 1.1 times the corner's VDD,
       which is 0.97 V at slow and 1.45 V at fast.
     - dishonest figure
     - Supplies 0.12 V either side of VDD, held within 1.08 to 1.32 V.
     - buffer_cin at every corner in CI.
   * - B7
     - The plan's buffer description and its 350 uA budget no longer match
       the design, which draws 420 uA at typ with a first stage that
       follows the core's boosted current.
     - record gap
     - The datasheet gives the measured current. The plan is outside the
       project.
     - Listed as plan_buffer in signoff/pending.

The review found the first stage's DC bias sound at slow and at fast and
hot with 1.08 V, the pad loading acceptable (409 mV differential at slow
after 780 ns), the standby leakage inside the reported 74 nA, and the
feedback loops dominated by Rf Cin near 50 MHz.

The revised plan (buffer repair, layout, model and CI budget) was reviewed
once more by reading and hand calculation, and gave the four findings
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A duty loop cannot repair the buffer. At nominal slow the two chains
       are equal, so CLK and CLKB have equal means, the loop trims nothing,
       and CLK still swings 59.5 % of VDD.
     - fails buffer_swing and duty_cycle_mismatch
     - Fourth cut: two split-gate gain stages whose PMOS gates are biased
       from a replica taken from VT (10 uA, first 5 uA), and a
       self-biased output inverter. No loop. The fifth cut runs the stage
       NMOS devices near 10 uA/um, doubles the feedback resistors and
       couples the second stage through 54 fF.
     - CI: duty_cycle_mismatch (20 samples at typ, slow and fast) and
       buffer_swing at every corner. Record ``buffer_swing`` (fifth cut,
       swing 91.53 to 96.20 % over 20 slow samples and 81.09 % at slow
       with best-case passives) and record ``crossings``.
   * - L2
     - The model starts up about a quarter early. The transistors have no
       gain for 60 to 80 ns after EN and overshoot to about 1 V before the
       release, which a static limiter switched from the enable edge has
       neither of.
     - fails model_agreement
     - The model's G comes up through an RC node driven by EN and a tanh
       of its level, fitted to the small-signal conductance after the
       enable edge (95 ns to half at typ), and the limiter's G, limit,
       shape and loss are fitted at seven amplitudes for nominal and
       boost. The limiter reads the amplitude through a lag, which fits to
       its 1 ns floor on the extracted core, whose boosted equilibrium is
       itself near 1 V.
     - CI: model_agreement at typ (model bench). Record
       ``model_agreement`` at typ, slow and fast
       (``make record-model-agreement``, 1.01, 1.41 and 0.02 % at commit
       647d74d).
   * - L3
     - With the boost fingers tied to VSS the block runs see the same
       netlist, so the model and the transistor wake agree and the planted
       model fault is not caught.
     - fault check fails
     - The fit bench model_fit prints g_boost_ratio, the small-signal
       negative conductance at boost over nominal (2.17 at typ on the
       extracted core), held at 1.5 or more by a project row. The fault
       ties the boost fingers' gate to VSS in the schematic and the
       layout, and reads 0.999.
     - CI: [[fault]] core_boost_off on the g_boost_ratio row.
   * - L4
     - 63 duty runs, a longer duty window, the model bench and flat
       extracted netlists come to 36 to 39 min of CI.
     - CI over its aim
     - The duty bench is seeded at each corner's settled amplitude. The
       top-level benches sign off merged copies of the extracted core and
       bias, since the flat netlist slowed a typical wake from 14.6 to
       34.7 CPU-min. After run 7 (40.0 min, 215 CPU-min) the duty, settled
       and pushing benches start at the enabled operating point and seed
       1 ns in (34 to 47 CPU-s a duty run, against 65), det_trip ends at
       0.7 us, the model bench halts its wakes at 1.8 us, and pytest and
       the three sign-off runs go side by side. Runs 9 and 10 of the same
       work took 27.5 and 30.8 min. The wakes then end at 2.2 us, det_trip
       at 0.6 us, and the fit bench is shorter and niced, and run 11 took
       23.4 min and 149.9 CPU-min, within the 30 min and 180 CPU-min aims
       with the spread of runs 9 and 10 added.
     - Records ``extracted_wake_time`` and ``ci_time`` (run 11) in
       ``doc/runs/``. Rows wake_settling and pushing_settling.

The fourth buffer cut, the detector's enable change, the drawn core and
bias and the merged extracted netlists were then reviewed by one fresh pass
that had no part in them, by reading, hand calculation and short runs on
the merged netlists. It gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At slow on the extracted core and bias, buffer_start reads 107.07 ns
       against 100 ns (AP1 and AN1 107.1 ns, 96.19 ns on the schematic).
       The buffer benches had last been run before the layout was merged.
     - fails buffer_startup
     - The late signal is VBN in the bias block, which leaves the pads'
       common mode 10 mV from its final level until 107 ns, and the stage
       gates' coupling current moved VBP by -16 mV. The buffer's replica
       now runs at 10 uA, its VBP decoupling is 54 fF and its gate bias
       resistors are 11 kohm, giving 84.7 ns at slow. A faster VBN needs a
       change of the drawn bias and is not made.
     - CI: buffer_start at every corner.
   * - C2
     - Six pending rows and the crossings record still described the
       third buffer cut.
     - record gap
     - Pending rows rewritten for the fourth cut, and ``make crossings``
       run again on it and on the extracted core and bias.
     - Record ``crossings``.
   * - C3
     - Under mismatch at slow the swing has little margin (80.38 % in one
       sample against a nominal 83.1 %), and buffer_swing is held at
       nominal only. The slow crossing with best-case passives had not
       been run.
     - risk
     - Not fixed. After the C1 change 20 samples at slow give 76.8 to
       87.0 % (2 below 80 %) with duty 48.6 to 49.4 %. On the symmetric
       core with seeded duty runs they give 79.97 to 85.72 % (1 below
       80 %) with duty 48.57 to 49.47 % (clean-clone CI at be9e461).
     - Listed as buffer_swing_mismatch and crossings_buffer in
       signoff/pending.
   * - C4
     - core_gm loads each pad with a lossless 15 fF stand-in. The buffer's
       feedback and bias resistors seen through its stage gain load the
       pads with about 50 to 68 uS differential by hand estimate, which
       would bring G/Gcrit at fast from 1.653 to about 1.5.
     - risk
     - Not changed. The wake at fast carries the real detector and buffer
       and holds start-up, which is what the margin protects.
     - CI: wake at fast (startup row).
   * - C5
     - duty_settling holds the amplitude change across the 15 ns read
       window to 1 %, which allows a second-pass amplitude up to about 9 %
       from settled, given the 129 ns envelope time constant.
     - dishonest figure
     - Not changed in this cut. The samples read at most 0.45 %, about 4 %
       from settled, and the duty moves about 0.1 point per 10 % of
       amplitude at slow. Since the seeds became a table every sample
       starts from its nominal corner's seed, and the 60 samples read at
       most 0.97 % (slow sample 5, clean-clone CI at be9e461), so the row
       is now held on every sample as well (see D2).
     - CI: duty_settling and duty_settling_mismatch rows.
   * - C6
     - tail_nominal allowed 200 to 300 uA, so a starved IREF switch (204
       and 213 uA in earlier failures) passed, and 300 uA would take the
       supply to about 0.76 mA.
     - risk
     - Row tightened to 215 to 285 uA.
     - CI: bawosc_bias configuration, bias_tail at every corner.
   * - C7
     - The whole run on a clean clone had not been timed, and the two-pass
       duty bench brings 63 duty runs to about 125 CPU-min.
     - record gap
     - ``.ci/run`` timed on a clean clone (37.2 min). The settled seeds
       are now a generated table, so each duty run is one pass, and
       pushing is seeded and runs half as long.
     - Record ``ci_time``.

The mirror-symmetric redraw of the core's pairs and the table of settled
seeds were then reviewed by one fresh pass that had no part in them, by
reading and hand calculation only. It gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The seed table is chosen by supply alone, but ``make crossings`` runs
       the duty bench at crossings whose temperature or passives differ from
       the corner of the same supply. At ff, 1.32 V, 85 C with worst-case
       passives the fast seed is 23 % below that crossing's own, which on a
       129 ns envelope reads about 1.5 % of amplitude change and misses
       duty_settling for the bench's sake.
     - fails a limit
     - Every crossing is now a corner of the crossings configuration, and
       ``make crossings`` runs the settled bench at each crossing first and
       hands its seed to the duty bench with ``--at settled_seed``.
     - Record ``crossings``, and tests of the seed hand-over in
       tests/test_crossings.py.
   * - D2
     - duty_settling had no samples, so the 60 mismatch samples, which all
       start from the nominal seed, were never shown settled. A sample
       10 % from the nominal amplitude reads about 6 % off.
     - record gap
     - Row duty_settling_mismatch holds the change to 1 % in 20 samples at
       typ, slow and fast.
     - CI: duty_settling_mismatch row.
   * - D3
     - The claim that a stale seed table shows in duty_settling holds only
       for a seed more than about 15 % off. A tail moved from 250 to
       275 uA, inside bias_tail, changes the amplitude by about 10 % and
       the row still passes.
     - dishonest figure
     - ``make seeds`` writes a digest of every file that sets the settled
       amplitude into the table, and a test fails when one differs.
     - CI: tests/test_seeds.py.
   * - D4
     - The pair check took the worst single capacitance, so three 0.045 fF
       differences on XP passed at 0.045 fF while the kick follows their
       sum of 0.135 fF. Unnamed resistor nets had no image, which set a
       floor of 0.037 fF. The row's reason also counted only charge put
       onto a pad.
     - dishonest figure
     - Unnamed nets are paired by their place about the axis, and a second
       figure sums the differences of each swapped net, held to 0.1 fF
       (pair_net_spread). On the drawn core the two read 0.027 fF and
       0.078 fF. A gate node loses its charge through its bias resistor in
       about 0.35 ns, far faster than the common-mode fall of tens of ns.
     - CI: bawosc_core configuration, and tests/cases/pair_spread*.spice.
   * - D5
     - The ci_time pending row still described the two-pass duty bench.
     - cosmetic
     - The row and record were rewritten after the clean-clone run.
     - Record ``ci_time``.

The Verilog-A model, its fit and model benches and the planted boost fault
were then reviewed by one fresh pass that had no part in them, by reading,
hand calculation and short runs, which gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model bench now prints error_pct at typ (1.06 %, 0.949 us from
       the model against 0.959 us from its own transistor wake), but
       signoff/pending still holds bawosc:spec:model_agreement. The
       sign-off then finds nothing failing under that pending row and fails
       the whole run. The rows model and fault_model still describe the
       model and the boost fault as not built.
     - fails CI
     - Fixed. The three rows are removed, and L2, L3 and the README give
       the built model.
     - A model bench run at typ on the extracted core and bias (error_pct
       1.06). CI: the signoff run of signoff/bawosc.toml.
   * - M2
     - No test calls fit_corner or the error_pct line of
       scripts/model_bench.py, which make the figure of the g_boost_ratio
       row, the detector's trip and latency, residual_pct (the worse of
       two fits) and the figure of model_agreement. A copy with the trip
       taken as the slow-slope level plus the latency (422 mV in place of
       386 mV at typ), residual_pct as the better fit and error_pct over
       the model's start-up passes all 23 tests of tests/test_model_fit.py.
     - untested figure
     - Fixed. The detector's threshold and latency and the error are
       functions with tests (known trips on both slopes, a failure when
       the faster slope trips lower, errors in both orders). fit_corner is
       tested on synthetic block runs of the model's own form, made on the
       windows and drive steps of the two fit decks with known G, limit,
       shape, loss, enable and boost lags and detector: it recovers G at
       nominal and boost, the ratio, the loss, limits and shapes within
       2 %, reads a boost that does nothing as a ratio of 1 with the boost
       lag at its floor, and refuses a short run, a run with no drive
       steps and a current that is not a number. The last found that the
       fit took a NaN as a time constant at the edge of its range; the
       period reader now refuses it.
     - Mutation run of a copy of scripts/model_bench.py against
       tests/test_model_fit.py (23 passed, before the fix). Tests
       test_corner_fit_* in tests/test_model_fit.py.
   * - M3
     - The new work adds about 42 CPU-min to CI. The model bench at typ
       takes 20.5 CPU-min (its transistor wake 16.5, the fit 3.5, the
       model wake 0.5), model_fit takes 3.4 to 3.5 CPU-min a corner (about
       2 min of wall time each), and the boost fault reruns the fit at all three corners.
       Faults run after the rows with two jobs (51 s for three faults in
       run 5 of ci_time), so this fault alone adds about 4 min of wall
       time. In model mode the bench also runs its transistor wake beside
       four fit decks, five ngspice processes in one job slot. From the
       21.9 min of run 5 the estimate is 25 to 29 min against the 30 min
       aim, not yet timed on a clean clone.
     - fails the 30 min aim
     - Run 6 took 38.6 min. The sign-off starts benches in the
       order of the rows, so the model bench starts only after the wakes
       and the 63 duty runs (872 s in) and its transistor wake at typ,
       about 1000 s on one thread, sets the end of the spec check
       (1952 s), with the boost fault's three fits after it (264 s).
       Fixed since: the model bench halts both wakes at 1.8 us and runs
       its fit decks niced, and the fit bench's longest deck is 220 ns,
       so the faults take 169 s and the whole run 23.4 min (run 11).
     - Record ``ci_time``, runs 6 and 11. model_fit at slow and fast,
       timed (203 and 212 s of CPU).
   * - M4
     - The model wake has no dc path from XP or XN to ground, so its
       operating point fails in every run (singular matrix at xp, gmin and
       source stepping fail) and ngspice falls back to a transient
       operating point. With 1 Gohm from each pad to ground the operating
       point converges and start-up at typ moves from 0.9486 to
       0.9478 us.
     - risk
     - Fixed. Each pad has 1 Gohm to ground in the model wake. The
       fallback had left a differential charge about 25 times the seed at
       1.2 V and -20 C, where the model then started up 24 % early (0.693
       against 0.914 us). With the resistors it starts up at 0.900 us.
     - Model wake at typ with and without the two resistors. Record
       ``datasheet``, model column at commit c1ed26d (within 2.2 % of the
       transistors at all nine supply and temperature combinations).

The landed IP was then reviewed again with its clean-clone run's own
waveforms (bawosc design review, section 4), which gave the findings P1 to
P7 below. P5 to P7 are open in signoff/pending. The buffer rebuilt for P1
and P2 was read by one fresh pass that had no part in it, whose findings
follow as Q rows. A reading of the datasheet against the specification gave
row T1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The supply bench averaged 300 to 400 ns after a 2 ns seed, at
       437 mV against 482 mV settled. A settled typical oscillator drew
       0.7706 mA against the 0.75 mA limit, 510 uA of it in the buffer.
     - fails supply_current, hidden
     - The supply bench starts from the settled seeds and prints its
       amplitude and amplitude change (supply_settling, at most 1 %). The
       buffer was rebuilt: 0.735 mA at typ, 543.6 mV, a change of
       0.014 %. The plan's 0.675 mA is missed after three recorded
       attempts and stays in signoff/pending (supply_budget).
     - CI: supply and supply_settling rows. Records ``buffer_power``,
       ``current_split`` (``make record-current-split``) and
       ``buffer_swing``.
   * - P2
     - core_gm loaded the pads with lossless 15 fF stand-ins. With the
       real detector and buffer G/Gcrit read 1.427 at fast, and the loads
       took 89.7 uS, 0.25 of Gcrit.
     - margin row passes on the wrong load
     - core_gm carries the real detector and buffer, the core's own
       configuration carries a resistor and a capacitor per pad measured
       by pad_load, and the buffer's first stage is neutralised with
       lighter bias and feedback resistors: 32.5 uS at fast (0.091 of
       Gcrit), G/Gcrit 1.581 at fast, 1.521 on the flat netlist and 1.513
       at ff, 1.08 V, 85 C.
     - CI: core_margin, pad_load_share and the core configuration's
       core_margin. The crossing was run once (core_gm at fast_hot_low).
   * - P3
     - Standby read 99.0 nA at fast and 85 C, with the buffer's footers
       alone under nodes pulled to VDD while disabled.
     - 1 % margin
     - No footer is left alone: the first stage has none and pulls MID to
       VSS, the second stacks its footer under an NMOS whose gate is
       pulled to VSS, and the output inverter runs at l=0.15u. 87.4 nA
       nominal, 20 samples at fast within 100 nA.
     - CI: standby_current and standby_current_mismatch.
   * - P4
     - At ss, 1.08 V, -20 C with best-case passives the buffer swung
       81.09 % with no mismatch, and the samples there were not run.
     - unchecked under mismatch
     - The buffer record now runs that crossing with 20 samples: 82.34 %
       nominal and 74.48 to 87.50 % over the samples. The worst sample
       misses 80 % and the row stays in signoff/pending
       (crossings_swing_samples).
     - Record ``buffer_swing`` (``make record-buffer-swing``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The neutralising devices' junction areas assumed a 0.15 um
       diffusion, where every other single-finger device of the cell
       takes 0.3 um. With the cell's own convention the slow swing fell
       from 89.4 to 86.9 % and slow_bcs from 81.1 to 78.1 %, below 80 %
       with no mismatch.
     - fails buffer_swing at the crossing
     - Areas in the cell's convention, and the neutralisation moved to
       the NMOS (2.8 um, the PMOS 0.8 um), which per uS taken off the
       pads costs a third less swing: slow_bcs 82.34 % nominal, pads
       32.5 uS at fast.
     - Record ``buffer_swing``; pad_load at fast.
   * - Q2
     - Over 20 samples at slow_bcs the swing reads 72.9 to 86.6 %, six
       samples below 80 %. The neutralisers cost 8.9 points at slow, and
       buying the missing points with current, about 5 uA a point, would
       pass 0.75 mA at typ.
     - fails a row the plan asks for
     - Open (crossings_swing_samples). Which device pair sets the 3.7
       point sigma at slow_bcs has not been run.
     - Record ``buffer_swing``, slow_bcs samples.
   * - Q3
     - G/Gcrit with the real loads at ff, 1.08 V, 85 C reads 1.521 on the
       merged netlist. 0.5 fF from each MID to its own IN1 and GP1 raises
       the pad load by 4.3 uS and lowers that figure to 1.509, so the
       drawn buffer has about 1 fF a side of such coupling before
       pad_load_share or core_margin fails.
     - margin
     - Open until the buffer is drawn. The layout must keep MID away
       from the first stage's own gates.
     - pad_load and core_gm at fast and at fast_hot_low on the extracted
       buffer, once drawn.
   * - Q4
     - The layout plan draws one buffer side and mirrors it with the bias
       replica on the axis, but the neutralisation crosses four nets over
       the axis, where the replica sits.
     - risk, layout plan
     - Open until the buffer is drawn: the crossings as a swap-symmetric
       pair on two metals as in the core's NMOS pair, the replica off the
       crossing channel, each neutraliser beside the other side's input
       devices.
     - Extracted symmetry check of the drawn buffer.
   * - Q5
     - While disabled the open feedback switches of the second stage and
       the output hold the whole supply and leak about 1.7 nA each, 7 nA
       of the 87.6 nA at fast. The output stage's comment said no
       current flowed. Three of 20 samples read above the 90 nA budget,
       all below the 100 nA limit (83.1 to 92.1 nA in run 14 of
       ci_time).
     - margin, wrong comment
     - Comments corrected. Switches at l=1u leaked more through their
       gates in a trial, so the switches are kept and the budget is
       missed in three samples.
     - CI: standby_current and standby_current_mismatch.
   * - T1
     - Datasheet: section 8's amplitudes predate the rebuilt buffer; the
       swing is lowest, below 80 %, at ss, 1.08 V, 85 C; pushing is the
       largest change from 1.2 V.
     - wrong datasheet
     - Corrected.
     - Review wakes at b8afe92, not kept as records.

3 Review runs
=============

The records below were made on the schematic by the Makefile's record
targets, and each is kept as a text record under ``doc/runs/`` with its
commands and figures. Each names the commit it ran on. The wake runs are at
the typical corner unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 8 30 42 20

   * - No.
     - Run
     - Result
     - Record
   * - R1
     - Wake of the symmetric schematic with no seed, and two wakes with
       1 us disabled between them.
     - Missed as planned. With no seed DET stayed low through the
       common-mode fall, but the simulator's own rounding seeded the growth,
       and the detector ended the boost at 1.49 us with 0.98 V of swing,
       not TIMEOUT. The two wakes both tripped, at 0.74 us and 0.80 us
       after their enable edges, and READY was high after each.
     - r1_wakes (``make record-r1``)
   * - R3
     - Detector sinks with the core boosted.
     - Met in the wake at every corner, at least 219 mV against 150 mV
       between 100 ns after DET_EN rises and 2 ns before it falls. In the
       first 90 ns the sinks fall to about 20 mV while HOLD stays below the
       replica (listed as det_enable_dip). The wake bench prints this
       figure at every corner in CI.
     - det_sinks, and the det_headroom_boosted row of the wake
   * - R4
     - Wake with the detector's DET held low at the sequencer, as with a
       threshold above every amplitude, at all three corners.
     - Met. TIMEOUT ended the boost 2.956 us after the enable edge at every
       corner, and no start-up figure was printed although the swing was
       612 to 726 mV.
     - r4_dead_detector (``make record-r4``)
   * - R5
     - Typical wake at a 2 ps step against the 4 ps wake.
     - Missed. Amplitude moved 0.03 %, but start-up moved 4.0 % and
       frequency 237 ppm. The release is taken on the 32 MHz clock, so a
       slightly earlier crossing of the threshold moves it by one period
       (31 ns, 3.5 % of start-up). The frequency change is the trapezoidal
       warp, (w h)^2/12, which is 330 ppm at 4 ps and 83 ppm at 2 ps. Lm is
       chosen at 2 ps, so the 4 ps benches read about 250 ppm low, inside
       the 0.1 % of function_typical.
     - r5_half_step (``make record-r5``), lm_select (``make record-lm``)
   * - R6
     - CPU time of one wake and of the whole signoff run.
     - One typical wake took 13.1 min of CPU, against the plan's 5 to 10.
       The whole signoff run took 18.0 min on 7 jobs and 95 min of CPU,
       before the slow mismatch row added 20 duty runs. With that row, the
       whole of ``.ci/run`` on a clean clone took 19.1 min on 8 jobs and
       126 min of CPU, at commit 83a8d62. The three wakes run side by side
       and set the wall time.
     - r6_cpu_time (``make record-r6``)
   * - R8
     - Typical wakes from +0.3 mV and -0.3 mV seeds.
     - Met on the schematic, whose second wake is the mirror image of the
       first. Missed on the extracted core and bias at commit af413e5:
       start-up 0.931 against 0.965 us (3.63 %, limit 3 %), one 31 ns
       release clock apart, with the amplitudes equal to 0.01 %. The drawn
       pair rows were not mirror-symmetric about the XP-XN axis. Met at
       commit 6d3c4c0 on the core redrawn as its own mirror image: both
       wakes start up at 0.959 us with 469.8 mV, and release the boost on
       the same clock.
     - r8_seeds (``make record-r8``); CI: pair_symmetry row of the drawn
       core
   * - Lm
     - 2 ps typical run on the extracted core and bias.
     - Met. 2.5299 GHz with 82.92 nH, so Lm is now 82.91 nH.
     - lm_select (``make record-lm``)
   * - X1
     - Each block's shortest bench at the crossings of the ranges.
     - Core, bias and detector meet every row. The buffer results are in
       the record and in signoff/pending (crossings_buffer).
     - crossings (``make crossings``)
   * - X2
     - One typical wake on the flat and on the merged extracted netlist.
     - Flat 34.7 min of CPU, merged 14.6. Start-up 0.982 against 0.946 us.
     - extracted_wake_time
