==================================
bawosc datasheet
==================================

1 Description
=============

bawosc is a duty-cycled 2.53 GHz reference oscillator for a body-area radio
in IHP SG13G2, on sg13_lv devices at 1.08 V to 1.32 V and -20 C to 85 C. An
off-chip BAW resonator sits between the pads XP and XN. A complementary
cross-coupled pair, AC-coupled through MIM capacitors, sustains it, and its
NMOS and PMOS pairs share one tail current. From the enable edge the tail
runs at three times its nominal current, until a peak detector sees about
0.4 V of differential swing. The sequencer then returns the tail to nominal
and raises READY. Two buffers turn the pad voltages into the clocks CLK and
CLKB.

Every figure in this datasheet comes from one ``.ci/run`` on a clean clone
at commit 5d5cc34 (run record ci_time, run 14), unless the text names
another run. The core and the bias
are drawn, and the top-level benches simulate merged copies of their
extracted netlists (``make extracted``). The detector and the buffer are
simulated as schematics with junction areas and estimated wire loads. Only
the model start-up of section 8 and of the model records comes from the
Verilog-A model of the core, and the text says so wherever it is given.

2 Pins
======

The analog top level has the pins below. The sequencer sits beside it and
runs from a 32 MHz clock.

=============  =========  ===================================================
Pin            Direction  Description
=============  =========  ===================================================
VDD, VSS       supply     1.08 V to 1.32 V
IREF           input      10 uA reference current, sunk while EN is high
EN             input      enable of core, bias and buffer, asynchronous
BOOST          input      tail at three times nominal while high
DET_EN         input      detector enable
DET            output     differential amplitude above the threshold
XP, XN         analog     resonator pads
CLK, CLKB      output     2.53 GHz clocks, each for a 20 fF load
=============  =========  ===================================================

The sequencer bawosc_seq has these pins.

=============  =========  ===================================================
Pin            Direction  Description
=============  =========  ===================================================
clk            input      32 MHz clock
en             input      enable, also its asynchronous reset
det            input      DET from the detector
boost          output     high from the enable edge until the end of boost
det_en         output     high from four clocks after the reset release
                          until the end of boost
ready          output     high after the detector ended the boost
timeout        output     high after the counter ended the boost
=============  =========  ===================================================

3 Operation
===========

BOOST rises with EN through one gate. A two-flop synchronizer releases the
sequencer's reset, and DET_EN rises four clocks later, which blanks the
detector while the bias and the core's common mode settle. DET passes a
two-flop synchronizer and ends the boost only when it is high on two
consecutive clocks. BOOST and DET_EN then fall and READY rises. If DET is
not seen, a counter ends the boost no later than 3.0 us after the enable
edge, TIMEOUT rises and READY stays low. EN falling returns every output
low within one gate delay. While EN is low the IREF switch is open, every
bias node is pulled to VSS, and CLK and CLKB are held low.

Start-up is taken from the enable edge to the later of the boost release
and the last entry into the band within 1 dB of the final amplitude, the
mean envelope over the last 100 ns of a 2.5 us wake. A wake that times out
has no start-up figure.

4 Electrical characteristics
============================

The table gives the figures at the three corners: typ (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C, worst-case resistors and capacitors) and fast (ff,
1.32 V, 85 C, best-case resistors and capacitors). Figures marked E come
from the top level with the extracted core and bias, and figures marked S
from schematic block benches. The figures of this section were printed by
one ``.ci/run`` on a clean clone at commit 5d5cc34 (run record ci_time,
run 14), except where another run record is named.

