tekflash hysteresis bench
* ============================================================================
* hysteresis.sp  trip points after decisions 50 mV either side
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
Ven   testen 0    0
Vtst  tsts  0     0.800
Rtst  tsts  test  50

* Both slices decide on the 50 mV level first: slice A on the CKA edge at 1 ns,
* slice B on the CKB edge at 2 ns, whose aperture lies 0.2 to 0.4 ns before the
* edge, ahead of the return at 1.9 ns. Slice A's second decision is judged.

* first copy: previous decisions 50 mV above the tap
Vtru  trialu 0    0.720
Vpru  srcu  trialu PWL(0 0.05 1.9n 0.05 2.0n 0)
Rsru  srcu  pmtu  50
XMXU  pmtu test testen vinu vdd 0 tf_inmux
XWVU  vinu  0     cparasitic c=60f
XDU   vinu t4 cka ckb qau qbu vdd 0 tf_core

* second copy: previous decisions 50 mV below the tap
Vtrd  triald 0    0.720
Vprd  srcd  triald PWL(0 -0.05 1.9n -0.05 2.0n 0)
Rsrd  srcd  pmtd  50
XMXD  pmtd test testen vind vdd 0 tf_inmux
XWVD  vind  0     cparasitic c=60f
XDD   vind t4 cka ckb qad qbd vdd 0 tf_core

Cqau  qau 0 5f
Cqbu  qbu 0 5f
Cqad  qad 0 5f
Cqbd  qbd 0 5f


* both phases start in reset, latches start at 0
.nodeset v(xdu.xa.xlat.l)=0 v(xdu.xa.xlat.ln)={vdd}
+ v(xdu.xb.xlat.l)=0 v(xdu.xb.xlat.ln)={vdd}
+ v(xdd.xa.xlat.l)=0 v(xdd.xa.xlat.ln)={vdd}
+ v(xdd.xb.xlat.l)=0 v(xdd.xb.xlat.ln)={vdd}
.save v(qau) v(qad) v(vdd)
.tran 5p 4.5n 0 20p

.include benches/hysteresis_bisection.spice
.end
