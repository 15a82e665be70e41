# ============================================================================
# constraint.sdc  tf_seq timing constraints
# ============================================================================

current_design tf_seq

set clk_period 2.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name CKA -period $clk_period [get_ports CKA]
create_clock -name CKB -period $clk_period \
    -waveform [list [expr {$clk_period / 2}] $clk_period] [get_ports CKB]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set comparator_inputs [get_ports {QA[*] QB[*]}]
set tester_inputs     [get_ports {RSTN START WIN SEL[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CKA CKB}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $tester_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $comparator_inputs
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Comparator outputs
# ----------------------------------------------------------------------------

# The decision times are counted from the CKA and CKB pins, which also clock
# the comparators, so the delays are given against the ideal pin edge and the
# sequencer's own tree latency comes off the hold margin. The minimum is the
# decision bench's fastest clock to Q at ff, -40 C, 1.32 V with 140 mV of
# overdrive, the channel's full scale, 0.218 ns, rounded down.
set_input_delay -clock CKA -max 0.9  [get_ports {QA[*]}]
set_input_delay -clock CKA -min 0.21 [get_ports {QA[*]}]
set_input_delay -clock CKB -max 0.9  [get_ports {QB[*]}]
set_input_delay -clock CKB -min 0.21 [get_ports {QB[*]}]

# ----------------------------------------------------------------------------
# Tester inputs
# ----------------------------------------------------------------------------

set_input_delay -clock CKA 0.0 $tester_inputs

# The tester drives these pins with no relation to CKA. START passes a
# two-flop synchroniser and SEL and WIN are held through a window. RSTN must
# be released with START low, when only the capture flops can change and
# their values are not counted. Each pin keeps a one-period bound on its skew
# and has no hold or removal check.
set_max_delay $clk_period -ignore_clock_latency -from $tester_inputs
set_false_path -hold -from $tester_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The tester reads COUNT and DONE long after DONE rises, so one period is a
# loose bound.
set_output_delay -clock CKA 0.0 [all_outputs]