================================  ====  ===========  ===========  ===========  ==========
Figure                            From  typ          slow         fast         Limit
================================  ====  ===========  ===========  ===========  ==========
Start-up (us)                     E     0.888        1.041        1.006        2.0 max
Boost release (us)                E     0.737        0.862        0.800
Amplitude, differential (mV)      E     544.2        447.1        503.5        300 min
Frequency after a wake (GHz)      E     2.52919      2.52907      2.52928      see note
Supply current, settled (mA)      E     0.7351                                 0.75 max
Disabled current (nA)             E                               87.4         100 max
Disabled, 20 samples (nA)         E                               83.1-92.1    100 max
Duty cycle at VDD/2 (%)           E     49.70        49.51        50.15        45 to 55
Duty cycle, 20 samples (%)        E     49.12-49.94  48.71-49.74  49.64-50.72  45 to 55
CLK swing, share of VDD (%)       E     101.9        90.3         99.0         80 min
Buffer loop phase margin (deg)    E     81.3         77.7         80.6         45 min
Buffer start-up (ns)              E     70.5         97.3         54.4         100 max
Detector threshold (mV)           S     401.8        387.0        421.0        340 to 460
Detector current (uA)             S     24.4         22.8         26.0         40 max
G/Gcrit, nominal bias             E     1.859        1.922        1.581        1.5 min
Pad loads over Gcrit              E                               0.091        0.10 max
Phase noise at 100 kHz (dBc/Hz)   E     -123.4       -124.1       -122.6       estimate
================================  ====  ===========  ===========  ===========  ==========

These figures sit within 10 % of their limits: the supply current at typ
(0.7351 mA against 0.75 mA), the buffer start-up at slow (97.3 ns against
100 ns), G/Gcrit at fast (1.581, and 1.521 on the flat netlist, against
1.5), the pad loads at fast (0.091 against 0.10) and the worst disabled
current over 20 samples (92.1 nA against 100 nA). The last two are the
plan's and the project's own rows.

