# tekflash design failures

Each note gives what failed, its cause and the fix. Figures come from single-bench ngspice runs of the schematic at the named corner.

## 1. SA1 reset not finished when the switches closed

At tt the sampled gate sat 32 mV above its sample when the switch closed again, so each closing dumped charge on the bus and the tap. The cause was 1 um precharge devices against the tail current, which left the drains at 0.59 V and slowed the reset. The precharge devices were made 2 um.

## 2. Switches closed for only 250 ps

The first late-clock chain used L = 0.5 um inverters and held CKS high for 800 ps after CK1 fell. The gates then tracked for 250 ps a period, the previous sample leaked into the next decision, and a 5 mV input gave the wrong answer at tt. The chain was rebuilt from short-channel inverters, and CKS was moved onto a NAND of the first clock stage and the late copy.

## 3. SA2 input pair loaded SA1

An SA2 pair of 1 um2 put about 15 fF on each SA1 output and slowed SA1 to 0.7 ns at tt. SA2 only has to amplify a difference that SA1 has already regenerated, so its pair became 2 um by 0.13 um.

## 4. PMOS sampling switches did not settle at ss_cold

With the n-well on VDD, a 3 um switch measured 3.7 kohm at 0.72 V and 10 kohm at 0.64 V at ss_cold, 1.08 V, -40 C. The gates kept 4 mV of the previous sample, and a 5 mV input reached SA1 as 1 mV. Each switch now has its own n-well tied to its input, which removes the body effect, and is 6 um wide: 2.4 kohm at 0.64 V. The larger switch raised the injection, which is part of failure 7.

## 5. Input mux above 250 ohm at ss_cold

The transmission gates with n-wells on VDD measured 760 ohm at 0.64 V at ss_cold. The n-wells now sit on VIN and the PMOS devices are 60 um wide, which gives 237 ohm at 0.64 V, 128 ohm at 0.72 V and 86 ohm at 0.80 V. A deselected pin must stay below VIN plus 0.5 V.

## 6. Decision time at ss_cold

At ss_cold the sum Vtn + |Vtp| (about 0.56 V each at -40 C) exceeds the 1.08 V supply, so SA1's cross-coupled pair passes through a region where both devices are in weak inversion, and regeneration of a 5 mV input stalls there. A timing breakdown at -40 C showed the rest of the path to be slow too: SA2's latch node and the RS latch each wait for a falling input to pass VDD - |Vtp|, about 0.5 V. The attempts below were each measured at 5 mV on tap 4 with the previous decision opposite, rising and falling Q.

| Attempt | Change | ss_cold, -40 C |
|---|---|---|
| 1 | first cut: four-stage clock buffer, NAND-NAND-inverter completion gate, two-inverter latch outputs | 1.22 ns |
| 2 | two-stage CK1, one-stage AOI completion gate, Q taken from the far latch node through one inverter | 1.06 and 0.95 ns |
| 3 | SA2 tail and latch devices doubled, then a sweep of SA1's latch devices (NMOS 2 to 6 um, PMOS 2 to 4 um) | no size better than attempt 2 |
| 4 | SA1 drain precharge at half the output precharge (1 um), and latch outputs taken from two more NANDs on the latch inputs, so a falling SN reaches Q in one stage | 0.83 and 0.90 ns |

With attempt 4 the decision bench (taps 1 and 7) gave 0.887 ns at -40 C and 0.839 ns at 85 C, which met the row with 13 ps to spare. The weaker drain precharge leaves SA1's drains lower in reset, so the latch pair conducts sooner in evaluation. The offset fix of failure 8 then gave 0.866 ns and 0.814 ns in the sign-off run.

## 7. Kickback at the PMT pin

The kickback bench gives 28.8 mV at the pin and 63 mV on the bus at tt, against 4 mV. The net charge through the 50 ohm source in the 0.5 ns after an edge is only 2 to 3 fC, so the pin sees fast bursts that mostly cancel. They come from the 6 um switches' channel charge and overlap (the isolated gates jump 85 to 140 mV at ss_cold when CKS rises) and from the drains moving while a gate is still connected. The attempts below were run on a reduced bench (one real tf_core on tap 7 and the other six cores as six times its input and clock current), which reproduced the seven-core deck's 28.9 mV at tt to 0.1 mV. Pin figures are at 0.80 V and 0.66 V.

