* sar_harness: rtl/sar_cal.sv inside ngspice, through XSPICE d_cosim (Icarus).
*
* Analog in:  clk, rst_n, dec, avg0..avg3 -> sg13g2_buf_1 -> adc_bridge -> d_cosim
* Analog out: d_cosim -> dac_bridge -> sg13g2_buf_2 -> b0..b5, done, cmp_clk
* So each analog pin is loaded by a kit cell's gate and driven by a kit
* cell's output (transistor level); no bridge touches an analog block.
*
* Needs: the kit's standard cells (sg13g2_stdcell.spice, in signoff's [spice]
* include), the compiled RTL build/sar/sar_cal.vvp (make sar), and a global
* .param vdd (signoff sets it; plain decks set it themselves).
* $ROOT is the project's root: signoff writes it into the deck; plain ngspice
* reads it from the environment (make sar-smoke exports it).
* The stdcells give their own as/ad/ps/pd; this file adds no other device.
*
* avg0..avg3 (LSB first): the count of decisions a bit, N = 2**avg (rtl/sar_cal.sv); set0..set3
* (LSB first, last on the port list): the settling clocks a bit (sar_cal's settle). Static
* straps: the deck ties each to a kit tie cell.
*
* Vectors follow the module's port order; Icarus maps a bus MSB first:
*   in  [clk rst_n dec avg3 avg2 avg1 avg0 set3 set2 set1 set0]
*   out [code5 code4 code3 code2 code1 code0 done cmp_clk]
* One SAR (one d_cosim instance) per deck: libvvp is one simulator a process.

.subckt sar_harness vdd vss clk rst_n dec b0 b1 b2 b3 b4 b5 done cmp_clk avg0 avg1 avg2 avg3
+ set0 set1 set2 set3

* Input buffers: the SAR's real input load (a minimum gate) and clean edges.
xiclk  clk_i  clk   vdd vss sg13g2_buf_1
xirst  rst_i  rst_n vdd vss sg13g2_buf_1
xidec  dec_i  dec   vdd vss sg13g2_buf_1
xiav0  avg0_i avg0  vdd vss sg13g2_buf_1
xiav1  avg1_i avg1  vdd vss sg13g2_buf_1
xiav2  avg2_i avg2  vdd vss sg13g2_buf_1
xiav3  avg3_i avg3  vdd vss sg13g2_buf_1
xise0  set0_i set0  vdd vss sg13g2_buf_1
xise1  set1_i set1  vdd vss sg13g2_buf_1
xise2  set2_i set2  vdd vss sg13g2_buf_1
xise3  set3_i set3  vdd vss sg13g2_buf_1

* One threshold at mid-supply: a bridge that reads X between two thresholds
* would give Verilog two posedges (0->x->1) on one clock edge.
aiadc [clk_i rst_i dec_i avg3_i avg2_i avg1_i avg0_i set3_i set2_i set1_i set0_i]
+ [dclk drst ddec dav3 dav2 dav1 dav0 dse3 dse2 dse1 dse0] sar_in
.model sar_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* The logic; delay stands for the flops' clock-to-output (about 0.2 ns in the
* kit's cells at tt).
acal [dclk drst ddec dav3 dav2 dav1 dav0 dse3 dse2 dse1 dse0] [dc5 dc4 dc3 dc2 dc1 dc0 ddone dcmp] sar_cal_vvp
.model sar_cal_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/sar_cal.vvp"] delay=200p

* Output bridges: rail to rail, 100 ps edges, into the output buffers only.
aodac [dc5 dc4 dc3 dc2 dc1 dc0 ddone dcmp] [c5 c4 c3 c2 c1 c0 done_i cmp_i] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1f

* Output buffers: buf_2 drives the trim DAC's switch gates, the comparator's
* clock input and the next stage's rst_n.
xob0   b0      c0     vdd vss sg13g2_buf_2
xob1   b1      c1     vdd vss sg13g2_buf_2
xob2   b2      c2     vdd vss sg13g2_buf_2
xob3   b3      c3     vdd vss sg13g2_buf_2
xob4   b4      c4     vdd vss sg13g2_buf_2
xob5   b5      c5     vdd vss sg13g2_buf_2
xodone done    done_i vdd vss sg13g2_buf_2
xocmp  cmp_clk cmp_i  vdd vss sg13g2_buf_2

.ends sar_harness
