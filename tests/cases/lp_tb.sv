// lp_tb: one amp_model stage, a step of +vid at t = 100 ns, the comparator clocked every 2 ns
// with offset +cvos, its path's low pass on with +lp=1; prints vod_start (vod before the
// step, V), vod_end (100 ns after it), yf_at (yf +t_ns after it) and t_dec_ns (the first
// evaluation after the step that decides positive, ns after it). tests/test_model_tools.py.
`timescale 1ns / 1ps

module lp_tb;
  real inp = 0.6, inn = 0.6, outp, outn, vid = 1e-3, cvos = 0.0, t_ns = 50.0;
  real yf_at = 0.0, t_dec = -1.0;
  logic [5:0] code = 6'b100000;
  logic clk = 1'b0, dec;
  int lp = 0;

  amp_model #(.DT_NS(0.01)) s (.inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code),
                               .cmp_clk(clk), .dec(dec));

  always #1 clk = ~clk;

  // evaluations after the step
  always @(posedge clk) if ($realtime > 100.0 && t_dec < 0 && ((lp ? s.yf : outp - outn) + cvos) > 0.0)
    t_dec = $realtime - 100.0;

  initial begin
    void'($value$plusargs("lp=%d", lp));
    void'($value$plusargs("vid=%f", vid));
    void'($value$plusargs("cvos=%f", cvos));
    void'($value$plusargs("t_ns=%f", t_ns));
    s.set_mismatch(0, cvos, 0, 0, 0, 0, 0, 0);
    s.set_lp(lp);
    #100;
    $display("vod_start = %.9e", outp - outn);
    inp = 0.6 + vid / 2;
    inn = 0.6 - vid / 2;
    #(t_ns);
    yf_at = s.yf;
    #(100.0 - t_ns);
    $display("vod_end = %.9e", outp - outn);
    $display("yf_at = %.9e", yf_at);
    $display("t_dec_ns = %.3f", t_dec);
    $finish;
  end
endmodule