| Attempt | Change | tt | ss_cold | ff_hot | Note |
|---|---|---|---|---|---|
| 1 | half-size dummies on the gate side, clocked by an inverted CKS | 25.8 / 21.8 | 17.5 / 13.0 | 37.3 / 33.6 | the inverse lags CKS by 40 to 50 ps, so the bursts do not cancel |
| 2 | clocks retimed so that one phase's switches open as the other's close, evaluation held until the switches are off, slower CKS rise | 4.37 / 3.84 | 3.11 / 2.81 | 5.97 / 5.53 | adds about 250 ps at tt to the decision |
| 3 | attempt 2 with two-finger switches and dummies and a 2.5 um CKS pull-up | 3.89 / 2.31 | 2.90 / 1.36 | 4.35 / 4.04 | SA1 no longer resolves 5 mV within the half period at ss_cold, -40 C |

Meeting 4 mV with sampled gates needs the retiming, and the retiming costs 250 to 400 ps of decision time that the slice does not have (failure 6). At ff_hot the gates of the phase in reset climb back by 0.25 to 0.3 V about 0.13 ns after each edge and couple into the bus through the switch diffusions and their input-tied wells, which holds that corner above 4 mV. The first cut is kept, and the row stays open until the input structure changes (a continuous-time preamplifier per core, whose load on VIN does not switch, is the candidate) or SA1 becomes fast enough to pay for the retiming.

## 8. Offset sigma at ff_hot

The first whole sign-off run gave an offset sigma of 5.40 mV at ff_hot over 30 samples (4.41 mV at tt and 3.66 mV at ss_cold). Runs with mismatch on one group of devices at a time, 12 samples each at ff_hot, put the input pair at 3.5 mV, SA1's latch at 2.9 mV and the precharge devices at 4.5 mV. The precharge devices count here because the always-on tail draws its current through them in reset, so their mismatch leaves the drains at unequal levels when evaluation starts. The changes below were measured the same way, with the decision bench at ss_cold, -40 C.

| Change | Offset sigma, ff_hot, 12 samples | Decision, ss_cold, -40 C |
|---|---|---|
| none (1 um by 0.13 um drain precharge, 2 um tail) | 4.67 mV | 0.887 ns |
| PMOS equalizers between the drains and between the outputs | 4.01 mV | 0.911 ns |
| equalizers and 2 um by 0.26 um drain precharge | 2.99 mV | 0.953 ns |
| 2 um by 0.26 um drain precharge | 2.14 mV | 0.918 ns |
| the same with a 3 um tail | 2.17 mV | 0.866 ns |

The last line was taken: the longer drain precharge has four times the area for matching and the same strength, and the wider tail buys back the decision time.

## 9. Bench faults

The offset bisection first moved the wrong bound (a 1 after the trial level means the level is below the trip point), so every sample ran to a rail of the search at plus or minus 25 mV. The decision bench first used node names that ngspice's control language read as variables, and a differential node pair that `meas` does not take. Both were found by their runs failing or giving rail values, and mended.

The offset bench lost 7 of 90 runs at ss_cold because the operating point did not converge: CKB started high, so slice B's SA1 was evaluating at time zero and its latch sat at a balanced point. The offset, hysteresis and decision benches now start with both clocks low and the RS latches given a starting state.

The test-mode bench read each bisection trial 1.5 ns after its clock edge. At ss_cold, a trial within a few microvolts of the trip point leaves SA2 firing late and the RS latch unresolved at that time, and the bench stopped on a level that was no logic level. Trials are now read 1.9 ns after the edge, where the sequencer takes Q, and a trial still unresolved there is kept out of the bracket.

The aperture bench probed SA1's clock by its hierarchical name, which the extracted core no longer has, so it stopped with no vector at every corner once tf_core was simulated extracted. No row reads it, so the sign-off run did not show it, and the datasheet kept the schematic figures until a run of the bench at each corner found it. It now probes the flat name.

