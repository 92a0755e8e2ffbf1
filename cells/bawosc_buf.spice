* ----------------------------------------------------------------------------
* bawosc_buf.spice: reference-biased clock buffer on XP and XN
* ----------------------------------------------------------------------------

.subckt bawosc_buf XP XN VT EN CLK CLKB VDD VSS

Xbias  VT  EN  VBP ENB VDD VSS                          bawosc_buf_bias
Xside1 XP  VBP AP1 AP1 AP2 AP2 AP3 AP3 EN ENB CLK  VDD VSS  bawosc_buf_side
Xside2 XN  VBP AN1 AN1 AN2 AN2 AN3 AN3 EN ENB CLKB VDD VSS  bawosc_buf_side

.ends bawosc_buf

* ----------------------------------------------------------------------------
* PMOS bias replica and enable inverter
* ----------------------------------------------------------------------------
* A bias unit on VT sinks 10 uA through a PMOS diode of the gain stages'
* length, so every stage PMOS carries a multiple of the reference at every
* corner, whatever Vtn + |Vtp| leaves of VDD.
*
* The stage gates return their bias currents to VBP while the pads' common
* mode falls after enable, and VT is pulled up a few mV as the core's tail
* leaves triode. Both reach every stage through VBP, so the replica runs at
* 10 uA for half the impedance of 5 uA, and the decoupling is kept small so
* that VBP is down early.
.subckt bawosc_buf_bias VT EN VBP ENB VDD VSS
XMR    VBP   VT    RF    VSS   sg13_lv_nmos w=2u    l=1u    ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ one bias unit, 10 uA
XMRF   RF    EN    VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ footer, blocks the l=1u leakage while disabled
XPR    VBP   VBP   VDD   VDD   sg13_lv_pmos w=2u    l=0.15u ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ 5 uA/um, the density of every stage PMOS
XPRU   VBP   EN    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ holds VBP at VDD while disabled
XCBP   VBP   VSS               cap_cmim     w=6u l=6u                                            $ 54 fF, holds VBP against the gate swing, larger slows VBP's fall at enable

* enable inverter
XIEP   ENB   EN    VDD   VDD   sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u  ps=1.8u   $ minimum, drives two switch gates
XIEN   ENB   EN    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ minimum
Cwenb  ENB   VSS   2f     $ estimate, wire to both sides

.ends bawosc_buf_bias

* ----------------------------------------------------------------------------
* One side, pad to clock
* ----------------------------------------------------------------------------
* FB1 to FB3 are the far ends of the feedback resistors. The cell ties each
* to its stage input, and the loop bench breaks the loops there.
*
* Both gain stages have split gates. The PMOS gate is AC-coupled and takes
* its DC from VBP, so its current is a fixed multiple of the reference. The
* NMOS gate is AC-coupled and its feedback resistor lets it sink exactly
* that current. The output inverter is self-biased: its feedback resistor
* holds its input at the mean of CLK, which centres the duty cycle on its
* own threshold, and the gain stages in front give it a large swing.
*
* While disabled MID and MID2 are pulled to VDD, the PMOS gates follow VBP
* to VDD and IN3 is pulled to VDD, so CLK and CLKB are held low. The switch
* in the output feedback path opens, so no current flows from IN3 to CLK.
.subckt bawosc_buf_side X VBP IN1 FB1 IN2 FB2 IN3 FB3 EN ENB OUT VDD VSS

* first gain stage, 40 uA
* Top plates on the high-impedance gates, bottom plates on the driven node.
Xcn1   IN1   X                 cap_cmim     w=5u l=5u                                            $ 37.5 fF, several times the gate, so most of the pad swing reaches it
Xcp1   GP1   X                 cap_cmim     w=5u l=5u                                            $ 37.5 fF, as the NMOS side
Xrb1   GP1   VBP   VSS         rhigh        w=0.5u l=4u                                          $ about 11 kohm, so the gate follows the pad's settling at enable, shorter costs swing
Xrf1   MID   FB1   VSS         rhigh        w=0.5u l=20u                                         $ about 54 kohm, 27 kohm lost slow swing at the low rhigh corner, start moves 1 ns
Xpa    MID   GP1   VDD   VDD   sg13_lv_pmos w=8u    l=0.15u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u  $ eight units, 40 uA, most of the gain at slow
Xna    MID   IN1   FT1   VSS   sg13_lv_nmos w=4u    l=0.15u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u  $ 10 uA/um, at 15 uA/um the NMOS gained least at slow
Xnf1   FT1   EN    VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   $ footer as wide as the stage
Xpu1   MID   EN    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ holds MID and IN1 at VDD while disabled

