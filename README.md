# tekflash

tekflash is a hard IP macro for IHP SG13G2: one photomultiplier pixel channel for a photon-counting imaging chip. The PMT input, at a 0.80 V baseline, is compared with seven thresholds 20 mV apart, from 20 mV to 140 mV below the baseline, on the rising edges of two complementary 500 MHz clocks, so the channel gives a 7-bit thermometer code at 1 GS/s. Each threshold has one core: a cascoded continuous-time preamplifier with its own bias, split into one half for each slice, and two modified StrongArm slices after the parent design ("PulseNet: A Parallel Flash Sampler and Digital Processor IC for Optical SETI", Section II). A slice is a clocked first StrongArm (SA1) on its preamplifier half, a reduced second StrongArm (SA2) fired by SA1's completion, and an RS latch. Offsets are untrimmed. The circuits are SPICE on sg13_lv devices, rppd and cap_cmim, and the core is drawn by a KLayout script.

```
 PMT  --50R--+                         +-- tf_core 1 -- QA1 QB1
             |-- tf_inmux -- VIN bus --+-- tf_core 2 -- QA2 QB2
 TEST --50R--+      |                  :                 :
 TESTEN ------------+                  +-- tf_core 7 -- QA7 QB7
 VRT --10R-- tf_ladder -- VREF1..VREF7 (one tap to each core, 0.5 pF cap_cmim on each)
 VRB --10R--/
 tf_core: tf_bias -> VBN, VCAS
          tf_pre (VIN against VREF) -> VPA/VNA -> slice A on CKA -> QA
                                    -> VPB/VNB -> slice B on CKB -> QB
 slice:   tf_clkbuf -> tf_sa1 -> tf_done -> tf_sa2 -> tf_rslatch -> Q
 QA1..QA7, QB1..QB7 -- tf_seq (test mode) -- COUNT[9:0], DONE
```

## 1. Results

The table below gives each row of the specification as it stands. Unless a row says otherwise, every figure comes from the sign-off run `signoff run signoff/tekflash.toml` on this revision, which simulates tf_core extracted from its drawn layout in every bench that holds it and the mux and ladder from their schematics. The command labels its kind-models figures "on the schematic" whatever the netlist, so the netlist is stated here. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives). Open rows and parts not yet built are listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Whole channel, worst code error (typical) | at most 1 LSB | 1 | | | core extracted | met |
| Whole channel, bubbles (typical) | 0 | 0 | | | core extracted | met |
| Whole channel, instants judged (typical) | at least 64 | 73 | | | core extracted | met |
| Whole channel, worst code error | at most 1 LSB | 1 | 1 | 1 | core extracted | met |
| Whole channel, bubbles | 0 | 0 | 0 | 0 | core extracted | met |
| Whole channel, instants judged | at least 64 | 73 | 73 | 73 | core extracted | met |
| Offset sigma, 30 samples | at most 5 mV | 3.13 mV | 3.03 mV | 3.48 mV | core extracted | met |
| Decision time, 5 mV overdrive, 1.08 V | at most 0.9 ns | | 1 ns at -40 C and 85 C (never switched) | | core extracted | open |
| Decision time, schematic core | at most 0.9 ns | | 0.820 ns at -40 C, 0.785 ns at 85 C | | schematic | for reference |
| Hysteresis after a 50 mV opposite decision | at most 1 mV | 0.15 mV | 8.55 mV | 0.24 mV | core extracted | open |
| Hysteresis, drawn core alone (tf_core.toml) | at most 1 mV | 0.14 mV | 8.50 mV | 0.24 mV | core extracted | open |
| Kickback at the PMT pin | at most 4 mV | 0.63 mV | 0.54 mV | 0.79 mV | core extracted | met |
| Test-mode threshold against bisection | at most 1 mV | 0.41 mV | no figure | 0.66 mV | core extracted | open |
| Power at 1 GS/s, 1.2 V, 27 C | at most 10 mW | 5.50 mW | | | core extracted | met |
| Input-referred noise, estimate (stretch) | at most 0.6 mV | 0.25 mV | 0.24 mV | 0.28 mV | schematic | met |
| Offset sigma, 30 samples (stretch) | at most 3 mV | 3.13 mV | 3.03 mV | 3.48 mV | core extracted | missed |
| Kickback with a 150 mV step between samples (project row) | at most 4 mV | 0.69 mV | 0.55 mV | 0.79 mV | core extracted | met |
| Model against transistors | at most 1 mV | | | | | not built |
| Sequencer bench and reset test | | | | | | not built |

