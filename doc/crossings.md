# tekflash corner crossings

The sign-off judges the channel at three corners (tt, ss_cold and ff_hot). The specification allows any process from 1.08 to 1.32 V and -40 to 85 C, with the passives free to vary against the transistors. The runs recorded here close the combinations that the three judged corners leave out. Each block's shortest bench was run once at each crossing, outside CI, and every figure is given below, failures too.

The runs were made on commit 8e6dd9f, the fifth revision of the design, in which a PMOS source follower of each core's tap sets the cascode gates (VCAS), with the drawn core and the co-simulation image built by `make layout cosim` beforehand. They supersede the record of commit 5662288 and of its final drawing, b199a6c, in every figure of sections 2 to 5, and the earlier record's failing cases are closed or given again in section 6 with today's figures. The crossing corners are defined in crossings/crossings.toml, which includes the sign-off configuration of the channel and adds only [[corner]] entries. The drawn core's own hysteresis bench was run through crossings/tf_core_crossings.toml, which includes the configuration of the drawn core and adds the same corners. Both files lie outside signoff/, so CI never runs them.

The sign-off tool extracts the drawn core from build/layout/tf_core.gds by itself, and every bench that holds the core simulates that extraction. These are the decision, offset, hysteresis, aperture and kickback benches and the drawn core's hysteresis bench. The ladder and the input mux are schematics in every bench. The preamplifier and noise benches hold the schematics of the bias, the preamplifier and the slice, and no drawn core.

## 1. Corners

The crossing corners are listed below with the judged corners for reference. The skewed corners (sf, fs) pair -40 C with 1.08 V and 85 C with 1.32 V, and use typical passives. The passive crossings keep the supply and temperature of the judged corner that they come from and swap its passives. The configuration defines nine crossings, and each bench was run at all nine.

| Corner | Process | VDD | Temperature | Resistors, capacitors, HBT | Kind |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | judged |
| ss_cold | ss | 1.08 V | -40 C | wcs | judged |
| ff_hot | ff | 1.32 V | 85 C | bcs | judged |
| ss_hot | ss | 1.08 V | 85 C | wcs | crossing |
| ff_cold | ff | 1.32 V | -40 C | bcs | crossing |
| ff_hot_low | ff | 1.08 V | 85 C | bcs | crossing |
| sf_cold | sf | 1.08 V | -40 C | typical | crossing |
| sf_hot | sf | 1.32 V | 85 C | typical | crossing |
| fs_cold | fs | 1.08 V | -40 C | typical | crossing |
| fs_hot | fs | 1.32 V | 85 C | typical | crossing |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs | crossing |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs | crossing |

Each run was made by `signoff sim CONFIG BENCH --corner C --samples 0 -j 1 --out build/x/NAME_C`, where CONFIG is crossings/crossings.toml, or crossings/tf_core_crossings.toml for the drawn core's hysteresis, and NAME is the bench's name, or core_hysteresis for the drawn core. Six runs went side by side, each on one thread and in its own output folder. The figures of a run are printed by `signoff sim` on its first line and kept in the run log under that folder. A figure marked **miss** is outside its specification row or design target.

## 2. Preamplifier and bias

The preamplifier's design targets, which have no specification row, are a gain of 3.5 to 6, a bandwidth of at least 0.85 GHz, and at least 0.15 V across the cascode with the core fully steered at the 0.80 V baseline. The preamplifier bench (folders preamp_C) gives the figures below. The bandwidth is that of a pair whose slice is in reset, and decided_ghz is pair A's behind a decided SA1, which has no target. cascode_pulse_v is the cascode of core 1 with the bus at 0.64 V, the foot of a full pulse, which has no target either. VCAS is given at tap 4, and it sits about 0.06 V higher on tap 1 where the supply allows. Voltages are in volts.

