# tekflash datasheet

## 1. Design

tekflash is one photomultiplier pixel channel for a photon-counting imaging chip, drawn as a hard macro for IHP SG13G2 on sg13_lv devices. The PMT input, at a 0.80 V baseline, is compared with seven thresholds 20 mV apart, from 20 mV to 140 mV below the baseline, on the rising edges of two complementary 500 MHz clocks. The channel therefore gives a 7-bit thermometer code at 1 GS/s. A slice's output Q is 1 when the input lies below its threshold, and the code at a sampling instant is the number of slices of that phase whose Q is 1. Offsets are untrimmed.

The thresholds come from an rppd ladder of eight equal segments between the references VRT and VRB, with a cap_cmim on every tap. A transmission-gate mux puts either the PMT pin or the tester pin on the input bus, which runs past the seven cores. Each core holds its own bias cell, a cascoded NMOS preamplifier split into one half for each slice, and the two slices of one threshold. A slice is a clocked StrongArm (SA1) on its preamplifier half, a reduced second StrongArm (SA2) fired by a completion gate on SA1's outputs, and a NAND RS latch, after the modified StrongArm of the parent design ("PulseNet: A Parallel Flash Sampler and Digital Processor IC for Optical SETI", Section II). Each bias cell sets the preamplifier's cascode gates (VCAS) with a PMOS source follower of its core's own tap, so the pair keeps its drain-source voltage on every tap from 1.08 to 1.32 V. The bus and the taps carry only gates, so each slice's clocked kick lands on its preamplifier's outputs and reaches the PMT pin and the taps only back through the preamplifier and the follower's gate.

```
 PMT  --50R--+                         +-- tf_core 1 -- QA1 QB1
             |-- tf_inmux -- VIN bus --+-- tf_core 2 -- QA2 QB2
 TEST --50R--+      |                  :                 :
 TESTEN ------------+                  +-- tf_core 7 -- QA7 QB7
 VRT --1R-- tf_ladder -- VREF1..VREF7 (8 x 38 ohm, 0.5 pF cap_cmim on each tap)
 VRB --1R--/
 tf_core: tf_bias (follower of VREF) -> VBN, VCAS
          tf_pre (VIN against VREF) -> VPA/VNA -> slice A on CKA -> QA
                                    -> VPB/VNB -> slice B on CKB -> QB
 slice:   tf_clkbuf -> tf_sa1 -> tf_done -> tf_sa2 -> tf_rslatch -> Q
 QA1..QA7, QB1..QB7 -- tf_seq (test mode) -- COUNT[9:0], DONE
```

A synthesised test sequencer, tf_seq, counts the ones of one selected slice over a window of 16 or 1023 clocks while a tester steps the tester pin. The extractor in tekflash/extract.py turns the counts into thresholds, and the Python model in tekflash/model.py predicts them from block simulations.

## 2. Pins

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| PMT | analog in | pixel input, 0.80 V baseline, from 50 ohm |
| TEST | analog in | tester pin, from 50 ohm |
| TESTEN | digital in, static | 1 selects TEST onto the bus |
| VRT, VRB | analog in | ladder references, 0.800 V and 0.640 V |
| CKA, CKB | clock in | complementary 500 MHz clocks, rising edges sample |
| QA1..QA7, QB1..QB7 | digital out | thermometer outputs of each phase, held for one period |
| RSTN | digital in | sequencer reset, active low, asynchronous |
| SEL[3:0] | digital in | slice select, 0 to 6 for phase A taps 1 to 7, 8 to 14 for phase B; 7 and 15 count nothing |
| WIN | digital in | window, 0 for 16 clocks and 1 for 1023 |
| START | digital in | a rising edge starts a window; asynchronous, synchronised to CKA |
| COUNT[9:0], DONE | digital out | ones counted in the last window, window finished |

## 3. Operating conditions

The channel is specified over the conditions below. Every bench drives the macro through the source impedances given here.

| Parameter | Condition |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| PMT source | 50 ohm, baseline 0.80 V, pulses down to 0.64 V |
| Tester source | 50 ohm, 0.64 to 0.80 V; a deselected PMT or TEST pin must stay below VIN + 0.5 V, because the mux PMOS wells sit on VIN |
| Clocks | CKA and CKB complementary at 500 MHz, 50 ps edges, from 50 ohm |
| References | VRT = 0.800 V and VRB = 0.640 V, each from a buffered source of at most 1 ohm at the ladder's ends, route included |

The ladder is eight rppd segments of 38.3 ohm (41.5 ohm at wcs), 306 ohm in all, so VRT sources and VRB sinks about 0.52 mA. A ladder this fast lets each tap forget the charge that the preamplifiers' gates draw as the input moves, within one period, and it needs a reference of at most 1 ohm. At 1 ohm the end taps sit up to 0.42 mV off their ideal levels (model bench, ladder .op at ff_hot), which the project row tap_error holds under 0.5 mV, and that error is part of each slice's threshold in the model. The reference sources must also hold their level against the comparators' kicks, which reach the ladder through the tap capacitors, so each needs its own decoupling at the pin. Two channels on one reference would share its drop, so a pair of channels needs each ladder's ends forced and sensed on its own. The power figure of section 4 includes the reference sources' share. The sequencer is powered from the same supply and adds the flow's 0.97 mW (section 8).

