// A hand-written gate-level case for tools/gl2spice.py, in the form OpenROAD writes its final
// netlist: a bus port, escaped names, a flop, a clock gate, a tie cell and one assign.
module gl_case (clk,
    en,
    q,
    y);
 input clk;
 input en;
 output [1:0] q;
 output y;

 wire gclk;
 wire one;
 wire \st[0] ;
 wire n1;

 sg13g2_lgcp_1 u_icg (.GATE(en),
    .CLK(clk),
    .GCLK(gclk));
 sg13g2_tiehi \st[0]$_tie  (.L_HI(one));
 sg13g2_dfrbpq_1 \st[0]$_DFF_PN0_  (.RESET_B(one),
    .D(n1),
    .Q(\st[0] ),
    .CLK(gclk));
 sg13g2_inv_1 _1_ (.Y(n1),
    .A(\st[0] ));
 sg13g2_buf_1 out0 (.A(\st[0] ),
    .X(q[0]));
 sg13g2_nand2b_1 _2_ (.Y(q[1]),
    .A_N(n1),
    .B(en));
 assign y = n1;
endmodule