| Corner | gain_min | gain_max | bandwidth_ghz | decided_ghz | out_min | out_max | pair_vds_v | cascode_vds_v | cascode_pulse_v | vcas_v |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | **2.97 miss** | 3.00 | 1.01 | 0.60 | 0.831 | 0.842 | 0.188 | 0.205 | 0.163 | 1.045 |
| ff_cold | 4.95 | 5.06 | 1.23 | 0.69 | 0.965 | 0.981 | 0.284 | 0.164 | 0.098 | 1.133 |
| ff_hot_low | **2.96 miss** | 3.08 | 1.21 | 0.70 | 0.794 | 0.804 | 0.168 | **0.143 miss** | 0.085 | 1.000 |
| sf_cold | 3.87 | 3.98 | 1.12 | 0.65 | 0.842 | 0.855 | 0.188 | 0.216 | 0.177 | 1.058 |
| sf_hot | 3.51 | 3.59 | 1.12 | 0.64 | 0.986 | 1.001 | 0.268 | 0.271 | 0.202 | 1.098 |
| fs_cold | 4.18 | 4.27 | 1.09 | 0.63 | 0.817 | 0.830 | 0.191 | **0.116 miss** | 0.097 | 1.073 |
| fs_hot | 3.74 | 3.80 | 1.09 | 0.63 | 0.960 | 0.973 | 0.294 | 0.165 | 0.104 | 1.132 |
| ss_cold_bcs | 3.58 | 3.68 | 1.25 | 0.73 | 0.857 | 0.870 | 0.194 | 0.234 | 0.222 | 1.077 |
| ff_hot_wcs | 4.00 | 4.05 | 0.99 | 0.56 | 0.941 | 0.955 | 0.251 | 0.161 | 0.095 | 1.077 |

The gain misses its 3.5 target at the two crossings at 85 C and 1.08 V, ss_hot (2.97) and ff_hot_low (2.96), where it was 2.48 and 1.80 before the follower. The pair now keeps its saturation on every tap there (section 2.2), so the figure is the saturated gain of a tail current that falls with the supply and with the temperature. fs_cold, which missed with 3.06, meets the target with 4.18. The static cascode figure misses at ff_hot_low (0.143 V) and fs_cold (0.116 V), where it met before with 0.198 and 0.230 V. At both, VCAS lies within 0.01 to 0.08 V of the 1.08 V supply, and the steered output sits low. The bandwidth is met at every crossing, with 0.99 GHz at ff_hot_wcs as the least.

### 2.1 Gain at each tap

The gain at each tap, with the bus at the tap, is given below as the lower of the two pairs. Tap 1 sits at 0.78 V, tap 4 at 0.72 V and tap 7 at 0.66 V. Tap 1 is no longer the lowest at every corner with a gain miss, since VCAS follows the tap.

| Corner | Tap 1 | Tap 4 | Tap 7 |
|---|---|---|---|
| ss_hot | **2.99 miss** | **3.00 miss** | **2.97 miss** |
| ff_cold | 5.06 | 5.01 | 4.95 |
| ff_hot_low | **2.96 miss** | **3.06 miss** | **3.08 miss** |
| sf_cold | 3.98 | 3.93 | 3.87 |
| sf_hot | 3.59 | 3.56 | 3.51 |
| fs_cold | 4.27 | 4.24 | 4.18 |
| fs_hot | 3.80 | 3.78 | 3.74 |
| ss_cold_bcs | 3.68 | 3.64 | 3.58 |
| ff_hot_wcs | 4.05 | 4.03 | 4.00 |

### 2.2 Device headroom

The preamplifier bench prints the tail current and VCAS at tap 4, and the drain-source voltage of the tail and of each pair half against the model's own vdss. Those margins are taken with the bus at 0.64 and 0.80 V on taps 1 and 7. The table below gives them in mV, with the least of each as the bench's tail_margin_v and pair_margin_v, where the tap side is the half whose gate is on the tap and the bus side the half whose gate is on the bus. A margin under zero is triode and is set in bold. No target is set for these margins, so they are not counted as misses.

| Corner | tail_ua | vcas_v | Tail, least | Tap side, tap 1, bus 0.64 V | Tap side, tap 7, bus 0.64 V | Bus side, tap 1, bus 0.80 V | Bus side, tap 7, bus 0.80 V | Pair, least |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 142 | 1.045 | +27 | **-4** | +82 | **-1** | **-59** | **-59** |
| ff_cold | 250 | 1.133 | +72 | +105 | +179 | +125 | +21 | +21 |
| ff_hot_low | 199 | 1.000 | +73 | **-51** | +35 | **-35** | **-106** | **-106** |
| sf_cold | 151 | 1.058 | +53 | +39 | +129 | +43 | **-18** | **-18** |
| sf_hot | 209 | 1.098 | **-1** | +57 | +122 | +65 | **-26** | **-26** |
| fs_cold | 167 | 1.073 | +90 | +31 | +146 | +42 | **-7** | **-7** |
| fs_hot | 226 | 1.132 | +37 | +72 | +148 | +89 | **-5** | **-5** |
| ss_cold_bcs | 156 | 1.077 | +28 | +46 | +161 | +49 | +15 | +15 |
| ff_hot_wcs | 217 | 1.077 | +65 | +26 | +102 | +46 | **-50** | **-50** |

