* ----------------------------------------------------------------------------
* bawosc_det.spice: peak detector with replica threshold
* ----------------------------------------------------------------------------

.subckt bawosc_det XP XN VT DET_EN DET VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

XIEP   ENB   DET_EN VDD  VDD  sg13_lv_pmos w=1u    l=0.13u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ min length, logic
XIEN   ENB   DET_EN VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ min length, also sinks the level string

* ----------------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------------

* Every sink is two w=2u l=1u devices in series on VT, about 4.7 uA, each
* behind an enable switch. The sink gates stay on VT, so enabling the
* detector draws no charge from VT and does not disturb the core tail.

* PMOS reference branch
XPREF  VPB   VPB    VDD  VDD  sg13_lv_pmos w=4u    l=1u    ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   $ unit PMOS source, wide for headroom at slow
XPREFU VPB   DET_EN VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ turns PMOS sources off while disabled
XSREFE VPB   DET_EN NREF1 VSS sg13_lv_nmos w=1u    l=0.13u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ enable switch, a few mV drop
XSREF1 NREF1 VT     NREF2 VSS sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode
XSREF2 NREF2 VT     VSS  VSS  sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode

* ----------------------------------------------------------------------------
* Detector level
* ----------------------------------------------------------------------------

* LB sits one follower Vgs above 0.3 V, so every follower output tracks it.
XPLEV  LB    VPB    VDD  VDD  sg13_lv_pmos w=4u    l=1u    ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   $ unit PMOS source, about 4.7 uA
XDLEV1 LB    LB     LC   VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ follower copy, same density
XDLEV2 LB    LB     LC   VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ follower copy, same density
XRLEV  LC    ENB    VSS       rppd         w=0.5u  l=117u                                        $ 0.3 V follower output

* LB is parked at VDD while disabled. LB parked at VSS came up through
* 4.7 uA and 200 kohm in about 90 ns, while the sinks started at once and
* pulled HOLD and the replica to about 20 mV. From VDD the follower gates
* fall to their level through the diodes, so every follower is on before
* the sinks draw current. The string returns to ENB rather than VSS, so it
* has no voltage across it while disabled. An NMOS switch under it leaked
* 22 nA at ff and 85 C.
XLEVU  LB    DET_EN VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ min length, no DC load

* ----------------------------------------------------------------------------
* Rectifier
* ----------------------------------------------------------------------------

* Coupling with the bottom plate on the pad side, so its parasitic loads
* the tank and not the follower gate.
XCCP   GP    XP           cap_cmim     w=4.5u  l=4.5u                                        $ 31 fF, k near 0.6
XCCN   GN    XN           cap_cmim     w=4.5u  l=4.5u                                        $ 31 fF, k near 0.6
XRBP   LB    GP     VSS       rhigh        w=0.5u  l=68u                                         $ 200 kohm, 8 ns gate time constant
XRBN   LB    GN     VSS       rhigh        w=0.5u  l=68u                                         $ 200 kohm, 8 ns gate time constant
XFP    VDD   GP     PEAK VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ weak inversion at 2.4 uA, low Cg
XFN    VDD   GN     PEAK VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ weak inversion at 2.4 uA, low Cg
XCH    PEAK  VSS          cap_cmim     w=14u   l=14u                                         $ 0.3 pF, 3 mV ripple at 5 GHz

* The sink current through ROFF sets the threshold. It moves with the poly
* sheet resistance the way the rectified output moves with the corner.
XROFF  PEAK  HOLD   VSS       rppd         w=0.5u  l=23.2u                                       $ threshold, 56 mV at 0.40 V peak
XSHE   HOLD  DET_EN NH1  VSS  sg13_lv_nmos w=1u    l=0.13u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ enable switch, a few mV drop
XSH1   NH1   VT     NH2  VSS  sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode
XSH2   NH2   VT     VSS  VSS  sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------

