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
