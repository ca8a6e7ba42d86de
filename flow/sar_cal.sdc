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
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n dec avg[*] settle[*]}]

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

# avg: the count of decisions a bit, a static strap (kit tie cells in the stage): it never
# changes while the logic runs, so no path from it is timed.
set_false_path -from [get_ports {avg[*]}]
set_false_path -from [get_ports {settle[*]}]

# The clock gates (rtl/sar_cal.sv). u_clk_gate: gclk = clk & en, en from a flop on gclk's falling
# edge; en may change only while clk is low at the gate's B input: after its falling edge (hold),
# and settled before its next rising edge (setup). u_cmp_gate: cmp_clk = nor(gclk, done); done
# may change only while gclk is high at its A input: after its rising edge (hold), settled before
# its falling edge (setup). OpenSTA infers no clock gating check on either: at u_clk_gate the
# enable arc closes a loop (gclk -> en's flop -> en -> gclk) that it breaks at that very arc
# (report_disabled_edges: "u_clk_gate A X loop"), and u_cmp_gate's output reaches no register,
# so it is not in the clock network. The same checks are declared here as data checks, the
# gate's clock pin the related pin; the multicycles put each setup check on the next clock
# edge and each hold check on the edge that launches (OpenSTA's data checks are zero-cycle).
# Reading them, OpenSTA warns (STA-1551) that the pins are not valid endpoints; the checks are
# applied all the same: flow/sta_corner.tcl prints each one's slack, and flow/figures.py fails
# when one is missing.
set_data_check -rise_from [get_pins u_clk_gate/B] -to [get_pins u_clk_gate/A] -setup 0
set_data_check -fall_from [get_pins u_clk_gate/B] -to [get_pins u_clk_gate/A] -hold 0
set_multicycle_path 1 -setup -to [get_pins u_clk_gate/A]
set_multicycle_path -1 -hold -to [get_pins u_clk_gate/A]
set_data_check -fall_from [get_pins u_cmp_gate/A] -to [get_pins u_cmp_gate/B] -setup 0
set_data_check -rise_from [get_pins u_cmp_gate/A] -to [get_pins u_cmp_gate/B] -hold 0
set_multicycle_path 1 -setup -to [get_pins u_cmp_gate/B]
set_multicycle_path -1 -hold -to [get_pins u_cmp_gate/B]

# Outputs: code drives the trim DAC's switch gates, done the next stage's rst_n; 20 % of a period
# budgeted outside, 10 fF of load each. cmp_clk is a clock (gclk inverted and gated) into the
# comparator, not data: it carries no output delay.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports {code[*] done}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] done}]
set_load 0.010 [get_ports {code[*] done cmp_clk}]