With the bus at the tap the pair keeps its saturation on every tap at every crossing (pair_vds_v of section 2 against a vdss under 0.19 V). The fully steered cases that remain in triode are core 7 at the baseline, which is the cost of a VCAS that follows the tap (design review, R42), and core 1 fully steered at ss_hot and ff_hot_low, where VCAS cannot rise above the 1.08 V supply. The tail keeps out of triode at every crossing but sf_hot, where it is 1 mV short on tap 7 with the bus at 0.64 V (2 mV in saturation before).

## 3. Slice

### 3.1 Decision time

The decision_time row is stated at ss_cold with a temperature sweep over -40 and 85 C. With `--corner C` the sign-off tool puts the crossing in place of ss_cold and keeps the sweep, so each run of the decision bench (folders decision_C) simulated the crossing's process, supply and passives at both -40 and 85 C. One of the two is the crossing's own temperature. The row is judged on the slower of the two, and its limit is 0.9 ns. The bench holds the extracted core. The column sa1_diff_mv is SA1's output difference when SA2 fires.

| Corner | VDD | tdec_ns at -40 C | sa1_diff_mv at -40 C | tdec_ns at 85 C | sa1_diff_mv at 85 C |
|---|---|---|---|---|---|
| ss_hot | 1.08 V | 0.729 | 836 | 0.704 | 701 |
| ff_cold | 1.32 V | 0.275 | 804 | 0.293 | 517 |
| ff_hot_low | 1.08 V | 0.437 | 726 | 0.428 | 482 |
| sf_cold | 1.08 V | 0.572 | 752 | 0.549 | 548 |
| sf_hot | 1.32 V | 0.334 | 845 | 0.354 | 581 |
| fs_cold | 1.08 V | 0.555 | 810 | 0.541 | 636 |
| fs_hot | 1.32 V | 0.329 | 912 | 0.352 | 679 |
| ss_cold_bcs | 1.08 V | 0.735 | 827 | 0.705 | 683 |
| ff_hot_wcs | 1.32 V | 0.276 | 823 | 0.294 | 552 |

Every crossing meets the decision row. The slowest decision is 0.735 ns at ss_cold_bcs, -40 C. SA1's output difference when SA2 fires is at least 482 mV (ff_hot_low at 85 C), so SA2 never decides ahead of SA1.

### 3.2 Offset without mismatch

The offset bench (folders offset_C) was run once at each crossing with `--samples 0`, so it holds no mismatch and gives the systematic offset of both slices at tap 4, extracted. The offsets fall on steps of 0.2 mV, the bisection's resolution.

| Corner | vos_mv | vos_b_mv | tap_error_mv |
|---|---|---|---|
| ss_hot | 0.098 | 0.098 | -0.0205 |
| ff_cold | 0.293 | 0.098 | 0.0055 |
| ff_hot_low | 0.098 | -0.098 | 0.0047 |
| sf_cold | -0.098 | -0.293 | -0.0103 |
| sf_hot | 0.293 | 0.098 | -0.0012 |
| fs_cold | 0.098 | 0.098 | -0.0127 |
| fs_hot | 0.488 | 0.684 | -0.0022 |
| ss_cold_bcs | -0.098 | -0.293 | -0.0048 |
| ff_hot_wcs | 0.293 | 0.098 | -0.0091 |

### 3.3 Offset with mismatch at 85 C and 1.08 V

The two crossings at 85 C and 1.08 V have the least preamplifier gain, so the offset bench was run there with 30 fixed-seed samples. At ff_hot_low every tap was run (`signoff sim signoff/tekflash.toml offset --corner ff_hot --at vdd=1.08 --at tap=K --samples 30`), and at ss_hot tap 1 (`signoff sim crossings/crossings.toml offset --corner ss_hot --at tap=1 --samples 30`). The figures are the sigma of slice A and slice B in mV, against the 5 mV of the offset rows, with the figures of commit fc372b2, before the follower, in brackets.

