# sar_cal: timing constraints of the SAR logic (rtl/sar_cal.sv), read by the OpenROAD flow
# (flow/config.mk) and by the per-corner OpenSTA figures (flow/sta_corner.tcl).
current_design sar_cal

# 25 MHz bench clock of the specification (section on the offset search).
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on-chip variation on every path, both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The kit's Liberty fanout limit (default_max_fanout 8), kept by repair_design.
set_max_fanout 8 [current_design]

# Inputs: driven by kit cells of unit strength.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n dec}]

# dec: the StrongARM evaluates while clk is low (cmp_clk high, from the falling edge of clk); its
# decision at 1 mV takes up to 3.4 ns at the corners (the model bench's comparator run), its SR latch
# holds it through precharge. Budget: valid 10 ns after the falling edge (max); it moves no
# earlier than the falling edge (min), and is sampled at the next rising edge.
set_input_delay -max 10.0 -clock clk -clock_fall [get_ports dec]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports dec]

# rst_n: asynchronous reset, possibly the previous stage's done (a flop output on the same clock,
# 20 % of a period budgeted). Recovery and removal are timed against it.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# Outputs: code drives the trim DAC's switch gates, done the next stage's rst_n; 20 % of a period
# budgeted outside, 10 fF of load each. cmp_clk is a clock (clk inverted and gated) into the
# comparator, not data: it carries no output delay.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {code[*] done}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] done}]
set_load 0.010 [get_ports {code[*] done cmp_clk}]