## 4. Results

Every row of the specification is given below with its figure at each corner. The figures come from the last sign-off runs of the two configurations, `signoff run signoff/tekflash.toml` for the channel and `signoff run signoff/tf_core.toml` for the drawn core alone. Every bench that holds tf_core simulates it extracted from its drawn layout, and the mux and ladder from their schematics, whatever label the sign-off command prints. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives). Rows still open are listed in signoff/pending with their reasons.

<!-- results: generated by make datasheet (doc/datasheet.py) from the sign-off runs -->
| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Whole channel, 3 ns pulses of 10 to 150 mV through 50 ohm, worst code error at any sampling instant, typical | at most 1 LSB | 1 |  |  | tf_core extracted | met |
| Whole channel, thermometer codes with a bubble, typical | at most 0 count | 0 |  |  | tf_core extracted | met |
| Whole channel, sampling instants judged, typical | at least 64 count | 73 |  |  | tf_core extracted | met |
| Whole channel, 3 ns pulses of 10 to 150 mV through 50 ohm, worst code error at any sampling instant | at most 1 LSB | 1 | 1 | 1 | tf_core extracted | met |
| Whole channel, thermometer codes with a bubble | at most 0 count | 0 | 0 | 0 | tf_core extracted | met |
| Whole channel, sampling instants judged | at least 64 count | 73 | 73 | 73 | tf_core extracted | met |
| Offset sigma of one slice, untrimmed, extracted, at the worst corner | at most 5 mV | 2.787 | 2.632 | 3.044 | tf_core extracted | met |
| Offset sigma of one slice, untrimmed, stretch | at most 3 mV | 2.787 | 2.632 | 3.044 | tf_core extracted | missed (stretch) |
| Clock edge to valid RS output at 5 mV overdrive, extracted, slow corner, 1.08 V | at most 0.9 ns |  | 0.7293 (temp=-40), 0.7036 (temp=85) |  | tf_core extracted | met |
| Trip-point shift after an opposite decision of 50 mV, extracted | at most 1 mV | 0.4688 | 0.75 | 0.2812 | tf_core extracted | met |
| Peak kickback at the PMT input pin, driven through 50 ohm | at most 4 mV | 0.7856 | 0.588 | 1.618 | tf_core extracted | met |
| Test-mode thresholds on the extracted slice, 0.25 mV steps, 16-clock window, against a transistor bisection of each trip point | at most 1 mV | 0.0547 | 0.0859 | 0.0703 | tf_core extracted | met |
| Channel power at 1 GS/s, 1.2 V, 27 C, 0.80 V baseline | at most 10 mW | 4.117 |  |  | tf_core extracted | met |
| Input-referred noise, rms, estimated from .noise | at most 0.6 mV | 0.2517 | 0.2396 | 0.2726 | estimate on schematic | met (stretch) |
| Model's test-mode thresholds against the transistors' trip points, worst difference | at most 1 mV | 0.224 | 0.3219 | 0.1451 | model against tf_core extracted | met |
| Self-checking sequencer bench around the model, failed checks | at most 0 count | 0 |  |  | RTL in Icarus | met |
| Self-checking sequencer bench, checks made | at least 100 count | 14614 |  |  | RTL in Icarus | met |
| Outputs unknown after reset, Icarus | at most 0 count | 0 |  |  | RTL in Icarus | met |
| Sequencer setup slack, slow corner, 5% derate | at least 0 ns | 0.2409 |  |  | routed, OpenSTA | met |
| Sequencer hold slack, slow corner, 5% derate | at least 0 ns | 0.1902 |  |  | routed, OpenSTA | met |
| Sequencer setup slack, fast corner, 5% derate | at least 0 ns | 0.79 |  |  | routed, OpenSTA | met |
| Sequencer hold slack, fast corner, 5% derate | at least 0 ns | 0.1242 |  |  | routed, OpenSTA | met |
| Sequencer detailed-route violations | at most 0 count | 0 |  |  | routed, OpenSTA | met |
| PMT pin with a 150 mV step between two samples of one phase, running clocks less stopped clocks | at most 4 mV | 0.8437 | 0.6114 | 1.657 | tf_core extracted | met |
| taps 1, 4 and 7 at every sampling instant from one period after either edge of a 150 mV pulse, against their idle level | at most 0.5 mV | 0.0205 | 0.009 | 0.0297 | tf_core extracted | met |
| Offset sigma of slice B, untrimmed, extracted, at the worst corner | at most 5 mV | 2.552 | 2.562 | 2.557 | tf_core extracted | met |
| Offset sigma of slice B, untrimmed, stretch | at most 3 mV | 2.552 | 2.562 | 2.557 | tf_core extracted | met (stretch) |
| Offset sigma of slice A, untrimmed, extracted, tap 1, ff at 85 C and 1.08 V | at most 5 mV |  |  | 3.523 (tap=1 vdd=1.08) | tf_core extracted | met |
| Offset sigma of slice B, untrimmed, extracted, tap 1, ff at 85 C and 1.08 V | at most 5 mV |  |  | 2.91 (tap=1 vdd=1.08) | tf_core extracted | met |
| Slices of the offset bench on tap 1 at ff, 85 C and 1.08 V whose search ends at its bracket or that answer the reference wrongly, in every sample | at most 0 count |  |  | 0 (tap=1 vdd=1.08 sample 1), 0 (tap=1 vdd=1.08 sample 2), 0 (tap=1 vdd=1.08 sample 3), 0 (tap=1 vdd=1.08 sample 4), 0 (tap=1 vdd=1.08 sample 5), 0 (tap=1 vdd=1.08 sample 6), 0 (tap=1 vdd=1.08 sample 7), 0 (tap=1 vdd=1.08 sample 8), 0 (tap=1 vdd=1.08 sample 9), 0 (tap=1 vdd=1.08 sample 10), 0 (tap=1 vdd=1.08 sample 11), 0 (tap=1 vdd=1.08 sample 12), 0 (tap=1 vdd=1.08 sample 13), 0 (tap=1 vdd=1.08 sample 14), 0 (tap=1 vdd=1.08 sample 15), 0 (tap=1 vdd=1.08 sample 16), 0 (tap=1 vdd=1.08 sample 17), 0 (tap=1 vdd=1.08 sample 18), 0 (tap=1 vdd=1.08 sample 19), 0 (tap=1 vdd=1.08 sample 20), 0 (tap=1 vdd=1.08 sample 21), 0 (tap=1 vdd=1.08 sample 22), 0 (tap=1 vdd=1.08 sample 23), 0 (tap=1 vdd=1.08 sample 24), 0 (tap=1 vdd=1.08 sample 25), 0 (tap=1 vdd=1.08 sample 26), 0 (tap=1 vdd=1.08 sample 27), 0 (tap=1 vdd=1.08 sample 28), 0 (tap=1 vdd=1.08 sample 29), 0 (tap=1 vdd=1.08 sample 30) | tf_core extracted | met |
| Slices of the offset bench whose search ends at its 50 mV bracket or that answer the reference wrongly, in every sample | at most 0 count | 0 (sample 1), 0 (sample 2), 0 (sample 3), 0 (sample 4), 0 (sample 5), 0 (sample 6), 0 (sample 7), 0 (sample 8), 0 (sample 9), 0 (sample 10), 0 (sample 11), 0 (sample 12), 0 (sample 13), 0 (sample 14), 0 (sample 15), 0 (sample 16), 0 (sample 17), 0 (sample 18), 0 (sample 19), 0 (sample 20), 0 (sample 21), 0 (sample 22), 0 (sample 23), 0 (sample 24), 0 (sample 25), 0 (sample 26), 0 (sample 27), 0 (sample 28), 0 (sample 29), 0 (sample 30) | 0 (sample 1), 0 (sample 2), 0 (sample 3), 0 (sample 4), 0 (sample 5), 0 (sample 6), 0 (sample 7), 0 (sample 8), 0 (sample 9), 0 (sample 10), 0 (sample 11), 0 (sample 12), 0 (sample 13), 0 (sample 14), 0 (sample 15), 0 (sample 16), 0 (sample 17), 0 (sample 18), 0 (sample 19), 0 (sample 20), 0 (sample 21), 0 (sample 22), 0 (sample 23), 0 (sample 24), 0 (sample 25), 0 (sample 26), 0 (sample 27), 0 (sample 28), 0 (sample 29), 0 (sample 30) | 0 (sample 1), 0 (sample 2), 0 (sample 3), 0 (sample 4), 0 (sample 5), 0 (sample 6), 0 (sample 7), 0 (sample 8), 0 (sample 9), 0 (sample 10), 0 (sample 11), 0 (sample 12), 0 (sample 13), 0 (sample 14), 0 (sample 15), 0 (sample 16), 0 (sample 17), 0 (sample 18), 0 (sample 19), 0 (sample 20), 0 (sample 21), 0 (sample 22), 0 (sample 23), 0 (sample 24), 0 (sample 25), 0 (sample 26), 0 (sample 27), 0 (sample 28), 0 (sample 29), 0 (sample 30) | tf_core extracted | met |
| static error of the worst tap from the ladder's .op, 1 ohm reference sources | at most 0.5 mV | 0.3891 | 0.3586 | 0.4248 | ladder schematic, .op | met |
| Aperture at taps 1, 4 and 7 on a 150 mV/ns edge through 50 ohm, clock path included, largest distance from the channel judge's aperture | at most 50 ps | 12.76 | 34 | 13.69 | tf_core extracted | met |
| Model's test-mode thresholds against the transistors' trip points under mismatch, taps 1, 4 and 7, worst difference | at most 1 mV | 0.2213 (sample 1), 0.2301 (sample 2), 0.206 (sample 3) |  |  | model against tf_core extracted | met |
| Drawn core, trip-point shift after an opposite decision of 50 mV by both slices, extracted | at most 1 mV | 0.2344 | 0.4219 | 0.1406 | tf_core extracted | met |

