tekflash hysteresis bench
* ============================================================================
* hysteresis.sp  whole-channel trip points after decisions 50 mV either side
* ============================================================================
.include cells/tf_slice.spice
.include cells/tf_core.spice
.include cells/tekflash.spice
.include benches/channel_loads.spice

* supplies
Vdd   vdd   0     {vdd}

* clocks
Vcka  ckas  0     PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Vckb  ckbs  0     PULSE(0 {vdd} 2n 50p 50p 0.95n 2n)
Rckau ckas  ckau  50
Rckbu ckbs  ckbu  50
Rckad ckas  ckad  50
Rckbd ckbs  ckbd  50

* Every core of a copy decides on the 50 mV level first: slice A on the CKA
* edge at 1 ns, slice B on the CKB edge at 2 ns, whose aperture lies 0.2 to
* 0.4 ns before the edge, ahead of the return at 1.9 ns. Slice A's second
* decision is judged at the 3 ns edge.

* copy deciding above
Vrtu  vrtsu 0     0.800
Vrbu  vrbsu 0     0.640
Rrtu  vrtsu vrtu  1
Rrbu  vrbsu vrbu  1
Vtru  trialu 0    0.720
Vpru  srcu  trialu PWL(0 0.05 1.9n 0.05 2.0n 0)
Rsru  srcu  pmtu  50
Vtsu  tstsu 0     0.800
Rtsu  tstsu testu 50
Venu  tensu 0     0
Renu  tensu tenu  50
XU    pmtu testu tenu vrtu vrbu ckau ckbu
+ uqa1 uqa2 uqa3 uqa4 uqa5 uqa6 uqa7 uqb1 uqb2 uqb3 uqb4 uqb5 uqb6 uqb7 vdd 0 tekflash
XLU   uqa1 uqa2 uqa3 uqa4 uqa5 uqa6 uqa7 uqb1 uqb2 uqb3 uqb4 uqb5 uqb6 uqb7 channel_loads

* copy deciding below
Vrtd  vrtsd 0     0.800
Vrbd  vrbsd 0     0.640
Rrtd  vrtsd vrtd  1
Rrbd  vrbsd vrbd  1
Vtrd  triald 0    0.720
Vprd  srcd  triald PWL(0 -0.05 1.9n -0.05 2.0n 0)
Rsrd  srcd  pmtd  50
Vtsd  tstsd 0     0.800
Rtsd  tstsd testd 50
Vend  tensd 0     0
Rend  tensd tend  50
XD    pmtd testd tend vrtd vrbd ckad ckbd
+ dqa1 dqa2 dqa3 dqa4 dqa5 dqa6 dqa7 dqb1 dqb2 dqb3 dqb4 dqb5 dqb6 dqb7 vdd 0 tekflash
XLD   dqa1 dqa2 dqa3 dqa4 dqa5 dqa6 dqa7 dqb1 dqb2 dqb3 dqb4 dqb5 dqb6 dqb7 channel_loads

.save v(vdd) v(uqa1) v(uqa4) v(uqa7) v(dqa1) v(dqa4) v(dqa7)
+ v(xu.vin) v(xd.vin)
+ v(xu.vref1) v(xu.vref4) v(xu.vref7) v(xd.vref1) v(xd.vref4) v(xd.vref7)
+ v(xu.xc1.vbn) v(xu.xc4.vbn) v(xu.xc7.vbn) v(xd.xc1.vbn) v(xd.xc4.vbn) v(xd.xc7.vbn)
+ v(xu.xc1.vcas) v(xu.xc4.vcas) v(xu.xc7.vcas) v(xd.xc1.vcas) v(xd.xc4.vcas) v(xd.xc7.vcas)
+ v(xu.xc1.vpa) v(xu.xc4.vpa) v(xu.xc7.vpa) v(xd.xc1.vpa) v(xd.xc4.vpa) v(xd.xc7.vpa)
+ v(xu.xc1.vna) v(xu.xc4.vna) v(xu.xc7.vna) v(xd.xc1.vna) v(xd.xc4.vna) v(xd.xc7.vna)

