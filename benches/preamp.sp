tekflash preamplifier bench
* ============================================================================
* preamp.sp  preamplifier gain, bandwidth and cascode headroom
* ============================================================================
.include cells/tf_slice.spice

* supplies and bias
Vdd   vdd   0     {vdd}
XBIAS vdd vbn vcas 0 tf_bias

* tap and bus, each through its source impedance
Vtap  taps  0     0.720
Rtap  taps  vref  10
Vin   ins   0     DC 0.720 AC 1
Rin   ins   vin   50
XWT   vref  0     cparasitic c=20f
XWV   vin   0     cparasitic c=60f

XPRE  vref vin vbn vcas vpa vna vpb vnb vdd 0 tf_pre
XWPA  vpa   0     cparasitic c=1f
XWNA  vna   0     cparasitic c=1f
XWPB  vpb   0     cparasitic c=1f
XWNB  vnb   0     cparasitic c=1f

* each pair with its SA1 load, slice A evaluating with its latch resolved, slice B in reset
Vcka  cka   0     {vdd}
Vckb  ckb   0     0
XA    vpa vna cka qa vdd 0 tf_slice
XB    vpb vnb ckb qb vdd 0 tf_slice
Cqa   qa    0     5f
Cqb   qb    0     5f
.nodeset v(xa.o1p)=0 v(xa.o1n)={vdd} v(xa.o2p)=0 v(xa.o2n)={vdd}

* gain, bandwidth and pair drain-source voltage at taps 1, 4 and 7 with the bus at
* the tap, then the cascode drain-source voltages with the bus at the baseline,
* cores 2 and 7 steered.
* A pair tracks the bus while its slice is in reset, so bandwidth_ghz is pair B's;
* pair A, behind a decided SA1, is printed as decided_ghz.
.control
let cascode_vds_v = 10
let pair_vds_v = 10
let gain_min = 100
let gain_max = 0
let bandwidth_ghz = 100
let decided_ghz = 100
let out_min = 10
let out_max = 0
foreach level 0.78 0.72 0.66
  alter vtap dc = $level
  alter vin dc = $level
  op
  let out_level = (v(vpa) + v(vna) + v(vpb) + v(vnb)) / 4
  let out_min = min(out_min, out_level)
  let out_max = max(out_max, out_level)
  let pair_vds_v = min(pair_vds_v, min(v(xpre.dpa), v(xpre.dna)) - v(xpre.s))
  ac dec 40 1meg 20g
  foreach pair a b
    let response = abs(v(vp$pair) - v(vn$pair))
    meas ac gain find response at=1meg
    let corner_level = gain / sqrt(2)
    meas ac f3db when response=$&corner_level fall=1
    let gain_min = min(gain_min, gain)
    let gain_max = max(gain_max, gain)
    let bandwidth_$pair = f3db / 1e9
  end
  let bandwidth_ghz = min(bandwidth_ghz, bandwidth_b)
  let decided_ghz = min(decided_ghz, bandwidth_a)
  destroy
end
alter vin dc = 0.80
foreach level 0.76 0.66
  alter vtap dc = $level
  op
  let cascode_vds_v = min(cascode_vds_v, min(v(vpa) - v(xpre.dpa), v(vpb) - v(xpre.dpb)))
  destroy
end
print gain_min gain_max bandwidth_ghz decided_ghz out_min out_max pair_vds_v cascode_vds_v
.endc
.end
