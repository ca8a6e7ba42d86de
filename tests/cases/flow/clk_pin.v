// Excerpt, as flow/figures.py reads it, of sar_cal's routed netlist (build/flow/.../6_final.v):
// the module header, the clock gate, the comparator's gate, a clock buffer and one flop; the
// clock pin clk on u_clk_gate's B alone. tests/test_flow_figures.py edits it into the cases.
module sar_cal (clk,
    cmp_clk,
    dec,
    done,
    rst_n,
    avg,
    code);
 input clk;
 output cmp_clk;
 input dec;
 output done;
 input rst_n;
 input [3:0] avg;
 output [5:0] code;

 wire en;
 wire gclk;
 wire clknet_0_gclk;
 wire _001_;

 sg13g2_buf_4 clkbuf_0_gclk (.X(clknet_0_gclk),
    .A(gclk));
 sg13g2_dfrbpq_1 \done$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_001_),
    .Q(done),
    .CLK(clknet_0_gclk));
 sg13g2_and2_1 u_clk_gate (.A(en),
    .B(clk),
    .X(gclk));
 sg13g2_nor2_1 u_cmp_gate (.A(clknet_0_gclk),
    .B(done),
    .Y(cmp_clk));
endmodule
