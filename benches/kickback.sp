tekflash kickback bench
* ============================================================================
* kickback.sp  PMT pin disturbance at baseline and every tap level
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

.include benches/channel_fixture.spice

* PMT levels
Vsrc  src   0     PWL(
+ 0n 0.800  6n 0.800  6.2n 0.780  10n 0.780
+ 10.2n 0.760  14n 0.760  14.2n 0.740  18n 0.740
+ 18.2n 0.720  22n 0.720  22.2n 0.700  26n 0.700
+ 26.2n 0.680  30n 0.680  30.2n 0.660 )

.save v(pmt) v(xdut.vin) i(Vsrc) v(xdut.vref1) v(xdut.vref4) v(xdut.vref7)
+ v(xdut.xc2.vpa) v(xdut.xc2.xpre_dpa) v(xdut.xc2.vpb) v(xdut.xc2.xpre_dpb)
+ v(xdut.xc7.vpa) v(xdut.xc7.xpre_dpa) v(xdut.xc7.vpb) v(xdut.xc7.xpre_dpb)

* KLU gives the same figures here in two thirds of the time. It is kept out
* of decks with .noise, where it fails.
.options klu
.tran 2p 34n 0 10p

* pin, bus and tap figures
.control
run
set wr_singlescale
set wr_vecnames
wrdata kickback.txt v(pmt) v(xdut.vin)
let kick = 0
let bus = 0
let charge = 0
let tap1_peak = 0
let tap4_peak = 0
let tap7_peak = 0
foreach level 0 1 2 3 4 5 6 7
  let dc = 0.8 - 0.02 * $level
  let pin_off = abs(v(pmt) - dc)
  let bus_off = abs(v(xdut.vin) - dc)
  let from = (4 * $level + 3.95) * 1e-9
  let to = from + 2e-9
  let edge_b = (4 * $level + 4) * 1e-9
  let after_b = edge_b + 0.5e-9
  let edge_a = edge_b + 1e-9
  let after_a = edge_a + 0.5e-9
  meas tran kpin max pin_off from=$&from to=$&to
  meas tran kbus max bus_off from=$&from to=$&to
  meas tran qa integ i(Vsrc) from=$&edge_a to=$&after_a
  meas tran qb integ i(Vsrc) from=$&edge_b to=$&after_b
  let kick = max(kick, kpin)
  let bus = max(bus, kbus)
  let charge = max(charge, max(abs(qa), abs(qb)))

  * each tap against its own mean over the same period
  meas tran mean1 avg v(xdut.vref1) from=$&from to=$&to
  meas tran mean4 avg v(xdut.vref4) from=$&from to=$&to
  meas tran mean7 avg v(xdut.vref7) from=$&from to=$&to
  let off1 = abs(v(xdut.vref1) - mean1)
  let off4 = abs(v(xdut.vref4) - mean4)
  let off7 = abs(v(xdut.vref7) - mean7)
  meas tran peak1 max off1 from=$&from to=$&to
  meas tran peak4 max off4 from=$&from to=$&to
  meas tran peak7 max off7 from=$&from to=$&to
  let tap1_peak = max(tap1_peak, peak1)
  let tap4_peak = max(tap4_peak, peak4)
  let tap7_peak = max(tap7_peak, peak7)
end
let tap1_kick_mv = 1e3 * tap1_peak
let tap4_kick_mv = 1e3 * tap4_peak
let tap7_kick_mv = 1e3 * tap7_peak
let kick_mv = 1e3 * kick
let bus_mv = 1e3 * bus
let bus_charge_fc = 1e15 * charge

* least cascode drain-source voltage on the steered side of cores 2 and 7 at
* the baseline, through every kick of both slices; the cores are extracted, so
* their inner nets carry the flat names of the extracted netlist
let vds_2a = v(xdut.xc2.vpa) - v(xdut.xc2.xpre_dpa)
let vds_2b = v(xdut.xc2.vpb) - v(xdut.xc2.xpre_dpb)
let vds_7a = v(xdut.xc7.vpa) - v(xdut.xc7.xpre_dpa)
let vds_7b = v(xdut.xc7.vpb) - v(xdut.xc7.xpre_dpb)
meas tran least_2a min vds_2a from=2n to=6n
meas tran least_2b min vds_2b from=2n to=6n
meas tran least_7a min vds_7a from=2n to=6n
meas tran least_7b min vds_7b from=2n to=6n
let cascode_min_v = min(min(least_2a, least_2b), min(least_7a, least_7b))
print kick_mv bus_mv bus_charge_fc cascode_min_v tap1_kick_mv tap4_kick_mv tap7_kick_mv
.endc
.end
