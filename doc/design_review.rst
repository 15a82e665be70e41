=========================
tekflash design review
=========================

1. Findings on the plan
=======================

The plan was read by reviewers with no part in it, who worked concrete cases through it and reported only faults they could show. The table below holds each finding of the first reading, its failing case, its severity, the fix taken into the design, and the run that covers it. The status says whether that run has been made on the current design. Figures named "sign-off run" come from `signoff run signoff/tekflash.toml` in the CI run of commit 42c88fc, with tf_core extracted from the compact drawing, unless another run is named. The first-reading fixes that belonged to the sampled-gate SA1 were withdrawn with it (finding R8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R1
     - Unisolated input pairs put 130 fC a phase on the bus each period, which gives 19 to 33 mV at the PMT pin.
     - serious
     - First revision: sampling switches on SA1's gates. Withdrawn, see R8, for a continuous-time preamplifier in each core.
     - Kickback bench at every corner. Covered by R8.
   * - R2
     - SA2 fired 100 ps after SA1's clock and decided before SA1 had resolved, so SA2's offset set the slice's.
     - serious
     - tf_done fires SA2 once an SA1 output falls, in one AOI stage.
     - Decision bench prints SA1's output difference when SA2 fires: at least 820 mV at -40 C and 667 mV at 85 C on the schematic core (`signoff sim signoff/tekflash.toml decision --corner ss_cold`), and at least 838 and 701 mV on the extracted compact core (`signoff sim signoff/tekflash.toml decision --corner ss_cold --samples 0`). Offset run with mismatch on SA2 alone, outside CI: 0.013 mV at ss_cold and 0.029 mV at ff_hot over 12 samples, schematic (crossings record, section 7).
   * - R3
     - Short input devices add 2.2 mV of dL and dW mismatch to the pair.
     - serious
     - The preamplifier pair has L = 0.5 um, two separate 6 um instances a side for each slice.
     - Offset bench, 30 samples at each corner: 2.95 mV at tt, 2.75 mV at ss_cold, 3.25 mV at ff_hot in the sign-off run, core extracted, met (the 3 mV stretch row is missed at ff_hot). Doubled-L run, outside CI: with mismatch on the preamplifier pair only, 2.81 mV at L = 0.5 um and 1.96 mV at L = 1.0 um at tt over 12 samples, a ratio of 1.43 against 1.41 for the area term alone, so the length and width term is small (crossings record, section 7).
   * - R4
     - The model counted hysteresis twice and held one offset per phase.
     - serious
     - One trip-point definition (after an opposite decision, descending); offset taken at each tap.
     - Offset, hysteresis, test-mode and model benches use that definition. The model bench meets model_agreement with 0.28 mV at tt, 0.34 mV at ss_cold and 0.23 mV at ff_hot in the sign-off run, and the model's unit tests run a synthetic slice in both staircase directions (`python3 -m pytest -q tests`).
   * - R5
     - A 50 ohm reference source moves the end taps by 12 mV.
     - serious
     - The datasheet requires a buffered reference of at most 1 ohm at each end of the ladder, route included, and every bench drives VRT and VRB through 1 ohm. The ladder is eight 38.3 ohm segments.
     - The offset bench prints tap 4's error beside the offset: -0.27 to 0.15 mV at tt over its 30 samples, and -0.27 to 0.16 mV at ss_cold and ff_hot. The model bench takes every tap from the ladder's .op with the 1 ohm sources, and the project row tap_error holds the worst tap: 0.39 mV at tt, 0.36 mV at ss_cold and 0.42 mV at ff_hot, against 0.5 mV. Both from the CI run of ab4ca2e pinned to two cores.
   * - R6
     - A fine test-mode sweep of 40 steps would take 40 minutes of one ngspice run.
     - serious
     - Coarse steps of 2 mV, then 0.25 mV steps over 2 mV.
     - CPU time of each bench at ss_cold, in the datasheet with the wall time of the whole sign-off run on 8 cores and on 2 cores. On 2 cores the whole CI run, both configurations with their faults and the Python tests, takes 69 min 32 s and 8080 s of CPU (`bash .ci/run` pinned to two cores in a fresh clone of 29308f5), within the 100 minutes of the plan.
   * - R7
     - Two planted faults would pass or crash.
     - serious
     - The hysteresis fault removes an output precharge, the decision fault makes the tail four times narrower, and the decision bench prints the half period when Q never switches.
     - Each circuit fault patches the schematic and the layout script, so the fault copy redraws and extracts its own core. The missing precharge leaves the slice stuck, and both the hysteresis row and, entered again against the model bench, model_agreement print 50 mV at every corner: caught. The tail four times narrower gives 0.810 ns at ss_cold, -40 C, and is not caught, because the tail is off the critical path until it is about an eighth of its width (design failure notes, section 16). It stays entered as a listed miss, and a second fault with the tail an eighth of its width gives 0.944 ns and is caught (fault runs of `signoff run signoff/tekflash.toml --only faults`).

2. Cases from the second review
===============================

A second reading of the plan raised four cases. The table below gives each with its finding and status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Finding
     - Status
   * - C1
     - Offset, decision, hysteresis and test-mode rows must be judged on the extracted core, not on the schematic with estimated loads.
     - Holds.
     - Built. tf_core is listed with its layout key, so every bench that holds it simulates the extracted netlist. The channel-and-spine drawing left the decision, hysteresis and test-mode rows open at ss_cold (design failure notes, section 14). The compact drawing of the slices meets them at every corner in the sign-off run (design failure notes, section 15).
   * - C2
     - A 150 mV change between two samples of one phase dumps the sampled gate charge on the bus, which a bench at fixed levels never sees.
     - Held for the sampled-gate SA1 (30.7 mV at tt, 22.1 mV at ss_cold, 43.3 mV at ff_hot).
     - The kickback step bench stays, with the project's row kickback_step: 0.80 mV at tt, 0.62 mV at ss_cold, 1.33 mV at ff_hot in the sign-off run, core extracted, met.
   * - C3
     - A coarse sweep of 20 mV misses slices whose offset exceeds 10 mV.
     - Holds for the plan.
     - Fixed: the coarse sweep starts 25 mV above the ideal tap, and the extractor's tests include slices at plus and minus 18 mV.
   * - C4
     - With A and B naming phases, the finger pattern A B B A over B A A B puts no input pair in common centroid.
     - Holds.
     - Fixed in the drawn core: the SA1 pairs are drawn A-INP A-INN A-INN A-INP over B-INN B-INP B-INP B-INN with dummies, and the preamplifier's halves INP INN INN INP over INN INP INP INN with dummies.

3. Revision 2, the preamplifier front end
=========================================

The second revision replaced the sampled-gate SA1 with a cascoded continuous-time preamplifier in each core. Its review reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R8
     - The sampled-gate SA1 gave 17.7 to 39.7 mV of kickback at the PMT pin (30.7 to 43.3 mV with a 150 mV step), against 4 mV.
     - serious
     - A cascoded NMOS preamplifier in each core with its own bias, SA1 a clocked StrongArm on its outputs, the sampling switches removed.
     - Kickback and kickback step benches at every corner: kickback 0.72 mV at tt, 0.60 mV at ss_cold and 1.32 mV at ff_hot, kickback step 0.80, 0.62 and 1.33 mV, in the sign-off run on the extracted compact core; both met.
   * - R9
     - Cascodes gated from VDD leave under 0.08 V across them in steered cores at ff_hot.
     - serious
     - tf_bias sets VCAS apart from VDD, first from two stacked diodes and since revision 5 from a PMOS follower of the tap (R41).
     - Preamp bench, cascode drain-source voltage with the core fully steered at the baseline: 0.181 V at tt, 0.213 V at ss_cold, 0.188 V at ff_hot on commit 8e6dd9f (preamp bench, schematic), met.
   * - R10
     - A fine sweep entered from below reads 16 at every level when the slice's hysteresis exceeds its distance to the last coarse level.
     - serious
     - The coarse sweep stops one level after its crossing, one window 5 mV above the crossing follows, then the fine staircase descends.
     - Testmode bench at every corner: 0.38 mV at tt, 0.35 mV at ss_cold and 0.33 mV at ff_hot on the extracted compact core in the sign-off run. Unit tests of the staircase with a synthetic slice whose 3 mV hysteresis exceeds its 2.1 mV distance to the last coarse level: crossing found (`python3 -m pytest -q tests`).
   * - R11
     - The aperture spread over levels and corners reaches about 140 ps, 21 mV on a 150 mV pulse.
     - serious
     - The aperture counts the clock path and the preamplifier. One aperture delay in the middle of the range judges every corner.
     - Aperture bench, a 150 mV/ns edge through mux and preamplifier across taps 1 and 7 at each corner: -235 to -322 ps on the schematic core, every value within 45 ps of -280 ps, and -279 to -395 ps on the extracted compact core, within 115 ps (`signoff sim signoff/tekflash.toml aperture --corner C --samples 0`). Channel rows at every corner with an aperture of -280 ps: worst 1 LSB, no bubble and 73 instants at every corner in the sign-off run, core extracted.
   * - R12
     - At ss_cold both SA1 outputs pass the completion gate's threshold on their common-mode fall near a zero input.
     - minor
     - The plan's claim was dropped. SA2 is then fired on what SA1 has built.
     - Decision bench at ss_cold at zero input (`--at overdrive=0`), outside CI: Q never switches within the half period, so 1 ns is printed, and SA1's outputs differ by at least 559 mV at -40 C and 110 mV at 85 C when SA2 fires. At 5 mV: at least 820 mV at -40 C and 667 mV at 85 C on the schematic core (`signoff sim signoff/tekflash.toml decision --corner ss_cold`), and at least 838 and 701 mV on the extracted compact core.
   * - R13
     - An SA1 pair at 1 um2 gives 5.5 mV and misses the offset budget.
     - minor
     - SA1's pair is 2.1 um2 a side at L = 0.26 um.
     - Offset bench, 30 samples at each corner: 2.95 mV at tt, 2.75 mV at ss_cold, 3.25 mV at ff_hot in the sign-off run, core extracted, met (the 3 mV stretch row is missed at ff_hot).
   * - R14
     - 26 coarse and 9 fine windows are 560 periods a slice.
     - minor
     - The coarse sweep stops one level after its crossing.
     - Testmode bench at ss_cold: 352 s of wall time at ss_cold with four ngspice runs in parallel, 593 s of CPU at tt (sign-off run); the coarse sweep stopped after 15 of 26 levels, 462 periods a slice in a run on the earlier front end.

4. Revision 3, one output pair per slice
========================================

With one output pair shared by the slices, slice B resets on the edge on which slice A samples, and its reset kick followed its last decision: 4.3 mV of hysteresis at tt, 3.3 mV at ss_cold and 6.2 mV at ff_hot (design failure notes, section 13). The third revision gives each slice its own half of the preamplifier. One reviewer with no part in the change read the specification and the revised plan and reported the findings below. Finding R15 was taken into the design before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R15
     - Split at the cascodes, two cascodes share one drain current by their own Vth and beta, which adds 3.4 to 4.7 mV of offset to each slice, with opposite signs.
     - serious
     - The split is made at the pair: two of the four pair instances a side, one cascode a side and two loads feed each slice, on a shared tail.
     - Offset bench with mismatch on the four cascodes only, 8 samples at tt, outside CI: 0.105 mV sigma. Offset rows: 2.95 mV at tt, 2.75 mV at ss_cold, 3.25 mV at ff_hot in the sign-off run, core extracted, met (the 3 mV stretch row is missed at ff_hot).
   * - R16
     - VCAS followed VDD about five times more steeply than the node it must hold, leaving the pair 0.09 V at ss_cold on tap 1 (gain 3.33).
     - serious
     - VCAS from two stacked diodes, which hardly follow VDD. Their current still fell with the supply, and revision 5 takes VCAS from a PMOS follower of the tap (R41).
     - Preamp bench at every corner on commit 8e6dd9f: gain 3.66 to 3.91, pair drain-source voltage with the bus at the tap at least 0.192 V and steered cascode at least 0.181 V at the judged corners (schematic). At ff, 85 C and 1.08 V the gain on tap 1 is 2.96 with the pair in saturation, under its 3.5 target, which stays listed in signoff/pending (crossings record, section 2).
   * - R17
     - A 6 kohm output node carries about twice the common-mode kick, which can take a steered cascode out of saturation at ff_hot.
     - serious
     - None beyond R16. The kick through the preamplifier was measured, and the kickback bench prints the least cascode drain-source voltage during the kicks.
     - Kickback bench on the extracted core in the CI run of ab4ca2e pinned to two cores: the pin peak stays within the row (0.87 mV at tt, 0.72 mV at ss_cold, 1.50 mV at ff_hot), while the steered cascode's least drain-source voltage through the clock edges is 0.067 V at tt, 0.149 V at ss_cold and 0.017 V at ff_hot, for about 100 ps after each edge. The finding holds as a loss of margin, with no row failing.
   * - R18
     - Each pair's bandwidth at ss_cold conflicts with the load-offset line at 6 kohm.
     - minor
     - Loads of 1 um width. A pair tracks the bus while its own slice is in reset, which is the state the bandwidth is taken in.
     - Preamp bench: 1.11 GHz at tt, 1.02 GHz at ss_cold, 1.22 GHz at ff_hot for a tracking pair; 0.60 to 0.69 GHz behind a decided SA1.
   * - R19
     - The noise estimate predates the split.
     - minor
     - The noise bench runs on the split preamplifier.
     - Noise bench (an estimate from .noise): 0.25 mV at tt, 0.24 mV at ss_cold, 0.28 mV at ff_hot in the sign-off run, met.
   * - R20
     - The trial's decision time, 0.835 ns at -40 C, misses the 0.80 ns aimed at before layout.
     - minor
     - SA2's tail and latch, the RS latch's pull-ups and output stages, the clock buffer and SA1's tail were resized.
     - Decision bench: 0.820 ns at -40 C and 0.785 ns at 85 C on the schematic core, 20 ps short of the 0.80 ns aim; 0.723 ns at -40 C and 0.700 ns at 85 C on the extracted compact core in the sign-off run, met.
   * - R21
     - Four single loads in one row cannot be centred, and the cascode order was unstated.
     - minor
     - Each load is two series segments, placed in a common-centroid pattern with a dummy at each end.
     - Drawn core: the loads are placed D PA NA PB NB NB PB NA PA D, each load two series segments, so each slice's pair of loads shares one centroid. No pytest of the centroids is written..

5. Revision 4, the channel's memory
===================================

The landed revision 3 was read as a designer would, netlists, decks, the drawn core and its extraction, and the fourth revision of the plan was then read by one reviewer with no part in it. The findings below are those that the whole channel and its run time raise. Figures name their runs. A sign-off figure marked "final run" comes from the CI run named in the datasheet's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R22
     - The preamplifiers' tap-side charge follows the input, and a 2.9 kohm ladder with 0.51 pF taps recovers in about 1.2 ns. Two whole channels in the hysteresis sequence read 5.19 mV at ss_cold at tap 4, and the taps sat up to 1.98 mV off one period after a 150 mV pulse. The benches put both copies on one tap, where the charges cancel.
     - serious
     - Eight 38.3 ohm segments (41.5 ohm at wcs) from 1 ohm references. The hysteresis bench holds two whole channels, the drawn core's bench gives each copy its own Thevenin tap, and the kickstep bench prints tap_shift_mv against the project row tap_shift.
     - Whole-channel hysteresis and tap shift at every corner (design failure notes, section 18): tap shift 0.009 mV at ss_cold against 0.5 mV, met. Static tap error from the ladder's .op 0.42 mV at ff_hot against the project row tap_error of 0.5 mV, met. Hysteresis, see R32.
   * - R23
     - Slice B's preamplifier outputs run down on Metal4 across slice A's SA1 straps, and no offset or decision row judges slice B.
     - serious
     - The offset and decision benches judge both slices (see R28 and R31). Pair row B is drawn 1 um lower, which takes slice B's outputs' coupling to slice A's SA1 nets from 0.247 to 0.195 fF. Each slice's outputs coming down on its own side, one layer change of each SA1 output at mirror positions and equal clock distances are not drawn yet.
     - Offset bench without mismatch, both slices: slice B within 0.15 mV of slice A at the three corners. CI run of f9c569d: slice B's offset sigma 2.67, 2.45 and 3.14 mV at tt, ss_cold and ff_hot over 30 samples, met against 5 mV (its 3 mV stretch row missed at ff_hot), and slice B's decision within the decision row. The drawing items are open and listed in signoff/pending.
   * - R24
     - Without mismatch every model parameter is under 0.7 mV, so a model of the ideal taps alone passes model_agreement, and the model's circuit fault left the slice stuck.
     - serious
     - The model bench on three fixed-seed mismatch samples at tt (R34), wrong models failing in pytest (R35), and the fault mux_select_both_on, in which the mux's PMT gate also conducts in test mode, so that every slice decides on a pulled bus.
     - Project row model_agreement_mismatch at tt: 0.22, 0.18 and 0.19 mV in samples 1 to 3 (CI run of f9c569d), met. The mux fault on a copy, sample 1 at tt: 3.02 mV against 1 mV, with every slice deciding (model bench run directly on the patched netlist). In the CI run of f36b5f4 the fault was entered against model_agreement_mismatch and caught with 3.10, 2.99 and 3.68 mV in the three samples. It is now aimed at model_agreement, which costs less now that the bench fits taps 1, 4 and 7 alone; the sign-off runs a fault's corners one after another. In the CI run of f9c569d it was caught with 3.15 mV at tt and 18.52 mV at ff_hot, and read 0.31 mV at ss_cold, where the NMOS half barely conducts. Without the fault the same run reads 0.22, 0.31 and 0.11 mV at tt, ss_cold and ff_hot.
   * - R25
     - Two exchanged pair entries pass DRC and LVS, and the crossed-drain patch applied only by offset.
     - minor
     - The layout script computes the centre of every placed finger of eight matched groups (the preamplifier pairs of each slice and of both, the SA1 pairs likewise, and each slice's loads) and stops before writing the GDS when a group's nets do not share one centre within 5 nm. The own-test fault layout_exchanged_pair makes slice A's preamplifier row read VREF VIN VREF VIN. Every fault patch applies without offset or fuzz.
     - On a patched copy `make -B layout` stops with the centroid message and writes no GDS. Slice A's SA1 row as PNPN or NPNP and a swapped load pair were each caught in their group by hand. The crossed-drain fault still builds and fails LVS. Both entries are in the drawn core's configuration: both caught in the CI run of f9c569d, tf_core SIGNOFF PASS.
   * - R26
     - The preamplifier's tail was 18 to 26 mV into triode on tap 7 at ff_hot, and the pair 10 mV short on tap 1 at ss_cold.
     - minor
     - Tail of 32 um in 16 fingers on a two-finger diode, at the same ratio. The preamp bench prints the tail's and each pair half's Vds and Vdsat with the bus at 0.64 and 0.80 V on taps 1 and 7.
     - Preamp bench at every corner on commit 8e6dd9f: the tail keeps at least 39 mV above its Vdsat. With VCAS from the tap (R41) the pair keeps its saturation in every case of the bench, with 50 to 80 mV to spare when the bus is 20 mV above tap 1, except core 7 fully steered at the baseline, 12 mV into triode at tt and 44 mV at ff_hot (R42). That case is listed in signoff/pending.
   * - R27
     - Hysteresis judged at tap 4 alone, while tap 7 was worse on the drawn core.
     - minor
     - Both hysteresis benches judge taps 1, 4 and 7 and print the worst.
     - Hysteresis benches at every corner, each tap printed beside the worst.
   * - R28
     - The testmode row judged the two slices of tap 4, and the decision bench timed slice A only.
     - minor
     - The decision bench holds one core copy for each slice at taps 1 and 7, each input changing at the other slice's edges, and prints the worst of both slices. Three taps at three corners would cost about 2900 s more CPU than the run-time budget holds, so the testmode row judges both slices of tap 1 at ss_cold, of tap 4 at tt and of tap 7 at ff_hot, and the datasheet states that coverage.
     - Decision bench at ss_cold while it was built: slice A 0.728 and 0.707 ns, slice B 0.723 and 0.704 ns at -40 C and 85 C. Testmode bench: 0.117 mV at ss_cold (tap 1), 0.086 mV at tt (tap 4) and 0.086 mV at ff_hot (tap 7), both phases. Final run: decision 0.730 ns at -40 C and 0.710 ns at 85 C over both slices, testmode 0.086 mV at tt, 0.102 mV at ss_cold and 0.070 mV at ff_hot (CI run of f9c569d), met.
   * - R29
     - The drawn core's apertures ran from -279 to -395 ps and were judged at -280 ps.
     - minor
     - The judge's aperture is given once, at the middle of the measured range, and read by the channel bench, the aperture bench, the model's pulse record and the datasheet.
     - Aperture bench at every corner, see R33.
   * - R30
     - Command benches started four ngspice runs each inside the sign-off's own parallel runs.
     - minor
     - Every command bench runs its simulations one after another.
     - Whole CI run pinned to two cores: 69 min 32 s on 29308f5, and 64 min 57 s on ab4ca2e with the whole-channel hysteresis bench (datasheet, section 11).
   * - R31
     - A slice that never switches prints 24.997 mV in every sample, so its sigma is 0 and offset_sigma reads met.
     - serious
     - The offset bench bisects slices A and B in one transient, each trial level settled 1.5 ns before its slice's aperture, and prints vos_mv for slice A, which the locked rows read, and vos_b_mv for slice B, which the project rows offset_sigma_b and offset_sigma_b_stretch judge at the locked limits. The sign-off command takes one value a sample for a statistic. Each sample prints stuck_slices, the slices whose search ends at the 25 mV edge of its bracket or that answer the 50 mV reference wrongly, and the project row offset_stuck holds it at 0 in every sample.
     - A copy with slice B's preamplifier output tied to VSS (schematic core, three samples at tt): vos_b_mv -24.98 mV and stuck_slices 1 in every sample, so offset_stuck fails and slice B's sigma rows cannot be measured, which fails them too. Final run: no stuck slice in any of the 90 samples, offset_stuck met (CI run of f9c569d).
   * - R32
     - A fast ladder alone leaves the drawn core's own hysteresis and a part that the other cores add.
     - serious
     - The mux's PMT gate at 120 um, so the bus settles at tap 7 at ss_cold, each slice's output-side load segments on its own side of the load row, and each slice's two preamplifier outputs drawn apart (0.70 and 0.78 fF between them, from 1.91 and 2.25 fF). The bench prints the two copies' difference on the tap, VIN, VBN, VCAS and the judged outputs.
     - Whole-channel hysteresis, attempt 4: 0.47 mV at tt, 0.75 mV at ss_cold, 0.28 mV at ff_hot, and 0.66 and 0.75 mV at the crossings ss 85 C and ff 85 C with wcs passives (design failure notes, section 18), met. With the VCAS follower, 0.47, 0.75 and 0.28 mV in the sign-off run of 8e6dd9f and at most 0.84 mV at the crossings (ff 85 C with wcs passives). Drawn core alone: 0.23, 0.42 and 0.14 mV. The whole channel less the core alone is 0.33 mV at ss_cold against its 0.3 mV budget, listed in signoff/pending.
   * - R33
     - A 60 ps aperture row fails and is not derived.
     - serious
     - Project row aperture_error of 50 ps, (20 - 9.75 - 3) mV over 150 mV/ns. The mux's PMT gate doubled, which took tap 7's lag at ss_cold from -349 to -293 ps. The bench reads each tap on the half whose slice is in reset through the crossing. The judge's aperture is -234 ps, the middle of the final drawing's range over the judged corners and the crossings.
     - Aperture bench on the final drawing: -218 to -268 ps over taps 1, 4 and 7 at the judged corners, at most 34 ps from -234 ps. With the VCAS follower, -194 to -270 ps at the crossings, at most 41 ps from it (corner crossings record, section 5.1), met. Channel rows at every corner in the final run.
   * - R34
     - A core bisected in a deck of its own gets other mismatch draws than the same core in the test path.
     - serious
     - The model bench fits each core in place on the test path's netlist, with the same instances in the same order and the bus forced through 200 ohm, and prints the delvto of the core's tap-side input device from both decks.
     - Model bench at tt, three samples: the device's delvto agrees in both decks (+3.10, -2.36 and -2.85 mV), while a deck of the core alone draws +1.03 mV in sample 1. Agreement 0.23, 0.22 and 0.18 mV (model bench, samples 1 to 3 at tt, run while the bench was built).
   * - R35
     - A sign flip of the ladder error moves the prediction by under 1 mV, and a descending staircase holds no hysteresis term.
     - serious
     - Wrong models against a stored record of tt sample 2 (tests/cases/model_mismatch_tt.json, written by tests/cases/model_record.sh), and the hysteresis sign tested on an ascending staircase.
     - pytest: the fitted model agrees within 0.22 mV on the record, slice A's and B's offsets exchanged give 5.61 mV, offsets dropped 5.08 mV and reversed 9.95 mV, all failing 1 mV. The offset taken at the neighbouring tap agrees within 0.23 mV, because the test path holds one core that serves taps 1, 4 and 7. That case stays in as an expected failure and is listed in signoff/pending.
   * - R36
     - Revision 4 would add at least 5700 s of CPU to the whole run.
     - serious
     - Bisections in one transient, brackets of a few mV, KLU in the three whole-channel transients, a shorter test-mode staircase, and the hysteresis fault aimed at the drawn core's short row. After f36b5f4: the model bench fits only the taps it judges, fewer bisection steps in the offset and hysteresis benches, a test-mode staircase halted after its crossing, and reltol 1e-3 with KLU where the figures at tt hold (datasheet, section 11).
     - The whole CI run of ab4ca2e pinned to two cores took 64 min 57 s and 7493 s of CPU, within 100 minutes. Commit f36b5f4, with slice B in the offset and decision benches and the model's mismatch samples and fault, took 14 637 s of CPU on six busy cores, and its two-core run was on course for about 140 minutes when it was stopped. The CI run of f9c569d pinned to two cores took 66 min 28 s and 6818 s of CPU, with a six-core run of the same commit beside it (28 min 41 s, 6437 s), met.
   * - R40
     - More tap capacitance slows a fast ladder.
     - minor
     - No capacitance is added. Each tap keeps its 0.51 pF cap_cmim.
     - Whole-channel hysteresis bench with the 0.51 pF taps.

6. Revision 5, the cascode gate from the tap
============================================

At ff, 85 C and 1.08 V the offset sigma of the tap-1 slices missed its row (R41). The fifth revision sets VCAS with a PMOS source follower of each core's tap, and one reviewer with no part in it read the specification and the revised plan. Findings R42 to R44 are that reviewer's. Figures named "sign-off run" come from `signoff run signoff/tekflash.toml` on commit 8e6dd9f, and crossing figures from the corner crossings record.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R41
     - ff, 85 C, 1.08 V: diode-stack VCAS fell to 0.915 V, tap 1's gain to 1.80; tap-1 offset sigma 6.28 and 5.92 mV.
     - serious
     - VCAS follows the tap through a PMOS follower.
     - Rows offset_sigma_low_supply: 3.52 and 2.91 mV, met.
   * - R42
     - VCAS follows the tap while the pair's source follows the higher of tap and bus, so core 7 at the 0.80 V baseline has its conducting device in triode, which raises its gate-drain coupling to the bus.
     - serious
     - None in the circuit. A step above one tap cannot serve core 7 at the baseline and core 1 at its own tap together, and a follower on VRT, as proposed, would raise core 1's VCAS further and need a reference line into every core. The preamp bench reads the case and the kickback benches judge its effect.
     - Preamp bench: core 7's conducting device 12 mV into triode at tt and 44 mV at ff_hot (43 and 30 mV before), in saturation at ss_cold, listed in signoff/pending. Kickback 0.79, 0.59 and 1.62 mV and kickback step 0.84, 0.61 and 1.66 mV at tt, ss_cold and ff_hot in the sign-off run, and at most 1.95 mV at the crossings, against 4 mV, met.
   * - R43
     - The benches that show the bias must hold tf_bias on the tap, and core 1, with the highest VCAS, has the least cascode room when a full pulse steers it to its tap side.
     - minor
     - The preamp and noise benches hold tf_bias with VREF on the tap source. The preamp bench prints cascode_pulse_v, tap 1 with the bus at 0.64 V, beside cascode_vds_v at the baseline. In that case the conducting half is the tap side, so its kick reaches the tap and not the bus.
     - Preamp bench: cascode_vds_v 0.181, 0.213 and 0.188 V at the baseline (0.15 V target met) and cascode_pulse_v 0.121, 0.201 and 0.121 V at tt, ss_cold and ff_hot; fs at 85 C and 1.32 V gives 0.165 and 0.104 V. Tap shift 0.021, 0.009 and 0.030 mV in the sign-off run against 0.5 mV, met.
   * - R44
     - The follower's gate adds 0.05 to 0.1 pF to each tap, which slows the ladder and lengthens its memory.
     - minor
     - No capacitance is removed. The ladder's rows were run again with the follower in place.
     - Sign-off run: whole-channel hysteresis 0.47, 0.75 and 0.28 mV (0.375, 0.75 and 0.28 mV before) and tap shift as in R43, met. Crossings: hysteresis at most 0.84 mV (ff, 85 C, wcs passives), met.

7. Corrections
==============

A reading of the documents against the runs found the statements below, with no row missed by them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run and status
   * - R45
     - Documents called the aperture bench's figure the sampling instant; SA1 integrates after its clock. The sequencer's -min 0.3 ns exceeded the fastest clock-to-Q.
     - minor
     - Statements withdrawn; -min from the decision bench.
     - Flow, sign-off run of bd5be8d: met.