| Corner | Tap 1 | Tap 2 | Tap 3 | Tap 4 | Tap 5 | Tap 6 | Tap 7 |
|---|---|---|---|---|---|---|---|
| ff_hot_low, slice A | 3.52 (**6.28 miss**) | 3.47 (**5.37 miss**) | 3.39 (4.74) | 3.30 (4.30) | 3.28 (3.99) | 3.29 (3.85) | 3.26 (3.72) |
| ff_hot_low, slice B | 2.91 (**5.92 miss**) | 2.84 (**5.21 miss**) | 2.86 (4.76) | 2.76 (4.42) | 2.80 (4.24) | 2.79 (4.15) | 2.79 (4.06) |
| ss_hot, slices A and B | 3.07 and 2.81 | | | | | | |

Tap 1 is the worst tap at ff_hot_low before and after the change, and the project rows offset_sigma_low_supply and offset_sigma_low_supply_b now judge it in every sign-off run. No sample was stuck and no search ended at its bracket.

### 3.4 Whole-channel hysteresis

The hysteresis bench (folders hysteresis_C) holds two whole channels with extracted cores, each on its own ladder, references and bus. The first copy's cores decide 50 mV above the trial level and the second copy's 50 mV below, and slice A's next trip point is bisected on taps 1, 4 and 7. The hysteresis row allows at most 1 mV. The bisection brackets each trip point within 0.047 mV, so a figure is known within 0.094 mV. The last three columns give the range over the three taps of the difference between the copies at the trip points, in mV, for the tap, VBN and VCAS.

| Corner | Tap 1 | Tap 4 | Tap 7 | hyst_mv | Tap difference | VBN difference | VCAS difference |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.562 | 0.656 | 0.656 | 0.656 | -0.27 to -0.10 | -1.22 to -1.00 | -0.05 to 0.07 |
| ff_cold | 0.094 | 0.188 | 0.094 | 0.188 | -0.15 to -0.06 | -0.94 to -0.88 | -0.24 to 0.04 |
| ff_hot_low | 0.281 | 0.188 | 0.188 | 0.281 | -0.14 to -0.03 | -1.10 to -0.96 | -0.11 to 0.02 |
| sf_cold | 0.188 | 0.281 | 0.281 | 0.281 | -0.18 to -0.05 | -1.02 to -0.94 | 0.02 to 0.09 |
| sf_hot | 0.281 | 0.375 | 0.281 | 0.375 | -0.19 to -0.07 | -1.51 to -1.03 | -0.18 to 0.18 |
| fs_cold | 0.281 | 0.375 | 0.469 | 0.469 | -0.22 to -0.08 | -0.98 to -0.93 | 0.12 to 0.13 |
| fs_hot | 0.469 | 0.469 | 0.469 | 0.469 | -0.23 to -0.08 | -1.22 to -1.00 | -0.19 to 0.07 |
| ss_cold_bcs | 0.188 | 0.281 | 0.375 | 0.375 | -0.13 to -0.05 | -1.15 to -0.96 | 0.09 to 0.18 |
| ff_hot_wcs | 0.656 | 0.844 | 0.656 | 0.844 | -0.32 to -0.11 | -1.08 to -0.96 | -0.25 to 0.00 |

Every crossing meets the row. The largest figure is 0.844 mV at ff_hot_wcs, tap 4, the corner at 85 C with wcs passives, which also gave the largest figure of the earlier record's final drawing (0.75 mV).

### 3.5 Drawn core's hysteresis

The drawn core's own hysteresis bench (folders core_hysteresis_C, configuration crossings/tf_core_crossings.toml) holds two extracted cores alone, each on a Thevenin tap of the ladder, and bisects taps 1, 4 and 7. The core_hysteresis row allows at most 1 mV. No search ended undecided.