The table was generated from the sign-off run of e8e299a.
<!-- end of generated results -->

The noise figure comes from .noise of the preamplifier and of SA1 at the start of its integration, both integrated up to 1/(2 x 150 ps) and referred through the preamplifier's gain. It is an estimate, because ngspice has no periodic noise analysis, and its bench holds the schematic blocks.

The preamplifier's design figures from the preamp bench (`signoff sim signoff/tekflash.toml preamp --corner C --samples 0`, schematic, on commit 8e6dd9f) are given below. The bandwidth is that of a pair whose slice is in reset, which is when it tracks the bus. The headroom columns give the least drain-source voltage less Vdsat over taps 1 and 7 with the bus at 0.64 and 0.80 V. A negative figure is a device in triode. The steered cascode is that of cores 2 and 7 with the bus at the 0.80 V baseline, against a 0.15 V target, and the pulse column that of core 1 with the bus at 0.64 V, which has the highest VCAS of the seven cores.

| Corner | Gain over taps | Bandwidth | VCAS at tap 4 | Tail headroom | Pair headroom, conducting device | Cascode Vds, steered | Cascode Vds, pulse |
|---|---|---|---|---|---|---|---|
| tt | 3.82 to 3.91 | 1.10 GHz | 1.101 V | 47 mV | -12 mV | 0.181 V | 0.121 V |
| ss_cold | 3.88 to 4.00 | 1.02 GHz | 1.077 V | 44 mV | +16 mV | 0.213 V | 0.201 V |
| ff_hot | 3.66 to 3.71 | 1.22 GHz | 1.085 V | 39 mV | -44 mV | 0.188 V | 0.121 V |

