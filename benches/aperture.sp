tekflash aperture bench
* ============================================================================
* aperture.sp  clock path and preamplifier lag behind the PMT pin
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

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

* a pulse edge of 150 mV/ns, run from 0.82 V to 0.62 V so that both taps are
* crossed mid-edge and the lag is not lengthened by the edge ending near tap 7
Vsrc  src   0     PWL(0 0.820 5n 0.820 6.3333n 0.620 9n 0.620)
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

.save v(src) v(vdd) v(cka) v(xdut.vin) v(xdut.vref1) v(xdut.vref7)
+ v(xdut.xc1.vpa) v(xdut.xc1.vna) v(xdut.xc7.vpa) v(xdut.xc7.vna) v(xdut.xc1.xa_ck1)
.tran 2p 9n

* The preamplifier output of core k crosses zero when the bus passes its tap,
* and its lag is taken from the instant the source passes the same tap. The
* clock path runs from the CKA pin to SA1's tail clock, both at half supply.
* A negative aperture means the channel decides on what the pin held before
* the clock edge. SA1's clock is probed by its flat name in the extracted
* core.
.control
run
meas tran vddv find v(vdd) at=0.5n
let half = vddv / 2
let diff1 = v(xdut.xc1.vpa) - v(xdut.xc1.vna)
let diff7 = v(xdut.xc7.vpa) - v(xdut.xc7.vna)
let from1 = v(src) - v(xdut.vref1)
let from7 = v(src) - v(xdut.vref7)
let bus1 = v(xdut.vin) - v(xdut.vref1)
let bus7 = v(xdut.vin) - v(xdut.vref7)
meas tran tsrc1 when from1=0 fall=1 td=4.9n
meas tran tsrc7 when from7=0 fall=1 td=4.9n
meas tran tbus1 when bus1=0 fall=1 td=4.9n
meas tran tbus7 when bus7=0 fall=1 td=4.9n
meas tran tpre1 when diff1=0 rise=1 td=4.9n
meas tran tpre7 when diff7=0 rise=1 td=4.9n
meas tran tpin when v(cka)=$&half rise=1 td=2.5n
meas tran tck1 when v(xdut.xc1.xa_ck1)=$&half rise=1 td=2.5n
let clock_ps = 1e12 * (tck1 - tpin)
let bus_tap1_ps = 1e12 * (tbus1 - tsrc1)
let bus_tap7_ps = 1e12 * (tbus7 - tsrc7)
let lag_tap1_ps = 1e12 * (tpre1 - tsrc1)
let lag_tap7_ps = 1e12 * (tpre7 - tsrc7)
let aperture_tap1_ps = clock_ps - lag_tap1_ps
let aperture_tap7_ps = clock_ps - lag_tap7_ps
print clock_ps bus_tap1_ps bus_tap7_ps lag_tap1_ps lag_tap7_ps aperture_tap1_ps aperture_tap7_ps
.endc
.end
