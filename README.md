# tekflash

tekflash is a hard IP macro for IHP SG13G2: one photomultiplier pixel channel for a photon-counting imaging chip. The PMT input, at a 0.80 V baseline, is compared with seven thresholds 20 mV apart on the rising edges of two complementary 500 MHz clocks, so the channel gives a 7-bit thermometer code at 1 GS/s. Each threshold has one core, a cascoded preamplifier with its own bias and two modified StrongArm slices, and the core is drawn by a KLayout script. A synthesised sequencer counts one slice's decisions for the test mode, and a Python model predicts the test-mode thresholds from block simulations. Offsets are untrimmed.

The tekflash datasheet in doc/ gives the design, pins, operating conditions, the results of every row of the specification at every corner, the test mode, the model, the sequencer's flow results and the run times. The design review table, the design failure notes and the record of the corner crossings are beside it.

## 1. Use

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints. It also needs ngspice 45, Icarus Verilog, Yosys, KLayout with the IHP SG13G2 kit under $PDK_ROOT, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and Python 3 with numpy and pytest (matplotlib for the datasheet's plots). The two set-up commands are `make typ` and `make test`.

| Command | What it does |
|---|---|
| `make typ` | the whole channel and its power at the typical corner, printing the results (the main job) |
| `make test` | the co-simulation image, the drawn core, the Python tests, `signoff run` on every configuration in signoff/, and the pending list (what CI runs) |
| `make layout` | draws tf_core into build/layout/tf_core.gds |
| `make corners` | every bench at tt, ss_cold and ff_hot without mismatch |
| `make mc` | the offset bench with 30 mismatch samples at tt |
| `make testmode` | all fourteen slices through the test mode at one corner (CORNER=tt), the model's thresholds beside |
| `make model` | 100 000 channel pulses through the model at each corner, code-error and bubble statistics |
| `make model-parameters` | copies the model parameters of the last sign-off run into tekflash/parameters/ |
| `make sequencer` | the sequencer's self-checking bench and reset test |
| `make flow` | tf_seq through the stock OpenROAD flow into build/flow, printing slack, route violations and power |
| `make datasheet` | the datasheet's results table and plots from the last sign-off runs |

## 2. Layout of the project

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, the shared channel fixture, the test-mode, model and sequencer benches, the co-simulation wrapper |
| layout/ | the core's KLayout script and its picture script |
| rtl/ | tf_seq.sv |
| flow/ | ORFS configuration, constraints, timing script and flow script of tf_seq |
| tekflash/ | Python: test-mode extractor and tester procedure, channel model and its parameters, channel code judge |
| tests/ | pytest; cases/ for inputs written here, faults/ for the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run outside CI |
| doc/ | datasheet and its generator, design review table, design failure notes, crossings record, plots |