The tail is 32 um in 16 fingers on a two-finger diode and keeps its saturation at every judged corner. VCAS follows the tap, so with the bus at the tap the pair keeps its saturation on every tap, and with the bus 20 mV above tap 1 its conducting device has 50 to 80 mV to spare. The one device in triode is the conducting device of core 7 fully steered at the baseline, where it decides nothing, and the case is listed in signoff/pending. In the pulse case the conducting half is the tap side, so the cascode's lower figure there passes the kick to the tap, which the ladder holds (project row tap_shift).

At ff, 85 C and 1.08 V, the fast corner at the low end of the supply, the preamplifier has the least headroom, and the project rows offset_sigma_low_supply and offset_sigma_low_supply_b judge the offset sigma of both slices of tap 1 there over 30 samples, with offset_stuck_low_supply counting stuck slices in every sample. Tap 1 is the worst of the seven taps at that corner, whose sigmas run from 3.26 to 3.52 mV for slice A and from 2.76 to 2.91 mV for slice B (corner crossings record, section 3.3).

The corner crossings that the judged corners leave out were run once for each block's shortest bench, outside CI, with the core extracted wherever a bench holds it. The record of the corner crossings gives every figure and command, and the summary is given below. The figures come from commit 8e6dd9f, and the offset sigma, the worse of slices A and B on tap 1 over 30 samples, was run at the two crossings at 85 C and 1.08 V only.

| Crossing | Decision (5 mV), slower end | Whole-channel hysteresis | Offset sigma, tap 1 | Preamplifier gain, least | Kickback |
|---|---|---|---|---|---|
| ss, 85 C, 1.08 V | 0.729 ns | 0.66 mV | 3.07 mV | 2.97 (target 3.5) | 0.56 mV |
| ff, -40 C, 1.32 V | 0.293 ns | 0.19 mV | not run | 4.95 | 1.21 mV |
| ff, 85 C, 1.08 V | 0.437 ns | 0.28 mV | 3.52 mV | 2.96 (target 3.5) | 1.49 mV |
| sf, -40 C, 1.08 V | 0.572 ns | 0.28 mV | not run | 3.87 | 0.80 mV |
| sf, 85 C, 1.32 V | 0.354 ns | 0.38 mV | not run | 3.51 | 1.04 mV |
| fs, -40 C, 1.08 V | 0.555 ns | 0.47 mV | not run | 4.18 | 0.63 mV |
| fs, 85 C, 1.32 V | 0.352 ns | 0.47 mV | not run | 3.74 | 1.07 mV |
| ss with bcs passives, -40 C | 0.735 ns | 0.38 mV | not run | 3.58 | 0.63 mV |
| ff with wcs passives, 85 C | 0.294 ns | 0.84 mV | not run | 4.00 | 1.95 mV |

Every crossing meets the decision, hysteresis, kickback and aperture rows, and the two crossings at 85 C and 1.08 V meet the 5 mV offset rows on tap 1 with the sigmas above. The other seven crossings were not run with mismatch. The preamplifier's gain misses its 3.5 target at those two crossings, where the pair is in saturation and the gain is set by a tail current that falls with the supply, and the case is listed in signoff/pending.

## 5. Aperture delay

The channel bench compares the code at each clock edge with the PMT source 234 ps before the pin edge, at every corner. That -234 ps is the channel bench's convention, not a measured sampling instant. It is given once, in the channel's sign-off configuration, and the channel bench, the aperture bench, the model's pulse record and this datasheet's plots read it there. It was taken at the middle of the aperture bench's range. The aperture bench gives the clock path from the CKB pin to slice B's SA1 clock less the preamplifier's lag behind the source on a 150 mV/ns edge, for taps 1, 4 and 7, each tap read on the half whose slice is in reset through the crossing, which is when the half tracks the bus. That figure leaves out the time that SA1 integrates after its clock rises, while its preamplifier half still follows the bus, so the channel samples nearer the clock edge than the aperture bench's figure. The figures of the sign-off run of commit 8e6dd9f are listed below.

