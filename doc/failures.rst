==================================
bawosc design failures
==================================

Each design failure met while building the circuit is kept here with its
cause and fix. Figures are from the schematic unless a note says otherwise.

1 Core and bias
===============

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Tail at 213 uA instead of 250 uA at the slow corner
     - A 2 um IREF switch dropped 0.43 V and starved the bench reference.
     - Two 6 um devices in series, leaving 0.46 V for the source.
   * - Core drew 56 nA disabled at fast, 85 C
     - The 12.5 um NMOS pair, which blocks the disabled stack, leaks
       1.9 nA/um at ff and 85 C.
     - Pair narrowed to 6 um (23 nA) and the coupling capacitors enlarged to
       win back G/Gcrit (1.69 at fast, k of about 0.78).
   * - Bias drew 44 nA disabled at fast, 85 C
     - Long NMOS leak more than short ones in this kit (reverse short-channel
       effect, 25 nA for w=2u l=1u at ff and 85 C).
     - Minimum-length logic, a series pair for the IREF switch and an EN
       footer on the l=1u mirror device (6.7 nA).
   * - core_stability read 6 to 30 mV under mismatch
     - The static XP-XN offset of a mismatched pair was read as residual.
     - The residual is measured from the settled state before the kick.
   * - A wake did not finish within 30 minutes
     - The 75 tail fingers were separate instances, doubling the device
       evaluations at every one of 630,000 time points.
     - Each tail group is one multi-finger device (ng=25 and ng=50) with the
       same finger, 37 % faster with identical G/Gcrit.

2 Detector
==========

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - 155 nA disabled at fast, 85 C
     - Four followers held at Vgs = 0 with VDD across them, and an l=1u gain
       stage, leaked.
     - Follower sources float behind the HOLD-to-replica clamp, and a
       minimum-length enable switch sits under the gain stage (9.4 nA).
   * - Trip at 360, 387 and 415 mV over the corners with the offset on the
       replica gate
     - The PMOS-mirrored string current fell at slow and rose at fast, which
       cancelled the sheet-resistance corner while the rectified output moved
       13 to 14 %.
     - The offset resistor moved into the main sink path, where it carries
       the VT-mirrored sink current (386, 401 and 420 mV).
   * - Trip moved up 15 mV with a larger comparator pair
     - The larger pair changed the comparator's systematic offset.
     - The offset resistor was shortened from 24.8 um to 23.2 um.
   * - Bench measure failed
     - A measure on v(xp,xn) inside .control finds no vector.
     - Measure on a vector made with let.
   * - Sinks at about 20 mV for 90 ns after DET_EN rises
     - LB was parked at VSS and came up through the 4.7 uA level source,
       and the follower gates followed through 200 kohm, while the sinks
       started at once and pulled HOLD and the replica down.
     - LB is parked at VDD while disabled and falls to its level through
       the diodes, so the followers are on first. The det_sinks bench reads
       the lowest sink Vds from 2 ns after DET_EN rises (269 mV at typ).
   * - Hold and replica sinks held off until LB was up gave a DET pulse
     - With the sinks off the hold node rectified the drive and rose above
       the replica, and the ready level came 145 ns after DET_EN at slow.
     - Not kept. LB is parked at VDD instead.
   * - Standby at 100.2 nA at fast, against 100 nA, with LB parked at VDD
     - An NMOS switch under the level string had VDD across it while
       disabled and leaked 22 nA at ff and 85 C.
     - The string returns to ENB, so it has no voltage across it while
       disabled (75.3 nA).