## 10. Sampled-gate SA1 withdrawn

The first cut's SA1 sampled VIN and the tap onto its own gates through 6 um PMOS switches. In the sign-off run of that revision the kickback bench gave 27.2 mV at tt, 17.7 mV at ss_cold and 39.7 mV at ff_hot at the PMT pin, and the kickback step bench 30.7, 22.1 and 43.3 mV, against 4 mV. The three retimings of failure 7 cost more decision time than the slice had. The switches and the sampling clock were removed: each core now has a continuous-time cascoded preamplifier (tf_pre, biased by tf_bias) shared by its slices, SA1 is a clocked StrongArm on the preamplifier outputs, and tf_clkbuf drives only SA1's tail and precharge. The bus and the taps carry only gates that never switch. With the new front end the kickback bench gave 1.02 mV at tt and 1.20 mV at ff_hot (`signoff sim signoff/tekflash.toml kickback`, one corner at a time, no mismatch). The sampled-gate cells remain in the history.

## 11. Cascode gate against pair headroom

A cascode gate taken from a plain divider of VDD moves by about 0.2 V between ss_cold and ff_hot. Set high enough to keep the pair out of triode on tap 1 (0.78 V) at ss_cold, it left the cascode 0.07 to 0.09 V across it at ff_hot with the core fully steered at the baseline. Set low enough for ff_hot, it put the pair in triode at ss_cold and the gain there fell to 2.8. A divider of VDD onto a short-channel diode moved VCAS by 0.13 V and still left the pair 0.09 V at ss_cold on tap 1 (gain 3.30), and at ff, 85 C and 1.08 V it gave a tap-1 gain of 1.66 (DC sweeps of the preamplifier with its bias, outside the project). The node that VCAS must hold, the pair's drain, sits a fixed step above the pair's source, which follows the tap less the pair's Vgs and hardly moves with VDD. VCAS is therefore taken from two stacked 1 um by 1 um diodes fed through a 20 kohm rppd, which give 0.99 to 1.06 V over the judged corners. A 48 um cascode gave the pair more room but put 34 fF on each output and held the bandwidth to 0.65 to 0.75 GHz, so each cascode is 12 um.

## 12. Decision time with the clocked SA1

The first clocked SA1 decided in 0.872 ns at ss_cold, -40 C, of which SA2 and the RS latch took 350 ps after the completion gate fired. SA2's tail and latch NMOS were doubled (4 um and 2 um), the RS latch's input PMOS went to 3 um and SA1's tail to 6 um, which gave 0.815 ns. A completion gate with weak PMOS, which fires only once an SA1 output has fallen further, cost 80 to 130 ps and did not change the hysteresis of failure 13.

## 13. Hysteresis from the partner slice's reset

With one output pair shared by both slices the hysteresis bench gave 4.33 mV at tt, 3.30 mV at ss_cold and 6.20 mV at ff_hot. With slice B's clock stopped it gave 0.07 mV at tt. Because the clocks are complementary, slice B resets at the very edge on which slice A samples. B's SA1 goes from its decided state (one output at 0 V) to precharge during A's integration, and the preamplifier outputs carried an 8 mV differential kick whose sign followed B's last decision. Equalizers across SA1's drains and outputs did not help, and stronger drain precharge moved the figure up and down with size (1.1 mV at 4 um, 3.2 mV at 6 um at tt), a cancellation rather than a cure. The preamplifier was therefore split into two halves, one for each slice, on a shared tail: two of the four pair instances a side, one cascode a side and two loads feed each slice's SA1, so a kick on one slice's outputs reaches the other only back through its cascodes, its half of the pair and the common source node. A split at the cascodes, tried first, would have let cascode mismatch share one drain current between the slices, which the design review showed to add 3 to 5 mV of offset. With the split pair the hysteresis bench gives 0.44 mV at ss_cold and 0.08 mV at ff_hot (`signoff sim signoff/tekflash.toml hysteresis`, no mismatch).

## 14. Systematic offset and slow slices in the drawn core

