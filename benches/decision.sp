tekflash decision bench
* ============================================================================
* decision.sp  clock edge to RS output, 5 mV overdrive, both slices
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

* Each copy of the core times one slice. Its input lies 5 mV either side
* of the tap and changes at each edge of the other slice, behind that
* slice's aperture, so the timed slice's consecutive decisions are opposite.
.param overdrive=5m
Vina1  srca1  0     PWL(0 {0.78+overdrive} 2n {0.78+overdrive} 2.1n {0.78-overdrive} 4n {0.78-overdrive} 4.1n {0.78+overdrive} 6n {0.78+overdrive}
+ 6.1n {0.78-overdrive} 8n {0.78-overdrive} 8.1n {0.78+overdrive} 10n {0.78+overdrive} 10.1n {0.78-overdrive})
Vinb1  srcb1  0     PWL(0 {0.78+overdrive} 3n {0.78+overdrive} 3.1n {0.78-overdrive} 5n {0.78-overdrive} 5.1n {0.78+overdrive} 7n {0.78+overdrive}
+ 7.1n {0.78-overdrive} 9n {0.78-overdrive} 9.1n {0.78+overdrive} 11n {0.78+overdrive} 11.1n {0.78-overdrive})
Vina7  srca7  0     PWL(0 {0.66+overdrive} 2n {0.66+overdrive} 2.1n {0.66-overdrive} 4n {0.66-overdrive} 4.1n {0.66+overdrive} 6n {0.66+overdrive}
+ 6.1n {0.66-overdrive} 8n {0.66-overdrive} 8.1n {0.66+overdrive} 10n {0.66+overdrive} 10.1n {0.66-overdrive})
Vinb7  srcb7  0     PWL(0 {0.66+overdrive} 3n {0.66+overdrive} 3.1n {0.66-overdrive} 5n {0.66-overdrive} 5.1n {0.66+overdrive} 7n {0.66+overdrive}
+ 7.1n {0.66-overdrive} 9n {0.66-overdrive} 9.1n {0.66+overdrive} 11n {0.66+overdrive} 11.1n {0.66-overdrive})
Rina1 srca1 pmta1 50
Rinb1 srcb1 pmtb1 50
Rina7 srca7 pmta7 50
Rinb7 srcb7 pmtb7 50
Vtst  tsts  0     0.800
Rtsa1 tsts  testa1 50
Rtsb1 tsts  testb1 50
Rtsa7 tsts  testa7 50
Rtsb7 tsts  testb7 50
XMXA1 pmta1 testa1 testen vina1 vdd 0 tf_inmux
XMXB1 pmtb1 testb1 testen vinb1 vdd 0 tf_inmux
XMXA7 pmta7 testa7 testen vina7 vdd 0 tf_inmux
XMXB7 pmtb7 testb7 testen vinb7 vdd 0 tf_inmux
XWVA1 vina1 0 cparasitic c=60f
XWVB1 vinb1 0 cparasitic c=60f
XWVA7 vina7 0 cparasitic c=60f
XWVB7 vinb7 0 cparasitic c=60f

XCA1  vina1 t1 cka ckb qaa1 qba1 vdd 0 tf_core
XCB1  vinb1 t1 cka ckb qab1 qbb1 vdd 0 tf_core
XCA7  vina7 t7 cka ckb qaa7 qba7 vdd 0 tf_core
XCB7  vinb7 t7 cka ckb qab7 qbb7 vdd 0 tf_core
Cqaa1 qaa1 0 5f
Cqba1 qba1 0 5f
Cqab1 qab1 0 5f
Cqbb1 qbb1 0 5f
Cqaa7 qaa7 0 5f
Cqba7 qba7 0 5f
Cqab7 qab7 0 5f
Cqbb7 qbb7 0 5f


