* ----------------------------------------------------------------------------
* bawosc_buf.spice: reference-biased clock buffer on XP and XN
* ----------------------------------------------------------------------------

.subckt bawosc_buf XP XN VT EN CLK CLKB VDD VSS

Xbias  VT  EN  VBP ENB VDD VSS                                               bawosc_buf_bias
Xside1 XP  MIDP MIDN VBP AP1 AP1 AP2 AP2 AP3 AP3 EN ENB CLK  VDD VDD VDD VSS  bawosc_buf_side
Xside2 XN  MIDN MIDP VBP AN1 AN1 AN2 AN2 AN3 AN3 EN ENB CLKB VDD VDD VDD VSS  bawosc_buf_side

.ends bawosc_buf

* ----------------------------------------------------------------------------
* PMOS bias replica and enable inverter
* ----------------------------------------------------------------------------
* A bias unit on VT sinks 10 uA through a PMOS diode, so every gain stage
* PMOS carries a multiple of the reference at every corner, whatever
* Vtn + |Vtp| leaves of VDD.
*
* The stage gates return their bias currents to VBP while the pads' common
* mode falls after enable, and VT is pulled up a few mV as the core's tail
* leaves triode. Both reach every stage through VBP, so the replica runs at
* 10 uA for half the impedance of 5 uA, and the decoupling is kept small so
* that VBP is down early.
.subckt bawosc_buf_bias VT EN VBP ENB VDD VSS
XMR    VBP   VT    RF    VSS   sg13_lv_nmos w=2u    l=1u    ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ one bias unit, 10 uA
XMRF   RF    EN    VSS   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ footer, stacked under XMR whose gate VT falls to VSS while disabled
XPR    VBP   VBP   VDD   VDD   sg13_lv_pmos w=2u    l=0.15u ng=1 ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ 5 uA/um at l=0.15u
XPRU   VBP   EN    VDD   VDD   sg13_lv_pmos w=0.5u  l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ holds VBP at VDD while disabled
XCBP   VBP   VSS               cap_cmim     w=6u l=6u                                            $ 54 fF, holds VBP against the gate swing, larger slows VBP's fall at enable

* enable inverter
XIEP   ENB   EN    VDD   VDD   sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u  ps=1.8u   $ minimum, drives the switch gates
XIEN   ENB   EN    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ minimum
Cwenb  ENB   VSS   3f     $ estimate, wire to both sides

.ends bawosc_buf_bias

* ----------------------------------------------------------------------------
* One side, pad to clock
* ----------------------------------------------------------------------------
* MID is this side's first-stage output and MIDX the other side's. FB1 to
* FB3 are the far ends of the feedback resistors. The cell ties each to its
* stage input, and the loop bench breaks the loops there. VDD1 to VDD3 feed
* the three stages, so a bench can read each stage's current; the cell ties
* them to VDD.
*
* Each first-stage input device couples the pad to MID through its
* gate-drain overlap, and the stage's gain lags at 2.53 GHz, so the Miller
* current has a real part that loads the pad. A device with source and
* drain on MIDX, which swings in antiphase to MID, returns part of that
* current. It stays off over the whole swing, so only its overlap and
* junction capacitance count, and it tracks the input device over process.
* Both load MIDX, so they are sized for the slow swing, not to cancel the
* loading fully.
.subckt bawosc_buf_side X MID MIDX VBP IN1 FB1 IN2 FB2 IN3 FB3 EN ENB OUT VDD1 VDD2 VDD3 VSS

Xg1    X     VBP   GP1   IN1   FB1   MID   ENB   VDD1  VSS         bawosc_buf_gain1
Xg2    MID   VBP   GP2   IN2   FB2   MID2  EN    ENB   VDD2  VSS   bawosc_buf_gain2
Xout   MID2  IN3   FB3   EN    ENB   OUT   VDD3  VSS               bawosc_buf_out

* neutralisation of the first stage
Xqn    MIDX  IN1   MIDX  VSS   sg13_lv_nmos w=2.8u  l=0.13u ng=1 ad=0.84p as=0.84p pd=6.2u  ps=6.2u   $ most of the neutralisation, per uS off the pads it costs a third less slow swing than a PMOS
Xqp    MIDX  GP1   MIDX  VDD1  sg13_lv_pmos w=0.8u  l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u  ps=2.2u   $ small, leaves about 32 uS on the pads at fast with the NMOS

.ends bawosc_buf_side

* ----------------------------------------------------------------------------
* First gain stage
* ----------------------------------------------------------------------------
* Split gates. The PMOS gate is AC-coupled and takes its DC from VBP, so
* its current is a fixed multiple of the reference. The NMOS gate is
* AC-coupled and its feedback resistor lets it sink exactly that current.
* Under the pad swing the stage runs class AB and draws about 58 uA at typ.
*
* While disabled MID is pulled to VSS and IN follows it, so the NMOS has no
* drain voltage and the PMOS, long and off with its gate at VDD, is the
* only leakage path. Pulling MID to VDD instead leaves either a footer or
* the NMOS's drain overlap across the whole supply, which leaked more.
.subckt bawosc_buf_gain1 X VBP GP IN FB MID ENB VDD VSS
Xcn    IN    X                 cap_cmim     w=5.3u l=5.3u                                        $ 42 fF, about twice the gate, so most of the pad swing reaches it
Xcp    GP    X                 cap_cmim     w=5.3u l=5.3u                                        $ 42 fF, as the NMOS side
Xrb    GP    VBP   VSS         rhigh        w=0.5u l=8u                                          $ about 22 kohm, half the pad loading of 11 kohm, 36 kohm held the start at slow to 106 ns
Xrf    MID   FB    VSS         rhigh        w=0.5u l=20u                                         $ about 54 kohm, 72 kohm held the start at slow to 104 ns
Xp     MID   GP    VDD   VDD   sg13_lv_pmos w=9u    l=0.23u ng=2 ad=1.53p as=3.06p pd=0.68u ps=10.36u $ long, to cut the class-AB current at typ, 0.21u drew 17 uA more at typ for 4 points of slow swing
Xn     MID   IN    VSS   VSS   sg13_lv_nmos w=4.5u  l=0.13u ng=2 ad=0.77p as=1.53p pd=0.68u ps=5.86u  $ most of the gain at slow, no footer in its source
Xpd    MID   ENB   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ holds MID and IN at VSS while disabled

