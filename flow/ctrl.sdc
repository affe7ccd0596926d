# flow/ctrl.sdc: timing constraints for ctrl (rtl/ruspeak_ctrl.sv), a combinational decoder.
# ctrl has no clock pin, so a virtual clock times its paths (review R10): every input is launched
# and every output captured by vclk, 20 % of the period each side, leaving 6 ns for the logic.
current_design ruspeak_ctrl

set clk_period 10.0
set clk_io_pct 0.2

# Virtual clock: no source pin, ideal, so nothing is built for it.
create_clock -name vclk -period $clk_period

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock vclk [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock vclk [all_outputs]

# Inputs come from a minimum kit buffer; outputs drive the bias switches' gates and a short wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5 % on-chip variation: early paths 5 % faster, late paths 5 % slower, at every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