* both phases start in reset, latches start at 0
.nodeset v(xca1.xa.xlat.l)=0 v(xca1.xa.xlat.ln)={vdd} v(xca1.xb.xlat.l)=0 v(xca1.xb.xlat.ln)={vdd}
+ v(xcb1.xa.xlat.l)=0 v(xcb1.xa.xlat.ln)={vdd} v(xcb1.xb.xlat.l)=0 v(xcb1.xb.xlat.ln)={vdd}
+ v(xca7.xa.xlat.l)=0 v(xca7.xa.xlat.ln)={vdd} v(xca7.xb.xlat.l)=0 v(xca7.xb.xlat.ln)={vdd}
+ v(xcb7.xa.xlat.l)=0 v(xcb7.xa.xlat.ln)={vdd} v(xcb7.xb.xlat.l)=0 v(xcb7.xb.xlat.ln)={vdd}
.save v(vdd) v(cka) v(ckb) v(qaa1) v(qaa7) v(qbb1) v(qbb7)
+ v(xca1.xa.ck2) v(xca7.xa.ck2) v(xcb1.xb.ck2) v(xcb7.xb.ck2)
+ v(xca1.xa.o1p) v(xca1.xa.o1n) v(xca7.xa.o1p) v(xca7.xa.o1n)
+ v(xcb1.xb.o1p) v(xcb1.xb.o1n) v(xcb7.xb.o1p) v(xcb7.xb.o1n)

* KLU gives the same figures here in less time.
.options klu
.tran 5p 14n

* Slice A is timed at its edges at 5 to 11 ns, Q falling at 5 and 9 ns and
* rising at 7 and 11 ns, and slice B at its edges at 6 to 12 ns, Q falling
* at 6 and 10 ns and rising at 8 and 12 ns. Each time starts at the half
* period, so a slice that never switches reads 1 ns and a failed measure
* cannot pass. tdec_fast_ns, the fastest of all sixteen, gives the sequencer's
* minimum input delay when run at the fast corner with full-scale overdrive.
.control
run
meas tran vddv find v(vdd) at=0.5n
let half = vddv / 2
let diff = 10
let tfast = 1e-9

* copies 1 to 4: slice A at taps 1 and 7, slice B at taps 1 and 7
let q_1 = v(qaa1)
let q_2 = v(qaa7)
let q_3 = v(qbb1)
let q_4 = v(qbb7)
let clock_1 = v(cka)
let clock_2 = v(cka)
let clock_3 = v(ckb)
let clock_4 = v(ckb)
let fire_1 = v(xca1.xa.ck2)
let fire_2 = v(xca7.xa.ck2)
let fire_3 = v(xcb1.xb.ck2)
let fire_4 = v(xcb7.xb.ck2)
let split_1 = abs(v(xca1.xa.o1p) - v(xca1.xa.o1n))
let split_2 = abs(v(xca7.xa.o1p) - v(xca7.xa.o1n))
let split_3 = abs(v(xcb1.xb.o1p) - v(xcb1.xb.o1n))
let split_4 = abs(v(xcb7.xb.o1p) - v(xcb7.xb.o1n))
let first_1 = 5
let first_2 = 5
let first_3 = 6
let first_4 = 6

foreach copy 1 2 3 4
  let tdec_$copy = 0
  foreach step 0 1 2 3
    set direction = fall
    if $step = 1
      set direction = rise
    end
    if $step = 3
      set direction = rise
    end
    let edge = first_$copy + 2 * $step
    let tpin = (edge + 1) * 1e-9
    let tq = tpin + 1e-9
    let tfire = tpin + 1e-9
    let search = (edge - 0.5) * 1e-9
    meas tran tpin when clock_$copy=$&half rise=1 td=$&search
    meas tran tq when q_$copy=$&half $direction=1 td=$&tpin
    meas tran tfire when fire_$copy=$&half rise=1 td=$&tpin
    meas tran split find split_$copy at=$&tfire
    let tdec_$copy = max(tdec_$copy, min(tq - tpin, 1e-9))
    let tfast = min(tfast, tq - tpin)
    let diff = min(diff, split)
  end
end
let tdec_a_ns = max(tdec_1, tdec_2) * 1e9
let tdec_b_ns = max(tdec_3, tdec_4) * 1e9
let tdec_ns = max(tdec_a_ns, tdec_b_ns)
let sa1_diff_mv = diff * 1e3
let tdec_fast_ns = tfast * 1e9
print tdec_ns tdec_a_ns tdec_b_ns sa1_diff_mv tdec_fast_ns
.endc
.end
