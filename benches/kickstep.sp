tekflash kickback step bench
* ============================================================================
* kickstep.sp  pin disturbance from a 150 mV step between samples
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

* clocked copy on the running clocks
.include benches/channel_fixture.spice

* stopped clocks, both low, so every slice of this copy stays in reset
Vstp  stps  0     0
Rsta  stps  cksa  50
Rstb  stps  cksb  50

* reference copy, same source through its own 50 ohm
Rsrs  src   pmts  50
XSTP     pmts test testen vrt vrb cksa cksb
+ qa1s qa2s qa3s qa4s qa5s qa6s qa7s qb1s qb2s qb3s qb4s qb5s qb6s qb7s vdd 0 tekflash
XSTPLOAD qa1s qa2s qa3s qa4s qa5s qa6s qa7s qb1s qb2s qb3s qb4s qb5s qb6s qb7s channel_loads

* 150 mV down after the CKA edge at 5 ns and back after the one at 11 ns
Vsrc  src   0     PWL(0 0.800 5.3n 0.800 6.3n 0.650 11.3n 0.650 12.3n 0.800)

.save v(pmt) v(pmts)
.tran 2p 16n 0 10p

* clocked pin less the reference pin, from the first step to the end
.meas tran kick_step_mv max par('1e3*abs(v(pmt)-v(pmts))') from=5n to=16n
.end
