* ============================================================================
* channel_fixture.spice  supplies, clocks, pins and loads around tekflash
* ============================================================================
* The deck that includes this file drives node src, the PMT source behind
* its 50 ohm, and includes the cells before it.

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------

* sequencer inputs and output wires
.subckt channel_loads QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB1 QB2 QB3 QB4 QB5 QB6 QB7
CQA1  QA1  0  5f
CQA2  QA2  0  5f
CQA3  QA3  0  5f
CQA4  QA4  0  5f
CQA5  QA5  0  5f
CQA6  QA6  0  5f
CQA7  QA7  0  5f
CQB1  QB1  0  5f
CQB2  QB2  0  5f
CQB3  QB3  0  5f
CQB4  QB4  0  5f
CQB5  QB5  0  5f
CQB6  QB6  0  5f
CQB7  QB7  0  5f
.ends channel_loads

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

* supplies and references
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   1
Rrb   vrbs  vrb   1

* clocks, 500 MHz, complementary, 50 ohm with 50 ps edges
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
