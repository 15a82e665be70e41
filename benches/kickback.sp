tekflash kickback bench
* ============================================================================
* kickback.sp  PMT pin disturbance at baseline and every tap level
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

* supplies and references
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   10
Rrb   vrbs  vrb   10

* clocks
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* PMT held at baseline, then each tap level for three periods
Vsrc  src   0     PWL(
+ 0n 0.800  6n 0.800  6.2n 0.780  12n 0.780
+ 12.2n 0.760  18n 0.760  18.2n 0.740  24n 0.740
+ 24.2n 0.720  30n 0.720  30.2n 0.700  36n 0.700
+ 36.2n 0.680  42n 0.680  42.2n 0.660 )
Rsrc  src   pmt   50

Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   tens  0     0
Rten  tens  testen 50

XDUT  pmt test testen vrt vrb cka ckb
+ qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 tekflash

Cqa1  qa1 0 5f
Cqa2  qa2 0 5f
Cqa3  qa3 0 5f
Cqa4  qa4 0 5f
Cqa5  qa5 0 5f
Cqa6  qa6 0 5f
Cqa7  qa7 0 5f
Cqb1  qb1 0 5f
Cqb2  qb2 0 5f
Cqb3  qb3 0 5f
Cqb4  qb4 0 5f
Cqb5  qb5 0 5f
Cqb6  qb6 0 5f
Cqb7  qb7 0 5f

.save v(pmt) v(xdut.vin) i(Vsrc)
.tran 2p 48n

* last two periods of each level, and the charge through the source after each edge
.control
run
let kick = 0
let bus = 0
let charge = 0
foreach level 0 1 2 3 4 5 6 7
  let dc = 0.8 - 0.02 * $level
  let pin_off = abs(v(pmt) - dc)
  let bus_off = abs(v(xdut.vin) - dc)
  let from = (6 * $level + 3.95) * 1e-9
  let to = from + 2e-9
  let edge_b = (6 * $level + 4) * 1e-9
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
end
let kick_mv = 1e3 * kick
let bus_mv = 1e3 * bus
let bus_charge_fc = 1e15 * charge
print kick_mv bus_mv bus_charge_fc
.endc
.end
