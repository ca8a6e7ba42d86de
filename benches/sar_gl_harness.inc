* sar_gl_harness: the SAR's gate-level netlist (cells/sar_cal_gl.spice, the stock flow's final
* netlist of rtl/sar_cal.sv as kit standard cells, made by `make sar-gl`) at transistor level,
* with the d_cosim harness's port list (benches/sar_harness.inc), so that a deck can take one
* for the other.
*
* In: clk, rst_n, dec and avg0..avg3 go straight to the netlist's own pins. Its first cells
* are the logic's and the flow's: the clock gate (sg13g2_and2_1, u_clk_gate) alone on clk, a
* hold delay cell and input buffers on rst_n, input buffers (sg13g2_buf_1) on dec and avg. So
* what the host's clock drives is what the layout's clock pin drives; no bridge and no added
* buffer.
* Out: the netlist's output buffers (sg13g2_buf_1, the flow's) -> sg13g2_buf_2 -> b0..b5, done,
* cmp_clk: the same kit output buffers as the d_cosim harness, which drive the trim DAC's
* switch gates, the comparator's clock input and the next stage's rst_n.
* Every cell on the harness's vdd and vss (the stage's supply).
* avg0..avg3 and set0..set3 (LSB first, last on the port list, as in the d_cosim harness): the
* count of decisions a bit, N = 2**avg, and the settling clocks a bit (rtl/sar_cal.sv), static
* straps: the deck ties each to a kit tie cell.
* Needs the kit's standard cells (sg13g2_stdcell.spice, in signoff's [spice] include).
*
* The netlist's ports (its .subckt line): vdd vss clk cmp_clk dec done rst_n avg_3 .. avg_0
* code_5 .. code_0 settle_3 .. settle_0

.include $ROOT/cells/sar_cal_gl.spice

.subckt sar_gl_harness vdd vss clk rst_n dec b0 b1 b2 b3 b4 b5 done cmp_clk avg0 avg1 avg2 avg3
+ set0 set1 set2 set3
xlogic vdd vss clk cmp_i dec done_i rst_n avg3 avg2 avg1 avg0 c5 c4 c3 c2 c1 c0
+ set3 set2 set1 set0 sar_cal_gl
xob0   b0      c0     vdd vss sg13g2_buf_2
xob1   b1      c1     vdd vss sg13g2_buf_2
xob2   b2      c2     vdd vss sg13g2_buf_2
xob3   b3      c3     vdd vss sg13g2_buf_2
xob4   b4      c4     vdd vss sg13g2_buf_2
xob5   b5      c5     vdd vss sg13g2_buf_2
xodone done    done_i vdd vss sg13g2_buf_2
xocmp  cmp_clk cmp_i  vdd vss sg13g2_buf_2
.ends sar_gl_harness