* second gain stage, 30 uA
Xcn2   IN2   MID               cap_cmim     w=6u l=6u                                            $ 54 fF, 24 fF passed only two thirds of MID to the gates at slow
Xcp2   GP2   MID               cap_cmim     w=6u l=6u                                            $ 54 fF, as the NMOS side
Xrb2   GP2   VBP   VSS         rhigh        w=0.5u l=10u                                         $ about 27 kohm, MID barely moves at enable, so only the first stage needs 11 kohm
Xrf2   MID2  FB2   VSS         rhigh        w=0.5u l=20u                                         $ as the first stage
Xpb    MID2  GP2   VDD   VDD   sg13_lv_pmos w=6u    l=0.15u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ six units, 30 uA, a lighter load on the first stage
Xnb    MID2  IN2   FT2   VSS   sg13_lv_nmos w=3u    l=0.15u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u  $ 10 uA/um as the first stage, also drops MID2 nearer the output threshold
Xnf2   FT2   EN    VSS   VSS   sg13_lv_nmos w=3u    l=0.13u ng=1 ad=0.9p  as=0.9p  pd=6.6u  ps=6.6u   $ footer as wide as the stage
Xpu2   MID2  EN    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ holds MID2 and IN2 at VDD while disabled

* output inverter into 20 fF
Xcc3   IN3   MID2              cap_cmim     w=12u l=12u                                          $ 216 fF, so little of the MID2 swing is lost to the gate and its Miller load
Xrf3   SW3   FB3   VSS         rhigh        w=0.5u l=40u                                         $ about 110 kohm, with 216 fF a corner near 7 MHz
Xsn3   OUT   EN    SW3   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ feedback switch, small against 110 kohm
Xsp3   OUT   ENB   SW3   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ at slow an NMOS alone is nearly off near VDD/2
Xpc    OUT   IN3   VDD   VDD   sg13_lv_pmos w=4.4u  l=0.15u ng=2 ad=0.75p as=1.50p pd=0.68u ps=5.76u  $ P/N of 2.1, both levels equally far from the rails at slow
Xnc    OUT   IN3   VSS   VSS   sg13_lv_nmos w=2.1u  l=0.15u ng=2 ad=0.36p as=0.71p pd=0.68u ps=3.46u  $ sized with the PMOS for 20 fF at slow, 5 um and 2.4 um cost 8.6 uA at typ
Xpu3   IN3   EN    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ holds IN3 at VDD and CLK low while disabled

* estimated wire loads
* The kit's cap_cmim model leaves out the bottom plate to substrate.
Cbp1   X     VSS   3f     $ estimate, two MIM bottom plates
Cbp2   MID   VSS   5f     $ estimate, two MIM bottom plates
Cbp3   MID2  VSS   5f     $ estimate, MIM bottom plate
Cwin1  IN1   VSS   0.5f   $ estimate, input wire
Cwgp1  GP1   VSS   0.5f   $ estimate, input wire
Cwmid  MID   VSS   1f     $ estimate, first-stage output wire
Cwin2  IN2   VSS   0.5f   $ estimate, input wire
Cwgp2  GP2   VSS   0.5f   $ estimate, input wire
Cwmid2 MID2  VSS   1f     $ estimate, second-stage output wire
Cwin3  IN3   VSS   0.5f   $ estimate, input wire
Cwout  OUT   VSS   2f     $ estimate, output wire

.ends bawosc_buf_side
