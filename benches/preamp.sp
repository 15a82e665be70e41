tekflash preamplifier bench
* ============================================================================
* preamp.sp  preamplifier gain, bandwidth, headroom and saturation
* ============================================================================
.include cells/tf_slice.spice

* supplies and bias
Vdd   vdd   0     {vdd}
XBIAS vdd vref vbn vcas 0 tf_bias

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
* cores 2 and 7 steered, and on tap 1 with the bus at the foot of a full pulse.
* VCAS follows the tap, so core 1 has the highest VCAS and the least room when
* its tap side carries the tail.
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
setplot const
let cascode_pulse_v = 10
compose steered_taps values 0.76 0.66 0.78
compose steered_buses values 0.80 0.80 0.64
let case = 0
while case < 3
  let steered_tap = steered_taps[case]
  let steered_bus = steered_buses[case]
  alter vtap dc = $&steered_tap
  alter vin dc = $&steered_bus
  op
  let cascode_case = min(min(v(vpa) - v(xpre.dpa), v(vpb) - v(xpre.dpb)), min(v(vna) - v(xpre.dna), v(vnb) - v(xpre.dnb)))
  if case < 2
    let const.cascode_vds_v = min(const.cascode_vds_v, cascode_case)
  else
    let const.cascode_pulse_v = cascode_case
  end
  destroy
  let case = case + 1
end

* tail current and cascode gate at tap 4
setplot const
let tail_ua = 0
let vcas_v = 0
alter vtap dc = 0.72
alter vin dc = 0.72
op
let tail_ua = 1e6 * @n.xpre.xmt.nsg13_lv_nmos[ids]
let vcas_v = v(vcas)
destroy

* tail and pair headroom with the bus at both ends of its range on taps 1 and 7
* Each saturation voltage is the model's own vdss, and a margin under zero is
* triode. Every figure starts at a failing value until its .op overwrites it.
setplot const
compose tap_levels values 0.78 0.78 0.66 0.66
compose bus_levels values 0.64 0.80 0.64 0.80
let tail_margin_v = -1
let pair_margin_v = -1
let k = 0
foreach case t1_b64 t1_b80 t7_b64 t7_b80
  foreach device tail a_tap a_bus b_tap b_bus
    let {$device}_vds_$case = -1
    let {$device}_vdsat_$case = 1
  end
end
let tail_worst = 10
let pair_worst = 10
foreach case t1_b64 t1_b80 t7_b64 t7_b80
  let tap_level = tap_levels[k]
  let bus_level = bus_levels[k]
  alter vtap dc = $&tap_level
  alter vin dc = $&bus_level
  op
  let tail_vds_$case    = v(xpre.s)
  let tail_vdsat_$case  = @n.xpre.xmt.nsg13_lv_nmos[vdss]
  let a_tap_vds_$case   = v(xpre.dna) - v(xpre.s)
  let a_tap_vdsat_$case = @n.xpre.xmpa1.nsg13_lv_nmos[vdss]
  let a_bus_vds_$case   = v(xpre.dpa) - v(xpre.s)
  let a_bus_vdsat_$case = @n.xpre.xmna1.nsg13_lv_nmos[vdss]
  let b_tap_vds_$case   = v(xpre.dnb) - v(xpre.s)
  let b_tap_vdsat_$case = @n.xpre.xmpb1.nsg13_lv_nmos[vdss]
  let b_bus_vds_$case   = v(xpre.dpb) - v(xpre.s)
  let b_bus_vdsat_$case = @n.xpre.xmnb1.nsg13_lv_nmos[vdss]
  let tail_worst = min(tail_worst, tail_vds_$case - tail_vdsat_$case)
  foreach device a_tap a_bus b_tap b_bus
    let pair_worst = min(pair_worst, {$device}_vds_$case - {$device}_vdsat_$case)
  end
  destroy
  let k = k + 1
end
if k = 4
  let tail_margin_v = tail_worst
  let pair_margin_v = pair_worst
end

print gain_min gain_max bandwidth_ghz decided_ghz out_min out_max pair_vds_v cascode_vds_v cascode_pulse_v
print tail_ua vcas_v tail_margin_v pair_margin_v
foreach case t1_b64 t1_b80 t7_b64 t7_b80
  foreach device tail a_tap a_bus b_tap b_bus
    print {$device}_vds_$case {$device}_vdsat_$case
  end
end
.endc
.end