The first drawing of tf_core passed DRC and LVS, but its extracted netlist carried 15 to 24 fF of wiring on each of SA1's and SA2's internal nodes, against the 1 fF estimated for the schematic, and differential pairs whose two nets differed by up to 1.7 fF. The offset bench on the extracted core gave -9.4 mV at tt (`signoff sim signoff/tekflash.toml offset --corner tt --samples 0`, tf_core extracted), and the decision bench at ss_cold printed its 1 ns half-period figure, because SA1 decided the wrong way at 5 mV and SA2 fired about 340 ps later than on the schematic. Removing groups of coupling capacitors from the extracted netlist put the largest shares on the couplings between SA1's own nodes, onto the preamplifier outputs and from the clocks. The attempts below were measured the same way, at tt unless named.

| Attempt | Change | Offset, extracted |
|---|---|---|
| 1 | first drawing | -9.43 mV |
| 2 | clock spines 5 um and four free tracks from every comparator node (was 3 um and two) | -4.45 mV |
| 3 | attempt 2 with extra Metal3 track on the lighter net of each pair, so that both nets of VPA/VNA, VPB/VNB, X1/Y1, O1P/O1N and O2P/O2N carry the same extracted capacitance | 0.03 mV at tt, -4.83 mV at ss_cold |
| 4 | attempt 3 with SA1's tail node wired between its drains (and, separately, between its drains and outputs) | -1.8 to -3.6 mV at tt, -7.5 to -8.5 mV at ss_cold |

Balancing the preamplifier outputs alone moved the offset by 2.5 mV, because SA1's clocked kick on them is common mode only when both load it equally. Attempt 3 is drawn. The remaining offset at ss_cold follows the tail node's unequal coupling to SA1's drains (3.3 against 1.9 fF) and outputs (1.8 against 0.5 fF): removing those couplings alone moved it by 2.6 mV. The channel-and-spine wiring of the script cannot hold those couplings equal, and it leaves every comparator node an order of magnitude above its estimated load. The fix is a compact drawing of each slice with SA1 and SA2 as symmetric blocks and local wiring, which is not done yet, so the rows judged on the extracted core that these loads break stay listed with their figures.

## 15. Compact slices

The fix of section 14 was drawn as compact slices. SA1, the completion gate, SA2 and the RS latch of each slice are stacked on one axis with the clock buffer beside SA1 and wired locally on Metal1 to Metal3, and the input pair rows run their drains and common source out to SA1 on three parallel Metal2 straps, the source strap between the two drain straps. Each SA1 and SA2 node then carries 1.3 to 7.4 fF of wiring, against 15 to 24 fF before. The first compact drawings met the decision row at once (0.714 and 0.720 ns at ss_cold, -40 C and 85 C) but left 1.32 and 1.38 mV of hysteresis at ss_cold. Spacing a preamplifier output from the supply track beside it and the two outputs of a pair further apart brought it to 0.91 mV, and the drawing that is committed gives the figures below. Each comes from `signoff sim signoff/tekflash.toml BENCH --corner C --samples 0`, or the tf_core configuration for core_hysteresis, on the committed layout script.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision, -40 C and 85 C | 0.415 and 0.422 ns | 0.723 and 0.700 ns | 0.273 and 0.289 ns |
| hysteresis | 0.54 mV | 0.84 mV | 0.34 mV |
| core_hysteresis | 0.53 mV | 0.79 mV | 0.35 mV |
| offset, no mismatch | -0.71 mV | -0.91 mV | -0.43 mV |
| kickback | 0.72 mV | | |
| testmode | | 0.35 mV | |
| model | 0.28 mV | 0.34 mV | 0.23 mV |

The hysteresis row at ss_cold is met with 0.16 mV to spare. The systematic offset, under 1 mV at every corner, follows the remaining difference between the two drain straps' neighbours, and a VSS shield either side of the drain straps is the next step.

## 16. Circuit faults on the drawn core