XCRP   GRP   VSS          cap_cmim     w=4.5u  l=4.5u                                        $ matches the coupling capacitor
XCRN   GRN   VSS          cap_cmim     w=4.5u  l=4.5u                                        $ matches the coupling capacitor
XRRP   LB    GRP    VSS       rhigh        w=0.5u  l=68u                                         $ matches the gate bias resistor
XRRN   LB    GRN    VSS       rhigh        w=0.5u  l=68u                                         $ matches the gate bias resistor
XFRP   VDD   GRP    REPL VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ matches the follower
XFRN   VDD   GRN    REPL VSS  sg13_lv_nmos w=2u    l=0.5u  ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ matches the follower
XCR    REPL  VSS          cap_cmim     w=14u   l=14u                                         $ matches the hold capacitor
XSRE   REPL  DET_EN NR1  VSS  sg13_lv_nmos w=1u    l=0.13u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ enable switch, a few mV drop
XSR1   NR1   VT     NR2  VSS  sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode
XSR2   NR2   VT     VSS  VSS  sg13_lv_nmos w=2u    l=1u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ sink unit, mirrors the bias diode

* hold clamp
* The follower sources are left to float while disabled, because a follower
* held at Vgs = 0 leaks about 28 nA at ff and 85 C. They float near VDD, so
* the clamp is a PMOS.
XCLMP  HOLD  DET_EN REPL VDD  sg13_lv_pmos w=1u    l=0.13u ad=0.3p  as=0.3p  pd=2.6u  ps=2.6u   $ equalises hold and replica while disabled

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* PMOS input stage
XCT    CT    VPB    VDD  VDD  sg13_lv_pmos w=4u    l=1u    ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   $ unit PMOS source, tail
XCIP   D1    HOLD   CT   VDD  sg13_lv_pmos w=8u    l=1u    ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  $ input pair, about 1.5 mV sigma
XCIN   D2    REPL   CT   VDD  sg13_lv_pmos w=8u    l=1u    ad=2.4p  as=2.4p  pd=16.6u ps=16.6u  $ input pair, about 1.5 mV sigma
XCM1   D1    D1     VSS  VSS  sg13_lv_nmos w=2u    l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ mirror load, area for offset
XCM2   D2    D1     VSS  VSS  sg13_lv_nmos w=2u    l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ mirror load, area for offset
XCD2   D2    ENB    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ output stage off while disabled

* gain stage
XCG1   Y     D2     NG   VSS  sg13_lv_nmos w=2u    l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ two mirror copies, no systematic offset
XCG2   Y     D2     NG   VSS  sg13_lv_nmos w=2u    l=2u    ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ two mirror copies, no systematic offset
XCGE   NG    DET_EN VSS  VSS  sg13_lv_nmos w=2u    l=0.13u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ stacks the leakage of the gain stage off
XCL    Y     VPB    VDD  VDD  sg13_lv_pmos w=4u    l=1u    ad=1.2p  as=1.2p  pd=8.6u  ps=8.6u   $ unit PMOS source, load
XCYU   Y     DET_EN VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ Y high while disabled

* output gate, DET = not Y and DET_EN
XONP1  NO1   Y      VDD  VDD  sg13_lv_pmos w=2u    l=0.13u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ series pair, twice the inverter width
XONP2  DET   ENB    NO1  VDD  sg13_lv_pmos w=2u    l=0.13u ad=0.6p  as=0.6p  pd=4.6u  ps=4.6u   $ series pair, twice the inverter width
XONN1  DET   Y      VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ min length, logic
XONN2  DET   ENB    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ad=0.15p as=0.15p pd=1.6u  ps=1.6u   $ min length, logic

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cwgp   GP    VSS  1f
Cwgn   GN    VSS  1f
Cwgrp  GRP   VSS  1f
Cwgrn  GRN   VSS  1f
Cwpeak PEAK  VSS  3f
Cwhold HOLD  VSS  1f
Cwrepl REPL  VSS  3f
Cwxp   XP    VSS  3f
Cwxn   XN    VSS  3f

.ends bawosc_det
