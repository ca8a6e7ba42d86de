* sar_chain_harness: rtl/sar_chain.sv (three sar_cal, one a stage) inside ngspice, through
* ONE XSPICE d_cosim instance (Icarus): libvvp is one simulator a process, so the three
* stages' searches share one compiled module and one instance.
*
* Built as sar_harness.inc is, for three stages:
* Analog in:  clk, rst1_n..rst3_n, dec1..dec3, avgK0..avgK3 -> sg13g2_buf_1 -> adc_bridge
*             -> d_cosim
* Analog out: d_cosim -> dac_bridge -> sg13g2_buf_2 -> bK0..bK5, doneK, cmp_clkK (K = 1..3)
* Each analog pin is loaded by a kit cell's gate or driven by a kit cell's output
* (transistor level); no bridge touches an analog block. The sequence of design review F5
* is wired by the deck, not here: done1 -> rst2_n and done2 -> rst3_n, so each hand-over
* runs bridge -> buf_2 (done out) -> buf_1 (rst_n in) -> bridge, through kit cells.
*
* Needs: the kit's standard cells (sg13g2_stdcell.spice, in signoff's [spice] include), the
* compiled RTL build/sar/sar_chain.vvp (make sar), and a global .param vdd (signoff sets
* it). $ROOT is the project's root (signoff writes it into the deck).
* The stdcells give their own as/ad/ps/pd; this file adds no other device.
*
* avgK0..avgK3 (stage K, LSB first, last on the port list): stage K's count of decisions a
* bit, N = 2**avg (rtl/sar_cal.sv), static straps: the deck ties each to a kit tie cell or
* holds it at 0 or vdd from a bench source (chain_cal, noise_cal: avg set by parameter).
* setK0..setK3 (stage K, LSB first, after the avg straps): stage K's settling clocks a bit
* (sar_cal's settle), static straps likewise.
*
* Vectors follow the module's port order; Icarus maps a bus MSB first:
*   in  [clk rst1_n rst2_n rst3_n dec1 dec2 dec3 avg1(3..0) avg2(3..0) avg3(3..0) set1(3..0)
*        set2(3..0) set3(3..0)]
*   out [code1(5..0) done1 cmp_clk1 code2(5..0) done2 cmp_clk2 code3(5..0) done3 cmp_clk3]

.subckt sar_chain_harness vdd vss clk rst1_n rst2_n rst3_n dec1 dec2 dec3
+ b10 b11 b12 b13 b14 b15 done1 cmp_clk1
+ b20 b21 b22 b23 b24 b25 done2 cmp_clk2
+ b30 b31 b32 b33 b34 b35 done3 cmp_clk3
+ avg10 avg11 avg12 avg13 avg20 avg21 avg22 avg23 avg30 avg31 avg32 avg33
+ set10 set11 set12 set13 set20 set21 set22 set23 set30 set31 set32 set33

* Input buffers: each SAR input's real load (a minimum gate) and clean edges. One clock
* buffer for the three SARs, as one clock pin of the compiled module.
xiclk  clk_i  clk    vdd vss sg13g2_buf_1
xirst1 rst1_i rst1_n vdd vss sg13g2_buf_1
xirst2 rst2_i rst2_n vdd vss sg13g2_buf_1
xirst3 rst3_i rst3_n vdd vss sg13g2_buf_1
xidec1 dec1_i dec1   vdd vss sg13g2_buf_1
xidec2 dec2_i dec2   vdd vss sg13g2_buf_1
xidec3 dec3_i dec3   vdd vss sg13g2_buf_1
xiav10 avg10_i avg10 vdd vss sg13g2_buf_1
xiav11 avg11_i avg11 vdd vss sg13g2_buf_1
xiav12 avg12_i avg12 vdd vss sg13g2_buf_1
xiav13 avg13_i avg13 vdd vss sg13g2_buf_1
xiav20 avg20_i avg20 vdd vss sg13g2_buf_1
xiav21 avg21_i avg21 vdd vss sg13g2_buf_1
xiav22 avg22_i avg22 vdd vss sg13g2_buf_1
xiav23 avg23_i avg23 vdd vss sg13g2_buf_1
xiav30 avg30_i avg30 vdd vss sg13g2_buf_1
xiav31 avg31_i avg31 vdd vss sg13g2_buf_1
xiav32 avg32_i avg32 vdd vss sg13g2_buf_1
xiav33 avg33_i avg33 vdd vss sg13g2_buf_1
xise10 set10_i set10 vdd vss sg13g2_buf_1
xise11 set11_i set11 vdd vss sg13g2_buf_1
xise12 set12_i set12 vdd vss sg13g2_buf_1
xise13 set13_i set13 vdd vss sg13g2_buf_1
xise20 set20_i set20 vdd vss sg13g2_buf_1
xise21 set21_i set21 vdd vss sg13g2_buf_1
xise22 set22_i set22 vdd vss sg13g2_buf_1
xise23 set23_i set23 vdd vss sg13g2_buf_1
xise30 set30_i set30 vdd vss sg13g2_buf_1
xise31 set31_i set31 vdd vss sg13g2_buf_1
xise32 set32_i set32 vdd vss sg13g2_buf_1
xise33 set33_i set33 vdd vss sg13g2_buf_1

* One threshold at mid-supply: a bridge that reads X between two thresholds would give
* Verilog two posedges (0->x->1) on one clock edge.
aiadc [clk_i rst1_i rst2_i rst3_i dec1_i dec2_i dec3_i
+  avg13_i avg12_i avg11_i avg10_i avg23_i avg22_i avg21_i avg20_i
+  avg33_i avg32_i avg31_i avg30_i
+  set13_i set12_i set11_i set10_i set23_i set22_i set21_i set20_i
+  set33_i set32_i set31_i set30_i]
+ [dclk drst1 drst2 drst3 ddec1 ddec2 ddec3
+  dav13 dav12 dav11 dav10 dav23 dav22 dav21 dav20 dav33 dav32 dav31 dav30
+  dse13 dse12 dse11 dse10 dse23 dse22 dse21 dse20 dse33 dse32 dse31 dse30] chain_in
.model chain_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* The logic; delay stands for the flops' clock-to-output (about 0.2 ns in the kit's cells
* at tt), as in the one-stage harness.
acal [dclk drst1 drst2 drst3 ddec1 ddec2 ddec3
+  dav13 dav12 dav11 dav10 dav23 dav22 dav21 dav20 dav33 dav32 dav31 dav30
+  dse13 dse12 dse11 dse10 dse23 dse22 dse21 dse20 dse33 dse32 dse31 dse30]
+ [d15 d14 d13 d12 d11 d10 ddone1 dcmp1
+  d25 d24 d23 d22 d21 d20 ddone2 dcmp2
+  d35 d34 d33 d32 d31 d30 ddone3 dcmp3] sar_chain_vvp
.model sar_chain_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sar/sar_chain.vvp"] delay=200p

