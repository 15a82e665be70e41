tekflash offset bench
* ============================================================================
* offset.sp  trip point of slice A by bisection, tap 4
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice

* supplies, references, ladder
Vdd   vdd   0     {vdd}
Vrt   vrts  0     0.800
Vrb   vrbs  0     0.640
Rrt   vrts  vrt   1
Rrb   vrbs  vrb   1
XLAD  vrt vrb t1 t2 t3 t4 t5 t6 t7 0 tf_ladder
XWT   t4 0 cparasitic c=20f

* clocks, both low until the first CKA edge
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* input: 50 mV above the tap for the first decision, then the trial level
Vtri  trial 0     0.720
Vpre  srcp  trial PWL(0 0.05 1.9n 0.05 2.0n 0)
Rsrc  srcp  pmt   50
Vtst  tsts  0     0.800
Rtst  tsts  test  50
Ven   testen 0    0
XMUX  pmt test testen vin vdd 0 tf_inmux
XWV   vin   0     cparasitic c=60f

XDUT  vin t4 cka ckb qa qb vdd 0 tf_core
Cqa   qa 0 5f
Cqb   qb 0 5f


* both phases start in reset, latches start at 0
.nodeset v(xdut.xa.xlat.l)=0 v(xdut.xa.xlat.ln)={vdd}
+ v(xdut.xb.xlat.l)=0 v(xdut.xb.xlat.ln)={vdd}
.save v(qa) v(t4) v(vdd)
.tran 5p 4.5n 0 20p

* bisection: Q of the second decision is 1 when the trial level is below the trip point
.control
let lo = 0.695
let hi = 0.745
let k = 0
while k < 10
  let mid = (lo + hi) / 2
  alter vtri dc = $&mid
  run
  meas tran qend find v(qa) at=4.4n
  meas tran vdd_now find v(vdd) at=4.4n
  if qend > vdd_now / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
meas tran tap find v(t4) at=4.4n
let vos_mv = 1e3 * ((lo + hi) / 2 - 0.72)
let tap_error_mv = 1e3 * (tap - 0.72)
print vos_mv tap_error_mv
.endc
.end
