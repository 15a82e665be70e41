tekflash kickback step bench
* ============================================================================
* kickstep.sp  pin disturbance from a 150 mV step between samples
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
Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   tens  0     0
Rten  tens  testen 50

* running clocks
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE({vdd} 0 1n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* stopped clocks, both low, so every switch tracks
Vstp  stps  0     0
Rsta  stps  cksa  50
Rstb  stps  cksb  50

* 150 mV down after the CKA edge at 5 ns and back after the one at 11 ns
Vsrc  src   0     PWL(0 0.800 5.3n 0.800 6.3n 0.650 11.3n 0.650 12.3n 0.800)
Rsrr  src   pmtr  50
Rsrs  src   pmts  50

XRUN  pmtr test testen vrt vrb cka ckb
+ qa1r qa2r qa3r qa4r qa5r qa6r qa7r qb1r qb2r qb3r qb4r qb5r qb6r qb7r vdd 0 tekflash
XSTP  pmts test testen vrt vrb cksa cksb
+ qa1s qa2s qa3s qa4s qa5s qa6s qa7s qb1s qb2s qb3s qb4s qb5s qb6s qb7s vdd 0 tekflash
Cqa1r  qa1r 0 5f
Cqa2r  qa2r 0 5f
Cqa3r  qa3r 0 5f
Cqa4r  qa4r 0 5f
Cqa5r  qa5r 0 5f
Cqa6r  qa6r 0 5f
Cqa7r  qa7r 0 5f
Cqb1r  qb1r 0 5f
Cqb2r  qb2r 0 5f
Cqb3r  qb3r 0 5f
Cqb4r  qb4r 0 5f
Cqb5r  qb5r 0 5f
Cqb6r  qb6r 0 5f
Cqb7r  qb7r 0 5f
Cqa1s  qa1s 0 5f
Cqa2s  qa2s 0 5f
Cqa3s  qa3s 0 5f
Cqa4s  qa4s 0 5f
Cqa5s  qa5s 0 5f
Cqa6s  qa6s 0 5f
Cqa7s  qa7s 0 5f
Cqb1s  qb1s 0 5f
Cqb2s  qb2s 0 5f
Cqb3s  qb3s 0 5f
Cqb4s  qb4s 0 5f
Cqb5s  qb5s 0 5f
Cqb6s  qb6s 0 5f
Cqb7s  qb7s 0 5f

.save v(pmtr) v(pmts)
.tran 2p 16n

* clocked pin less the tracking pin, from the first step to the end
.meas tran kick_step_mv max par('1e3*abs(v(pmtr)-v(pmts))') from=5n to=16n
.end