The two circuit faults first patched the schematic alone. The fault copy then simulated an extraction that no longer matched its schematic, so the extracted netlist lost the schematic's net names and the hysteresis and decision decks stopped on their `.nodeset` lines, a crash that is no catch. Each circuit fault now patches the layout script as well and redraws the core, and LVS matches in the copy. The layout script draws one half of a slice and mirrors it, so the missing precharge is drawn by leaving O1N's finger out of the drawn half after the mirrored half has been taken.

With the missing precharge the slice is stuck: the hysteresis bench and the model bench both print their 50 mV bracket at tt (`signoff sim signoff/tekflash.toml hysteresis --corner tt --samples 0` and the same with the model bench, on a copy with the patch applied).

SA1's tail four times too narrow is still not caught on the drawn core. The decision bench at ss_cold (`signoff sim signoff/tekflash.toml decision --corner ss_cold --samples 0`) on copies with each patch applied gave the figures below, against 0.723 ns at -40 C and 0.700 ns at 85 C on the committed core. Every device tried at a quarter of its width costs 75 to 90 ps, so no single device of the decision path turns a fourfold slip into a miss of 0.9 ns. The SA1 tail only limits the decision once it is narrower than the input pair's current needs.

| Patch | -40 C | 85 C |
|---|---|---|
| SA1 tail 2 um (a quarter) | 0.810 ns | 0.801 ns |
| SA1 tail 1.6 um | 0.842 ns | 0.836 ns |
| SA1 tail 1.2 um | 0.897 ns | 0.895 ns |
| SA1 tail 1 um (an eighth) | 0.944 ns | 0.944 ns |
| SA1 tail 0.8 um (a tenth) | 1 ns, Q unresolved at the half period | 1 ns |
| SA2 tail 1 um (a quarter) | 0.797 ns | 0.770 ns |
| SA1 input pair at L = 0.5 um | 0.797 ns | 0.790 ns |
| CK1 driver PMOS 2 um (a quarter) | 0.798 ns | 0.776 ns |

The planned fault stays entered, as a listed miss, and a second fault with the tail an eighth of its width is caught at 0.944 ns. A SA1 latch at L = 0.26 um was also tried, and the layout script refused it because the latch's strips no longer lined up with the PMOS above.

## 17. Preamplifier gain at the crossings

The preamplifier's gain fell under its 3.5 target at three crossings, all at 1.08 V: 2.48 at ss, 85 C, 1.80 at ff, 85 C and 3.06 at fs, -40 C. Two causes added up. VCAS from two stacked diodes fed from VDD fell with the supply and put the pair into triode on the upper taps, and the tail current (VDD - Vgs) / R spreads the saturated gain over more than the 3.5 to 6 band allows between 1.08 V, 85 C and 1.32 V, -40 C. Three changes to the bias were tried on a copy and none was adopted (corner crossings record, section 6.2). The first cause is removed by the VCAS follower of section 21, which brings fs, -40 C to 4.18. The second remains at 85 C and 1.08 V, with 2.97 at ss and 2.96 at ff (corner crossings record, section 2), and the case stays listed.

## 18. The ladder's memory and the whole-channel hysteresis

The hysteresis bench first held one core of each copy on one shared tap, where the two copies' tap charges cancel. On two whole channels, each on its own ladder, references and bus, the landed design (2.9 kohm ladder, 0.51 pF taps, 10 ohm references) gave 2.69, 5.19 and 3.50 mV at taps 1, 4 and 7 at ss_cold, against 1 mV, with the two copies' taps 1.92, 4.38 and 1.69 mV apart at the judged sampling instant. The kickstep bench's taps sat up to 1.98 mV off their idle level from one period after a 150 mV pulse, against the 0.5 mV of the tap_shift row. Both runs were made with the present benches on a copy of commit 29308f5 (`signoff sim signoff/tekflash.toml hysteresis --corner ss_cold --samples 0`, and the same with kickstep).

