* ============================================================================
* hysteresis_bisection.spice  both trip points of a hysteresis bench
* ============================================================================
* The deck that includes this file holds copies XDU and XDD, their trial
* sources vtru and vtrd, and their outputs qau and qad.

* both trip points bisected side by side
.control
let lou = 0.695
let hiu = 0.745
let lod = 0.695
let hid = 0.745
let k = 0
while k < 13
  let midu = (lou + hiu) / 2
  let midd = (lod + hid) / 2
  alter vtru dc = $&midu
  alter vtrd dc = $&midd
  run
  meas tran qu find v(qau) at=4.4n
  meas tran qd find v(qad) at=4.4n
  meas tran vdd_now find v(vdd) at=4.4n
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
  let k = k + 1
end
let trip_above_mv = 1e3 * ((lou + hiu) / 2 - 0.72)
let trip_below_mv = 1e3 * ((lod + hid) / 2 - 0.72)
let hyst_mv = abs(trip_above_mv - trip_below_mv)

* A slice stuck at one answer leaves both searches at the same end of the
* bracket, which would read as no hysteresis. It prints the full bracket.
let undecided = 0
if lou < 0.6951
  let undecided = 1
end
if hiu > 0.7449
  let undecided = 1
end
if lod < 0.6951
  let undecided = 1
end
if hid > 0.7449
  let undecided = 1
end
if undecided > 0
  let hyst_mv = 50
end
print hyst_mv trip_above_mv trip_below_mv undecided
.endc
