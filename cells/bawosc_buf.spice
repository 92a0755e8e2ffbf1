* ----------------------------------------------------------------------------
* bawosc_buf.spice: self-biased clock buffer on XP and XN
* ----------------------------------------------------------------------------

.subckt bawosc_buf XP XN EN CLK CLKB VDD VSS

* one side on each pad
Xside1  XP  AP1  AP1  AP2  AP2  EN  CLK   VDD VSS  bawosc_buf_side
Xside2  XN  AN1  AN1  AN2  AN2  EN  CLKB  VDD VSS  bawosc_buf_side

.ends bawosc_buf

* ---------------------------------------------------------------------------
* One side, pad to clock
* ---------------------------------------------------------------------------

* FB1 and FB2 are the far ends of the feedback resistors. The cell ties each
* to its stage input, and the loop bench breaks the loops there.
*
* Both stages are AC-coupled and self-biased, and the second one drives the
* clock load itself. At ss, 1.08 V and -20 C the inverters sit near
* threshold and have a gain near one at 2.53 GHz, so no stage reaches the
* rails there. A DC-coupled driver then shifts the small-swing clock by its
* threshold offset and by rectification of the core's second harmonic,
* which set the duty cycle. With its own feedback resistor the output stage
* holds the mean of the clock at its own threshold instead.
*
* Footers stay at the minimum length: in this kit a longer channel leaks
* more at ff and 85 C, the same effect that gives 0.15 um its current.
.subckt bawosc_buf_side X IN1 FB1 IN2 FB2 EN OUT VDD VSS

* first stage, from the pad
* Top plate on the high-impedance input, bottom plate on the pad node.
Xcc1  IN1   X     cap_cmim w=4u l=4u                                                           $ 24 fF, about 0.65 of the pad swing reaches IN1
Xrf1  MID   FB1   VSS  rhigh w=0.5u l=40u                                                      $ about 110 kohm, input corner far below 2.53 GHz
Xpa   MID   IN1   VDD  VDD  sg13_lv_pmos w=5u l=0.15u ng=1 ad=1.5p as=1.5p pd=10.6u ps=10.6u    $ P/N of 2.5 in both stages
Xna   MID   IN1   FT1  VSS  sg13_lv_nmos w=2u l=0.15u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ 0.15 um: twice the slow-corner current density of 0.13 um, threshold near VDD/2
Xnf1  FT1   EN    VSS  VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u      $ footer as wide as the stage, off leakage sets the standby share
Xpu1  MID   EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ holds MID and IN1 at VDD while disabled

* output stage into 20 fF
Xcc2  IN2   MID   cap_cmim w=5u l=5u                                                           $ 37.5 fF, about 0.7 of the first-stage swing reaches IN2
Xrf2  OUT   FB2   VSS  rhigh w=0.5u l=40u                                                      $ equal to the first stage
Xpb   OUT   IN2   VDD  VDD  sg13_lv_pmos w=7.5u l=0.15u ng=1 ad=2.25p as=2.25p pd=15.6u ps=15.6u $ same P/N and length as the first stage
Xnb   OUT   IN2   FT2  VSS  sg13_lv_nmos w=3u l=0.15u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u      $ 1.5 times the first stage, rail-to-rail edges into 20 fF at typ
Xnf2  FT2   EN    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u      $ footer as wide as the stage
Xpu2  OUT   EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ holds OUT and IN2 at VDD while disabled

* estimated wire loads
* The kit's cap_cmim model leaves out the bottom plate to substrate.
Cbp1   X     VSS  2f     $ estimate, MIM bottom plate
Cbp2   MID   VSS  3f     $ estimate, MIM bottom plate
Cwin1  IN1   VSS  0.5f   $ estimate, input wire
Cwmid  MID   VSS  1f     $ estimate, first-stage output wire
Cwin2  IN2   VSS  0.5f   $ estimate, input wire
Cwout  OUT   VSS  2f     $ estimate, output wire

.ends bawosc_buf_side
