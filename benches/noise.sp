tekflash noise bench
* ============================================================================
* noise.sp  input-referred noise estimate of SA1
* ============================================================================

* SA1 at its reset operating point, which the always-on tail keeps at the start of integration
Vdd   vdd   0     {vdd}
Vck   ck    0     0
Vcks  cks   0     0
Vtap  taps  0     0.720
Rtap  taps  inp   10
Vin   ins   0     DC 0.720 AC 1
Rin   ins   inn   50
XDUT  inp inn cks ck outp outn vdd 0 tf_sa1
Cop   outp  0     6f
Con   outn  0     6f

* The pair is integrated up to 1/(2 x 150 ps), the integration window at tt. The
* sampled kT/C of one input gate is integrated over all frequencies and added for
* both gates. The figure is an estimate: ngspice has no periodic noise analysis.
.control
noise v(xdut.x, xdut.y) vin dec 20 100k 3.3g
noise v(xdut.gn) vin dec 20 100k 100g
let pair = noise2.inoise_total
let gate = noise4.onoise_total
let vn_mv = 1e3 * sqrt(pair^2 + 2 * gate^2)
let pair_mv = 1e3 * pair
let ktc_mv = 1e3 * gate
print vn_mv pair_mv ktc_mv
.endc
.end
