tekflash noise bench
* ============================================================================
* noise.sp  input-referred noise estimate, preamplifier and SA1
* ============================================================================
.include cells/tf_slice.spice

* supplies and bias
Vdd   vdd   0     {vdd}
XBIAS vdd vref vbn vcas 0 tf_bias

* preamplifier at tap 4 with its SA1 loads, the bus driven from 50 ohm
Vtap  taps  0     0.720
Rtap  taps  vref  10
Vin   ins   0     DC 0.720 AC 1
Rin   ins   vin   50
XPRE  vref vin vbn vcas vpa vna vpb vnb vdd 0 tf_pre
Vcka  cka   0     {vdd}
Vckb  ckb   0     0
XA    vpa vna cka qa vdd 0 tf_slice
XB    vpb vnb ckb qb vdd 0 tf_slice
* Both RS latches hold a state at the operating point. Without a start for
* them, gmin and source stepping fail at ss_cold and only the transient
* fallback converges.
.nodeset v(xa.o1p)=0 v(xa.o1n)={vdd} v(xa.o2p)=0 v(xa.o2n)={vdd}
+ v(xa.xlat.l)=0 v(xa.xlat.ln)={vdd} v(xb.xlat.l)=0 v(xb.xlat.ln)={vdd}

* SA1 alone at the start of its integration: tail on, outputs still at VDD
Vcm   cms   0     DC 0.900 AC 1
Vcmp  cmp   0     0.900
Vck1  ck1   0     {vdd}
Vout1 out1p 0     {vdd}
Vout2 out1n 0     {vdd}
XSA1  cmp cms ck1 out1p out1n vdd 0 tf_sa1

* Both parts are integrated up to 1/(2 x 150 ps), the integration window of SA1
* at tt. The preamplifier's output noise is divided by its low-frequency gain,
* and SA1's own input-referred noise by the same gain. The figure is an
* estimate, because ngspice has no periodic noise analysis.
.control
op
ac lin 1 1meg 1meg
let gain = abs(v(vpa) - v(vna))
noise v(vpa, vna) vin dec 20 1k 3.3g
let pre_out = noise2.onoise_total
noise v(xsa1.x, xsa1.y) vcm dec 20 1k 3.3g
let sa1_in = noise4.inoise_total
let gain = ac1.gain
let pre_out = noise2.pre_out
let preamp_mv = 1e3 * pre_out / gain
let sa1_mv = 1e3 * sa1_in
let vn_mv = 1e3 * sqrt((pre_out / gain)^2 + (sa1_in / gain)^2)
print vn_mv preamp_mv sa1_mv gain
.endc
.end
