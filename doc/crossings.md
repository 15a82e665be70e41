# tekflash corner crossings

The sign-off judges the channel at three corners (tt, ss_cold and ff_hot). The specification allows any process from 1.08 to 1.32 V and -40 to 85 C, with the passives free to vary against the transistors. The runs recorded here close the combinations that the three judged corners leave out. Each block's shortest bench was run once at each crossing, outside CI, and every figure is given below, failures too. Every figure comes from the schematic with estimated wire loads, never from an extracted layout.

The runs were made on a copy of the project taken on 2026-12-23 at 10:00 UTC from commit 81317db, together with the uncommitted changes then in the working tree (cells/, benches/, signoff/tekflash.toml and others). Cells changed after that time are not covered. The crossing corners are defined in crossings/crossings.toml, which includes the sign-off configuration and adds only [[corner]] entries. It lies outside signoff/, so CI never runs it.

## 1. Corners

The crossing corners are listed below with the judged corners for reference. The skewed corners (sf, fs) pair -40 C with 1.08 V and 85 C with 1.32 V, and use typical passives. The passive crossings keep the supply and temperature of the judged corner that they come from and swap its passives.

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

Every run used one thread (`-j 1`) and its own output folder. The figures of a run are printed by `signoff sim` on its first line and are kept in the run log under that folder.

## 2. Preamplifier and bias

The preamplifier has design targets but no specification row: a gain of 3.5 to 6, a bandwidth of at least 0.85 GHz, and at least 0.15 V across the cascode with the core fully steered. Each row below was made by `signoff sim crossings/crossings.toml preamp --corner C -j 1 --samples 0 --out build/signoff/pre_C`, where C is the corner of the row. The last row adds `--at vdd=1.08` to ff_hot_wcs (output folder pre_ff_hot_wcs_low). Voltages are in volts, and a figure marked **miss** is outside its target.

| Corner | gain_min | gain_max | bandwidth_ghz | decided_ghz | out_min | out_max | pair_vds_v | cascode_vds_v |
|---|---|---|---|---|---|---|---|---|
| tt | 3.73 | 3.82 | 1.11 | 0.64 | 0.902 | 0.914 | 0.160 | 0.219 |
| ss_cold | 3.87 | 3.97 | 1.02 | 0.60 | 0.849 | 0.860 | 0.122 | 0.269 |
| ff_hot | 3.57 | 3.62 | 1.22 | 0.69 | 0.963 | 0.978 | 0.211 | 0.181 |
| ss_hot | **2.45 miss** | 2.88 | 1.01 | 0.60 | 0.840 | 0.851 | 0.117 | 0.259 |
| ff_cold | 5.00 | 5.03 | 1.24 | 0.69 | 0.960 | 0.974 | 0.181 | 0.189 |
| ff_hot_low | **1.78 miss** | 2.91 | 1.23 | 0.70 | 0.807 | 0.815 | 0.091 | 0.209 |
| sf_cold | 3.69 | 3.92 | 1.12 | 0.65 | 0.840 | 0.851 | 0.111 | 0.257 |
| sf_hot | **3.43 miss** | 3.53 | 1.12 | 0.64 | 0.992 | 1.012 | 0.248 | 0.229 |
| fs_cold | **3.06 miss** | 4.17 | 1.11 | 0.64 | 0.816 | 0.826 | 0.081 | 0.226 |
| fs_hot | 3.67 | 3.71 | 1.10 | 0.63 | 0.967 | 0.983 | 0.214 | 0.191 |
| ss_cold_bcs | 3.57 | 3.63 | 1.26 | 0.73 | 0.856 | 0.868 | 0.132 | 0.285 |
| ff_hot_wcs | 3.83 | 3.96 | 1.00 | 0.56 | 0.948 | 0.961 | 0.183 | 0.169 |
| ff_hot_wcs at 1.08 V | **1.65 miss** | 3.13 | 1.01 | 0.58 | 0.795 | 0.802 | 0.076 | 0.205 |