| Corner | Tap 1 | Tap 4 | Tap 7 | hyst_mv | undecided |
|---|---|---|---|---|---|
| ss_hot | 0.422 | 0.422 | 0.422 | 0.422 | 0 |
| ff_cold | 0.094 | 0.094 | 0.094 | 0.094 | 0 |
| ff_hot_low | 0.141 | 0.141 | 0.117 | 0.141 | 0 |
| sf_cold | 0.188 | 0.188 | 0.164 | 0.188 | 0 |
| sf_hot | 0.234 | 0.258 | 0.234 | 0.258 | 0 |
| fs_cold | 0.188 | 0.234 | 0.211 | 0.234 | 0 |
| fs_hot | 0.281 | 0.281 | 0.258 | 0.281 | 0 |
| ss_cold_bcs | 0.188 | 0.188 | 0.188 | 0.188 | 0 |
| ff_hot_wcs | 0.539 | 0.516 | 0.492 | 0.539 | 0 |

Every crossing meets the row, with 0.539 mV at ff_hot_wcs as the largest.

## 4. Noise

The noise figures below were made by the noise bench (folders noise_C). They are estimates from .noise, because ngspice has no periodic noise analysis, and the bench holds schematic blocks. The stretch row of the specification is at most 0.6 mV.

| Corner | vn_mv | preamp_mv | sa1_mv | gain |
|---|---|---|---|---|
| ss_hot | 0.393 | 0.287 | 0.804 | 3.00 |
| ff_cold | 0.172 | 0.162 | 0.292 | 5.01 |
| ff_hot_low | 0.378 | 0.274 | 0.795 | 3.06 |
| sf_cold | 0.239 | 0.191 | 0.566 | 3.93 |
| sf_hot | 0.284 | 0.256 | 0.442 | 3.56 |
| fs_cold | 0.225 | 0.180 | 0.573 | 4.24 |
| fs_hot | 0.271 | 0.244 | 0.445 | 3.78 |
| ss_cold_bcs | 0.253 | 0.201 | 0.563 | 3.64 |
| ff_hot_wcs | 0.258 | 0.233 | 0.448 | 4.03 |

Every corner meets the stretch row. The estimate is highest at ss_hot and ff_hot_low, where the preamplifier's gain is lowest (section 2), which leaves more of SA1's noise.

## 5. Channel timing and kickback

### 5.1 Aperture

The aperture bench (folders aperture_C) gives the clock path and the preamplifier's lag behind the PMT source on a 150 mV/ns edge at taps 1, 4 and 7, through the mux and the extracted core. The aperture is the clock path less the lag, and aperture_error_ps is its largest distance from the channel bench's convention of -234 ps. The figure leaves out the time that SA1 integrates after its clock rises, so it is not the instant at which the channel samples, which lies nearer the clock edge. The aperture_error row allows at most 50 ps. Times are in ps.

| Corner | Clock path | Lag at tap 1 | Lag at tap 4 | Lag at tap 7 | Aperture at tap 1 | Aperture at tap 4 | Aperture at tap 7 | aperture_error_ps |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 89 | 330 | 337 | 357 | -241.6 | -248.5 | -267.9 | 33.9 |
| ff_cold | 45 | 254 | 257 | 267 | -209.8 | -212.2 | -222.4 | 24.2 |
| ff_hot_low | 61 | 282 | 284 | 288 | -220.7 | -222.5 | -227.4 | 13.3 |
| sf_cold | 74 | 288 | 289 | 303 | -213.6 | -214.4 | -228.7 | 20.4 |
| sf_hot | 54 | 285 | 290 | 300 | -231.0 | -235.7 | -245.8 | 11.8 |
| fs_cold | 73 | 296 | 300 | 322 | -223.2 | -227.4 | -249.4 | 15.4 |
| fs_hot | 54 | 294 | 299 | 310 | -240.0 | -244.6 | -256.5 | 22.5 |
| ss_cold_bcs | 88 | 282 | 286 | 315 | -193.9 | -198.3 | -226.6 | 40.1 |
| ff_hot_wcs | 47 | 302 | 308 | 317 | -255.5 | -261.3 | -270.2 | 36.2 |

Every crossing meets the row. Over the nine crossings the aperture runs from -193.9 ps (ss_cold_bcs, tap 1) to -270.2 ps (ff_hot_wcs, tap 7), and the largest distance from -234 ps is 40.1 ps at ss_cold_bcs.

### 5.2 Kickback

The kickback bench (folders kickback_C) holds the whole channel with extracted cores and drives the PMT pin through 50 ohm. The specification's limit is 4 mV at the pin, and cascode_min_v, the least drain-source voltage of the steered cascodes of cores 2 and 7 through every clock edge, is held to the 0.15 V cascode target. The last three columns give each tap's peak departure from its mean, in mV, which has no row of its own.

