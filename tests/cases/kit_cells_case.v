// Test input of tools/kit_cells.py: two cells and three primitives laid out as the kit lays
// out its models (a `timescale before each cell, an `ifdef guard around each primitive).
`timescale 1ns/10ps
`ifdef _udp_def_p_latch_
`else
`define _udp_def_p_latch_
primitive p_latch (q, clk, d);
	output q;
	reg q;
	input clk, d;
	table
		1 0 : ? : 0;
		1 1 : ? : 1;
		0 ? : ? : -;
	endtable
endprimitive
`endif

`ifdef _udp_def_p_unused_
`else
`define _udp_def_p_unused_
primitive p_unused (q, a);
	output q;
	input a;
	table
		0 : 1;
		1 : 0;
	endtable
endprimitive
`endif

`ifdef _udp_def_p_inv_
`else
`define _udp_def_p_inv_
primitive p_inv (q, a);
	output q;
	input a;
	table
		0 : 1;
		1 : 0;
	endtable
endprimitive
`endif

// ---- cells ----
`timescale 1ns/10ps
`celldefine
module cell_a (Q, CLK, D);
	output Q;
	input CLK, D;
	p_latch (Q, CLK, D);
endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module cell_b (Y, A);
	output Y;
	input A;
	p_inv u_inv (Y, A);
	specify
		ifnone (A => Y) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