* KLU gives the same figures here in two thirds of the time. It is kept out
* of decks with .noise, where it fails. reltol 1e-3 gives the same six trip
* points at tt as the sign-off's 1e-4, in 0.55 of the time.
.options klu reltol=1e-3
.tran 5p 4.4n 0 20p

* ----------------------------------------------------------------------------
* Trip points of taps 1, 4 and 7
* ----------------------------------------------------------------------------

* Both copies are bisected side by side in five steps over 1.5 mV either
* side of the tap, to 0.09 mV; every trip point of the three corners lies
* within 0.9 mV of its tap without mismatch (CI run of f36b5f4).
* A search that ends at an edge of it is run again over 25 mV, and one that
* ends there too is a stuck slice, which prints the full bracket as its
* hysteresis. Each tap's node differences are read at 2.7 ns, within the
* aperture before the judged edge, in the last run of its search, where
* both copies sit at their trip points.
.control
let hyst_mv = 0
foreach tap 1 4 7
  let centre = 0.8 - 0.02 * $tap
  let half = 1.5e-3
  let steps = 5
  let pass = 0
  while pass < 2
    let lou = centre - half
    let hiu = centre + half
    let lod = centre - half
    let hid = centre + half
    let k = 0
    while k < steps
      let midu = (lou + hiu) / 2
      let midd = (lod + hid) / 2
      alter vtru dc = $&midu
      alter vtrd dc = $&midd
      run
      let last = length(time) - 1
      let rail = v(vdd)[last]
      let answer_above = v(uqa$tap)[last]
      let answer_below = v(dqa$tap)[last]
      if answer_above > rail / 2
        let lou = midu
      else
        let hiu = midu
      end
      if answer_below > rail / 2
        let lod = midd
      else
        let hid = midd
      end
      let k = k + 1
    end
    let edge = 0
    if lou < centre - half + 1e-5
      let edge = 1
    end
    if hiu > centre + half - 1e-5
      let edge = 1
    end
    if lod < centre - half + 1e-5
      let edge = 1
    end
    if hid > centre + half - 1e-5
      let edge = 1
    end
    if edge = 0
      let pass = 2
    else
      echo hysteresis tap $tap: search ends at the bracket, widening
      let half = 25e-3
      let steps = 10
      let pass = pass + 1
    end
  end
  let above_mv = 1e3 * ((lou + hiu) / 2 - centre)
  let below_mv = 1e3 * ((lod + hid) / 2 - centre)
  let tap_hyst_mv = abs(above_mv - below_mv)
  if edge = 1
    let tap_hyst_mv = 50
  end
  if tap_hyst_mv > hyst_mv
    let hyst_mv = tap_hyst_mv
  end

  let split = 2.7e-9
  let dtap = 1e3 * (v(xu.vref$tap) - v(xd.vref$tap))
  let dvin = 1e3 * (v(xu.vin) - v(xd.vin))
  let dvbn = 1e3 * (v(xu.xc{$tap}.vbn) - v(xd.xc{$tap}.vbn))
  let dvcas = 1e3 * (v(xu.xc{$tap}.vcas) - v(xd.xc{$tap}.vcas))
  let dout = 1e3 * ((v(xu.xc{$tap}.vpa) - v(xu.xc{$tap}.vna)) - (v(xd.xc{$tap}.vpa) - v(xd.xc{$tap}.vna)))
  meas tran tap_mv find dtap at=$&split
  meas tran vin_mv find dvin at=$&split
  meas tran vbn_mv find dvbn at=$&split
  meas tran vcas_mv find dvcas at=$&split
  meas tran out_mv find dout at=$&split
  echo hyst_mv_tap$tap = $&tap_hyst_mv
  echo above_mv_tap$tap = $&above_mv
  echo below_mv_tap$tap = $&below_mv
  echo tap_diff_mv_tap$tap = $&tap_mv
  echo vin_diff_mv_tap$tap = $&vin_mv
  echo vbn_diff_mv_tap$tap = $&vbn_mv
  echo vcas_diff_mv_tap$tap = $&vcas_mv
  echo out_diff_mv_tap$tap = $&out_mv
  unlet tap_mv vin_mv vbn_mv vcas_mv out_mv
end
print hyst_mv
.endc
.end