| Corner | Clock path | Lag at tap 1, 4 and 7 | Aperture at tap 1, 4 and 7 |
|---|---|---|---|
| tt | 61 ps | 290, 293 and 307 ps | -229, -233 and -247 ps |
| ss_cold | 88 ps | 317, 325 and 356 ps | -229, -237 and -268 ps |
| ff_hot | 47 ps | 267, 269 and 276 ps | -220, -222 and -229 ps |

The project row aperture_error holds the aperture bench's figure within 50 ps of the convention at taps 1, 4 and 7, so it bounds the spread of the clock path and the preamplifier's lag over taps and corners. The judged corners span -220 to -268 ps and the corner crossings -194 to -270 ps (corner crossings record, section 5.1), at most 34 ps and 41 ps from -234 ps. The row's limit is derived from the LSB: 50 ps is 7.5 mV on a 150 mV/ns edge, which with a 3-sigma offset of 9.75 mV and 3 mV of systematic error stays within 20 mV. The widest spread is at ss_cold, where the mux's PMOS has the least gate drive near tap 7. The mux's PMT gate is 120 um for that reason.

## 6. Test mode and extractor

In test mode TESTEN is 1 and the tester steps TEST while the sequencer counts one slice's ones. The tester first steps down in 2 mV from 25 mV above the ideal tap and stops one level after the count reaches half the window. It then returns 5 mV above that crossing for one window and steps down in 0.25 mV over 2 mV around it, each step a 16-clock window. The fine staircase is therefore entered from above, with the slice's previous decisions 0, so a slice with hysteresis under 5 mV still shows its crossing there. The extractor takes the threshold as the level where the fine counts cross half the window, interpolated between steps, and fails when no crossing lies inside the sweep or the return window already counts half. The testmode row judges both slices of tap 1 at ss_cold, of tap 4 at tt and of tap 7 at ff_hot, so each of the three taps is checked at one corner only, because three taps at each corner would add about 2900 s of CPU to the sign-off run. The testmode bench runs without mismatch and starts its coarse staircase 4 mV above the tap, where every trip point of the judged corners lies within 1 mV of its tap, while a device on the tester starts 25 mV above it to cover a 3-sigma offset; a trip point above the first level finds no crossing and fails the bench. The bench also halts its fine run one level after the count reaches half the window, since the extractor reads the first crossing from the top and no later level changes it.

```
python3 -m tekflash.extract COUNTS --window 16     # two columns: level in volts, count
```

The sequencer's timing is given below in CKA periods. START passes a two-flop synchroniser, so a window loads on the third CKA edge after START rises and counts on the next WIN edges. Each step of the tester lasts 18 clocks, and the count is read once DONE is high.

| Event | CKA edge |
|---|---|
| START first sampled high | j + 1 |
| window loads, COUNT and DONE cleared | j + 3 |
| decisions counted | phase A of edges j + 2 to j + 1 + W, phase B of the CKB edges after j + 1 to j + W |
| DONE rises with the last count | j + 3 + W |

SEL and WIN must be held from the START that opens a window until its count has been read, because SEL[3] picks the phase on every counting edge. A START during a count restarts the window, and RSTN must be released with START low, or a window starts by itself two to three clocks later.

`make testmode` runs all fourteen slices through the test mode at one corner (CORNER, tt by default) and bisects each slice's trip point on the same test path, with the model's threshold from the committed parameters beside them. Its record at tt is given below (`make testmode CORNER=tt` on commit 68e85aa, 5121 s of CPU time in 22 min with four ngspice runs in parallel). It was made before the ladder of section 3 and the wider mux, and has not been made again. Each threshold read by the extractor lies within 0.38 mV of the transistors' trip point and within 0.17 mV of the model's threshold.

| Slice | Test mode | Trip point | Model | Test mode less trip | Model less trip |
|---|---|---|---|---|---|
| a1 | 0.779625 V | 0.779542 V | 0.779625 V | 0.083 mV | 0.083 mV |
| b1 | 0.779375 V | 0.779188 V | 0.779228 V | 0.187 mV | 0.039 mV |
| a2 | 0.759875 V | 0.759579 V | 0.759714 V | 0.296 mV | 0.135 mV |
| b2 | 0.759375 V | 0.759237 V | 0.759406 V | 0.138 mV | 0.169 mV |
| a3 | 0.739875 V | 0.739640 V | 0.739889 V | 0.235 mV | 0.249 mV |
| b3 | 0.739625 V | 0.739298 V | 0.739563 V | 0.327 mV | 0.264 mV |
| a4 | 0.720125 V | 0.719750 V | 0.720036 V | 0.375 mV | 0.286 mV |
| b4 | 0.719625 V | 0.719396 V | 0.719667 V | 0.229 mV | 0.271 mV |
| a5 | 0.700125 V | 0.699908 V | 0.700156 V | 0.217 mV | 0.248 mV |
| b5 | 0.699875 V | 0.699579 V | 0.699833 V | 0.296 mV | 0.254 mV |
| a6 | 0.680375 V | 0.680116 V | 0.680250 V | 0.259 mV | 0.134 mV |
| b6 | 0.679875 V | 0.679786 V | 0.679964 V | 0.089 mV | 0.178 mV |
| a7 | 0.660375 V | 0.660348 V | 0.660458 V | 0.027 mV | 0.110 mV |
| b7 | 0.660125 V | 0.660018 V | 0.660107 V | 0.107 mV | 0.089 mV |

