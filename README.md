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

The table below gives each row of the specification as it stands. Every figure comes from the schematic with estimated wire loads, from the sign-off run `signoff run signoff/tekflash.toml` on this revision, which ended SIGNOFF OPEN; the core is not drawn yet, so no figure is extracted. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives). Open rows and parts not yet built are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Whole channel, worst code error (typical) | at most 1 LSB | 1 | | | met |
| Whole channel, bubbles (typical) | 0 | 0 | | | met |
| Whole channel, instants judged (typical) | at least 64 | 73 | | | met |
| Whole channel, worst code error | at most 1 LSB | 1 | 1 | 0 | met |
| Whole channel, bubbles | 0 | 0 | 0 | 0 | met |
| Whole channel, instants judged | at least 64 | 73 | 73 | 73 | met |
| Offset sigma, 30 samples | at most 5 mV | 3.32 mV | 3.21 mV | 3.73 mV | met |
| Decision time, 5 mV overdrive, 1.08 V | at most 0.9 ns | | 0.866 ns at -40 C, 0.814 ns at 85 C | | met |
| Hysteresis after a 50 mV opposite decision | at most 1 mV | 0.03 mV | 0.44 mV | 0.03 mV | met |
| Kickback at the PMT pin | at most 4 mV | 27.2 mV | 17.7 mV | 39.7 mV | open |
| Test-mode threshold against bisection | at most 1 mV | 0.18 mV | 0.21 mV | 0.12 mV | met |
| Power at 1 GS/s, 1.2 V, 27 C | at most 10 mW | 6.49 mW | | | met |
| Input-referred noise, estimate (stretch) | at most 0.6 mV | 1.10 mV | 1.06 mV | 1.08 mV | missed |
| Offset sigma, 30 samples (stretch) | at most 3 mV | 3.32 mV | 3.21 mV | 3.73 mV | missed |
| Model against transistors | at most 1 mV | | | | not built |
| Sequencer bench, reset test and flow rows | | | | | not built |
| Kickback with a 150 mV step between samples (project row) | at most 4 mV | 30.7 mV | 22.1 mV | 43.3 mV | open |

The kickback bench holds the PMT pin at the baseline and at each tap level. Beside the pin peak it prints the bus peak (66.9 mV at tt, 59.0 mV at ss_cold, 75.5 mV at ff_hot) and the largest charge through the 50 ohm source in the 0.5 ns after a clock edge (2.9 fC, 16.6 fC and 1.0 fC). At tt and ff_hot the charge per edge is small while the peaks are large, because the sampling switches move charge on and off the bus in bursts of about 50 ps. At ss_cold the charge exceeds the 12 fC budget of the plan as well. The decision bench prints SA1's output difference at the moment SA2 fires beside the time: at least 639 mV at -40 C and 445 mV at 85 C, so SA2 never decides on its own.

The input-referred noise is an estimate from .noise of SA1 at its reset operating point, which the always-on tail keeps equal to the start of integration: the pair's noise integrated up to 1/(2 x 150 ps) = 3.3 GHz for an integration window of 150 ps at tt, plus the sampled kT/C of both input gates. ngspice has no periodic noise analysis.

The channel bench judges the code at each clock pin edge against the PMT source waveform with an aperture delay of 0 ps, the same at every corner. The switches open about 80 ps after the pin edge at tt, and the gates track the input with about the same lag, so the sampled value is the source at the pin edge. A sweep of the judge's aperture from -150 ps to +150 ps over the first cut's channel run at tt gave the fewest one-code differences between -25 ps and 0 ps.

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
| channel | 272 s |
| offset, one sample | 28 s (90 samples in the sign-off run) |
| decision, -40 C and 85 C | 28 s |
| hysteresis | 66 s |
| kickback | 342 s |
| kickstep | 277 s |
| power | 145 s |
| noise | 1 s |
| testmode | 654 s (four ngspice runs in parallel, 300 s on the clock) |

The whole sign-off run (`signoff run signoff/tekflash.toml`, with the offset row's 30 samples at three corners) took 1225 s on 8 cores, with 8384 s of CPU time in all. It has not been timed on 2 cores; its CPU time puts it near 70 minutes there.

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
