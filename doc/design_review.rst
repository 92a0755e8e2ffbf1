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
