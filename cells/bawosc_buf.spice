* ----------------------------------------------------------------------------
* bawosc_buf.spice: rail-to-rail clock buffer on XP and XN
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
* At ss, 1.08 V and -20 C a self-biased inverter sits with almost no
* overdrive on either device and has a gain below one at 2.53 GHz, so a
* chain of them never reaches the rails. The first stage therefore takes
* its PMOS gate straight from the pad, whose mean the core holds one PMOS
* Vsg below VDD. That PMOS mirrors the core's current density, which the
* reference sets at every corner, and the NMOS biases itself through the
* feedback resistor to sink the same current.
*
* The second stage is a self-biased inverter, so its output mean sits at its
* own threshold, and it drives the output inverter DC-coupled. The output
* inverter has a P/N of 3 against 2.5 in the second stage. The PMOS is the
* weaker device at large overdrive, and the higher ratio raises the high
* level at the slow corner and centres the duty cycle.
*
* While disabled MID2 is pulled to VDD, so CLK and CLKB are held low.
.subckt bawosc_buf_side X IN1 FB1 IN2 FB2 EN OUT VDD VSS

* pad-biased gain stage
* Top plate on the high-impedance input, bottom plate on the driven node.
Xcc1  IN1   X     cap_cmim w=4u l=4u                                                            $ 24 fF, about 0.8 of the pad swing reaches IN1
Xrf1  MID   FB1   VSS  rhigh w=0.5u l=40u                                                       $ about 110 kohm, input corner far below 2.53 GHz
Xpa   MID   X     VDD  VDD  sg13_lv_pmos w=7u l=0.2u ng=1 ad=2.1p as=2.1p pd=14.6u ps=14.6u        $ 0.2 um: more current at slow than 0.13 um for the same typical current; wider loads the pad
Xna   MID   IN1   FT1  VSS  sg13_lv_nmos w=2.5u l=0.15u ng=1 ad=0.75p as=0.75p pd=5.6u ps=5.6u     $ wide enough to sit near VT, most gm per current
Xnf1  FT1   EN    VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.75p as=0.75p pd=5.6u ps=5.6u     $ footer as wide as the stage
Xpu1  MID   EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u     $ holds MID and IN1 at VDD while disabled

* self-biased stage
Xcc2  IN2   MID   cap_cmim w=5u l=5u                                                            $ 37.5 fF, about 0.75 of the first-stage swing reaches IN2
Xrf2  MID2  FB2   VSS  rhigh w=0.5u l=40u                                                       $ equal to the first stage
Xpb   MID2  IN2   VDD  VDD  sg13_lv_pmos w=5.5u l=0.15u ng=1 ad=1.65p as=1.65p pd=11.6u ps=11.6u   $ P/N of 2.5, threshold near VDD/2
Xnb   MID2  IN2   FT2  VSS  sg13_lv_nmos w=2.2u l=0.15u ng=1 ad=0.66p as=0.66p pd=5u ps=5u         $ larger raises the slow swing but adds crowbar current at typ
Xnf2  FT2   EN    VSS  VSS  sg13_lv_nmos w=2.2u l=0.13u ng=1 ad=0.66p as=0.66p pd=5u ps=5u         $ footer as wide as the stage
Xpu2  MID2  EN    VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u     $ holds MID2 and IN2 at VDD while disabled

* output inverter into 20 fF
Xpc   OUT   MID2  VDD  VDD  sg13_lv_pmos w=4.2u l=0.15u ng=1 ad=1.26p as=1.26p pd=9u ps=9u         $ P/N of 3, see above
Xnc   OUT   MID2  VSS  VSS  sg13_lv_nmos w=1.4u l=0.15u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u     $ sized for 20 fF, nearly all of its current charges the load

* estimated wire loads
* The kit's cap_cmim model leaves out the bottom plate to substrate.
Cbp1   X     VSS  2f     $ estimate, MIM bottom plate
Cbp2   MID   VSS  3f     $ estimate, MIM bottom plate
Cwin1  IN1   VSS  0.5f   $ estimate, input wire
Cwmid  MID   VSS  1f     $ estimate, first-stage output wire
Cwin2  IN2   VSS  0.5f   $ estimate, input wire
Cwmid2 MID2  VSS  1f     $ estimate, second-stage output wire
Cwout  OUT   VSS  2f     $ estimate, output wire

.ends bawosc_buf_side
