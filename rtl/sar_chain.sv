// sar_chain: the start-up offset searches of three cascaded twinpair stages, as one module.
//
// Three sar_cal instances, one a stage, behind one port list, so that a transistor-level
// bench of the three-stage chain runs them through ONE XSPICE d_cosim instance (Icarus
// holds one simulation a process; a second d_cosim instance in the same ngspice run
// crashes it).
//
// The sequence of design review F5 (stage k leaves reset on stage k-1's done) is NOT made
// here: each stage has its own reset input, and the bench wires done1 to rst2_n and done2
// to rst3_n outside this module, through the harness's kit output and input buffers
// (benches/sar_chain_harness.inc), so the hand-over passes through transistor-level cells.
//
// avg1, avg2, avg3: each stage's count of decisions a bit (sar_cal's avg: N = 2**avg, 11..15
// as 10), static straps tied in the bench. Later stages see more noise referred to their own
// input at their comparator (the gain before them amplifies the first stage's noise), so
// each has its own. set1, set2, set3: each stage's settling clocks a bit (sar_cal's settle).
//
// Ports: one input vector and one output vector in d_cosim, in this order, each bus MSB
// first: in [clk rst1_n rst2_n rst3_n dec1 dec2 dec3 avg1[3:0] avg2[3:0] avg3[3:0]
// set1[3:0] set2[3:0] set3[3:0]],
// out [code1[5:0] done1 cmp_clk1 code2[5:0] done2 cmp_clk2 code3[5:0] done3 cmp_clk3].
`timescale 1ns / 10ps

module sar_chain (
    input  logic       clk,
    input  logic       rst1_n,
    input  logic       rst2_n,
    input  logic       rst3_n,
    input  logic       dec1,
    input  logic       dec2,
    input  logic       dec3,
    input  logic [3:0] avg1,
    input  logic [3:0] avg2,
    input  logic [3:0] avg3,
    input  logic [3:0] set1,
    input  logic [3:0] set2,
    input  logic [3:0] set3,
    output logic [5:0] code1,
    output logic       done1,
    output logic       cmp_clk1,
    output logic [5:0] code2,
    output logic       done2,
    output logic       cmp_clk2,
    output logic [5:0] code3,
    output logic       done3,
    output logic       cmp_clk3
);

  // One clock for the three; each sar_cal gates its own flops and comparator at its done.
  sar_cal u_sar1 (
      .clk    (clk),
      .rst_n  (rst1_n),
      .dec    (dec1),
      .avg    (avg1),
      .settle (set1),
      .code   (code1),
      .done   (done1),
      .cmp_clk(cmp_clk1)
  );

  sar_cal u_sar2 (
      .clk    (clk),
      .rst_n  (rst2_n),
      .dec    (dec2),
      .avg    (avg2),
      .settle (set2),
      .code   (code2),
      .done   (done2),
      .cmp_clk(cmp_clk2)
  );

  sar_cal u_sar3 (
      .clk    (clk),
      .rst_n  (rst3_n),
      .dec    (dec3),
      .avg    (avg3),
      .settle (set3),
      .code   (code3),
      .done   (done3),
      .cmp_clk(cmp_clk3)
  );

endmodule