| Corner | kick_mv | bus_mv | bus_charge_fc | cascode_min_v | Tap 1 | Tap 4 | Tap 7 |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.56 | 1.13 | 0.31 | **0.078 miss** | 0.24 | 0.41 | 0.29 |
| ff_cold | 1.21 | 2.11 | 0.74 | **0.022 miss** | 0.89 | 1.42 | 1.03 |
| ff_hot_low | 1.49 | 2.24 | 1.75 | **0.023 miss** | 0.39 | 0.64 | 0.50 |
| sf_cold | 0.80 | 1.37 | 0.34 | **0.091 miss** | 0.32 | 0.59 | 0.43 |
| sf_hot | 1.04 | 1.77 | 0.51 | **0.071 miss** | 0.67 | 1.03 | 0.70 |
| fs_cold | 0.63 | 1.28 | 0.98 | **0.024 miss** | 0.25 | 0.45 | 0.37 |
| fs_hot | 1.07 | 1.88 | 1.01 | **0.018 miss** | 0.57 | 0.79 | 0.64 |
| ss_cold_bcs | 0.63 | 1.27 | 0.18 | **0.114 miss** | 0.25 | 0.45 | 0.31 |
| ff_hot_wcs | 1.95 | 2.91 | 1.44 | **0.008 miss** | 0.57 | 0.92 | 0.72 |

Every crossing meets the kickback row, with 1.95 mV at ff_hot_wcs as the largest (1.72 mV in the earlier record). The dynamic cascode figure misses its target at every crossing, now ss_cold_bcs too (0.114 V, 0.161 V before), and section 6.3 treats the case.

## 6. Failing cases

### 6.1 Preamplifier gain and offset at 85 C and 1.08 V

In the earlier record the gain fell to 2.48 at ss_hot, 1.80 at ff_hot_low and 3.06 at fs_cold. VCAS then came from two stacked diodes fed from VDD, and it fell to 0.915 V at ff_hot_low, so the pair ran into triode on the upper taps. The slices were not run with mismatch at the crossings then. A later run found the offset sigma of tap 1 at ff_hot_low at 6.28 and 5.92 mV against 5 mV, which is the fault behind revision 5 (design failure notes, section 21). With the follower the pair keeps its saturation on every tap at every crossing, the gain at fs_cold meets its target, and the offset sigma at 85 C and 1.08 V lies between 2.76 and 3.52 mV on every tap (section 3.3). The gain at ss_hot and ff_hot_low, 2.97 and 2.96, is the saturated gain of a tail at (VDD - Vgs)/R, and it stays under the 3.5 target. Section 6.2 gives the earlier attempts at it. A bias that blends a constant-gm current into the tail is the candidate left.

### 6.2 Earlier attempts at the gain target

Three changes to the bias and the preamplifier were tried on a copy of the project taken from commit 1dc68b5, before the tail and the ladder were changed, and none met every target. Attempt 3 is the ancestor of revision 5's follower, on a pair twice as wide and with the old loads; revision 5 keeps today's pair and loads and the follower's own rppd. Attempt 3 was run by the preamplifier bench at every corner. Attempts 1 and 2 were screening runs, in which the preamplifier bench's decks were run again by ngspice with only tf_bias and tf_pre exchanged. The cells of the attempts were not kept in the project, and none was repeated on the current design.

1. One diode from VCAS to the pair's common source (node s) in place of the two stacked diodes, with XRC at half its length, so that VCAS follows the tap. It moved only 34 mV for 120 mV of tap, because the resistor's current changes the diode's Vgs, and in a steered core it follows the bus.
2. Sizes only: the pair at twice its width in 3 um fingers (w = 12 um, ng = 4), loads at l = 9 um and the diodes at l = 4 um. About eight other sets of sizes were screened and did worse.
3. A PMOS source follower of the tap (w = 24 um, l = 0.5 um, ng = 8, gate on INP inside tf_pre) sets VCAS, with the diodes removed, XRC at half its length, the pair as in attempt 2 and the loads at l = 10 um.

The least gain over the taps and the steered cascode's drain-source voltage of each attempt are listed below. The first column is the design of that copy, which section 2 supersedes for the current design.

