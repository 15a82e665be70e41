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

* reference copy
Rsrs  src   pmts  50
XSTP     pmts test testen vrt vrb cksa cksb
+ qa1s qa2s qa3s qa4s qa5s qa6s qa7s qb1s qb2s qb3s qb4s qb5s qb6s qb7s vdd 0 tekflash
XSTPLOAD qa1s qa2s qa3s qa4s qa5s qa6s qa7s qb1s qb2s qb3s qb4s qb5s qb6s qb7s channel_loads

* 150 mV pulse
Vsrc  src   0     PWL(0 0.800 5.3n 0.800 6.3n 0.650 11.3n 0.650 12.3n 0.800)

.save v(pmt) v(pmts) v(xdut.vref1) v(xdut.vref4) v(xdut.vref7)

* KLU gives the same figures here in two thirds of the time. It is kept out
* of decks with .noise, where it fails.
.options klu
.tran 2p 16n 0 10p

* ----------------------------------------------------------------------------
* Pin disturbance and tap shift
* ----------------------------------------------------------------------------

* Sampling instants are taken 0.3 ns before each clock edge, within the
* measured aperture. A tap is read at every instant from one period after
* either edge of the pulse, against the same phase's instant before it.
* An instant that cannot be read leaves the count short, and the figure
* then fails.
.control
run
let kick = 1e3 * abs(v(pmt) - v(pmts))
meas tran kick_step_mv max kick from=5n to=16n
let shift = 0
let read = 0
foreach tap 1 4 7
  unlet idle_a idle_b
  meas tran idle_a find v(xdut.vref$tap) at=4.7e-9
  meas tran idle_b find v(xdut.vref$tap) at=3.7e-9
  foreach instant 8.7e-9 10.7e-9 14.7e-9
    unlet level off
    meas tran level find v(xdut.vref$tap) at=$instant
    let off = abs(level - idle_a)
    let read = read + length(off)
    let shift = max(shift, off)
  end
  foreach instant 9.7e-9 15.7e-9
    unlet level off
    meas tran level find v(xdut.vref$tap) at=$instant
    let off = abs(level - idle_b)
    let read = read + length(off)
    let shift = max(shift, off)
  end
end
let tap_shift_mv = 1e3 * shift
if read < 15
  echo kickstep: $&read of 15 tap readings
  let tap_shift_mv = 1e3
end
print kick_step_mv tap_shift_mv
.endc
.end
