=========================
tekflash design review
=========================

1. Findings on the plan
=======================

The plan was read by reviewers with no part in it, who worked concrete cases through it and reported only faults they could show. The table below holds each finding, its failing case, its severity, the fix taken into the design, and the run that covers it. The status column says whether that run has been made on the current schematic.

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
     - SA1 samples both inputs onto its own gates through matched PMOS switches, and its tail conducts in both phases so the source holds its level.
     - Kickback bench at every corner (pin peak, bus peak, charge per edge). Run in the sign-off run: 27.2 mV at tt and 39.7 mV at ff_hot, row open. The isolation keeps the channel charge off the bus, but the switches' own bursts reach the pin.
   * - R2
     - SA2 fired 100 ps after SA1's clock and decided before SA1 had resolved, so SA2's offset set the slice's.
     - serious
     - tf_done fires SA2 once an SA1 output falls, in one AOI stage.
     - Decision bench prints SA1's output difference when SA2 fires. Run in the sign-off run: at least 639 mV at ss_cold, -40 C, and 445 mV at 85 C. The offset run with mismatch on SA2 alone is not built yet.
   * - R3
     - Short input devices add 2.2 mV of dL and dW mismatch to the pair.
     - serious
     - Input pair L is 0.5 um, in two separate 4 um instances a side.
     - Offset bench, 30 samples at each corner. Run in the sign-off run: 3.32 mV at tt, 3.21 mV at ss_cold, 3.73 mV at ff_hot. The doubled-L run is not made yet.
   * - R4
     - The model counted hysteresis twice and held one offset per phase.
     - serious
     - One trip-point definition (after an opposite decision, descending); offset taken at each tap.
     - Offset, hysteresis and test-mode benches use that definition. The model and its unit test are not built yet.
   * - R5
     - A 50 ohm reference source moves the end taps by 12 mV.
     - serious
     - Benches drive VRT and VRB through 10 ohm, and the ladder is 2.9 kohm.
     - Ladder .op inside the model bench (not built yet). The offset bench prints the tap error beside the offset, with the slices' injection included: -0.37 mV at tt (`signoff sim signoff/tekflash.toml offset --corner tt --samples 0`).
   * - R6
     - A fine test-mode sweep of 40 steps would take 40 minutes of one ngspice run.
     - serious
     - Coarse steps of 2 mV, then 0.25 mV steps over 2 mV.
     - CPU time of each bench at ss_cold, recorded in the README with the wall time of the whole sign-off run on 8 cores. The run on 2 cores is not made yet.
   * - R7
     - Two planted faults would pass or crash.
     - serious
     - The hysteresis fault removes an output precharge; the decision fault makes the tail four times narrower; the decision bench prints the half period when Q never switches.
     - The decision bench's half-period rule is built and seen to act at ss_cold. The faults themselves are not planted yet.

2. Cases from the second review
===============================

A second reading of the plan raised four cases. Each was checked as far as the built design allows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Finding
     - Status
   * - C1
     - Offset, decision, hysteresis and test-mode rows must be judged on the extracted core, not on the schematic with estimated loads.
     - Holds. Sign-off judges these rows on the schematic while the core is not drawn.
     - Not built yet. The rows carry their schematic items in the pending list until the drawn core is extracted and simulated in the same run.
   * - C2
     - A 150 mV change between two samples of one phase dumps the sampled gate charge on the bus, which a bench at fixed levels never sees.
     - Holds. The kickback step bench compares the clocked pin with a copy whose switches all track: 30.7 mV at tt, 22.1 mV at ss_cold, 43.3 mV at ff_hot in the sign-off run.
     - Still open and listed, with the project's own row kickback_step.
   * - C3
     - A coarse sweep of 20 mV misses slices whose offset exceeds 10 mV.
     - Holds for the plan.
     - Fixed: the tester's coarse sweep runs from 25 mV above to 25 mV below the ideal tap, and the extractor's tests include slices at plus and minus 18 mV.
   * - C4
     - With A and B naming phases, the finger pattern A B B A over B A A B puts no input pair in common centroid.
     - Holds.
     - Not built yet. The layout is to place the fingers as A-INP A-INN A-INN A-INP over B-INN B-INP B-INP B-INN, so that each slice's two inputs share a centroid.