| Corner | Copy of 1dc68b5 | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| tt | 3.73, 0.219 V | 3.64, 0.172 V | 3.67, 0.195 V | 4.05, 0.224 V |
| ss_cold | 3.87, 0.269 V | 3.72, 0.284 V | 3.78, 0.298 V | 4.19, 0.252 V |
| ff_hot | 3.57, 0.181 V | **3.48**, **0.091 V** | 3.52, **0.115 V** | 3.86, 0.246 V |
| ss_hot | **2.45**, 0.259 V | **2.79**, 0.219 V | **2.73**, 0.252 V | **3.05**, 0.244 V |
| ff_cold | 5.00, 0.189 V | 4.75, **0.138 V** | 4.95, **0.141 V** | 5.42, 0.216 V |
| ff_hot_low | **1.78**, 0.209 V | **2.85**, **0.110 V** | **2.77**, 0.156 V | **3.04**, 0.185 V |
| sf_cold | 3.69, 0.257 V | 3.72, 0.256 V | 3.77, 0.275 V | 4.17, 0.253 V |
| sf_hot | **3.43**, 0.229 V | **3.30**, 0.174 V | **3.36**, 0.187 V | 3.69, 0.325 V |
| fs_cold | **3.06**, 0.226 V | 4.00, 0.184 V | 4.06, 0.215 V | 4.49, 0.158 V |
| fs_hot | 3.67, 0.191 V | 3.54, **0.108 V** | 3.57, **0.130 V** | 3.93, 0.218 V |
| ss_cold_bcs | 3.57, 0.285 V | **3.41**, 0.300 V | **3.49**, 0.314 V | 3.86, 0.272 V |
| ff_hot_wcs | 3.83, 0.169 V | 3.82, **0.071 V** | 3.83, **0.096 V** | 4.21, 0.222 V |
| ff_hot_wcs at 1.08 V | **1.65**, 0.205 V | **3.11**, **0.089 V** | **2.99**, **0.136 V** | **3.31**, 0.165 V |

Attempt 3 held the bandwidth, the cascode and the upper gain bound at every corner of that copy, but its gain stayed under 3.5 at the three corners at 1.08 V and 85 C, where the bias sets the gain. With the tail at (VDD - Vgs) / R, the saturated gain ran from about 2.9 at 1.08 V and 85 C to about 5.0 at 1.32 V and -40 C, a ratio of 1.75, while the target band of 3.5 to 6 allows 1.71. The current design keeps that bias, and its gain away from the headroom limit runs from 2.95 (ss_hot, tap 7) to 4.97 (ff_cold), a ratio of 1.68, so the bias alone still uses up nearly all of the band. A screening run of attempt 3 with a constant-gm reference in place of the resistor gave 3.61 to 5.35 at every corner, but its tail current rose to 390 uA at ff_hot and left the steered cascode 0.066 to 0.127 V at seven corners. Its start-up was not checked. A reference that blends the two currents, with a rise of 15 to 20 % from cold to hot, is the candidate left.

### 6.3 Cascode collapse at the clock edges

The kickback bench's cascode_min_v misses the 0.15 V target at every crossing, with 0.008 V at ff_hot_wcs, 0.018 V at fs_hot, 0.022 V at ff_cold, 0.023 V at ff_hot_low and 0.024 V at fs_cold as the lowest. The static figure of section 2 is 0.116 to 0.271 V at the same corners, so the collapse is set by the clock edges, when SA1's input gates draw their charge from the preamplifier outputs. The figures fell at seven of the nine crossings with the follower, because VCAS now rides 0.28 to 0.38 V above each tap and core 2 has a higher VCAS than before. The kickback row is met at every crossing in spite of the collapse, with its largest figure 1.95 mV against 4 mV. The next step is to measure the charge drawn from VPA and VNA at each edge and reduce it at its source, each remedy paid for in decision time or bandwidth.

## 7. Mismatch runs

The runs below were made on the earlier copy of commit 81317db, with schematic cores, and were not repeated on the current design. The devices that they concern, SA2 and the preamplifier's pair, have not changed since, so the conclusions still hold, while the figures belong to that copy. The offset bench was run with 12 fixed-seed samples (seeds 1 to 12), and mismatch was restricted by adding mm_ok=0 to the kit device instances on a copy of the cells. The kit's cap_cmim accepts mm_ok as an instance parameter, which a small test on the kit's cap_typ_mismatch library confirmed (38.30 fF with mm_ok=0 against 38.23 fF with mm_ok=1 at one seed), so the capacitors were switched off with the other devices. Each run was made by `signoff sim signoff/tekflash.toml offset --corner C -j 1 --samples 12 --out build/signoff/NAME` in its own copy of the project.

