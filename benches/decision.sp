tekflash decision bench
* ============================================================================
* decision.sp  clock edge to RS output, 5 mV overdrive, taps 1 and 7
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
XWT1  t1 0 cparasitic c=20f
XWT7  t7 0 cparasitic c=20f

* clocks, both low until the first CKA edge
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50
Vten  testen 0    0

* inputs 5 mV either side of the tap, opposite at every CKA edge
.param overdrive=5m
Vin1  src1  0     PWL(0 {0.78+overdrive} 2n {0.78+overdrive} 2.1n {0.78-overdrive} 4n {0.78-overdrive} 4.1n {0.78+overdrive}
+ 6n {0.78+overdrive} 6.1n {0.78-overdrive} 8n {0.78-overdrive} 8.1n {0.78+overdrive} 10n {0.78+overdrive} 10.1n {0.78-overdrive})
Vin7  src7  0     PWL(0 {0.66+overdrive} 2n {0.66+overdrive} 2.1n {0.66-overdrive} 4n {0.66-overdrive} 4.1n {0.66+overdrive}
+ 6n {0.66+overdrive} 6.1n {0.66-overdrive} 8n {0.66-overdrive} 8.1n {0.66+overdrive} 10n {0.66+overdrive} 10.1n {0.66-overdrive})
Rin1  src1  pmt1  50
Rin7  src7  pmt7  50
Vts1  tst1  0     0.800
Vts7  tst7  0     0.800
Rts1  tst1  test1 50
Rts7  tst7  test7 50
XMX1  pmt1 test1 testen vin1 vdd 0 tf_inmux
XMX7  pmt7 test7 testen vin7 vdd 0 tf_inmux
XWV1  vin1 0 cparasitic c=60f
XWV7  vin7 0 cparasitic c=60f

XC1   vin1 t1 cka ckb qa1 qb1 vdd 0 tf_core
XC7   vin7 t7 cka ckb qa7 qb7 vdd 0 tf_core
Cqa1  qa1 0 5f
Cqb1  qb1 0 5f
Cqa7  qa7 0 5f
Cqb7  qb7 0 5f


* both phases start in reset, latches start at 0
.nodeset v(xc1.xa.xlat.l)=0 v(xc1.xa.xlat.ln)={vdd}
+ v(xc1.xb.xlat.l)=0 v(xc1.xb.xlat.ln)={vdd}
+ v(xc7.xa.xlat.l)=0 v(xc7.xa.xlat.ln)={vdd}
+ v(xc7.xb.xlat.l)=0 v(xc7.xb.xlat.ln)={vdd}
.save v(vdd) v(cka) v(qa1) v(qa7) v(xc1.xa.ck2) v(xc7.xa.ck2)
+ v(xc1.xa.o1p) v(xc1.xa.o1n) v(xc7.xa.o1p) v(xc7.xa.o1n)
.tran 5p 13n

* worst delay over the edges at 5 to 11 ns, Q falling at 5 and 9 ns and rising at 7 and 11 ns
* Each time starts at the half period, so a slice that never switches reads 1 ns
* and a failed measure cannot pass.
.control
run
meas tran vddv find v(vdd) at=0.5n
let half = vddv / 2
let tdec = 0
let diff = 10
let q_1 = v(qa1)
let q_7 = v(qa7)
let fire_1 = v(xc1.xa.ck2)
let fire_7 = v(xc7.xa.ck2)
let split_1 = abs(v(xc1.xa.o1p) - v(xc1.xa.o1n))
let split_7 = abs(v(xc7.xa.o1p) - v(xc7.xa.o1n))
foreach tap 1 7
  foreach edge 5 7 9 11
    set direction = fall
    if $edge = 7
      set direction = rise
    end
    if $edge = 11
      set direction = rise
    end
    let tpin = ($edge + 1) * 1e-9
    let tq = tpin + 1e-9
    let tfire = tpin + 1e-9
    let search = ($edge - 0.5) * 1e-9
    meas tran tpin when v(cka)=$&half rise=1 td=$&search
    meas tran tq when q_$tap=$&half $direction=1 td=$&tpin
    meas tran tfire when fire_$tap=$&half rise=1 td=$&tpin
    meas tran split find split_$tap at=$&tfire
    let tdec = max(tdec, min(tq - tpin, 1e-9))
    let diff = min(diff, split)
  end
end
let tdec_ns = tdec * 1e9
let sa1_diff_mv = diff * 1e3
print tdec_ns sa1_diff_mv
.endc
.end