* Output bridges: rail to rail, 100 ps edges, into the output buffers only.
aodac [d15 d14 d13 d12 d11 d10 ddone1 dcmp1
+      d25 d24 d23 d22 d21 d20 ddone2 dcmp2
+      d35 d34 d33 d32 d31 d30 ddone3 dcmp3]
+ [c15 c14 c13 c12 c11 c10 done1_i cmp1_i
+  c25 c24 c23 c22 c21 c20 done2_i cmp2_i
+  c35 c34 c33 c32 c31 c30 done3_i cmp3_i] chain_out
.model chain_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1f

* Output buffers: buf_2 drives each stage's trim DAC switch gates, its comparator's clock
* input, and (done1, done2) the next stage's reset input buffer.
xob10   b10      c10     vdd vss sg13g2_buf_2
xob11   b11      c11     vdd vss sg13g2_buf_2
xob12   b12      c12     vdd vss sg13g2_buf_2
xob13   b13      c13     vdd vss sg13g2_buf_2
xob14   b14      c14     vdd vss sg13g2_buf_2
xob15   b15      c15     vdd vss sg13g2_buf_2
xodone1 done1    done1_i vdd vss sg13g2_buf_2
xocmp1  cmp_clk1 cmp1_i  vdd vss sg13g2_buf_2
xob20   b20      c20     vdd vss sg13g2_buf_2
xob21   b21      c21     vdd vss sg13g2_buf_2
xob22   b22      c22     vdd vss sg13g2_buf_2
xob23   b23      c23     vdd vss sg13g2_buf_2
xob24   b24      c24     vdd vss sg13g2_buf_2
xob25   b25      c25     vdd vss sg13g2_buf_2
xodone2 done2    done2_i vdd vss sg13g2_buf_2
xocmp2  cmp_clk2 cmp2_i  vdd vss sg13g2_buf_2
xob30   b30      c30     vdd vss sg13g2_buf_2
xob31   b31      c31     vdd vss sg13g2_buf_2
xob32   b32      c32     vdd vss sg13g2_buf_2
xob33   b33      c33     vdd vss sg13g2_buf_2
xob34   b34      c34     vdd vss sg13g2_buf_2
xob35   b35      c35     vdd vss sg13g2_buf_2
xodone3 done3    done3_i vdd vss sg13g2_buf_2
xocmp3  cmp_clk3 cmp3_i  vdd vss sg13g2_buf_2

.ends sar_chain_harness
