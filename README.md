# tekflash

tekflash is a hard IP macro for IHP SG13G2: one photomultiplier pixel channel for a photon-counting imaging chip. The PMT input, at a 0.80 V baseline, is compared with seven thresholds 20 mV apart, from 20 mV to 140 mV below the baseline, on the rising edges of two complementary 500 MHz clocks, so the channel gives a 7-bit thermometer code at 1 GS/s. Each comparator is a modified StrongArm slice after the parent design ("PulseNet: A Parallel Flash Sampler and Digital Processor IC for Optical SETI", Section II): a first StrongArm (SA1) whose input gates are sampled through PMOS switches, a reduced second StrongArm (SA2) fired by SA1's completion, and an RS latch. Offsets are untrimmed. The circuits are SPICE on sg13_lv devices, rppd and cap_cmim.

```
 PMT  --50R--+                         +-- tf_core 1 (slice A on CKA, slice B on CKB) -- QA1 QB1
             |-- tf_inmux -- VIN bus --+-- tf_core 2                                  -- QA2 QB2
 TEST --50R--+      |                  :                                                 :
 TESTEN ------------+                  +-- tf_core 7                                  -- QA7 QB7
 VRT --10R-- tf_ladder -- VREF1..VREF7 (one tap to each core, 0.5 pF cap_cmim on each)
 VRB --10R--/
 CKA, CKB --50R-- tf_clkbuf in every slice: CKS to the sampling switches, CK1 to SA1
 slice: tf_clkbuf -> tf_sa1 -> tf_done -> tf_sa2 -> tf_rslatch -> Q
 QA1..QA7, QB1..QB7 -- tf_seq (test mode) -- COUNT[9:0], DONE
```

## 1. Results

The table below gives each row of the specification as it stands. Every figure comes from the schematic with estimated wire loads, from the sign-off run `signoff run signoff/tekflash.toml` made by `make test` on this revision; the core is not drawn yet, so no figure is extracted. "Open" rows are listed in signoff/pending with their reasons.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
RESULTS_TABLE

The input-referred noise is an estimate from .noise of SA1 at its reset operating point, which the always-on tail keeps equal to the start of integration: the pair integrated to 3.3 GHz (a 150 ms integration window at tt) plus the sampled kT/C of both input gates. ngspice has no periodic noise analysis.

The channel bench judges the code at each clock pin edge against the PMT source waveform with an aperture delay of 0 ps at every corner. The switches open about 80 ps after the pin edge at tt, and the gates track the input with about the same lag, so the sampled value is the source at the pin edge.

## 2. Pins

The macro's pins are listed below. The channel needs VRT and VRB from buffered references with at most 10 ohm of source impedance.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| PMT | analog in | pixel input, 0.80 V baseline, from 50 ohm |
| TEST | analog in | tester pin, from 50 ohm; must stay below VIN + 0.5 V while deselected |
| TESTEN | digital in, static | 1 selects TEST onto the bus |
| VRT, VRB | analog in | ladder references, 0.800 V and 0.640 V |
| CKA, CKB | clock in | complementary 500 MHz clocks, rising edges sample |
| QA1..QA7, QB1..QB7 | digital out | thermometer outputs of each phase, held for one period |
| RSTN, SEL[3:0], WIN, START | digital in | sequencer reset, slice select (0 to 6 phase A, 8 to 14 phase B), window (0 = 16, 1 = 1023 clocks), start |
| COUNT[9:0], DONE | digital out | ones counted in the last window, window finished |

## 3. Use

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending. It also needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under $PDK_ROOT, and Python 3 with numpy and pytest.

| Command | What it does |
|---|---|
| `make typ` | the whole channel and its power at the typical corner, printing the results |
| `make test` | the Python tests, `signoff run` on every configuration in signoff/, and the pending list (what CI runs) |
| `make corners` | every bench at tt, ss_cold and ff_hot without mismatch |
| `make mc` | the offset bench with 30 mismatch samples at tt |

## 4. Run time

The CPU time of each bench at ss_cold, from `signoff sim signoff/tekflash.toml BENCH --corner ss_cold --samples 0` timed alone, is given below with the wall time of the whole sign-off run.

| Bench | CPU time at ss_cold |
|---|---|
CPU_TABLE

## 5. Layout of the project

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, the test-mode bench and the co-simulation wrapper |
| rtl/ | tf_seq.sv |
| tekflash/ | Python: test-mode extractor and channel code judge |
| tests/ | pytest; cases/ for inputs written here |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design failure notes |