## 7. Model

The model gives each slice's test-mode threshold as

    threshold(k, phase) = VRT - k (VRT - VRB) / 8 + ladder_error(k) + offset(k, phase)

for a descending staircase. An ascending staircase adds hysteresis(k, phase), the trip-point shift after a decision of 1 with the partner slice on the previous level, as the hysteresis row defines it. The noise estimate sets the slope of the counts, and a slice whose hysteresis exceeds its noise latches once a noisy 1 falls inside its band, which lifts the reading of a window slightly above the noiseless trip point. The model bench takes the parameters from runs at the same corner: the ladder's .op with its 1 ohm references, the noise bench's .noise, and the core bisected in place on the test path's own netlist at the tap voltages of taps 1, 4 and 7, the taps that the row judges, in both directions, with the bus forced to the trial level through 200 ohm. The model_fit bench, which `make model-parameters` runs and no row reads, fits all seven taps in the same way and writes the parameters of all fourteen slices. The kit draws each instance's mismatch in netlist order, so the fit keeps the path's instances in the path's order, and the bench prints the mismatch draw (delvto) of the core's tap-side input device from both decks as a check. It then runs the tester's procedure on the model, bisects the transistors on the full test path (tester pin, mux, ladder and extracted core) at taps 1, 4 and 7 for both phases, and prints the worst difference as model.error_mv. Without mismatch model_agreement judges it at the three corners. With mismatch, three fixed-seed samples at tt fit and compare taps 1, 4 and 7 alone, and the project row model_agreement_mismatch holds every sample within 1 mV.

The test path holds one core, which serves every judged tap at its tap's common mode. The model's tests therefore catch a model with slice A's and B's offsets exchanged, dropped or reversed on a stored record of one mismatch sample (tt sample 2, tests/cases/model_mismatch_tt.json, written by tests/cases/model_record.sh), but not a model that takes each offset at the neighbouring tap, whose offsets differ by under 0.1 mV on one core. That case stays in the tests as an expected failure and is listed in signoff/pending.

The parameters of the three corners are committed in tekflash/parameters, as `make model-parameters` wrote them on commit 8e6dd9f with the model_fit bench, and are summarised below. The bisections resolve 0.1 mV, so each offset and hysteresis is known to about 0.05 mV. With no mismatch every core is alike, and the slices differ by their tap's common mode and phase only. The table's last two columns are the model_fit bench's figures of the same runs, over all fourteen slices.

| Corner | Offset | Hysteresis | Ladder error | Noise | model.error_mv | Model trip against transistors |
|---|---|---|---|---|---|---|
| tt | 0.05 to 0.23 mV | 0.30 to 0.39 mV | -0.39 to 0.39 mV | 0.252 mV | 0.224 mV | 0.031 mV |
| ss_cold | -0.14 to -0.05 mV | 0.48 to 0.67 mV | -0.36 to 0.36 mV | 0.240 mV | 0.322 mV | 0.031 mV |
| ff_hot | 0.14 to 0.42 mV | 0.20 to 0.20 mV | -0.42 to 0.42 mV | 0.273 mV | 0.145 mV | 0.031 mV |

The noiseless model trip lies within 0.03 mV of the transistors' at every corner. The model's test-mode threshold lies further off, up to 0.32 mV at ss_cold, because the hysteresis now follows the row's definition with the partner slice on the previous level, while the test-mode staircase keeps both slices on one level, and a slice whose hysteresis exceeds its noise latches on a noisy 1, which lifts the model's reading. With the partner on the trial level the hysteresis was at most 0.02 mV at tt, so the two definitions differ by up to about 0.37 mV there. The difference is not measured at the other corners. Under mismatch the three samples at tt agree within 0.21 to 0.23 mV (project row model_agreement_mismatch in the sign-off run of 8e6dd9f).

`make model` runs 100 000 pulses of the channel bench's shapes (3 ns at half height, 10 to 150 mV, 1 ns edges) at random arrival phases through each corner's parameters, with a seeded noise draw for every decision, and judges each sampling instant as the channel bench does, with the judge's aperture of -234 ps. Its record from the committed parameters (`make model`, run on them) is given below. The 1 LSB errors fall on the pulse edges, where the input crosses a tap within the slice's offset and noise of the sampling instant.

| Corner | Pulses | Instants | Worst code error | Instants 1 LSB off | 2 LSB or more | Bubbles |
|---|---|---|---|---|---|---|
| tt | 100 000 | 1 200 000 | 1 LSB | 2436 | 0 | 0 |
| ss_cold | 100 000 | 1 200 000 | 1 LSB | 2595 | 0 | 0 |
| ff_hot | 100 000 | 1 200 000 | 1 LSB | 2657 | 0 | 0 |

