* buffer_cin: differential buffer capacitance on XP and XN across supply

.include $ROOT/cells/bawosc_bias.spice
.include $ROOT/cells/bawosc_buf.spice

* ---------------------------------------------------------------------------
* One buffer at each end of the supply range
* ---------------------------------------------------------------------------

* Each buffer has its own supply, 0.12 V either side of the corner's VDD but
* never outside 1.08 V to 1.32 V, so typ spans the whole range. The pad common
* mode sits 0.55 V below the supply, and 1 V of AC drive is across the pads.
* Each buffer takes VT from its own bias block, fed with 10 uA through a PMOS
* mirror on that supply.
Vlow    vlow   0      {max(1.08, vdd-0.12)}
Venl    enl    0      {max(1.08, vdd-0.12)}
Vcml    cml    0      {max(1.08, vdd-0.12)-0.55}
Vpl     cml    xpl    dc 0 ac 0.5
Vnl     xnl    cml    dc 0 ac 0.5
Irl     pgl    0      10u
Xdl     pgl    pgl    vlow   vlow  sg13_lv_pmos w=4u l=2u ng=1 ad=0.96p as=0.96p pd=8.96u ps=8.96u
Xol     irefl  pgl    vlow   vlow  sg13_lv_pmos w=4u l=2u ng=1 ad=0.96p as=0.96p pd=8.96u ps=8.96u
Xbl     irefl enl 0 vtl vtbl vbnl vlow 0 bawosc_bias
Xlow    xpl xnl vtl enl clkl clkbl vlow 0 bawosc_buf
Cll     clkl   0      20f
Cbl     clkbl  0      20f

Vhigh   vhigh  0      {min(1.32, vdd+0.12)}
Venh    enh    0      {min(1.32, vdd+0.12)}
Vcmh    cmh    0      {min(1.32, vdd+0.12)-0.55}
Vph     cmh    xph    dc 0 ac 0.5
Vnh     xnh    cmh    dc 0 ac 0.5
Irh     pgh    0      10u
Xdh     pgh    pgh    vhigh  vhigh sg13_lv_pmos w=4u l=2u ng=1 ad=0.96p as=0.96p pd=8.96u ps=8.96u
Xoh     irefh  pgh    vhigh  vhigh sg13_lv_pmos w=4u l=2u ng=1 ad=0.96p as=0.96p pd=8.96u ps=8.96u
Xbh     irefh enh 0 vth vtbh vbnh vhigh 0 bawosc_bias
Xhigh   xph xnh vth enh clkh clkbh vhigh 0 bawosc_buf
Clh     clkh   0      20f
Cbh     clkbh  0      20f

* ---------------------------------------------------------------------------
* Capacitance at 2.53 GHz
* ---------------------------------------------------------------------------

.control
set num_threads=1
save i(vpl) i(vph)
ac lin 1 2.53g 2.53g
let clow  = 1e15*imag(i(vpl))/(2*pi*2.53e9)
let chigh = 1e15*imag(i(vph))/(2*pi*2.53e9)
let low   = abs(clow)
let high  = abs(chigh)
let change = abs(high - low)
echo "cin_low_ff = $&low"
echo "cin_high_ff = $&high"
echo "cin_change_ff = $&change"
.endc
.end
