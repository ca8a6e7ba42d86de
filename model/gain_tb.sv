// gain_tb: one amp_model stage driven by a differential tone at its inputs (common mode at
// the stage's own output level, which the model does not use); writes t, vid and vod every
// TS_NS to model_wave.txt for tools/model_bench.py, which takes the tone's amplitude over
// whole periods. Parameters from +amp_params=FILE (the model bench's run folder).
`timescale 1ns / 1ps

module gain_tb;
  parameter real F_HZ = 10.0e6;   // tone
  parameter real AMP_V = 1.0e-3;  // peak differential input: small signal
  parameter real T_END_NS = 1000.0;
  parameter real TS_NS = 0.05;    // written sample spacing
  parameter real DT_NS = 0.005;   // the model's step

  real inp, inn, outp, outn;
  logic [5:0] code = 6'b100000;   // as the transistor runs: the reset code, nothing trimmed
  logic cmp_clk = 1'b0;
  logic dec;
  int fd;
  real t, vid;

  amp_model #(.DT_NS(DT_NS)) dut (.*);

  initial begin
    inp = 0.6;
    inn = 0.6;
    fd = $fopen("model_wave.txt", "w");
    if (fd == 0) $fatal(1, "gain_tb: cannot write model_wave.txt");
    #(TS_NS);
    while ($realtime < T_END_NS) begin
      t = $realtime * 1.0e-9;
      vid = AMP_V * $sin(2.0 * 3.14159265358979 * F_HZ * t);
      inp = 0.6 + vid / 2;
      inn = 0.6 - vid / 2;
      $fwrite(fd, "%.6e %.9e %.9e\n", t, vid, outp - outn);
      #(TS_NS);
    end
    $fclose(fd);
    $finish;
  end
endmodule