The frequency is within 0.1 % of 2.53 GHz at typ and within 0.5 % at every
corner, as the specification asks. The benches integrate with the
trapezoidal rule at a 4 ps step, which reads about 250 ppm below a 2 ps run,
and Lm of 82.91 nH was chosen from a 2 ps run at typ on the extracted core
and bias (run record lm_select, on the layout before the pairs were drawn
symmetric). Across 1.08 V to 1.32 V at typ the frequency stays within
8.5 ppm of its 1.2 V value (limit 200 ppm). The duty and pushing benches
start at the enabled operating point and seed the resonator 1 ns in with
the seed whose envelope does not drift (benches/seeds.spice, made by
``make seeds``). Those seeds give 447.29, 543.59 and 503.96 mV at slow,
typ and fast on the settled supply run (run record current_split). The
duty and supply benches' envelope then moves by at most 0.014 % across
their read window at the corners and 0.52 % in a mismatch sample
(duty_settling and supply_settling, limit 1 %), and the pushing bench's by
at most 0.081 % across its 100 ns window (pushing_settling, limit 1 %).
The wake bench ends at 2.2 us, and its final amplitude differs from the
same window 200 ns earlier by at most 0.008 % (wake_settling, at fast). Typical wakes on the
extracted core from seeds of +0.3 mV and -0.3 mV both start up at
0.959 us (run record r8_seeds at commit 6d3c4c0, before the buffer's fifth cut), so the sign of the seed
does not matter. Under 20 mismatch samples
at typ the detector threshold stays within 366.9 to 429.3 mV and DET never
rises early. The phase noise is a Leeson estimate from .noise, because
ngspice has no periodic noise analysis.

The G/Gcrit row comes from core_gm on the merged extracted core with the
detector and the buffer on the pads. Their inputs take 32.5 uS
differential at fast, 0.091 of the critical conductance (pad_load, against
the plan's 0.10), and 27.1 and 25.5 uS at typ and slow. Magic's flat
netlist of the same core reads about 4 % lower, because the kit's PSP model
gives a multi-finger device less capacitance than the same fingers as
separate devices. The drawn core's own configuration judges the flat
netlist with a resistor and a capacitor per pad in place of the detector
and buffer (15.4 kohm and 34.0 fF at fast, from pad_load) and reads 1.848,
1.786 and 1.521 at slow, typ and fast (core_margin, bench bias). At ff,
1.08 V, 85 C the merged netlist with the real loads reads 1.513 (core_gm
at that crossing, one run at commit 26adab6 with this buffer).

The supply current on the settled oscillator divides between the blocks
as the table below gives (run record current_split, a zero-volt source in
each block's and each buffer stage's supply, nominal bias, detector off,
61 to 81 ns after the seed). The plan's budget is given at typ.

=========================  ======  ======  ======  ======
Block (uA)                 typ     slow    fast    Budget
=========================  ======  ======  ======  ======
core                       239.7   221.1   242.4   240
bias and reference         19.6    17.3    21.0    20
detector, off              0.0     0.0     0.1     0
buffer bias                10.4    9.4     11.2
buffer gain stages 1       118.6   110.7   105.6
buffer gain stages 2       157.3   118.5   161.8
buffer output inverters    189.5   141.8   238.0
buffer, whole              475.8   380.3   516.6   415
total                      735.1   618.8   780.1   675
=========================  ======  ======  ======  ======

The gain stages draw more than their bias because the pad swing drives
them as class-AB inverters, and the output inverters draw about C V f on
their 20 fF loads. The buffer misses its budget, and the total misses the
plan's 0.675 mA, after three recorded attempts (run record buffer_power).
The specification's 0.75 mA is met.

At the crossings of the ranges (run record crossings, extracted core and
bias, made before the buffer was rebuilt) every row of the core, the bias
and the detector holds. For the rebuilt buffer the buffer record runs the
slow crossing, ss, 1.08 V, -20 C with best-case resistors and
capacitors: 82.34 % of VDD with no mismatch and 74.48 to 87.50 % over 20
samples, so six samples miss 80 % (run record buffer_swing). At ss,
1.08 V, 85 C the swing falls below 80 % of VDD, and further under
mismatch (review wakes at commit b8afe92 on the extracted core and bias
with the schematic detector and buffer, not kept as a run record; bawosc
design review, section 2, row T1). Over 20 samples at slow the swing is
84.30 to 93.48 %. The duty bench at each crossing starts from a seed found
by a settled run at the same crossing.

5 Layout
========

The core and the bias are drawn by layout/bawosc_layout.py from the kit's
PCells, and each passes the kit's DRC, LVS and extraction in its own
configuration (signoff/bawosc_core.toml and signoff/bawosc_bias.toml). The
core is 31.4 by 53.2 um. Its 25 nominal and 50 boost tail fingers are
interleaved 1:2 in a common-centroid array of five rows with a dummy row
above and below and a dummy at each row end, inside a ptap ring. Each
cross-coupled pair is split into two halves that are mirror images about
the cell's axis, with XP and XN swapped (NMOS ABBA and BAAB, PMOS AABBBB
and AAAABB), and the tracks of the two halves cross once on the axis. The
PMOS pair sits in one NWell with its ntap ring. Over the PMOS drain
crossing a Metal4 plate tied to VDD gives the Metal3 half the capacitance
that the Metal2 half takes from the NWell below. The coupling capacitors and
the gate and common-mode resistors are mirrored about the same axis, and XP
and XN run on Metal4 to the cell edge. On the extracted core a wiring
capacitance differs from its mirror image by at most 0.027 fF
(pair_symmetry, limit 0.05 fF), and the differences of one net sum to at
most 0.078 fF (pair_net_spread, limit 0.1 fF), both from
signoff/bawosc_core.toml in clean-clone run 11. Under
the 0.5 V common-mode fall at enable that puts at most about 40 uV on a
pad, a seventh of the 0.3 mV seed of the start-up row.

.. image:: img/bawosc_core.png

The bias holds an NMOS row in a ptap ring, a Metal3 track channel and a
PMOS row in an NWell with its ntap ring. The VT diode has a dummy on each
side, and the PMOS mirror is drawn ABBA with dummies.

.. image:: img/bawosc_bias.png

The project's own measure of LU.b and of the wide-line spacing rules
(``make layout-rules``) finds no violation in either cell. Extraction adds
about 16 fF to each pad, against the plan's 20 fF. On the layout before
the pairs were drawn symmetric (commit c07a16c, read from the divider
ratio at 2.53 GHz on the extracted core against the schematic) it added 2.8 to 3.2 fF to each NMOS gate
node and 1.7 to 1.8 fF to each PMOS gate node, which is 21 % and 6 % of
the device gate capacitance and 4.2 to 4.7 % and 1.5 % of the coupling
network's. The symmetric redraw adds up to 0.8 fF more on a gate node, and
these ratios have not been read on it again. Both plots are made by
scripts/layout_png.py from the built GDS.

6 Typical curves
================

The wake at the three corners is shown below, with the differential
envelope on a log scale and BOOST beneath it.

.. image:: img/wake.png

The frequency change against supply at typ, relative to 1.2 V, is shown
below.

.. image:: img/pushing.png

Both plots are made by scripts/plots.py from the clean-clone run at
commit 5d5cc34 (run 14), with the extracted core and bias.

7 Open items
============

The IP is not signed off. The rows and parts below are open, and
signoff/pending lists each with its figure.

- Two review records miss their aim. A symmetric wake with no seed starts
  up from the simulator's own rounding instead of ending in TIMEOUT, and a
  typical wake at a 2 ps step moves start-up by 4.0 % and frequency by
  237 ppm against the 4 ps step of the benches.
- The whole IP draws 0.735 mA at typ on a settled oscillator, which meets
  the specification's 0.75 mA but not the plan's 0.675 mA budget.
- The buffer swing at the slow crossing with best-case passives falls to
  74.48 % in the worst of 20 samples. At ss, 1.08 V, 85 C the swing falls
  below 80 % of VDD, and further under mismatch.
- G/Gcrit at ff, 1.08 V, 85 C, the plan's binding case, is not judged in
  CI. It read 1.513 in one run on the merged netlist with the real loads,
  and the core configuration's flat netlist has not been run there.
- The detector threshold at the passive crossings has not been run under
  mismatch. The threshold there (455.4 and 356.5 mV) leaves the 340 to
  460 mV window once the typical mismatch spread is added.
- The noise and core_stability benches still load the pads with lossless
  15 fF stand-ins, and the supply points of the grid in section 8 are not
  read settled.
- Five deck measurements and the plot script have no known-answer test,
  and the layout rule script counts an uncontacted P+ island as a tie.
- The detector and the buffer are not drawn. The buffer's layout must keep
  its first-stage output within about 1 fF of its own gates, and its
  neutralisation crosses four nets over the axis (bawosc design review,
  rows Q3 and Q4).

8 Supply and temperature
========================

The wake and the supply current were run at the typical process, with
typical resistors, capacitors and HBTs, at every combination of 1.08, 1.2
and 1.32 V with -20, 27 and 85 C (run record datasheet of 2026-12-24,
``make datasheet``). The wake and supply figures come from the extracted
core and bias with the detector and the buffer as schematics, and the
model column from the Verilog-A model's own wake, fitted at each
combination on the same netlists. Every run of the record was made at
commit da63f3c, with the buffer before it was rebuilt for power, and its
supply column read 300 to 400 ns after a seed, before the oscillator had
settled. Its amplitude column reads lower than the present design (481.7 mV
at 1.2 V and 27 C, against 544.2 mV in section 4), so it does not describe
the present IP. The record has not been made again. The wake energy is
the supply energy from the enable edge to the start-up time.

The table below gives the figures at each combination. The model error is
the model's start-up against the transistors', in percent.

=======  ========  ========  =======  =========  =========  ========  ========  =====
VDD (V)  Temp (C)  Start-up  Supply   Amplitude  Frequency  Energy    Model     Model
                   (us)      (mA)     (mV)       (GHz)      (nJ)      (us)      (%)
=======  ========  ========  =======  =========  =========  ========  ========  =====
1.08     -20       0.981     0.673    433.6      2.5293     0.858     0.960     2.1
1.08     27        1.016     0.657    431.1      2.5293     0.884     1.038     2.1
1.08     85        1.178     0.623    412.4      2.5293     1.008     1.172     0.5
1.20     -20       0.870     0.764 *  490.3      2.5293     0.932     0.895     2.8
1.20     27        0.950     0.743    481.7      2.5293     1.036     0.940     1.0
1.20     85        1.083     0.706    452.1      2.5293     1.164     1.077     0.6
1.32     -20       0.841     0.837 *  527.5      2.5293     1.093     0.832     1.0
1.32     27        0.925     0.812 *  510.3      2.5293     1.224     0.918     0.8
1.32     85        1.062     0.772 *  472.6      2.5293     1.401     1.057     0.4
=======  ========  ========  =======  =========  =========  ========  ========  =====

Start-up stays below 1.18 us and the amplitude above 412 mV at every
combination. At 85 C the wake is slower and the amplitude lower, and the
wake energy rises with supply and temperature from 0.86 to 1.40 nJ. The
supply current marked * exceeds 0.75 mA, which the specification sets at
1.2 V and 27 C only. ``signoff sim`` judges the row at every corner it is
given, so those four runs are recorded as failed, with their figures. The
frequency is printed to five digits (0.1 MHz), which does not resolve the
pushing of section 4. The model starts up within 2.8 % of the transistors
at every combination.

The wake figures against supply are shown below, one curve for each
temperature, with the model's start-up dashed.

.. image:: img/datasheet_wake.png

The supply current, amplitude and frequency against supply are shown
below. An open point comes from a run recorded as failed.

.. image:: img/datasheet_steady.png

Both plots are made by scripts/datasheet_plots.py from the run record
(``make datasheet-plots``).

9 Behavioural model
===================

A Verilog-A model of the sustaining amplifier (model/bawosc_amp.va) and of
the detector (model/bawosc_det.va) carries the runs that are too long for
transistors. Across XP and XN the amplifier is a limiting negative
conductance, G/(1 + (G A/Ilim)^n)^(1/n) at the peak amplitude A, with a
parallel loss and capacitance. G, Ilim, n and the capacitance blend from
nominal to boost through a lagged BOOST node, and the conductance comes up
after EN through an RC node whose level sets a tanh switch, as the bias
start-up does. The detector compares the lagged envelope with its threshold
and raises DET after its latency. ``make model`` compiles both with
OpenVAF.

The model bench (``signoff sim signoff/bawosc.toml model``) fits every
parameter at its corner from short block runs on the extracted core and
bias with the detector and buffer as loads, then wakes the model and the
transistors on the same BVD resonator and sequencer. The block runs are an
enable edge with the detector armed after the sequencer's blanking, a
boost release, and amplitude steps at nominal and at boost, the boosted
steps starting from the boosted operating point with the detector armed.
Both wakes are halted at 1.8 us, not at the wake bench's 2.2 us. The table
below gives the fit and the two start-ups at the three corners (run record
model_agreement, at commit f00de00, ``make record-model-agreement``).

==================================  ========  ========  ========
Figure                              typ       slow      fast
==================================  ========  ========  ========
G at nominal, small signal (mS)     0.611     0.642     0.505
G at boost, small signal (mS)       1.312     1.157     1.132
G at boost over nominal             2.15      1.80      2.24
Loss (mS)                           1.019     0.570     0.985
Shape n, nominal                    2.03      1.97      2.08
Shape n, boost                      3.22      3.53      3.64
Fit residual (%)                    2.8       6.4       2.5
Capacitance, nominal (fF)           45.8      47.1      45.0
Enable delay to half (ns)           94.7      116.9     75.7
Boost lag (ns)                      1.69      2.06      1.70
Detector threshold (mV)             386.1     371.9     405.4
Detector latency (ns)               18.1      17.6      18.5
Start-up, model (us)                0.940     1.103     1.135
Start-up, extracted (us)            0.950     1.087     1.136
Model error (%)                     1.01      1.43      0.06
==================================  ========  ========  ========

At typ and slow the extracted start-up is the wake bench's to within
0.1 %. At fast the envelope still relaxes after 1.7 us, so the amplitude
read over the last 100 ns of the halted wake is 0.32 % above the 2.2 us
wake's (421.9 against 420.5 mV) and the start-up 0.4 % earlier (1.136
against 1.141 us), and the model's start-up moves with it.

The specification's model_agreement row asks for 15 % at typ. The planted
fault that ties the boost fingers' gate to VSS leaves the model bench in
agreement, because its fit sees the same faulty netlist, and it is caught by
the fit bench's g_boost_ratio row (at least 1.5), which reads about 1.0.

Start-up over kT/C seeds was run on the model alone (run record
model_seeds, ``make record-model-seeds``). Over 1000 seeds at typ, each a
Gaussian draw of 0.3 mV rms on Cm and the current of equal energy in Lm,
the median start-up is 0.949 us and the 99.9 % start-up 1.107 us, with no
seed over 2 us (commit 2916e80). Its fit loaded the core with the buffer's
fourth cut, whose input capacitance is about 1 fF below the present
buffer's.