3 Buffer
========

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Duty 45.6 % at typ
     - A first stage smaller than the driver gave a gain of only 1.4 at
       2.53 GHz.
     - First stage and driver of equal size.
   * - Duty 47 % at typ
     - P/N of 1.5 made the PMOS-driven rise of CLK slower than its fall.
     - P/N of 2.5 in every stage (50.3 %).
   * - CLK stuck low
     - A DC-coupled extra inverter amplified the first stage's threshold
       offset at low frequency.
     - Removed.
   * - Duty 57 % at slow
     - An always-on series NMOS in the driver, added to match the footer,
       dropped too much while switching.
     - Removed.
   * - Duty 68 % at slow
     - At ss, 1.08 V and -20 C the self-biased inverter sits at about
       3 uA/um, its gain at 2.53 GHz is about 1.4 and CLK is a small-swing
       wave whose crossing is set by the driver's threshold.
     - See the buffer's second cut below.
   * - Loop phase margin read 253 deg
     - The current-injection ratio of the loop bench had its sign reversed.
     - Sign corrected (75.5 deg at typ).
   * - Duty 51 % at every corner, but CLK swings only 0.47 to 0.61 V at slow
     - Second cut: two AC-coupled self-biased stages on each side, the
       second driving 20 fF, hold the mean of the clock at their own
       threshold, but their gain at 2.53 GHz at the slow corner is too low
       to reach the rails.
     - Third cut below.
   * - A chain of self-biased inverters stays small-swing at slow, however
       long
     - Each self-biased inverter gains 0.6 to 0.9 at 2.53 GHz at ss,
       1.08 V and -20 C, because both its devices sit almost at threshold.
     - A first stage whose PMOS gate is biased from the pad. The core holds
       the pad one PMOS Vsg below VDD, so this PMOS copies the core's
       reference-set current density at every corner and the stage gains
       about 2 at slow.
   * - Buffer current of 490 to 560 uA at typ
     - A self-biased inverter at its threshold draws about 40 uA per um of
       total width at typ and 145 at fast, but 4 at slow, so stages sized
       for slow are costly at typ and fast.
     - The self-biased stage kept small, with the gain taken from the
       pad-biased stage (420 uA at typ).
   * - Self-biased output stage missed both rails and moved the duty cycle
       by 3 to 5 %
     - Its AC-coupled input lost about 20 % of the swing to Miller
       capacitance, and edge asymmetry moved its mean.
     - A DC-coupled output inverter after the self-biased stage.
   * - Duty 45 % at slow with equal P/N ratios
     - The PMOS is the weaker device at large overdrive.
     - Output inverter P/N of 3 against 2.5 (duty 50.5 to 52.2 %).
   * - Output stages with one PMOS biased from the pad or a replica output
       gave duty from 41 to 86 %
     - Their duty cycle followed the P/N ratio closely.
     - Rejected.
   * - A buffer-only bench with a sine drive showed 0.09 to 1.01 V at slow,
       the full duty bench 0.20 to 0.92 V
     - The pad-biased PMOS gate loads the core through its Miller
       capacitance. A 9 um device cut the slow pad amplitude from 0.20 to
       0.157 V.
     - Device cut to 7 um (0.172 V on the pad) and the buffer judged only
       on the full duty bench. At slow CLK still swings only 0.25 to
       0.89 V, listed as buffer_swing in signoff/pending.
   * - Two split-gate stages into a DC-coupled output inverter gave duty
       of 17 to 40 % at slow in a sine-driven buffer bench (a scratch deck,
       0.17 V peak on each pad through 500 ohm, not kept)
     - A reference-biased stage with its NMOS on a feedback resistor holds
       its output mean at that NMOS's Vgs, not at the next inverter's
       threshold.
     - The output inverter is AC-coupled and self-biased, so its feedback
       resistor holds its input at the mean of CLK (duty 49.3 to 50.5 %).
   * - A third, small self-biased stage before a DC-coupled output inverter
       gave 28 % duty at slow and 526 uA at typ
     - At 1.2 um of total width it could not drive the output inverter's
       gate at slow, and a self-biased stage draws crowbar current at typ.
     - Rejected.
   * - CLK swung 0.27 to 0.85 V at slow in the sine-driven bench with an
       NMOS switch in the output feedback path
     - Near VDD/2 at ss, 1.08 V and -20 C the NMOS switch is almost off, so
       the output inverter's input did not settle.
     - A CMOS switch.
   * - Slow swing in the sine-driven bench fell from 73 to 54 % once the
       drain areas were given
     - Single-finger drains of the 10 um and 6 um stage devices loaded MID
       and MID2.
     - Two fingers with a shared drain (69 %).
   * - Supply current of 0.761 mA at typ, against 0.72 mA
     - With the pads at 0.45 V differential peak the stages run class AB,
       and the 50 uA first stage and the 10 uA replica drew more than the
       sine-driven bench at 0.34 V had shown.
     - First stage cut to 40 uA, a 5 uA replica, a smaller output inverter
       (0.716 mA), with the slow swing at 82 %.
   * - buffer_start read 120 ns at slow, against 100 ns
     - The stage gates follow the pads' common-mode fall after enable,
       which settles at about 94 ns at slow, through 110 kohm bias and
       feedback resistors, and VBP is slewed by 5 uA.
     - Bias resistors of about 16 kohm and feedback resistors of about
       27 kohm (96.9 ns). Shorter feedback resistors load the stages and
       cost 6 % of slow swing.
   * - The duty bench's amplitude changed by 3 % across its window at slow
     - Seeded 60 ns after enable, the resonator saw the pads' common mode
       still falling, and the envelope dipped before it settled.
     - The seed comes 100 ns after enable (0.13 %).
   * - The amplitude change reached 4.4 % in mismatch samples at slow
     - A three-point extrapolation of the first pass's envelope is
       ill-conditioned where the envelope falls almost linearly, and it
       gave a seed of 3.7 V against about 8.5 V.
     - Two points and the resonator's own time constant, 2 Lm/Rm
       (0.02 to 0.44 % over 20 samples at each corner).
   * - buffer_start read 107.1 ns at slow on the extracted core and bias
       (96.2 ns with their schematics), against 100 ns
     - VT is within 10 mV 21 ns after enable, but VBN charges about 280 fF
       (its decoupling and the core's NMOS coupling) from 5 uA, so the
       core's tail leaves triode only near 120 ns. The pads' common mode
       rises to 0.95 V and falls 0.5 V between 60 and 110 ns, and the tail's
       rise lifts VT by 4.6 mV. The stage gates return C dV/dt through
       their bias resistors into VBP, whose 5 uA diode turned it into
       16 mV at 85 ns, and VBP passes both errors on to every self-biased
       input. With a clean pad fall in a scratch deck the buffer settled in
       47 ns.
     - Replica at 10 uA, VBP decoupling of 54 fF and bias resistors of
       about 11 kohm (84.7 ns at slow, 74.2 ns at typ, 62.1 ns at fast,
       extracted core and bias, 4 uA more at typ). The inputs still sit 7 to
       9 mV from their final level from 90 to 105 ns at slow, so a faster
       VBN in the bias block is the remaining cure.
   * - buffer_swing read 79.81 % at slow_bcs (ss, 1.08 V, -20 C,
       best-case resistors and capacitors) after the first swing repair,
       against 80 %
     - At slow the first stage, the second stage and the output inverter
       gain only about 1.5, 1.2 and 1.05 at 2.53 GHz, and the low rhigh
       sheet and MIM corner take a fifth of the swing. Longer feedback
       resistors (about 54 kohm), 54 fF second-stage coupling with 27 kohm
       bias resistors and a 5 um and 2.7 um output inverter raised the slow
       mismatch samples to 89.75 to 94.20 %, but left the supply current at
       typ at 0.749 mA, with no room for a wider output inverter.
     - Kept, except the output inverter. The stage NMOS devices ran at
       15 uA/um, so they were widened to 4 um and 3 um (about 10 uA/um) and the output inverter
       returned to 4.4 um and 2.1 um. This gave 81.09 % at slow_bcs, 91.53
       to 96.20 % over 20 slow samples, duty 48.73 to 49.45 %, 0.743 mA at
       typ and 92.4 ns for buffer_start.

   * - Supply current 0.7706 mA on a settled typical oscillator, above
       the 0.75 mA limit, while the supply bench read 0.743 mA
     - The bench read 300 to 400 ns after a 2 ns seed, at 437 mV on the
       pads against 482 mV settled, and the buffer's class-AB current rises
       with the pad swing. The buffer drew 510 uA, two thirds of the whole.
     - The supply bench starts from the settled seeds, and the buffer was
       rebuilt (run records buffer_power and current_split).
   * - Buffer inputs took 90 uS differential from the pads at fast, 0.25
       of Gcrit, and left G/Gcrit 1.43 with the real loads
     - The first stage's 11 kohm bias resistor and the Miller current
       through the input devices' gate-drain overlap, which has a real part
       because the stage's gain lags at 2.53 GHz.
     - Bias and feedback resistors of 22 and 54 kohm, and the first stage
       neutralised across the sides: 30 uS at fast, G/Gcrit 1.588.
   * - Smaller stages with 100 and 200 kohm resistors met the supply
       budget (0.682 mA) but swung only 61 % of VDD at slow
     - At 2.53 GHz each stage's gain is its gm over the next stage's
       capacitance, so scaling every stage down keeps the load ratio but
       the pads still drive the same first stage input.
     - Stage sizes kept near the old ones, the current cut by a long
       first-stage PMOS instead (run record buffer_power, attempt 1).
   * - Neutralising devices as wide as half the input devices cancelled
       the pad loading fully but cost 11 points of swing at slow
     - Their overlap and junction capacitance load the other side's MID.
     - A third of the input devices, which leaves 30 uS at fast.
   * - Buffer start-up 137 ns at slow with 100 kohm bias and 200 kohm
       feedback resistors on the first stage (limit 100 ns)
     - The first stage's gates follow the pads' common-mode fall at enable
       through those resistors, and a 10 mV settling takes several of
       their time constants.
     - 22 and 54 kohm, 97.4 ns at slow.
   * - Standby 110 nA at fast and 85 C with the new stages
     - The output inverter at l=0.13u leaked 41 nA while disabled, and the
       stages' NMOS drains sat at VDD over gates at VSS.
     - Output inverter at l=0.15u, the first stage pulls MID to VSS while
       disabled (no footer), the second stage keeps its footer stacked
       under an off NMOS: 87.6 nA.
   * - Two footers in series under each stage, for a stacked disabled
       state, drew 152 nA disabled at fast
     - Gate tunnelling. With the stage NMOS on, the wide footers held the
       whole supply across their gate-drain overlap.
     - Rejected. One wide footer under an NMOS whose gate is pulled low.
   * - Swing at slow_bcs 78.1 % with no mismatch once the neutralising
       devices took the cell's own junction areas
     - They had been given 0.15 um diffusions, half the cell's
       convention, which hid about 2.5 points of swing at slow.
     - Areas of 0.3 um, and the neutralisation moved to the NMOS (2.8 um,
       the PMOS 0.8 um): 82.34 % at slow_bcs, 32.5 uS on the pads at fast.
   * - Supply 0.7488 mA at typ with the first-stage PMOS at l=0.21u
     - The lighter pad loading raised the settled amplitude from 482 to
       547 mV, and the stages' class-AB current with it.
     - l=0.23u, 0.732 mA, at a cost of about 4 points of swing at slow.

4 Top level and benches
=======================

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - DET_EN rose 81 ns after EN instead of 175 ns, and the timeout came
       at 1.5 us
     - The wake bench's adc_bridge had a band from 0.4 to 0.6 VDD that
       reads as X. Icarus takes both 0 to X and X to 1 as rising edges, so
       the sequencer counted every clock edge twice, and its two-sample
       detector filter took both samples on one edge.
     - One threshold at VDD/2 with no band. tests/test_seq_bridge.py runs
       the sequencer through the bench's bridges and checks the blanking,
       the timeout and the two-sample filter. Every wake before the fix was
       run again.
   * - Detector sinks at 20 mV in the wake, against 150 mV
     - When DET_EN rises the sinks start before the follower gates, which
       come up through 200 kohm, and pull HOLD and the replica down for
       about 90 ns. HOLD stays below the replica, so DET stays low.
     - Mended in the detector (LB parked at VDD while disabled, see the
       detector section). det_sinks now reads the sinks from 2 ns after
       DET_EN rises (det_headroom_enable row).
   * - Detector sinks read 144.6 mV at slow in the boosted wake, against
       150 mV
     - The window ran to the instant DET_EN crossed VDD/2, when the enable
       switches were already cutting the sinks off, and every minimum fell
       on that last instant.
     - The window closes 2 ns before DET_EN falls (219.4 mV at slow).
   * - A typical wake on Magic's extracted core took 34.7 min of CPU,
       against 13.1 on the schematic
     - Magic writes every finger as its own device, 143 MOS in the core
       against 6 multi-finger devices.
     - The top-level benches simulate a merged copy (make extracted), 14.6
       min of CPU. The copy reads G/Gcrit 4 % above the flat netlist, since
       the kit's PSP model gives a multi-finger device less gate and drain
       capacitance than the same fingers as separate devices.
   * - The first merged copy dropped the tail dummies
     - Dummies shorted to TAIL still load it with their gate-to-bulk
       capacitance.
     - Only dummies with every terminal on their bulk are dropped. Those on
       a signal net are merged and kept.
   * - The pushing bench read its frequencies on an oscillator that was
       still growing
     - It seeded 10 V at 2 ns, before the bias was up, and read 400 to
       500 ns. The amplitude there was 0.41 to 0.49 V and still rising,
       and the frequency falls by about 8 ppm between 0.26 and 0.46 V.
     - Each supply's run is seeded at its own settled amplitude 100 ns
       after enable and read from 150 to 250 ns. The envelope dips by up
       to 6 % 50 ns after the seed and is within 0.5 % of settled at
       250 ns, and the frequency moves by at most 3 ppm across the window.
   * - One ``.ci/run`` on a clean clone took 37.2 min, against 30 min
     - The duty bench ran a first pass at every one of its 63 runs to find
       the settled amplitude, and the sign-off starts the benches in the
       order of the specification's rows, so pushing (10.7 min) ran alone
       after the last duty run.
     - The settled seeds are a generated table (``make seeds``), so each
       duty run is one pass (about 55 s against 135 s), and pushing runs
       250 ns a supply instead of 500 ns (4.0 min against 10.7). The
       table lists a digest of each of its inputs, and a test fails when
       one changes without ``make seeds``. The next clean-clone run took
       21.0 min.
   * - The duty bench at the crossings took the seed of the corner with the
       same supply
     - The table is chosen by supply alone, and a crossing at another
       temperature or with other passives settles elsewhere (the fast seed
       is 23 % below the settled amplitude at ff, 1.32 V, 85 C with
       worst-case passives).
     - Each crossing is a corner of the crossings configuration, and the
       duty bench there takes its seed from a settled run at the same
       crossing.
   * - The pushing bench's envelope moved by up to 2.07 % across its
       100 ns read window, and the duty bench read CLK at slow with 383 mV
       on the pads against 398 mV settled
     - The settled bench extrapolated the settled amplitude from two
       windows 25 ns apart, taking the envelope to relax with the
       resonator's 2 Lm/Rm of 129 ns. The envelope of the limited
       oscillator relaxes several times more slowly, so every seed sat
       3 to 4 % below its settled amplitude (465 mV read at typ after the
       seed, against 481.7 mV in a wake).
     - The settled seed is now the seed whose envelope does not drift
       across the duty bench's read windows, found by ``make seeds`` from
       trial seeds of 8 and 12 V and two interpolation steps. The table's
       seeds drift by at most 0.007 %, and their amplitudes lie within
       0.1 % of the wakes' (398.25, 481.61 and 420.43 mV). In clean-clone
       run 11 the pushing envelope moves by at most 0.024 % and the duty
       bench's by at most 0.0015 % at the corners, and the new
       pushing_settling row holds it at 1 %.
   * - scripts/plots.py stopped with an AttributeError
     - The pushing script's frequency reader was renamed when it began to
       print the envelope's change, and the plot script, which no test
       runs, still called the old name.
     - plots.py calls read_run. A test of the plot script is still open
       (deck_measure_tests in signoff/pending).
   * - With CLKB missing, the duty bench still printed a swing of 100 %
     - An ngspice ``let`` whose right side names a missing vector fails and
       keeps the variable's old value. The swing block's count of found
       measures inherited 4 from the duty block and reached 5 with the
       reference level alone, so it printed CLK's levels as the swing.
       The sign-off voids a run that shows an ngspice error, so no figure
       of CI or of the records was taken from such a run, but the deck's
       own output was wrong.
     - Every count of found measures starts from zero.
       tests/test_deck_measures.py runs the control blocks of duty.sp and
       settled.sp on known signals, among them one with CLKB left out.
   * - Typical wakes from +0.3 mV and -0.3 mV seeds on the extracted core
       differ by 3.63 % in start-up, against 3 %
     - The boost release moved by one 31 ns sequencer clock. The drawn pair
       rows are not mirror-symmetric about the XP-XN axis.
     - The pair is drawn as its own mirror image (see the layout section).
       Both wakes now start up at 0.959 us (record r8_seeds at commit
       6d3c4c0).
   * - The sequencer's OpenROAD flow stopped with no rule for
       2_1_floorplan.sdc once pytest and the sign-off runs went side by
       side (run record ci_time, run 8)
     - The parallel make above the sign-off passed its -j and job server
       down through MAKEFLAGS, and the flow's own make then ran its
       floorplan steps out of order.
     - scripts/logic_flow.py calls the flow without the caller's make
       settings (test in tests/test_logic_flow.py).

5 Layout
========

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - LVS found one NMOS more than the schematic on TAIL
     - Each tail row has 15 fingers, so its last diffusion is TAIL, and the
       end dummy there had its gate on VSS. The comparison drops a dummy
       only when drain, gate and source share one net.
     - The last diffusion and the gate of that dummy are tied to TAIL, so
       all three terminals are on one net.
   * - Contact-bar errors (CntB.a, CntB.b2) at every tap ring corner
     - Corner strips of a ring overlap, and two contact rows drawn over the
       overlap merged into shapes that the deck reads as contact bars.
     - A contact that would overlap one already drawn is skipped.
   * - Metal1 area (M1.d) at the gate pads and Metal2 area at via stacks
     - A 0.29 by 0.26 um Metal1 pad and a 0.3 um square Metal2 pad are under
       the minimum areas (0.09 and 0.144 um2).
     - Gate pads are 0.29 by 0.32 um, and stack pads on Metal2 and up are
       at least 0.4 um square.
   * - Bias tail current 204 uA at slow on the extracted bias, against
       226 uA on the schematic
     - The IREF switches were drawn as three 2 um fingers each. At ss,
       1.08 V and -20 C the switch is barely on, and the narrow fingers
       dropped 0.41 V instead of 0.14 V, starving the bench reference.
     - Each switch keeps its single 6 um finger (226 uA at slow, extracted).
   * - core_stability printed a residual of 0.0017 mV, which the sign-off
       took for a figure without its unit prefix
     - The extracted core settles to within microvolts, far below the
       schematic estimate that first set the row.
     - The bench lists residual_mv in as_printed.
   * - The coupling fault no longer changed the simulated circuit
     - Once the core has a layout key the benches simulate the extracted
       netlist, and the patch only touched the schematic.
     - The patch also enlarges the caps in the layout's size table, and the
       caps grow outward from fixed inner edges so the larger ones still
       extract cleanly. Its entry rebuilds the GDS.
   * - Typical wakes on the extracted core from +0.3 mV and -0.3 mV seeds
       started at 0.931 and 0.965 us, 3.6 % apart
     - The pair rows were not mirror images about the XP-XN axis. XP's drain
       track ran 0.58 um from TAIL and XN's more than 1 um away, the gate
       lines of each pair sat at different heights, and the buses reached
       different lengths. The common-mode and tail steps at enable then
       gave a differential kick comparable with the seed. A wiring
       capacitance differed from its mirror image by up to 1.29 fF (XN to
       gn1 against XP to gn2).
     - Each pair is drawn as two halves that are mirror images with XP and
       XN swapped (NMOS ABBA and BAAB, PMOS AABBBB and AAAABB, both
       common-centroid). Drain tracks and gate lines change sides in one
       crossing on the axis, the bias straps are mirrored pairs, VBN forks
       round the NMOS row, and a VDD plate over the PMOS crossing balances
       its two layers. The pair_symmetry row holds the largest difference
       to 0.05 fF and pair_net_spread the summed differences of one net to
       0.1 fF. With the unnamed resistor nets paired by their place about
       the axis they read 0.027 fF and 0.078 fF.

6 Model
=======

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - The first model wake grew to about 100 V in 300 ns
     - A negative conductance that holds down to dc sees only capacitors
       across the pads (C0, Cm and its own), so the differential dc mode
       runs away at G/C, faster than the resonator grows.
     - The conductance acts through a high-pass of 0.25 ns, about the
       core's gate-bias corner, and the fit takes its in-phase share and
       its susceptance out of the measured admittance. The mode is stable
       while 0.25 ns times the small-signal G stays under the 1.05 pF
       across the pads.
   * - The limiting form alone fitted the measured conductance with a 54 %
       residual
     - The fundamental current of the extracted core peaks near 0.45 V
       (nominal) and then falls, because the pair runs out of headroom, so
       the net conductance reaches zero at a finite amplitude. A limited
       current can only saturate.
     - A parallel loss is fitted with G, the limit and the shape. At
       nominal the four fit to 0.3 % (rms over the largest conductance).
   * - Fitted alone, the boosted curve traded G against the loss (G of
       10 mS against 8.7 mS of loss)
     - The boosted conductance is close to a parabola over the driven
       range, which fixes only the small-signal value and the curvature.
       The high-pass then adds a susceptance in proportion to G, so the
       pads would gain about 150 fF once the limiting set in.
     - The loss is fitted at nominal and held for boost, where G, the limit
       and the shape are fitted (2.8 % residual at typ).
   * - The planted boost fault stopped the fit bench instead of failing
       the g_boost_ratio row
     - With the boost fingers on VSS the release has no conductance step,
       so its lag ran to the end of its range.
     - Below a 10 % step the boost lag stands at its floor, which leaves the
       model unchanged, and the bench prints the ratio.
   * - A block run with a current that was not a number was fitted, and
       failed only as a lag at the edge of its range
     - The period reader took NaN samples into the phasors, and the later
       fits read the NaN as a poor residual.
     - The period reader refuses a window whose voltage or current is not
       a number (test on synthetic block runs).
   * - The model wake started 24 % early at 1.2 V, -20 C and 1.32 V, 85 C
     - The pads had no dc path to ground, so the operating point failed
       and ngspice's transient fallback left a differential charge about
       25 times the seed.
     - 1 Gohm from each pad to ground (within 2.8 % at all nine supply and
       temperature points, datasheet record).
   * - CI on a clean clone took 38.6 min and 215 CPU-min, against 30 min
       and 180 CPU-min
     - The model bench starts after the wakes and the 63 duty runs, as the
       locked rows are ordered, and its single-thread transistor wake of
       2.52 us ends the spec check. The boost fault refits three corners
       after it.
     - The duty, settled and pushing benches start at the enabled
       operating point and seed the resonator 1 ns in, instead of 100 ns
       after an enable edge (65 s of CPU a duty run at typ before, about
       34 s on average over the mismatch runs after). det_trip ends at 0.7 us, above any passing trip (64 to 42 s).
       The model bench halts its wakes at 1.8 us. pytest and the three
       sign-off runs go side by side: 27.5 min and 174.7 CPU-min (run
       record ci_time, run 9). The same work took 30.8 min and
       197.9 CPU-min in run 10. The wakes then end at 2.2 us with their
       settling judged (wake_settling), det_trip at 0.6 us, and the fit
       bench leaves out the detector ramps and runs its boosted steps from
       the operating point in a deck of their own (220 ns the longest
       deck, against 310 ns), niced below the transistor wake: 23.4 min
       and 149.9 CPU-min (run 11).
   * - The model bench's slow transistor wake stopped with 'timestep too
       small' at 1.8 us (run record model_agreement at commits e3c91b5 and
       8ced78c)
     - The run was ended at 1.8 us on a time breakpoint, first as the
       .tran stop and then with 'stop when time > 1.8u', and at slow both
       left a last step of 5e-24 s. The same wake halted at 1.79 us failed
       alike and at 1.81 and 1.82 us did not, so a safe stop time cannot
       be told in advance.
     - The deck keeps its full transient (2.52 us then, 2.2 us now) and
       halts on a ramp source that reads the time in us (stop when
       v(stopclock) > 1.8), which sets no
       breakpoint, so the steps up to 1.8 us are the wake bench's own.
   * - make seeds stopped: the trial seeds of 8 and 12 V did not bracket
       the settled seed at typ
     - The rebuilt buffer loads the pads less, and the settled amplitude
       rose from 482 to 548 mV, a seed of 12.2 V.
     - Trials at 9 and 15 V. The two interpolation steps then reach
       0.014 % of drift at most.
   * - The first current_split record printed every block's current with
       the wrong sign
     - The zero-volt sources sit from VDD into each block, so their
       current is positive, unlike the supply source's.
     - The record script reads them unnegated. The wrong record was
       deleted before commit.
