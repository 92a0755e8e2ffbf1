* ----------------------------------------------------------------------------
* bawosc_core.spice: complementary AC-coupled cross-coupled core
* ----------------------------------------------------------------------------

.subckt bawosc_core XP XN VT VTB VBN VDD VSS

* ----------------------------------------------------------------------------
* PMOS pair
* ----------------------------------------------------------------------------
* About 2.3 times the NMOS width, so gm matches at every corner and the
* waveform stays symmetric.
XMP1   XP    GP1   VDD   VDD  sg13_lv_pmos w=14u l=0.13u ng=6 ad=2.38p as=2.94p pd=2.72u ps=7.39u
XMP2   XN    GP2   VDD   VDD  sg13_lv_pmos w=14u l=0.13u ng=6 ad=2.38p as=2.94p pd=2.72u ps=7.39u

* ----------------------------------------------------------------------------
* NMOS pair
* ----------------------------------------------------------------------------
* Moderate inversion at minimum length keeps Cg small. The width is held at
* 6u because this pair blocks the disabled current at the fast corner.
XMN1   XP    GN1   TAIL  VSS  sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p as=1.38p pd=2.04u ps=5.04u
XMN2   XN    GN2   TAIL  VSS  sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p as=1.38p pd=2.04u ps=5.04u

* ----------------------------------------------------------------------------
* Cross coupling
* ----------------------------------------------------------------------------
* Cc about 3.5 Cg passes k of about 0.78 of the swing to each gate. The
* top plate is on the gate, so the bottom plate's own capacitance to the
* substrate loads the pad rather than the divider.
XCP1   GP1   XN         cap_cmim w=8u l=8u
XCP2   GP2   XP         cap_cmim w=8u l=8u
XCN1   GN1   XN         cap_cmim w=6u l=6u
XCN2   GN2   XP         cap_cmim w=6u l=6u

* gate bias
* R (Cc + Cg) near 0.35 ns keeps the multivibrator mode stable at boost.
XRP1   GP1   CM    VSS  rppd w=0.5u l=5u
XRP2   GP2   CM    VSS  rppd w=0.5u l=5u
XRN1   GN1   VBN   VSS  rppd w=0.5u l=10u
XRN2   GN2   VBN   VSS  rppd w=0.5u l=10u

* common-mode sense
* High value, so the differential load stays far below Gcrit.
XRC1   XP    CM    VSS  rhigh w=0.5u l=16u
XRC2   XN    CM    VSS  rhigh w=0.5u l=16u

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* Every finger is the bias unit, w=2u l=1u at 10 uA, drawn as one
* multi-finger device for each group so the model sees the whole gate area.
* Note that an open finger at this length leaks more than a short one in
* this kit, so the pair above it sets the disabled current.

* nominal, 25 fingers on VT
XTN    TAIL  VT    VSS   VSS  sg13_lv_nmos w=50u l=1u ng=25 ad=9.8p as=9.8p pd=61.8u ps=61.8u

* boost, 50 fingers on VTB
XTB    TAIL  VTB   VSS   VSS  sg13_lv_nmos w=100u l=1u ng=50 ad=19p as=19.6p pd=119u ps=123.6u

.ends bawosc_core
