// tone_tb: a chain of STAGES amp_model stages (1 to 3) driven by a differential tone at the
// first stage's inputs; writes t, vid and the last stage's vod every TS_NS to the file OUT.
// One stage keeps code 100000 (the reset code, as the transistor run that the model is held
// to); a chain first sets each stage's code in turn, MSB first, on the sign of its settled
// output, inputs quiet (as the transistor benches' trim search does), then starts the tone at
// t = 0 of the record. Comparators idle. Parameters from +amp_params=FILE. Plusargs (defaults in brackets):
//   +f_hz [10e6]  +amp_v [1e-3] (peak, differential)  +t_end_ns [1000]  +ts_ns [0.05]
//   +stages [1]  +out [model_wave.txt]
//   +noise_seed=S  the noise of each stage in use on (amp_model's set_noise), stage k seeded
//                  S + k - 1; without it the stages are quiet (the gain and HD3 runs)
// Used by tools/model_bench.py (gain at 10 MHz) and tools/model_records.py (HD3, spectra).
`timescale 1ns / 1ps

module tone_tb;
  parameter real DT_NS = 0.005;   // the model's step

  real f_hz = 10.0e6, amp_v = 1.0e-3, t_end_ns = 1000.0, ts_ns = 0.05;
  int stages = 1;
  int noise_seed;
  string out = "model_wave.txt";

  real i1p, i1n, o1p, o1n, o2p, o2n, o3p, o3n;
  logic [5:0] c1 = 6'b100000, c2 = 6'b100000, c3 = 6'b100000;
  real t0 = 0.0;  // start of the tone and of the record
  logic cmp_clk = 1'b0;
  logic d1, d2, d3;
  int fd;
  real t, vid, vod;

  amp_model #(.DT_NS(DT_NS)) s1 (.inp(i1p), .inn(i1n), .outp(o1p), .outn(o1n), .code(c1),
                                 .cmp_clk(cmp_clk), .dec(d1));
  amp_model #(.DT_NS(DT_NS)) s2 (.inp(o1p), .inn(o1n), .outp(o2p), .outn(o2n), .code(c2),
                                 .cmp_clk(cmp_clk), .dec(d2));
  amp_model #(.DT_NS(DT_NS)) s3 (.inp(o2p), .inn(o2n), .outp(o3p), .outn(o3n), .code(c3),
                                 .cmp_clk(cmp_clk), .dec(d3));

  // the trim search of a chain: stage by stage, bit by bit, 200 ns to settle each trial
  task automatic search();
    for (int k = 1; k <= stages; k++)
      for (int b = 5; b >= 0; b--) begin
        case (k)
          1: c1[b] = 1'b1;
          2: c2[b] = 1'b1;
          default: c3[b] = 1'b1;
        endcase
        #200;
        case (k)
          1: if (o1p > o1n) c1[b] = 1'b0;
          2: if (o2p > o2n) c2[b] = 1'b0;
          default: if (o3p > o3n) c3[b] = 1'b0;
        endcase
      end
    #200;
  endtask

  initial begin
    void'($value$plusargs("f_hz=%f", f_hz));
    void'($value$plusargs("amp_v=%f", amp_v));
    void'($value$plusargs("t_end_ns=%f", t_end_ns));
    void'($value$plusargs("ts_ns=%f", ts_ns));
    void'($value$plusargs("stages=%d", stages));
    void'($value$plusargs("out=%s", out));
    if (stages < 1 || stages > 3) $fatal(1, "tone_tb: stages must be 1 to 3");
    if ($value$plusargs("noise_seed=%d", noise_seed)) begin
      s1.set_noise(noise_seed, 1'b1);
      if (stages > 1) s2.set_noise(noise_seed + 1, 1'b1);
      if (stages > 2) s3.set_noise(noise_seed + 2, 1'b1);
    end
    i1p = 0.6;
    i1n = 0.6;
    if (stages > 1) search();
    t0 = $realtime;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tone_tb: cannot write %s", out);
    #(ts_ns);
    while ($realtime - t0 < t_end_ns) begin
      t = ($realtime - t0) * 1.0e-9;
      vid = amp_v * $sin(2.0 * 3.14159265358979 * f_hz * t);
      i1p = 0.6 + vid / 2;
      i1n = 0.6 - vid / 2;
      vod = (stages == 1) ? o1p - o1n : (stages == 2) ? o2p - o2n : o3p - o3n;
      $fwrite(fd, "%.9e %.9e %.9e\n", t, vid, vod);
      #(ts_ns);
    end
    $fclose(fd);
    $finish;
  end
endmodule
