# ============================================================================
# cdc_logic.sdc  timing constraints of the phase generator
# ============================================================================

current_design cdc_logic

create_clock -name clk -period 250 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# The latch fires on the edge that starts tick 1 and the decision is taken
# one tick later. The quantizer's specified decision time bounds b's arrival.
set_input_delay -max 100 -clock clk [get_ports b]
set_input_delay -min 0   -clock clk [get_ports b]

set tester_inputs [get_ports {rst_n cal trim_ld trim_in*}]
set_input_delay -max 50 -clock clk $tester_inputs
set_input_delay -min 0  -clock clk $tester_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# A tester reads these on a rising CLK edge. The phases, plate and switch
# controls drive the analog blocks, which no clock captures; their order and
# gaps are simulated on transistors by the phases bench.
set tester_outputs [get_ports {bs frame trim* ready}]
set_output_delay -max 50 -clock clk $tester_outputs
set_output_delay -min 0  -clock clk $tester_outputs
