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

* last two periods of each level, and the charge after each edge
.meas tran kpin0 max par('abs(v(pmt)-0.800)') from=3.95n to=5.95n
.meas tran kbus0 max par('abs(v(xdut.vin)-0.800)') from=3.95n to=5.95n
.meas tran qa0 integ i(Vsrc) from=5n to=5.5n
.meas tran qb0 integ i(Vsrc) from=4n to=4.5n
.meas tran kpin1 max par('abs(v(pmt)-0.780)') from=9.95n to=11.95n
.meas tran kbus1 max par('abs(v(xdut.vin)-0.780)') from=9.95n to=11.95n
.meas tran qa1 integ i(Vsrc) from=11n to=11.5n
.meas tran qb1 integ i(Vsrc) from=10n to=10.5n
.meas tran kpin2 max par('abs(v(pmt)-0.760)') from=15.95n to=17.95n
.meas tran kbus2 max par('abs(v(xdut.vin)-0.760)') from=15.95n to=17.95n
.meas tran qa2 integ i(Vsrc) from=17n to=17.5n
.meas tran qb2 integ i(Vsrc) from=16n to=16.5n
.meas tran kpin3 max par('abs(v(pmt)-0.740)') from=21.95n to=23.95n
.meas tran kbus3 max par('abs(v(xdut.vin)-0.740)') from=21.95n to=23.95n
.meas tran qa3 integ i(Vsrc) from=23n to=23.5n
.meas tran qb3 integ i(Vsrc) from=22n to=22.5n
.meas tran kpin4 max par('abs(v(pmt)-0.720)') from=27.95n to=29.95n
.meas tran kbus4 max par('abs(v(xdut.vin)-0.720)') from=27.95n to=29.95n
.meas tran qa4 integ i(Vsrc) from=29n to=29.5n
.meas tran qb4 integ i(Vsrc) from=28n to=28.5n
.meas tran kpin5 max par('abs(v(pmt)-0.700)') from=33.95n to=35.95n
.meas tran kbus5 max par('abs(v(xdut.vin)-0.700)') from=33.95n to=35.95n
.meas tran qa5 integ i(Vsrc) from=35n to=35.5n
.meas tran qb5 integ i(Vsrc) from=34n to=34.5n
.meas tran kpin6 max par('abs(v(pmt)-0.680)') from=39.95n to=41.95n
.meas tran kbus6 max par('abs(v(xdut.vin)-0.680)') from=39.95n to=41.95n
.meas tran qa6 integ i(Vsrc) from=41n to=41.5n
.meas tran qb6 integ i(Vsrc) from=40n to=40.5n
.meas tran kpin7 max par('abs(v(pmt)-0.660)') from=45.95n to=47.95n
.meas tran kbus7 max par('abs(v(xdut.vin)-0.660)') from=45.95n to=47.95n
.meas tran qa7 integ i(Vsrc) from=47n to=47.5n
.meas tran qb7 integ i(Vsrc) from=46n to=46.5n
.meas tran kick_mv param='1e3*max(max(max(max(max(max(max(kpin0,kpin1),kpin2),kpin3),kpin4),kpin5),kpin6),kpin7)'
.meas tran bus_mv param='1e3*max(max(max(max(max(max(max(kbus0,kbus1),kbus2),kbus3),kbus4),kbus5),kbus6),kbus7)'
.meas tran bus_charge_fc param='1e15*max(max(max(max(max(max(max(max(abs(qa0),abs(qa1)),abs(qa2)),abs(qa3)),abs(qa4)),abs(qa5)),abs(qa6)),abs(qa7)),max(max(max(max(max(max(max(abs(qb0),abs(qb1)),abs(qb2)),abs(qb3)),abs(qb4)),abs(qb5)),abs(qb6)),abs(qb7)))'
.end