Each attempt below was judged on the whole-channel bench with the core extracted. A figure is the worst of taps 1, 4 and 7, with the three taps in brackets.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | landed design | | 5.19 mV (2.69, 5.19, 3.50) | |
| 1 | ladder of eight 38.3 ohm segments from 1 ohm references | 1.03 mV (0.75, 0.94, 1.03) | 2.19 mV (1.13, 1.44, 2.19) | 0.56 mV (0.56, 0.56, 0.47) |
| 2 | attempt 1 with the preamplifier's tail at 32 um in 16 fingers and each slice's output-side load segments on its own side | 0.84 mV (0.66, 0.75, 0.84) | 2.06 mV (1.03, 1.31, 2.06) | |
| 3 | attempt 2 with the mux's PMT gate PMOS at 120 um | 0.66 mV (0.56, 0.66, 0.66) | 1.13 mV (0.84, 1.03, 1.13) | 0.47 mV (0.38, 0.47, 0.38) |
| 4 | attempt 3 with each slice's two preamplifier outputs drawn apart (separate track spans, spines 4.8 um apart, VP cascodes outside, SA1 gate tracks shortened), 0.70 and 0.78 fF between them in place of 1.91 and 2.25 fF | 0.47 mV (0.28, 0.47, 0.38) | 0.75 mV (0.56, 0.66, 0.75) | 0.28 mV (0.28, 0.28, 0.19) |

The fast ladder took the taps' share from 4.4 mV to 0.1 to 0.35 mV at ss_cold, and the kickstep bench's tap shift to 0.009 mV. The node differences that the bench prints at the judged instant then placed the rest at ss_cold. In attempt 1 the bus at tap 7 was still 1.98 mV apart between the two copies, beyond their trial levels, because the mux's PMOS has only 0.61 to 0.66 V of gate drive there and the bus carries 0.72 pF (150 fF from the mux, 72 fF from each core, 60 fF of wire, from an AC probe of the bus at ss_cold). Attempt 3 halved the mux's resistance and left 0.45 mV on the bus at tap 7. What remains is the core's own recovery. A waveform run at ss_cold, tap 4, showed slice A's preamplifier outputs still 3.8 and 4.4 mV from their final difference when SA1 samples, 1.1 ns after the trial level arrives, with a recovery time constant of about 215 ps on the extracted core against 155 ps on the schematic. The core alone on its own fast tap gives 0.68 mV at ss_cold, where 0.33 mV is left on the schematic core. The extra lies mostly in the 2 fF between each slice's two preamplifier outputs in the drawing (tf_core's hysteresis bench with that capacitor deleted from the extraction reads 0.38 mV).

Attempt 4 is drawn. The drawn core alone then reads 0.23, 0.42 and 0.14 mV at tt, ss_cold and ff_hot (signoff run of signoff/tf_core.toml), its systematic offset -0.02 mV at tt and -0.32 mV at ss_cold, and its decision 0.727 and 0.706 ns at ss_cold. Slice B needs 18 um of extra track on VPB to hold its offset, because VNB's Metal4 drop runs over slice A's drain straps, and the two outputs of a slice no longer carry equal totals (6.2 against 7.2 fF on slice A). At the crossings the whole channel read 0.66 mV at ss, 85 C and 0.75 mV at ff, 85 C with wcs passives, where attempt 3 had missed with 1.13 and 1.22 mV. Attempts 1 to 3 were run at the corners shown, with the three-tap search over 4 mV in 7 steps at ss_cold in attempt 1 and over 3 mV in 6 steps elsewhere, a step of 0.06 to 0.09 mV on each trip point.

A throwaway trial outside the project, on the schematic core alone with a PMOS switch across each half's outputs closed for 450 ps after its slice's reset, read 0.20 mV against 0.33 mV without it at ss_cold. Such a switch erases the preamplifier's memory of the previous level but puts a clocked device on the preamplifier's outputs, a change to the architecture that was not needed once attempt 4 met the row.

The drawing also moved the apertures, so the judge's aperture moved from -266 to -234 ps (design review, R33).

## 19. Offset sigma after the channel's fourth revision

The CI run of commit d031d62 gave an offset sigma of 3.30, 3.17 and 3.59 mV at tt, ss_cold and ff_hot over 30 samples, against 2.95, 2.75 and 3.25 mV before the fast ladder, the wider tail and the redrawn outputs. The binding row of 5 mV holds, and the 3 mV stretch row is now missed at every corner. The taps contribute a sigma of 0.10 mV in the same samples. The redrawn core's extraction lists its devices in another order, so the kit draws other random numbers for them, and a sigma over 30 samples carries about 13 % of spread. The cause has not been separated yet, and the case is listed in signoff/pending.

