* ============================================================================
* channel_fixture.spice  supplies, clocks, pins and loads around tekflash
* ============================================================================
* The deck that includes this file drives node src, the PMT source behind
* its 50 ohm, and includes the cells before it.

.include benches/channel_loads.spice

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

* supplies and references
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   1
Rrb   vrbs  vrb   1

* clocks
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* PMT pin
Rsrc  src   pmt   50

* tester pin parked, PMT selected
Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   tens  0     0
Rten  tens  testen 50

XDUT  pmt test testen vrt vrb cka ckb
+ qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 tekflash

XLOAD qa1 qa2 qa3 qa4 qa5 qa6 qa7 qb1 qb2 qb3 qb4 qb5 qb6 qb7 channel_loads
