tekflash offset bench
* ============================================================================
* offset.sp  trip points of slices A and B by bisection
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice

* tap under test, 4 unless a row sets it
.param tap=4

* supplies, references, ladder
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   1
Rrb   vrbs  vrb   1
Vtap  tap_number 0 {tap}
.if (tap == 1)
XLAD  vrt vrb tref t2 t3 t4 t5 t6 t7 0 tf_ladder
.elseif (tap == 2)
XLAD  vrt vrb t1 tref t3 t4 t5 t6 t7 0 tf_ladder
.elseif (tap == 3)
XLAD  vrt vrb t1 t2 tref t4 t5 t6 t7 0 tf_ladder
.elseif (tap == 4)
XLAD  vrt vrb t1 t2 t3 tref t5 t6 t7 0 tf_ladder
.elseif (tap == 5)
XLAD  vrt vrb t1 t2 t3 t4 tref t6 t7 0 tf_ladder
.elseif (tap == 6)
XLAD  vrt vrb t1 t2 t3 t4 t5 tref t7 0 tf_ladder
.elseif (tap == 7)
XLAD  vrt vrb t1 t2 t3 t4 t5 t6 tref 0 tf_ladder
.endif
XWT   tref 0 cparasitic c=20f

* clocks, both low until the first CKA edge
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* Each 6 ns step from T holds the input 50 mV above the tap for slice A's
* edge at T, at A's trial level for the edges at T + 1 and T + 2 ns, 50 mV
* above for B's edge at T + 3 ns, and at B's trial level for the edges at
* T + 4 and T + 5 ns. Each trial level thus settles for 1.5 ns before its
* slice's aperture, and the other slice's decision on it is not read. With
* 0.5 ns of settling slice A's trip point read 0.49 mV low at tt, and with
* 0.8 ns 0.15 mV low. The trial levels are held as their distance from the
* tap, because the control language passes numbers on with six digits.
Vwa   window_a 0  PULSE(0 1 1.2n 0.1n 0.1n 1.9n 6n)
Vwb   window_b 0  PULSE(0 1 4.2n 0.1n 0.1n 1.9n 6n)
Vtra  trial_a 0   0
Vtrb  trial_b 0   0
Bsrc  srcp  0     V = {0.85 - 0.02 * tap} + v(window_a) * (v(trial_a) - 0.05) + v(window_b) * (v(trial_b) - 0.05)
Rsrc  srcp  pmt   50
Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   testen 0    0
XMUX  pmt test testen vin vdd 0 tf_inmux
XWV   vin   0     cparasitic c=60f

XDUT  vin tref cka ckb qa qb vdd 0 tf_core
Cqa   qa 0 5f
Cqb   qb 0 5f


* both phases start in reset, latches start at 0
.nodeset v(xdut.xa.xlat.l)=0 v(xdut.xa.xlat.ln)={vdd}
+ v(xdut.xb.xlat.l)=0 v(xdut.xb.xlat.ln)={vdd}
.save v(qa) v(qb) v(tref) v(tap_number) v(vdd)

* reltol 1e-3 moves each trip point by 0 to 0.1 mV against the sign-off's
* 1e-4 (6 samples at tt, both slices), against a sigma near 3 mV, in 0.63 of
* the time.
.options reltol=1e-3
.tran 5p 50n 0 20p

* ----------------------------------------------------------------------------
* Both trip points, eight steps of one transient, to 0.2 mV
* ----------------------------------------------------------------------------

* Each answer is read 1.9 ns after its edge, at the last time point of a
* halted run, so no figure rests on a measure. Q is 1 when the trial level
* lies below the trip point, and 0 after every reference. A slice that
* answers a reference 1, or whose search ends at an edge of its bracket,
* is stuck and counted in stuck_slices.
.control
let lo_a = -0.025
let hi_a = 0.025
let lo_b = -0.025
let hi_b = 0.025
let mid_a = 0
let mid_b = 0
let stuck_a = 0
let stuck_b = 0
let k = 0
while k < 8

  * slice A's reference
  let read_at = 2.9e-9 + k * 6e-9
  delete all
  stop when time > $&read_at
  if k = 0
    run
  else
    resume
  end
  let last = length(time) - 1
  if v(qa)[last] > v(vdd)[last] / 2
    let stuck_a = 1
  end

  * slice A's trial
  let read_at = read_at + 2e-9
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  if v(qa)[last] > v(vdd)[last] / 2
    let lo_a = mid_a
  else
    let hi_a = mid_a
  end
  let mid_a = (lo_a + hi_a) / 2
  alter vtra dc = $&mid_a

  * slice B's reference
  let read_at = read_at + 1e-9
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  if v(qb)[last] > v(vdd)[last] / 2
    let stuck_b = 1
  end

  * slice B's trial
  let read_at = read_at + 2e-9
  delete all
  stop when time > $&read_at
  resume
  let last = length(time) - 1
  if v(qb)[last] > v(vdd)[last] / 2
    let lo_b = mid_b
  else
    let hi_b = mid_b
  end
  let mid_b = (lo_b + hi_b) / 2
  alter vtrb dc = $&mid_b
  echo offset_step $&k $&lo_a $&hi_a $&lo_b $&hi_b
  let k = k + 1
end

* bracket edges
if lo_a < -0.02499
  let stuck_a = 1
end
if hi_a > 0.02499
  let stuck_a = 1
end
if lo_b < -0.02499
  let stuck_b = 1
end
if hi_b > 0.02499
  let stuck_b = 1
end

* A statistic takes one value a sample, so slice A prints as vos_mv, the
* figure of the locked rows, and slice B as vos_b_mv.
let last = length(time) - 1
let vos_mv = 1e3 * (lo_a + hi_a) / 2
let vos_b_mv = 1e3 * (lo_b + hi_b) / 2
let stuck_slices = stuck_a + stuck_b
let tap_error_mv = 1e3 * (v(tref)[last] - 0.8 + 0.02 * v(tap_number)[last])
let end_ns = 1e9 * time[last]
print vos_mv vos_b_mv stuck_slices tap_error_mv end_ns
.endc
.end
