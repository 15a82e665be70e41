tekflash drawn core hysteresis bench
* ============================================================================
* core_hysteresis.sp  trip points of the drawn core alone
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice

* supplies and taps
* Each copy has its own Thevenin tap of the ladder with its tap capacitor and
* wire load, so that one copy's charge never cancels the other's. The control
* section below sets each tap's voltage and resistance in turn.
Vdd   vdd   0     {vdd}
Vtpu  tapsu 0     0.720
Rtpu  tapsu tu    77.1
XCTU  tu    0     cap_cmim w=18.5u l=18.5u
XWTU  tu    0     cparasitic c=20f
Vtpd  tapsd 0     0.720
Rtpd  tapsd td    77.1
XCTD  td    0     cap_cmim w=18.5u l=18.5u
XWTD  td    0     cparasitic c=20f

* clocks, both low until the first CKA edge
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rcka  ckas  cka   50
Rckb  ckbs  ckb   50

* Both slices decide on the 50 mV level first: slice A on the CKA edge at 1 ns,
* slice B on the CKB edge at 2 ns, whose aperture lies 0.2 to 0.4 ns before the
* edge, ahead of the return at 1.9 ns. Slice A's second decision is judged.

* first copy: previous decisions 50 mV above the tap
* Each mux is its on-resistance at the baseline.
Vtru  trialu 0    0.720
Vpru  srcu  trialu PWL(0 0.05 1.9n 0.05 2.0n 0)
Rsru  srcu  pmtu  50
Rmxu  pmtu  vinu  200
XWVU  vinu  0     cparasitic c=60f
XDU   vinu tu cka ckb qau qbu vdd 0 tf_core

* second copy: previous decisions 50 mV below the tap
Vtrd  triald 0    0.720
Vprd  srcd  triald PWL(0 -0.05 1.9n -0.05 2.0n 0)
Rsrd  srcd  pmtd  50
Rmxd  pmtd  vind  200
XWVD  vind  0     cparasitic c=60f
XDD   vind td cka ckb qad qbd vdd 0 tf_core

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

* ----------------------------------------------------------------------------
* Trip points at taps 1, 4 and 7
* ----------------------------------------------------------------------------
* Tap k sits at 0.64 + 0.02 (8 - k) V behind (1 + 38.3 k) ohm in parallel
* with (1 + 38.3 (8 - k)) ohm, the 1 ohm references included. Both trip points
* of a tap are bisected side by side over 3 mV either side of the tap in 8
* steps. A search whose answers all come out alike leaves its bracket at one
* end; the tap is then searched again over 25 mV either side in 13 steps, and
* a search still at one end there is a stuck slice, which prints 50 mV. So
* does a trial whose output was not read.
.control
let hyst_mv = 50
let hyst_t1_mv = 50
let hyst_t4_mv = 50
let hyst_t7_mv = 50
let trip_above_t1_mv = 0
let trip_below_t1_mv = 0
let trip_above_t4_mv = 0
let trip_below_t4_mv = 0
let trip_above_t7_mv = 0
let trip_below_t7_mv = 0
let undecided = 0
let runs = 0
let worst = 0

foreach tap 1 4 7
  if undecided = 0
    let level = 0.64 + 0.02 * (8 - $tap)
    let resistance = (1 + 38.3 * $tap) * (1 + 38.3 * (8 - $tap)) / (2 + 38.3 * 8)
    alter vtpu dc = $&level
    alter vtpd dc = $&level
    alter rtpu = $&resistance
    alter rtpd = $&resistance

    let span = 0.003
    let steps = 8
    let pass = 0
    let searching = 1
    while searching > 0
      let lou = level - span
      let hiu = level + span
      let lod = level - span
      let hid = level + span
      let k = 0
      while k < steps
        let midu = (lou + hiu) / 2
        let midd = (lod + hid) / 2
        alter vtru dc = $&midu
        alter vtrd dc = $&midd
        let qu = -10
        let qd = -10
        let vdd_now = -10
        run
        meas tran qu find v(qau) at=4.4n
        meas tran qd find v(qad) at=4.4n
        meas tran vdd_now find v(vdd) at=4.4n
        if qu < -1
          let undecided = 1
        end
        if qd < -1
          let undecided = 1
        end
        if vdd_now < 0
          let undecided = 1
        end
        if qu > vdd_now / 2
          let lou = midu
        else
          let hiu = midu
        end
        if qd > vdd_now / 2
          let lod = midd
        else
          let hid = midd
        end
        destroy
        let runs = runs + 1
        let k = k + 1
      end

      let near = span / 1000
      let edge = 0
      if lou < level - span + near
        let edge = 1
      end
      if hiu > level + span - near
        let edge = 1
      end
      if lod < level - span + near
        let edge = 1
      end
      if hid > level + span - near
        let edge = 1
      end
      let searching = 0
      if edge > 0
        if pass = 0
          let span = 0.025
          let steps = 13
          let pass = 1
          let searching = 1
        else
          let undecided = 1
        end
      end
    end

    let trip_above_t{$tap}_mv = 1e3 * ((lou + hiu) / 2 - level)
    let trip_below_t{$tap}_mv = 1e3 * ((lod + hid) / 2 - level)
    if undecided = 0
      let hyst_t{$tap}_mv = abs(trip_above_t{$tap}_mv - trip_below_t{$tap}_mv)
      let worst = max(worst, hyst_t{$tap}_mv)
    end
  end
end

if undecided = 0
  let hyst_mv = worst
end
print hyst_mv hyst_t1_mv hyst_t4_mv hyst_t7_mv undecided runs
print trip_above_t1_mv trip_below_t1_mv trip_above_t4_mv trip_below_t4_mv trip_above_t7_mv trip_below_t7_mv
.endc
.end