* estimated wire loads
* The kit's cap_cmim model leaves out the bottom plate to substrate.
Cbp    X     VSS   3.5f   $ estimate, two MIM bottom plates
Cwin   IN    VSS   0.5f   $ estimate, input wire
Cwgp   GP    VSS   0.5f   $ estimate, input wire
Cwmid  MID   VSS   1f     $ estimate, output wire
.ends bawosc_buf_gain1

* ----------------------------------------------------------------------------
* Second gain stage
* ----------------------------------------------------------------------------
* Split gates as the first stage. MID swings several hundred mV, so this
* stage runs as a large-signal inverter and draws about 78 uA at typ, most
* of it charging MID2 and the output inverter's gate.
*
* While disabled MID is pulled to VDD, the feedback switch opens and IN is
* pulled to VSS, so the NMOS and its footer are both off in series. The
* open switch still has the supply across it and leaks about 2 nA at fast.
* The short PMOS would leak several times more with its drain at VSS.
.subckt bawosc_buf_gain2 X VBP GP IN FB MID EN ENB VDD VSS
Xcn    IN    X                 cap_cmim     w=6u l=6u                                            $ 54 fF, 24 fF passed only two thirds of MID to the gates at slow
Xcp    GP    X                 cap_cmim     w=6u l=6u                                            $ 54 fF, as the NMOS side
Xrb    GP    VBP   VSS         rhigh        w=0.5u l=10u                                         $ about 27 kohm, MID barely moves at enable
Xrf    SW    FB    VSS         rhigh        w=0.5u l=20u                                         $ about 54 kohm
Xsn    MID   EN    SW    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ feedback switch, small against 54 kohm
Xsp    MID   ENB   SW    VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ passes MID's level at slow, where an NMOS alone is weak
Xp     MID   GP    VDD   VDD   sg13_lv_pmos w=6u    l=0.13u ng=2 ad=1.02p as=2.04p pd=0.68u ps=7.36u  $ six units, a lighter load on the first stage
Xn     MID   IN    FT    VSS   sg13_lv_nmos w=3u    l=0.13u ng=2 ad=0.51p as=1.02p pd=0.68u ps=4.36u  $ half the PMOS, drops MID2 nearer the output threshold
Xnf    FT    EN    VSS   VSS   sg13_lv_nmos w=15u   l=0.13u ng=4 ad=2.55p as=3.53p pd=1.36u ps=9.38u  $ footer five times the stage, one as wide as the stage cost 3 points of slow swing
Xpu    MID   EN    VDD   VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ holds MID2 at VDD while disabled
Xpd    IN    ENB   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ holds IN at VSS while disabled

* estimated wire loads
Cbp    X     VSS   5f     $ estimate, two MIM bottom plates
Cwin   IN    VSS   0.5f   $ estimate, input wire
Cwgp   GP    VSS   0.5f   $ estimate, input wire
Cwmid  MID   VSS   1f     $ estimate, output wire
.ends bawosc_buf_gain2

* ----------------------------------------------------------------------------
* Output inverter into 20 fF
* ----------------------------------------------------------------------------
* Self-biased. Its feedback resistor holds IN3 at the mean of OUT, which
* centres the duty cycle on the inverter's own threshold. While disabled
* IN3 is pulled to VDD, so OUT is held low, and the switch in the feedback
* path opens, leaving about 2 nA of switch leakage from IN3 to OUT at fast.
* It draws about 95 uA at typ, of which C V f on OUT is about 85 uA.
.subckt bawosc_buf_out MID2 IN3 FB3 EN ENB OUT VDD VSS
Xcc    IN3   MID2              cap_cmim     w=12u l=12u                                          $ 216 fF, so little of the MID2 swing is lost to the gate and its Miller load
Xrf    SW3   FB3   VSS         rhigh        w=0.5u l=40u                                         $ about 110 kohm, with 216 fF a corner near 7 MHz
Xsn    OUT   EN    SW3   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ feedback switch, small against 110 kohm
Xsp    OUT   ENB   SW3   VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ at slow an NMOS alone is nearly off near VDD/2
Xp     OUT   IN3   VDD   VDD   sg13_lv_pmos w=4.4u  l=0.15u ng=2 ad=0.75p as=1.50p pd=0.68u ps=5.76u  $ P/N of 2.1, l=0.13u leaked 7 nA more at fast while disabled
Xn     OUT   IN3   VSS   VSS   sg13_lv_nmos w=2.1u  l=0.15u ng=2 ad=0.36p as=0.71p pd=0.68u ps=3.46u  $ sized with the PMOS for 20 fF at slow
Xpu    IN3   EN    VDD   VDD   sg13_lv_pmos w=0.3u  l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u  ps=1.2u   $ holds IN3 at VDD and OUT low while disabled

* estimated wire loads
Cbp    MID2  VSS   5f     $ estimate, MIM bottom plate
Cwin   IN3   VSS   0.5f   $ estimate, input wire
Cwout  OUT   VSS   2f     $ estimate, output wire
.ends bawosc_buf_out
