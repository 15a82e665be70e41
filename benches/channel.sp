tekflash channel bench
* ============================================================================
* channel.sp  whole channel with negative PMT pulses
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

* KLU and reltol 1e-3 give the same codes at tt as reltol 1e-4 (code error
* 1 LSB, 0 bubbles, 73 instants), in 0.4 of the time.
.option method=gear reltol=1e-3 klu

.include benches/channel_fixture.spice

* PMT pulses
Vsrc  src   0     PWL(
+ 0n 0.800  6n 0.800  7n 0.790  9n 0.790
+ 10n 0.800  15.5n 0.800  16.5n 0.770  18.5n 0.770
+ 19.5n 0.800  25n 0.800  26n 0.750  28n 0.750
+ 29n 0.800  34.5n 0.800  35.5n 0.730  37.5n 0.730
+ 38.5n 0.800  44n 0.800  45n 0.710  47n 0.710
+ 48n 0.800  53.5n 0.800  54.5n 0.690  56.5n 0.690
+ 57.5n 0.800  63n 0.800  64n 0.670  66n 0.670
+ 67n 0.800  72.5n 0.800  73.5n 0.650  75.5n 0.650
+ 76.5n 0.800 )

.save v(src) v(cka) v(ckb) v(vdd) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
.tran 5p 80n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata channel.txt v(src) v(cka) v(ckb) v(vdd) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
.endc
.end
