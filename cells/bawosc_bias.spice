* ----------------------------------------------------------------------------
* bawosc_bias.spice: tail reference, boost switch and VBN replica
* ----------------------------------------------------------------------------

.subckt bawosc_bias IREF EN BOOST VT VTB VBN VDD VSS

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* NMOS stay at minimum length, where this kit's NMOS leaks least, and the
* PMOS are long to cut their leakage. Speed is not needed here.

* ENB = not EN
XIEP   ENB   EN    VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIEN   ENB   EN    VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ONB = not (EN and BOOST)
XNAP1  ONB   EN    VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNAP2  ONB   BOOST VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNAN1  ONB   EN    NAS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNAN2  NAS   BOOST VSS   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ON = EN and BOOST
XIOP   ON    ONB   VDD   VDD  sg13_lv_pmos w=0.6u l=0.5u  ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XION   ON    ONB   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
* The series switch opens with EN, so the bench reference stops flowing
* instead of running into the VT pull-down. Two 6u devices in series leak
* far less than one while open, and leave the bench source 0.4 V at slow.
XSREF1 IREF  EN    SREF  VSS  sg13_lv_nmos w=6u   l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
XSREF2 SREF  EN    VT    VSS  sg13_lv_nmos w=6u   l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u
* The diode is the unit that every tail finger and the detector mirror.
XDIODE VT    VT    VSS   VSS  sg13_lv_nmos w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Pull-downs only hold their nodes while disabled, so they are small.
XVTOFF VT    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* Boost switch
* ----------------------------------------------------------------------------
* VTB is switched and VT is not, so the nominal fingers never move. The
* 2u gate settles the 50 boost fingers in a few ns.
XTGN   VTB   ON    VT    VSS  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XTGP   VTB   ONB   VT    VDD  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XVTBOF VTB   ONB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ----------------------------------------------------------------------------
* VBN replica
* ----------------------------------------------------------------------------
* About 5 uA from the VT diode through a PMOS mirror.
* The footer opens with EN, because the long reference device leaks about
* 12 nA at the fast corner with PG pulled up.
XMREF  PG    VT    MREF  VSS  sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMFOOT MREF  EN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPDIO  PG    PG    VDD   VDD  sg13_lv_pmos w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPOUT  VBN   PG    VDD   VDD  sg13_lv_pmos w=2u   l=1u    ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PG is pulled up while disabled, so the mirror output cannot fight the
* VBN pull-down.
XPGOFF PG    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* One pair device at half the core's nominal current density, on a resistor
* that sets the tail headroom. The drop tracks IREF, not the supply.
XRPL   VBN   VBN   RT    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRT    RT    VSS   VSS  rhigh w=0.5u l=22u
XVBNOF VBN   ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* VBN decoupling
* 150 fF holds VBN against the gate swing coupled through the NMOS resistors.
XCVBN  VBN   VSS        cap_cmim w=10u l=10u

.ends bawosc_bias
