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

Every figure in this datasheet comes from the schematic, with junction areas
and estimated wire loads, in the run ``signoff run signoff/bawosc.toml -j 7``
at commit f3bb86f (run record r6_cpu_time), unless the text names another
run. No block is drawn yet, and no figure comes from an extracted netlist
or from a model.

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
1.32 V, 85 C, best-case resistors and capacitors).

================================  =========  =========  =========  ==========
Figure                            typ        slow       fast       Limit
================================  =========  =========  =========  ==========
Start-up (us)                     0.938      1.128      1.084      2.0 max
Boost release (us)                0.768      0.925      0.862
Amplitude, differential (mV)      510.9      410.9      476.5      300 min
Frequency after a wake (GHz)      2.52943    2.52930    2.52950    see note
Supply current, nominal (mA)      0.683                            0.75 max
Disabled current (nA)                                   74.3       100 max
Duty cycle at VDD/2 (%)           50.63      52.13      50.48      45 to 55
CLK swing, share of VDD (%)       103.9      59.5       101.9
Detector threshold (mV)           401.1      386.3      420.3
Detector current (uA)             24.6       23.2       26.1
G/Gcrit, nominal bias             1.958      2.020      1.692      1.5 min
Phase noise at 100 kHz (dBc/Hz)   -123.3     -124.1     -122.6     estimate
================================  =========  =========  =========  ==========

The frequency is within 0.1 % of 2.53 GHz at typ and within 0.5 % at every
corner, as the specification asks. The benches integrate with the
trapezoidal rule at a 4 ps step, which reads about 250 ppm below a 2 ps run,
and Lm of 82.92 nH was chosen from a 2 ps run at typ (run record
lm_select). Across 1.08 V to 1.32 V at typ the frequency moves by 13.8 ppm
(limit 200 ppm). Under 20
mismatch samples at typ the duty cycle stays within 49.79 to 51.74 %. At
slow the clock is slew-limited, so its duty cycle depends on the threshold
of the stage it drives: 57.3 % at 0.45 VDD and 47.1 % at 0.55 VDD, from the
buffer's review runs. The phase noise is a Leeson estimate from .noise,
because ngspice has no periodic noise analysis.

Of the 0.683 mA at typ, the buffer takes about 420 uA in its own design
runs, and the core tail and the bias take the rest. The buffer's first stage
copies the core's current density, so its current rises while the core is
boosted.

5 Typical curves
================

The wake at the three corners is shown below, with the differential
envelope on a log scale and BOOST beneath it.

.. image:: img/wake.png

The frequency change against supply at typ, relative to 1.2 V, is shown
below.

.. image:: img/pushing.png

Both plots are made by scripts/plots.py from the wake and pushing runs of
that sign-off run, on the schematic.

6 Open items
============

The IP is not signed off. The rows and parts below are open, and
signoff/pending lists each with its figure.

- CLK swings only 0.25 to 0.89 V at slow, and 20 mismatch samples at slow
  spread its duty cycle from 37.75 to 70.57 %.
- The Verilog-A model, its agreement row, the drawn core and bias, the
  extracted wake and pushing, and the project's own layout-rule script are
  not built yet.
- The detector's sinks dip for about 90 ns after DET_EN rises, its
  threshold has no mismatch row yet, the duty bench reads before the slow
  amplitude has settled, and the buffer benches hold the pad at a fixed
  level below VDD.
