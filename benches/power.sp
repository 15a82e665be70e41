tekflash power bench
* ============================================================================
* power.sp  channel supply power at the baseline
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice
.option method=gear reltol=1e-4

* supplies and references
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   10
Rrb   vrbs  vrb   10

* clocks, 500 MHz, complementary, 50 ohm with 50 ps edges
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* PMT at the baseline
Vsrc  src   0     0.800
Rsrc  src   pmt   50

* tester pin parked, PMT selected
Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   tens  0     0
Rten  tens  testen 50

XDUT  pmt test testen vrt vrb cka ckb
+ qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 tekflash

* sequencer inputs and output wires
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

.save v(vdd) i(Vdd) v(vrt) i(Vrt) v(vrb) i(Vrb)
.tran 5p 44n

* 20 periods after start-up, as delivered at the pins
.meas tran p_vdd avg par('-v(vdd)*i(Vdd)') from=4n to=44n
.meas tran p_vrt avg par('-v(vrt)*i(Vrt)') from=4n to=44n
.meas tran p_vrb avg par('-v(vrb)*i(Vrb)') from=4n to=44n
.meas tran power_mw param='1e3*(p_vdd + p_vrt + p_vrb)'
.end
