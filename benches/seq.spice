* ----------------------------------------------------------------------------
* seq.spice: the sequencer in Icarus, with its bridges
* ----------------------------------------------------------------------------

* The sequencer runs as its own SystemVerilog through d_cosim. Every bridge
* has its delay and edge set, because XSPICE defaults to 1 ns. The outputs
* reach the analog inputs through 1 kohm, a logic driver's impedance.
.subckt bench_seq CLK EN DET BOOST DET_EN READY TIMEOUT VDD
Ain     [CLK EN DET]  [dclk den ddet]              tologic
Aseq    [dclk den ddet]  [dboost ddeten dready dtimeout]  sequencer
Aout    [dboost ddeten dready dtimeout]  [boost0 deten0 ready0 timeout0]  toanalog
Rboost  boost0   BOOST    1k
Rdeten  deten0   DET_EN   1k
Rready  ready0   READY    1k
Rtime   timeout0 TIMEOUT  1k
Cready  READY    0        5f
Ctime   TIMEOUT  0        5f
Cdet    DET      0        2f

* One threshold at VDD/2 and no band between. An input inside the band reads
* as X, and Icarus takes both 0 to X and X to 1 as a rising edge, so every
* clock edge would count twice.
.model tologic   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model toanalog  dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bawosc_seq.vvp"] delay=10p
.ends bench_seq