The sequencer tf_seq is taken through the kit's stock OpenROAD flow by the flow bench (`make flow` runs the same script), and its figures from `signoff sim signoff/tekflash.toml flow --corner tt` are given below. The routed design is timed by OpenSTA with its extracted parasitics, one library corner at a time, with a 5 % derate early and late on cells and nets. The slow library is at 1.08 V and 125 C, the fast one at 1.32 V and -40 C.

| Figure | Limit | Slow library | Fast library | Status |
|---|---|---|---|---|
| Sequencer setup slack | at least 0 | 0.241 ns | 0.790 ns | met |
| Sequencer hold slack | at least 0 | 0.280 ns | 0.124 ns | met |
| Sequencer detailed-route violations | at most 0 | 0 | | met |
| Sequencer power, default activity | | 0.970 mW | | for reference |

The flow's OpenRCX rules hold one corner, so both libraries are timed with the same nominal parasitics. The power is the flow's report at the slow library with OpenSTA's default switching activity, not a simulated workload.

The drawn core passes DRC and LVS through `signoff run signoff/tf_core.toml` (area 15,840 um2 as reported, 76.6 um by 206.8 um). Its channel-and-spine wiring puts 15 to 24 fF on each SA1 and SA2 node, against the 1 fF estimated for the schematic, and leaves a systematic offset of 0.03 mV at tt but -4.8 mV at ss_cold. At ss_cold the extracted slices are therefore too slow and carry memory, which opens the decision, hysteresis and test-mode rows there (design failure notes, section 14). The rows met on the schematic core before the layout are given in the design review. The kickback figures come from `signoff sim signoff/tekflash.toml kickback --corner C --samples 0` on the committed tree, because the sign-off run's kickback bench stopped on a probe of an extracted net under its schematic name, since mended. Beside the pin peak the bench prints the bus peak (1.57, 1.46 and 1.59 mV at tt, ss_cold and ff_hot), the largest charge through the 50 ohm source in the 0.5 ns after a clock edge (0.23, 0.63 and 1.10 fC), and the least drain-source voltage of a steered cascode through the kicks (0.067, 0.141 and 0.023 V). The noise figure comes from .noise of the preamplifier and of SA1 at the start of its integration, both integrated up to 1/(2 x 150 ps) and referred through the preamplifier's gain. It is an estimate, because ngspice has no periodic noise analysis, and its bench holds the schematic blocks.

The channel bench judges every corner with one aperture delay of -280 ps: the code at each clock edge is compared with the PMT source 280 ps before the pin edge. The aperture bench (`signoff sim signoff/tekflash.toml aperture --corner C`, schematic core) gives the clock path less the preamplifier's lag behind the source on a 150 mV/ns edge across taps 1 and 7, listed below. The range runs from -235 to -322 ps, and -280 ps lies within 45 ps of every value.

| Corner | Clock path | Lag at tap 1 | Lag at tap 7 | Aperture at tap 1 | Aperture at tap 7 |
|---|---|---|---|---|---|
| tt | 71 ps | 311 ps | 346 ps | -239 ps | -275 ps |
| ss_cold | 103 ps | 339 ps | 425 ps | -236 ps | -322 ps |
| ff_hot | 55 ps | 290 ps | 303 ps | -235 ps | -248 ps |

The preamplifier's design figures from the preamp bench (`signoff sim signoff/tekflash.toml preamp --corner C`, schematic) are given below. The bandwidth is that of a pair whose slice is in reset, which is when it tracks the bus.