The gain at each tap (1, 4 and 7, with the bus at the tap) is given below for the corners that miss. Tap 1 is the worst wherever the input pair runs out of headroom, and tap 7 where the tail does.

| Corner | Tap 1 (0.78 V) | Tap 4 (0.72 V) | Tap 7 (0.66 V) |
|---|---|---|---|
| ss_hot | 2.45 | 2.83 | 2.88 |
| ff_hot_low | 1.78 | 2.54 | 2.91 |
| sf_hot | 3.53 | 3.51 | 3.43 |
| fs_cold | 3.06 | 4.06 | 4.17 |
| ff_hot_wcs at 1.08 V | 1.65 | 2.56 | 3.13 |

Every bandwidth_ghz meets 0.85 GHz. The figure decided_ghz is pair A's bandwidth behind a decided SA1, which the preamplifier bench prints beside the target figure. It is 0.56 to 0.73 GHz at every corner, the judged ones included, and no target is applied to it here. The static cascode figure meets 0.15 V at every corner, with 0.169 V at ff_hot_wcs as the least.

### 2.1 Device headroom

To find the device that leaves saturation, the operating point of the preamplifier was printed at each corner by a diagnostic deck on the copy. That deck is the preamplifier bench with its analyses replaced by `op` and by the PSP values ids, vds, vdss, vgs, vth, gm and gds of XMPA1, XMNA1, XMCPA, XMCNA and XMT. It was run as an extra bench through a configuration on the copy that includes crossings/crossings.toml, and neither file is kept in the project. The table below gives VCAS, the tail current at tap 1, and the margin vds - vdss in mV of the named device. The steered case holds the bus at the 0.80 V baseline against tap 7, and its columns are for the devices that carry most of the current.

