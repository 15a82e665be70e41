tekflash power bench
* ============================================================================
* power.sp  channel supply power at the baseline
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice

* KLU and reltol 1e-3 give 4.147 mW at tt against 4.148 mW with reltol 1e-4,
* in under half the time.
.option method=gear reltol=1e-3 klu

.include benches/channel_fixture.spice

* PMT at the baseline
Vsrc  src   0     0.800

.save v(vdd) i(Vdd) v(vrt) i(Vrt) v(vrb) i(Vrb)
.tran 5p 44n 0 20p

* 20 periods after start-up, as delivered at the pins
.meas tran p_vdd avg par('-v(vdd)*i(Vdd)') from=4n to=44n
.meas tran p_vrt avg par('-v(vrt)*i(Vrt)') from=4n to=44n
.meas tran p_vrb avg par('-v(vrb)*i(Vrb)') from=4n to=44n
.meas tran power_mw param='1e3*(p_vdd + p_vrt + p_vrb)'
.end
