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

* Two like edges of 150 mV/ns, each run from 0.82 V to 0.62 V so that every
* tap is crossed mid-edge. Each preamplifier output crosses zero at least
* 300 ps after its half's slice went to reset, clear of that slice's kick:
* taps 1 and 4 on the first edge, tap 7 on the second, which starts 3.5 ns
* later and so half a period later in the clock phase. Both edges are read on
* half B, whose slice is in reset through the crossings and samples next.
Vsrc  src   0     PWL(0 0.820 2.9n 0.820 4.2333n 0.620 4.4n 0.620 4.9n 0.820
+                     6.4n 0.820 7.7333n 0.620 8.4n 0.620)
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

.save v(src) v(vdd) v(ckb) v(xdut.vin) v(xdut.vref1) v(xdut.vref4) v(xdut.vref7)
+ v(xdut.xc1.vpb) v(xdut.xc1.vnb) v(xdut.xc4.vpb) v(xdut.xc4.vnb) v(xdut.xc7.vpb) v(xdut.xc7.vnb)
+ v(xdut.xc1.xb_ck1)
* KLU gives the same apertures at tt to 0.01 ps in 0.8 of the time.
.options klu
.tran 2p 8.4n

* The preamplifier output of core k crosses zero when the bus passes its tap,
* and its lag is taken from the instant the source passes the same tap. The
* clock path runs from the CKB pin to slice B's SA1 tail clock, both at half
* supply. The aperture, clock path less lag, leaves out SA1's integration after
* its clock rises, so it is not the channel's sampling instant, which lies
* nearer the clock edge. SA1's clock is probed by its flat name in the
* extracted core.
*
* The apertures are also written to aperture.txt, where the bench's post
* takes their largest distance from the channel judge's convention. A measure
* that finds nothing voids the run, since the apertures rest on it.
.control
run
meas tran vddv find v(vdd) at=0.5n
let half = vddv / 2

* clock path of slice B
meas tran tpin when v(ckb)=$&half rise=1 td=2.5n
meas tran tck1 when v(xdut.xc1.xb_ck1)=$&half rise=1 td=2.5n
let clock_ps = 1e12 * (tck1 - tpin)

* slice B to reset on each edge
meas tran treset1 when v(xdut.xc1.xb_ck1)=$&half fall=1 td=2.8n
meas tran treset2 when v(xdut.xc1.xb_ck1)=$&half fall=1 td=6.3n

* tap 1, first edge
let from1 = v(src) - v(xdut.vref1)
let bus1 = v(xdut.vin) - v(xdut.vref1)
let diff1 = v(xdut.xc1.vpb) - v(xdut.xc1.vnb)
meas tran tsrc1 when from1=0 fall=1 td=2.8n
meas tran tbus1 when bus1=0 fall=1 td=2.8n
meas tran tpre1 when diff1=0 rise=1 td=2.8n
let bus_tap1_ps = 1e12 * (tbus1 - tsrc1)
let lag_tap1_ps = 1e12 * (tpre1 - tsrc1)
let reset_tap1_ps = 1e12 * (tpre1 - treset1)
let aperture_tap1_ps = clock_ps - lag_tap1_ps

* tap 4, first edge
let from4 = v(src) - v(xdut.vref4)
let bus4 = v(xdut.vin) - v(xdut.vref4)
let diff4 = v(xdut.xc4.vpb) - v(xdut.xc4.vnb)
meas tran tsrc4 when from4=0 fall=1 td=2.8n
meas tran tbus4 when bus4=0 fall=1 td=2.8n
meas tran tpre4 when diff4=0 rise=1 td=2.8n
let bus_tap4_ps = 1e12 * (tbus4 - tsrc4)
let lag_tap4_ps = 1e12 * (tpre4 - tsrc4)
let reset_tap4_ps = 1e12 * (tpre4 - treset1)
let aperture_tap4_ps = clock_ps - lag_tap4_ps

* tap 7, second edge
let from7 = v(src) - v(xdut.vref7)
let bus7 = v(xdut.vin) - v(xdut.vref7)
let diff7 = v(xdut.xc7.vpb) - v(xdut.xc7.vnb)
meas tran tsrc7 when from7=0 fall=1 td=6.3n
meas tran tbus7 when bus7=0 fall=1 td=6.3n
meas tran tpre7 when diff7=0 rise=1 td=6.3n
let bus_tap7_ps = 1e12 * (tbus7 - tsrc7)
let lag_tap7_ps = 1e12 * (tpre7 - tsrc7)
let reset_tap7_ps = 1e12 * (tpre7 - treset2)
let aperture_tap7_ps = clock_ps - lag_tap7_ps

print clock_ps bus_tap1_ps bus_tap4_ps bus_tap7_ps lag_tap1_ps lag_tap4_ps lag_tap7_ps
print reset_tap1_ps reset_tap4_ps reset_tap7_ps
print aperture_tap1_ps aperture_tap4_ps aperture_tap7_ps

* table for the post
echo "aperture_tap1_ps aperture_tap4_ps aperture_tap7_ps" > aperture.txt
echo "$&aperture_tap1_ps $&aperture_tap4_ps $&aperture_tap7_ps" >> aperture.txt
.endc
.end