| Corner | VCAS (V) | Tail at tap 1 (uA) | Pair, tap 1 | Pair, tap 7 | Tail, tap 7 | Cascode, steered | Pair, steered | Pair gm/Id at tap 1 (1/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.022 | 192 | +5 | +111 | +1 | +63 | -42 | 13.6 |
| ss_cold | 0.994 | 137 | +2 | +109 | +10 | +145 | -40 | 18.1 |
| ff_hot | 1.062 | 253 | +23 | +130 | -18 | -1 | -28 | 10.8 |
| ss_hot | 0.970 | 140 | -54 | +49 | -15 | +104 | -90 | 12.2 |
| ff_cold | 1.050 | 259 | +43 | +151 | +25 | +35 | -12 | 14.9 |
| ff_hot_low | 0.915 | 193 | -98 | +2 | +24 | +37 | -134 | 9.6 |
| sf_cold | 0.980 | 156 | -13 | +94 | +18 | +126 | -56 | 17.1 |
| sf_hot | 1.114 | 209 | +68 | +176 | -52 | +60 | +21 | 11.5 |
| fs_cold | 0.938 | 171 | -50 | +56 | +52 | +89 | -92 | 15.1 |
| fs_hot | 1.069 | 225 | +30 | +137 | -19 | +14 | -20 | 11.3 |
| ss_cold_bcs | 1.005 | 161 | +8 | +116 | -8 | +158 | -34 | 17.2 |
| ff_hot_wcs | 1.031 | 217 | 0 | +106 | +11 | -9 | -51 | 11.4 |
| ff_hot_wcs at 1.08 V | 0.893 | 166 | -111 | -14 | +49 | +36 | -145 | 9.5 |

## 3. Slice

The decision bench was run by `signoff sim crossings/crossings.toml decision --corner C -j 1 --samples 0 --out build/signoff/dec_C`. The decision_time row sweeps the temperature over -40 and 85 C, and `signoff sim` applies that sweep at every corner, so each run gives both ends at the corner's own supply and passives. The skewed corners therefore cover sf and fs at both supplies and both temperatures for this bench. The hysteresis and offset rows come from the same command with the bench hysteresis (folder hys_C) and offset (folder off_C). The offset has no mismatch. The limits are those of the specification: decision_time at most 0.9 ns and hyst_mv at most 1 mV.

| Corner | tdec_ns at own temperature | sa1_diff_mv | tdec_ns at other end | sa1_diff_mv | hyst_mv | vos_mv | tap_error_mv |
|---|---|---|---|---|---|---|---|
| ss_hot | 0.785 | 667 | 0.820 | 820 | 0.251 | -0.308 | -0.103 |
| ff_cold | 0.314 | 750 | 0.328 | 431 | 0.056 | -0.296 | -0.066 |
| ff_hot_low | 0.491 | 329 | 0.510 | 643 | 0.072 | 0.040 | -0.027 |
| sf_cold | 0.647 | 730 | 0.617 | 480 | 0.097 | -0.375 | -0.102 |
| sf_hot | 0.396 | 503 | 0.380 | 807 | 0.134 | -0.070 | -0.082 |
| fs_cold | 0.639 | 775 | 0.615 | 538 | 0.128 | -0.400 | -0.100 |
| fs_hot | 0.392 | 635 | 0.373 | 888 | 0.172 | -0.198 | -0.082 |
| ss_cold_bcs | 0.823 | 803 | 0.778 | 639 | 0.298 | -0.455 | -0.068 |
| ff_hot_wcs | 0.332 | 474 | 0.318 | 778 | 0.300 | -0.150 | -0.105 |

Every crossing meets the decision and hysteresis rows. SA1's output difference when SA2 fires is at least 329 mV (ff_hot_low at 85 C), so SA2 never decides ahead of SA1. The slowest decision is 0.823 ns at ss_cold_bcs, -40 C. For reference, the offset bench without mismatch gave -0.302 mV at tt, -0.577 mV at ss_cold and 0.034 mV at ff_hot on the same copy (folders off_tt, off_ss_cold and off_ff_hot).

## 4. Noise

The noise figures below were made by `signoff sim crossings/crossings.toml noise --corner C -j 1 --samples 0 --out build/signoff/noise_C`. They are estimates from .noise, because ngspice has no periodic noise analysis. The stretch row of the specification is at most 0.6 mV.

| Corner | vn_mv | preamp_mv | sa1_mv | gain |
|---|---|---|---|---|
| tt | 0.254 | 0.220 | 0.480 | 3.82 |
| ss_cold | 0.238 | 0.192 | 0.563 | 3.97 |
| ff_hot | 0.276 | 0.246 | 0.448 | 3.62 |
| ss_hot | 0.413 | 0.300 | 0.804 | 2.83 |
| ff_cold | 0.171 | 0.161 | 0.292 | 5.03 |
| ff_hot_low | 0.445 | 0.317 | 0.795 | 2.54 |
| sf_cold | 0.239 | 0.191 | 0.566 | 3.92 |
| sf_hot | 0.287 | 0.258 | 0.442 | 3.51 |
| fs_cold | 0.233 | 0.185 | 0.573 | 4.06 |
| fs_hot | 0.274 | 0.246 | 0.445 | 3.71 |
| ss_cold_bcs | 0.253 | 0.200 | 0.563 | 3.63 |
| ff_hot_wcs | 0.261 | 0.235 | 0.448 | 3.96 |

Every corner meets the stretch row. The estimate rises to 0.41 and 0.45 mV at ss_hot and ff_hot_low because the preamplifier's gain falls there (section 2), which leaves less of SA1's noise divided out.

## 5. Kickback

The kickback bench runs for about 5 minutes, so it was run only where the preamplifier's headroom is worst, and once at the judged ff_hot corner for comparison. Each row was made by `signoff sim crossings/crossings.toml kickback --corner C -j 1 --samples 0 --out build/signoff/kick_C`. The specification's limit is 4 mV at the pin, and cascode_min_v is held to the 0.15 V cascode target.

| Corner | kick_mv | bus_mv | bus_charge_fc | cascode_min_v | Wall time |
|---|---|---|---|---|---|
| ff_hot (judged, reference) | 1.87 | 3.65 | 1.50 | **0.011 miss** | 294 s |
| ff_hot_low | 0.72 | 1.46 | 1.15 | **0.042 miss** | 351 s |
| ff_hot_wcs | 2.17 | 4.21 | 1.89 | **0.002 miss** | 330 s |

Both crossings meet the kickback row. The cascode figure of this bench is the least drain-source voltage of the steered cascodes of cores 2 and 7 through every clock edge, and it falls far below its static value of section 2 at all three corners.

## 6. Failing cases

### 6.1 Preamplifier gain at hot and low-supply corners

The gain falls below 3.5 at ss_hot (2.45), ff_hot_low (1.78), fs_cold (3.06) and sf_hot (3.43), and to 1.65 at ff_hot_wcs moved to 1.08 V. The slice still decides correctly at each of them (section 3), so the preamplifier keeps working, but it misses its target. Two causes add up.

The first is the pair's headroom at tap 1. The pair's drains sit at VCAS less the cascode's Vgs, while its source follows the tap, so the pair's Vds shrinks as the tap rises and as VCAS falls. VCAS comes from two 1 um diodes fed by a resistor from VDD, and it falls from 1.062 V at ff_hot to 0.915 V at ff_hot_low. At ff_hot_low, tap 1, the eight pair devices (XMPA, XMNA, XMPB, XMNB) have Vds 0.091 V against a Vdsat of 0.189 V, so they are 98 mV into triode, with gm/gds of 1.6. Nodes dpa and dna sit at 0.489 V, node s at 0.397 V. The pair is 54 mV into triode at ss_hot (Vds 0.117 V, VCAS 0.970 V), 50 mV at fs_cold (Vds 0.080 V, VCAS 0.938 V) and 111 mV at ff_hot_wcs at 1.08 V. At ff_hot_low the pair keeps only 2 mV even at tap 7, and at tt and ss_cold it keeps 5 mV and 2 mV at tap 1.

The second is the bias. The tail current is (VDD - Vgs) / R, so it falls with the supply (253 uA at ff_hot, 193 uA at ff_hot_low), and the pair's gm/Id falls with temperature at a given current (18.1 per volt at ss_cold, 12.2 per volt at ss_hot). The gain with the pair saturated therefore falls by about a third from -40 to 85 C and by about a fifth from 1.32 to 1.08 V. This alone explains ss_hot at tap 7 (2.88), where the pair keeps 49 mV of margin, and sf_hot (3.43 to 3.53), where it keeps at least 68 mV. At tap 4 of ss_hot the pair sits at the edge of saturation (-3 mV). At sf_hot, tap 7, the tail XMT is also 52 mV into triode (Vds 0.251 V against 0.303 V), and the tail current drops from 209 to 197 uA.

The changes proposed are the following:
- Bias the tail from a constant-gm reference whose resistor is rppd like the loads, so the gain follows the ratio of two rppd resistors rather than temperature and supply. A self-biased reference needs a start-up circuit, and its start-up must be shown at every corner.
- Take VCAS from the core's own tap rather than from VDD, for example two diodes stacked on a level derived from VREF. At ff_hot_low the pair needs about 0.10 V more at tap 1 and about 0.02 V more at tap 7, while the steered cascode has 37 mV of static margin at tap 7, so a VCAS that moves one for one with the tap and sits 0.02 V higher at tap 7 would close this crossing without taking the cascode out of saturation.
- Widening the pair would lower its Vdsat and raise its gm/Id, which helps both causes, at the cost of more gate capacitance on VIN and on the tap. The size was not tried here.

### 6.2 Cascode collapse at the clock edges

The kickback bench's cascode_min_v is 0.042 V at ff_hot_low and 0.002 V at ff_hot_wcs, against the 0.15 V target, and 0.011 V at the judged ff_hot corner, so the case is not specific to the crossings. A shortened copy of the kickback bench, run on the copy only (6.5 ns at the baseline, core 7 probed), shows the node. At ff_hot_wcs, VPA of core 7 (the steered-low output, tap 7 with the bus at 0.80 V) drops from 0.684 V to 0.478 V about 75 ps after the CKA rising edge, and the cascode XMCNA's Vds goes down to 2.5 mV. The pair's Vds falls to 84 mV at the same time, while VCAS moves by at most 15 mV. At ff_hot_low the same output drops by 0.18 V, from 0.651 V to 0.467 V, 160 ps after the edge. The dip is the charge that SA1's input gates draw from the preamplifier output when SA1's tail turns on at the start of evaluation, through a source of about 6 kohm. SA1 has no sampling switches in this revision. The static headroom of 0.17 V at ff_hot_wcs cannot absorb a 0.2 V dip.

The kickback row is still met (2.17 mV at ff_hot_wcs), but the collapse is the largest contributor to it that changes with the corner. The proposed next step is to measure the charge drawn from VPA and VNA at each edge, which the kickback bench does not give because its charge figure is taken at the PMT source. Then the dip can be reduced at its source, for example with a slower SA1 tail edge or a smaller SA1 pair, each paid for in decision time. A capacitor on each preamplifier output would hold the node too, but bandwidth_ghz has only 15% of margin at ff_hot_wcs (1.00 GHz against 0.85 GHz).

### 6.3 Attempts at the gain target

Three changes to the bias and the preamplifier were tried on a copy of the project taken at 21:42 UTC on 2026-12-23 from commit 1dc68b5, and none meets every target. Attempt 3 was run by the preamplifier command of section 2 at every corner. Attempts 1 and 2 were screening runs, in which the decks that this command wrote for the committed design were run again by ngspice with only tf_bias and tf_pre exchanged. The cells of the attempts were not kept in the project.

1. One diode from VCAS to the pair's common source (node s) in place of the two stacked diodes, with XRC at half its length, so that VCAS follows the tap. It moved only 34 mV for 120 mV of tap, because the resistor's current changes the diode's Vgs, and in a steered core it follows the bus.
2. Sizes only: the pair at twice its width in 3 um fingers (w = 12 um, ng = 4), loads at l = 9 um and the diodes at l = 4 um. About eight other sets of sizes were screened and did worse.
3. A PMOS source follower of the tap (w = 24 um, l = 0.5 um, ng = 8, gate on INP inside tf_pre) sets VCAS, with the diodes removed, XRC at half its length, the pair as in attempt 2 and the loads at l = 10 um.

The least gain over the taps and the steered cascode's drain-source voltage of each attempt are listed below, against the committed design.

| Corner | Committed | Attempt 1 | Attempt 2 | Attempt 3 |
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

Attempt 3 holds the bandwidth, the cascode and the upper gain bound (5.52 at ff_cold) at every corner, and closes the pair's headroom at tap 1, but its gain stays under 3.5 at the three corners at 1.08 V and 85 C. Those misses are set by the bias, not by headroom. At ss_hot the gain on tap 7, where the pair keeps 49 mV of margin, is 2.88 on the committed design. With the tail at (VDD - Vgs) / R, the saturated gain runs from about 2.9 at 1.08 V and 85 C to about 5.0 at 1.32 V and -40 C, a ratio of 1.75, while the target band of 3.5 to 6 allows 1.71. A screening run of attempt 3 with a constant-gm reference in place of the resistor (PMOS mirror of ratio 4, rppd of 0.5 um by 8 um) gave 3.61 to 5.35 at every corner, but its tail current rose to 390 uA at ff_hot and left the steered cascode 0.066 to 0.127 V at seven corners. Its start-up was not checked. A reference that blends the two currents, with a rise of 15 to 20 % from cold to hot, is the candidate left.

Attempt 3 also changes the architecture, since the follower hangs on the tap and the pair's gate area doubles, and neither its effect on the tap error nor on kickback was measured. No attempt was adopted, so the committed cells and the drawn core are unchanged, and the case stays listed in signoff/pending with the committed figures.

## 7. Mismatch runs

The runs below use the offset bench with 12 fixed-seed samples (seeds 1 to 12). Mismatch was restricted by adding mm_ok=0 to the kit device instances on a copy of the cells. The kit's cap_cmim accepts mm_ok as an instance parameter, which a small test on the kit's cap_typ_mismatch library confirmed (38.30 fF with mm_ok=0 against 38.23 fF with mm_ok=1 at one seed), so the capacitors were switched off with the other devices. Each run was made by `signoff sim signoff/tekflash.toml offset --corner C -j 1 --samples 12 --out build/signoff/NAME` in its own copy of the project.

| Run | Mismatch on | Corner | Sigma (mV) | Mean (mV) | Range (mV) | Limit |
|---|---|---|---|---|---|---|
| mc_sa2_ss_cold | SA2 devices only | ss_cold | 0.013 | -0.576 | -0.601 to -0.558 | under 0.3 mV |
| mc_sa2_ff_hot | SA2 devices only | ff_hot | 0.029 | 0.041 | -0.015 to 0.089 | under 0.3 mV |
| mc_pair05_tt | preamplifier pair, L = 0.5 um | tt | 2.81 | 0.60 | -4.78 to 3.97 | none |
| mc_pair10_tt | preamplifier pair, L = 1.0 um | tt | 1.96 | -0.09 | -3.77 to 2.27 | none |
| mc_full_tt | every device | tt | 2.22 | -1.16 | -4.54 to 2.55 | 5 mV (3 mV stretch) at 30 samples |

### 7.1 SA2 alone

SA2's input-referred offset sigma is 0.013 mV at ss_cold and 0.029 mV at ff_hot, well under 0.3 mV. Both means equal the offset without mismatch of section 3 (-0.577 and 0.034 mV). Note that these sigmas are only two to five times the bisection step of 6.1 uV (50 mV over 13 steps), so they are known to that resolution. `signoff sim` ended both runs with exit 1, because its unit check took values this small for a missing unit prefix and marked the offset rows as not measured. The printed figures are those above, read from the run logs.

### 7.2 Preamplifier pair at twice its length

With mismatch on the eight XMPA, XMNA, XMPB and XMNB instances alone, the sigma is 2.81 mV at L = 0.5 um and 1.96 mV at L = 1.0 um with W unchanged. Both copies differ only in L, and with the same seed each sample drew the same normalized values, so the samples pair up. Their offsets correlate at 0.999 about their means, with a ratio of 1.43. The area terms alone (Vth and mobility, each over the square root of W L) would give exactly the square root of 2, or 1.41. The dL term falls by 2 when L doubles and the dW term does not fall at all. The ratio lies slightly above 1.41, so the dW term is negligible and the dL term adds little at L = 0.5 um. If the whole excess is put down to dL, it is about 0.6 mV of the 2.81 mV in quadrature. The pair's offset is therefore set by its area, and a longer pair only helps through its area.

Doubling L is not free. The preamplifier bench at tt on the L = 1.0 um copy (`signoff sim signoff/tekflash.toml preamp --corner tt -j 1 --samples 0 --out build/signoff/pre_pair10_tt`) gives a gain of 2.99 to 3.11, below the 3.5 target, with bandwidth_ghz 1.34, pair_vds_v 0.174 V and cascode_vds_v 0.246 V. The offset bench's tap error also rises from -0.09 to -0.20 mV, because the larger gate on the tap side couples more of the clocked kicks into the tap.

### 7.3 Full mismatch

With full mismatch at tt the sigma is 2.22 mV and the mean is -1.16 mV over 12 samples. The ladder's tap error in the same runs has a sigma of 0.24 mV. The pair-only sigma is larger than the full one because the draws for the pair differ between the two runs, and a sigma from 12 samples carries about 20% of spread. The specification's row is judged on 30 samples in the sign-off run, which was not made here.

## 8. Runs not made

The channel, power and testmode benches were not run at the crossings. The kickback bench was run only at ff_hot_low, ff_hot_wcs and the judged ff_hot. The preamplifier, noise and offset benches were also run at the three judged corners for reference, but the decision and hysteresis benches were not. The only run at a supply other than a corner's own is the preamplifier at ff_hot_wcs moved to 1.08 V. No failing case was mended, and every miss of sections 2, 5 and 6 stands as measured. The slice benches were not run with any attempt of section 6.3.