## 8. Sequencer

tf_seq is checked by a self-checking testbench in Icarus around the model: the slices' decisions are drawn from the model's thresholds with a seeded generator while a tester staircase steps, and every COUNT and DONE is compared with the expectation in both windows, for every select code, with reset in mid-window and START during a count. A reset test starts from unknown inputs and fails on any unknown output bit after reset. The logic fault, a window one clock short, is caught by the same bench.

The routed sequencer is timed by OpenSTA with its extracted parasitics, one library corner at a time, with a 5 % derate early and late on cells and nets. The slow library is at 1.08 V and 125 C, the fast one at 1.32 V and -40 C. The flow's OpenRCX rules hold one corner, so both libraries use the same nominal parasitics. Its power is the flow's report at the slow library with OpenSTA's default switching activity. QA and QB arrive at most 0.9 ns after their clock pin, the decision_time row, and at least 0.21 ns after it, the fastest decision of the decision bench at ff, -40 C and 1.32 V with 140 mV of overdrive, the channel's full scale (0.218 ns, `signoff sim crossings/crossings.toml decision --corner ff_cold --at overdrive=140m`, tdec_fast_ns). With that bound the QA capture path is the worst hold path at the slow library. Its figures are those of the flow rows in section 4.

<!-- routed sequencer: generated by make datasheet (doc/datasheet.py) from the flow bench -->
The routed block holds 189 cells, 27 of them flip-flops, with 2921 um2 of cell area in a 19600 um2 die, as the flow's final report gives them (flow bench, the sign-off run of e8e299a).
<!-- end of generated routed sequencer -->

Note that the CKB domain holds a single flip-flop, so the clock tree leaves it on the pin, and that the start synchroniser's first-to-second flip-flop path is the block's worst hold path at the fast library.

## 9. Layout

The drawn core is tf_core: the bias cell, the preamplifier and both slices of one threshold. The preamplifier's pair is a cross-quad with dummies, its rppd loads are interleaved, and the SA1 pairs of the two slices share one common-centroid row pair. The slices are mirror images about the centre line. The layout is drawn by a KLayout script placing the kit's PCells, and passes the kit's DRC and LVS through `signoff run signoff/tf_core.toml`. The core measures 66.3 um by 153.7 um (10 194 um2 in the sign-off run of commit 8e6dd9f). The bias cell's VCAS follower sits in a PMOS row of its own above the bias resistors, its n-well on VDD. Each slice's two preamplifier outputs run on their own track spans with their spines 4.8 um apart and the VP cascodes outside the VN cascodes, which leaves 0.70 fF between slice A's outputs and 0.78 fF between slice B's, and each slice's output-side load segments sit on its own side of the load row. Slice B's VPB carries 18 um of extra track and slice A's VPA 6 um, set on each slice's systematic offset. Pair row B sits 1 um lower than pair row A, so that slice B's outer gate track runs 1.5 um under row A. Slice B's outputs still come down across slice A's SA1 straps, with 0.195 fF between them in the extraction, and without mismatch the two slices' offsets lie within 0.15 mV of each other (offset bench at the three corners). The mirrored drawing of slice B's outputs is listed in signoff/pending.

Before it writes the GDS, the script computes the centre of every placed finger of eight matched groups, the preamplifier pairs of each slice and of both slices, the SA1 pairs likewise, and each slice's loads, and it stops with a centroid message when the nets of a group do not share one centre within 5 nm. LVS compares device classes and sizes and cannot see placement order, so the check holds the matching patterns that LVS passes. The fault layout_exchanged_pair exchanges two entries of slice A's preamplifier row and is caught by that check, and layout_crossed_drains crosses two drain wires and is caught by LVS.

![tf_core layout](tf_core_layout.png)

The input pairs of both slices are shown below, as drawn by `make layout-picture`.

![tf_core input pairs](tf_core_pairs.png)

## 10. Plots

The plots below are made by `make datasheet` from the sign-off run of the channel, each labelled with the run that made it.

![Trip points](trip_points.png)

![Decision time](decision_time.png)

![Channel codes](channel_codes.png)

![Kickback](kickback.png)

## 11. Run time

Each bench's time is given below. The figures come from the run folders of the CI run of commit f9c569d pinned to two cores (`taskset -c 6,7`), while a second CI run of the same commit ran on the other six, as the time between a run's deck and its log. Every ngspice run is one thread and the sign-off ran two at a time, so each figure is close to the run's CPU time. The last column gives the runs that one sign-off run makes of the bench.