| Run | Mismatch on | Corner | Sigma (mV) | Mean (mV) | Range (mV) | Limit |
|---|---|---|---|---|---|---|
| mc_sa2_ss_cold | SA2 devices only | ss_cold | 0.013 | -0.576 | -0.601 to -0.558 | under 0.3 mV |
| mc_sa2_ff_hot | SA2 devices only | ff_hot | 0.029 | 0.041 | -0.015 to 0.089 | under 0.3 mV |
| mc_pair05_tt | preamplifier pair, L = 0.5 um | tt | 2.81 | 0.60 | -4.78 to 3.97 | none |
| mc_pair10_tt | preamplifier pair, L = 1.0 um | tt | 1.96 | -0.09 | -3.77 to 2.27 | none |
| mc_full_tt | every device | tt | 2.22 | -1.16 | -4.54 to 2.55 | 5 mV (3 mV stretch) at 30 samples |

### 7.1 SA2 alone

SA2's input-referred offset sigma was 0.013 mV at ss_cold and 0.029 mV at ff_hot, well under 0.3 mV. These sigmas are only two to five times the bisection step of 6.1 uV that the offset bench had then, so they are known to that resolution. `signoff sim` ended both runs with exit 1, because its unit check took values this small for a missing unit prefix and marked the offset rows as not measured. The printed figures are those above, read from the run logs.

### 7.2 Preamplifier pair at twice its length

With mismatch on the eight XMPA, XMNA, XMPB and XMNB instances alone, the sigma was 2.81 mV at L = 0.5 um and 1.96 mV at L = 1.0 um with W unchanged. With the same seed each sample drew the same normalized values, so the samples pair up, and their offsets correlate at 0.999 about their means, with a ratio of 1.43. The area terms alone would give the square root of 2, or 1.41, so the dW term is negligible and the dL term adds little at L = 0.5 um. The pair's offset is therefore set by its area, and a longer pair only helps through its area. Doubling L was not free on that copy, where the preamplifier bench at tt gave a gain of 2.99 to 3.11, below the 3.5 target.

### 7.3 Full mismatch

With full mismatch at tt the sigma was 2.22 mV and the mean -1.16 mV over 12 samples on the schematic copy. The sign-off run's offset rows, on 30 samples with the extracted core, supersede this figure.

## 8. Runs not made

The channel, power, kickstep, testmode and model benches were not run at the crossings, and no bench but the offset bench of section 3.3 was run at a supply other than a crossing's own. No bench was run at the judged corners for this record. The figures of the judged corners are in the datasheet.

## 9. Run time

The time of each run, in seconds, is given below as the time between its deck and its log. Each run used one thread, and six ran side by side. The offset runs with mismatch of section 3.3 are not included.

| Corner | preamp | decision | noise | aperture | kickback | hysteresis | core hysteresis | offset | All |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2 | 112 | 1 | 89 | 116 | 250 | 70 | 11 | 652 |
| ff_cold | 2 | 114 | 1 | 86 | 133 | 306 | 85 | 10 | 737 |
| ff_hot_low | 2 | 109 | 1 | 83 | 118 | 241 | 71 | 11 | 636 |
| sf_cold | 2 | 103 | 1 | 82 | 116 | 245 | 69 | 10 | 628 |
| sf_hot | 2 | 112 | 1 | 82 | 126 | 251 | 83 | 10 | 668 |
| fs_cold | 2 | 97 | 1 | 79 | 115 | 252 | 69 | 9 | 625 |
| fs_hot | 3 | 109 | 1 | 84 | 125 | 275 | 80 | 10 | 686 |
| ss_cold_bcs | 2 | 111 | 1 | 86 | 117 | 268 | 72 | 10 | 666 |
| ff_hot_wcs | 2 | 124 | 1 | 92 | 144 | 291 | 87 | 17 | 758 |
| all nine | 19 | 993 | 8 | 763 | 1109 | 2378 | 686 | 99 | 6056 |
