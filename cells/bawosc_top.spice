* ----------------------------------------------------------------------------
* bawosc_top.spice: analog top level of the BAW oscillator
* ----------------------------------------------------------------------------

.subckt bawosc_top VDD VSS IREF EN BOOST DET_EN DET XP XN CLK CLKB

* blocks
Xbias  IREF EN BOOST VT VTB VBN VDD VSS   bawosc_bias
Xcore  XP XN VT VTB VBN VDD VSS           bawosc_core
Xdet   XP XN VT DET_EN DET VDD VSS        bawosc_det
Xbuf   XP XN VT EN CLK CLKB VDD VSS       bawosc_buf

* estimated wire loads
* XP and XN run to the pads and to three blocks, about 150 um of Metal3 each.
Cwxp   XP   VSS  20f
Cwxn   XN   VSS  20f
Cwvt   VT   VSS  5f
Cwvtb  VTB  VSS  5f
Cwvbn  VBN  VSS  5f

.ends bawosc_top