| Bench | tt | ss_cold | ff_hot | Runs in a sign-off run |
|---|---|---|---|---|
| channel | 140 s | 141 s | 162 s | 3 corners |
| offset, both slices, one sample (mean of 30) | 10.9 s | 10.7 s | 11.0 s | 30 samples at 3 corners |
| offset, tap 1 at 1.08 V, one sample (mean of 30) | | | 9.8 s | 30 samples at ff_hot, 1.08 V, in the sign-off run of 8e6dd9f beside five other runs |
| decision, both slices, -40 C and 85 C | | 42 and 41 s | | ss_cold, and again in two faults |
| hysteresis, two whole channels | 308 s | 282 s | 346 s | 3 corners |
| kickback | 160 s | 141 s | 154 s | 3 corners |
| kickstep | 157 s | 147 s | 160 s | 3 corners |
| aperture | 108 s | 103 s | 104 s | 3 corners |
| power | 84 s | | | tt |
| noise | 1 s | 1 s | 1 s | 3 corners |
| testmode, one tap a corner | 240 s | 194 s | 218 s | 3 corners |
| model, taps 1, 4 and 7 | 127 s | 125 s | 131 s | 3 corners |
| model, mismatch samples 1 to 3 | 168, 138 and 196 s | | | tt |
| model, mux fault | 191 s | 155 s | 228 s | 3 corners, one after another, in the fault |
| sequencer | 1 s | | | one, and again in its fault |
| flow | 107 s | | | one |
| drawn core's hysteresis, tf_core | 95 s | 91 s | 109 s | 3 corners, and again in its fault |

The whole runs are given below. CPU time is user plus system time of every process of the run, as /usr/bin/time reports it. Each run is `bash .ci/run` in a fresh clone with an empty HOME, so it holds both configurations with their faults, the Python tests and the builds.

| Run | Cores | Commit | Wall time | CPU time |
|---|---|---|---|---|
| `bash .ci/run`, pinned to two cores (`taskset -c 6,7`) | 2 | 29308f5 | 69 min 32 s | 8080 s |
| `bash .ci/run`, pinned to two cores | 2 | 05eba81 | 71 min 44 s | 8258 s |
| `bash .ci/run` | 8 | d031d62 | 24 min 0 s | 9547 s |
| `bash .ci/run`, pinned to two cores | 2 | ab4ca2e | 64 min 57 s | 7493 s |
| `bash .ci/run`, pinned to six cores (`taskset -c 0-5`) beside the next run | 6 | f36b5f4 | 63 min 22 s | 14 637 s |
| `bash .ci/run`, pinned to two cores beside the run above | 2 | f36b5f4 | stopped after 80 min, about 140 min expected | |
| `bash .ci/run`, pinned to six cores (`taskset -c 0-5`) beside the next run | 6 | f9c569d | 28 min 41 s | 6437 s |
| `bash .ci/run`, pinned to two cores (`taskset -c 6,7`) beside the run above | 2 | f9c569d | 66 min 28 s | 6818 s |
| `bash .ci/run`, pinned to six cores (`taskset -c 0-5`) beside the next run | 6 | 41b15a6 | 25 min 55 s | 6026 s |
| `bash .ci/run`, pinned to two cores (`taskset -c 6,7`), beside the run above and then beside a sign-off run on the other six | 2 | 41b15a6 | 57 min 25 s | 6121 s |

Commit f36b5f4 added slice B to the offset and decision benches, the model's fit on the test path with its three mismatch samples, and the mux fault, and its two-core run was on course for about 140 minutes. Commit f9c569d brings the whole run back to 66 min 28 s on two cores, within the 100 minutes that leave margin under CI's 120-minute limit, with every row and fault of f36b5f4. Its changes, each with its figures at tt against the run before it:

- The model bench fits taps 1, 4 and 7, the taps that its rows judge, at every corner; the model_fit bench fits all fourteen slices for `make model-parameters`, and no row reads it. The mux fault runs the model bench at three corners, and the sign-off runs a fault's corners one after another, so this halves the fault's time too.
- The offset bisection takes eight steps, to 0.2 mV, in place of ten, to 0.05 mV.
- The hysteresis bisection takes five steps over 1.5 mV either side of the tap in place of six over 3 mV, to the same 0.09 mV; every trip point of the three corners lay within 0.9 mV of its tap in the run of f36b5f4.
- The test-mode bench starts its coarse staircase 4 mV above the tap in place of 8 mV, and halts its fine run one level after the crossing (section 6).
- The offset, hysteresis, channel and power decks and the test path's decks run at reltol 1e-3, where the sign-off's options give 1e-4, and the channel, power and aperture decks use KLU. At tt: each offset trip point moved by 0 to 0.1 mV (6 samples, both slices); the hysteresis bench gave the same six trip points; the channel's codes, bubbles and instants were unchanged and the power moved from 4.148 to 4.147 mW; the apertures moved by under 0.01 ps; the model's agreement moved from 0.217 to 0.224 mV and each bisected test-path trip by at most 0.05 mV; one test-mode threshold moved by one 0.25 mV step, because its trip lay within 0.01 mV of a level. In the whole run against f36b5f4, hysteresis at ff_hot reads 0.28 mV against 0.19 mV, one step of its bisection, the offset sigmas move by 0.01 to 0.02 mV, and every figure of the channel, kickback, kickstep, aperture, decision, noise, tap_error and tap_shift rows is the same. The kickback and kickstep decks keep 1e-4, because 1e-3 moved their figures by 2 to 5 % at tt, and the decision deck keeps it too.

Each trip-point bisection runs as one transient that stops at each read, alters the trial level and resumes, every command bench runs its simulations one after another from a bracket of a few mV, and each transient holds only the periods that its figure needs.