## 20. The sign-off run over its two-core budget

The CI run of commit f36b5f4 pinned to two cores was on course for about 140 minutes against the 100 of the budget, after slice B joined the offset and decision benches and the model bench gained its fit on the test path, three mismatch samples and the mux fault. The mux fault alone ran three model benches one after another, since the sign-off runs a fault's items in series. The model bench fitted all fourteen slices where its rows judge six, the offset and hysteresis bisections resolved finer than their rows need, and every deck ran at reltol 1e-4, where 1e-3 gives the same figures for the offset, hysteresis, channel, power and test-path benches within their bisection steps at tt. With those changes the CI run of f9c569d took 66 min 28 s on two cores (datasheet, section 11).


## 21. Offset sigma at the fast corner with a low supply

At ff, 85 C and 1.08 V with bcs passives the two slices of tap 1 had an offset sigma of 6.28 mV (slice A) and 5.92 mV (slice B) over 30 samples, against 5 mV, and taps 2 to 7 fell from 5.37 to 3.72 mV (slice A) and from 5.21 to 4.06 mV (slice B) (`signoff sim signoff/tekflash.toml offset --corner ff_hot --at vdd=1.08 --at tap=K --samples 30`, extracted core). The offset rows ran on tap 4 at the three judged corners, where ff_hot has 1.32 V, so no run reached the case. VCAS came from two stacked diodes fed from VDD through 21 kohm. At 1.08 V their current fell by a third from its value at 1.32 V and VCAS to 0.915 V, so the pair's drains sat too low for its source on the upper taps, the pair ran into triode, and the preamplifier's gain on tap 1 fell to 1.80. With the preamplifier's and the bias cell's mismatch switched off (mm_ok=0 on a copy, schematic, 30 samples on tap 1), the slices alone gave 5.38 and 4.47 mV at 1.08 V and 2.77 and 2.21 mV at 1.32 V, so SA1's own offset, about 9 mV at its input, is the same at both supplies and the gain makes the difference.

Sweeps of an ideal VCAS in the preamp bench, on a copy, found that the VCAS which keeps the gain on tap 1 and 0.15 V across a cascode steered at the baseline lies near 1.05 V at every corner, and that a VCAS 0.26 to 0.28 V above the tap does both at all twelve corners tried. The attempts below were judged on the preamp bench at the judged corners and the crossings, and the kept one on the offset bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | PMOS mirror of the tail reference feeding the two diodes | VCAS 0.98 V at ff, 85 C, 1.08 V and 1.14 V at ff_hot: the diodes run in strong inversion on a current that still follows the supply; not kept |
| 2 | VCAS from the pair's common source through a diode and an rppd, fed by a PMOS mirror | gain 2.78 on tap 1 at ff, 85 C, 1.08 V and 0.174 V across the steered cascode at ff_hot, but the operating point failed at ss_cold for two of five mirror sizes; not kept |
| 3 | PMOS source follower of the tap, 24 um by 0.5 um, fed from VDD through the former 40 um rppd | gain 2.96 on tap 1 at ff, 85 C, 1.08 V, 3.82 at tt, 3.88 at ss_cold and 3.66 at ff_hot; offset sigma of tap 1 there 3.52 and 2.91 mV; kept |

The follower also brought the preamplifier's gain at ss, 85 C, 1.08 V and at fs, -40 C, 1.08 V back to its saturated value. A pair 1.5 times wider raised the gain on tap 1 at ff, 85 C, 1.08 V to 3.38 with an ideal VCAS of 1.045 V, but it adds about a third to the bus capacitance, which the whole-channel hysteresis at ss_cold cannot spare, and was not drawn. The offset row at that corner is now the project's pair of rows offset_sigma_low_supply and offset_sigma_low_supply_b on tap 1, the worst of the seven taps before and after the change.