| Corner | Gain over taps | Bandwidth | Pair Vds at tap 1 | Cascode Vds, steered |
|---|---|---|---|---|
| tt | 3.73 to 3.82 | 1.11 GHz | 0.160 V | 0.219 V |
| ss_cold | 3.87 to 3.97 | 1.02 GHz | 0.122 V | 0.269 V |
| ff_hot | 3.57 to 3.62 | 1.22 GHz | 0.211 V | 0.181 V |

## 2. Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the judged corners leave out, on the schematic. The full record with every figure and command is in doc/crossings.md, and the summary is given below.

| Crossing | Decision (5 mV) | Hysteresis | Preamplifier gain, least | Kickback |
|---|---|---|---|---|
| ss, 85 C, 1.08 V | 0.820 ns | 0.25 mV | 2.45 (target 3.5) | |
| ff, -40 C, 1.32 V | 0.328 ns | 0.06 mV | 5.00 | |
| ff, 85 C, 1.08 V | 0.510 ns | 0.07 mV | 1.78 (target 3.5) | 0.72 mV |
| sf, -40 C, 1.08 V | 0.647 ns | 0.10 mV | 3.69 | |
| sf, 85 C, 1.32 V | 0.396 ns | 0.13 mV | 3.43 (target 3.5) | |
| fs, -40 C, 1.08 V | 0.639 ns | 0.13 mV | 3.06 (target 3.5) | |
| fs, 85 C, 1.32 V | 0.392 ns | 0.17 mV | 3.67 | |
| ss with bcs passives, -40 C | 0.823 ns | 0.30 mV | 3.57 | |
| ff with wcs passives, 85 C | 0.332 ns | 0.30 mV | 3.83 | 2.17 mV |

Every crossing meets the decision, hysteresis and kickback rows on the schematic. The preamplifier's gain misses its 3.5 target at four crossings, where the pair runs out of headroom on tap 1, and that case is listed in signoff/pending.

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

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending. It also needs ngspice 45, Icarus Verilog, Yosys, KLayout with the IHP SG13G2 kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy and pytest. The two set-up commands are `make typ` and `make test`.

| Command | What it does |
|---|---|
| `make typ` | the whole channel and its power at the typical corner, printing the results (the main job) |
| `make test` | the cosimulation image, the drawn core, the Python tests, `signoff run` on every configuration in signoff/, and the pending list (what CI runs) |
| `make layout` | draws tf_core into build/layout/tf_core.gds |
| `make corners` | every bench at tt, ss_cold and ff_hot without mismatch |
| `make mc` | the offset bench with 30 mismatch samples at tt |
| `make flow` | tf_seq through the stock OpenROAD flow into build/flow, printing slack, route violations and power |

## 4. Run time

The time of each bench's run at ss_cold in the sign-off run on 8 cores is given below, taken from its run folder. Every ngspice run is one thread, so the figure is close to its CPU time.

| Bench | Time at ss_cold |
|---|---|
| channel | 366 s |
| offset, one sample | 27 s (90 samples in the sign-off run) |
| decision, -40 C and 85 C | 12 s and 13 s |
| hysteresis | 142 s |
| kickback | 605 s |
| kickstep | 494 s |
| power (tt only) | 291 s |
| noise | 2 s |
| testmode | 352 s of wall time, four ngspice runs in parallel (363 s at tt, 593 s of CPU) |

The sequencer's flow bench took 68 s of wall time and 85 s of CPU time on two threads in the `signoff sim` run of section 1.

The whole sign-off run of the channel (`signoff run signoff/tekflash.toml`) took 22 min 33 s on 8 cores, with 8722 s of CPU time, and the drawn core's (`signoff run signoff/tf_core.toml`) 1 min 52 s. The runs have not been timed on 2 cores; the CPU time puts the channel's near 75 minutes there.

## 5. Layout of the project

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, the shared channel fixture, the test-mode bench and the co-simulation wrapper |
| layout/ | the core's KLayout script and its picture script |
| rtl/ | tf_seq.sv |
| flow/ | ORFS configuration, constraints, sign-off timing script and flow script of tf_seq |
| tekflash/ | Python: test-mode extractor and tester procedure, channel code judge |
| tests/ | pytest; cases/ for inputs written here, faults/ for the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | design review table, design failure notes, crossings record, core picture |
