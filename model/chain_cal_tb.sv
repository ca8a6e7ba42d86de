// chain_cal_tb: three amp_model stages cascaded, each calibrated by its own sar_cal (the RTL),
// in sequence: stage 1's SAR starts at reset release, each stage's done releases the next
// stage's reset (design review F5, R6). The first stage's inputs sit at common mode.
// One run takes every mismatch seed of +seeds=FILE in turn; a line a seed:
//   seed vos1 vos2 vos3 cvos1 cvos2 cvos3 e1_0..e1_5 e2_0..e2_5 e3_0..e3_5
// (raw offsets and comparator offsets in volts, bit-weight errors relative). For each seed:
// the stages settle at the reset code, reset is released at a phase of the 25 MHz clock that
// moves from seed to seed, and once the third stage is done (or 3 us have passed) it writes
// to +out=FILE one line:
//   seed done1_ns done2_ns done3_ns code1 code2 code3 vb1 vb2 vb3 va1 va2 va3
// (done times from reset release, -1 if never; vb/va: each stage's output vod before its
// search and after the last done, volts). tools/model_records.py refers them to the inputs.
// Parameters of the corner from +amp_params=FILE.
`timescale 1ns / 1ps

module chain_cal_tb;
  parameter real DT_NS = 0.05;  // poles near 200 MHz: 0.06 rad a step

  real i1p = 0.6, i1n = 0.6, o1p, o1n, o2p, o2n, o3p, o3n;
  logic clk = 1'b0, rst1_n = 1'b0;
  logic [5:0] c1, c2, c3;
  logic d1, d2, d3, done1, done2, done3, k1, k2, k3;
  string seeds, out;
  int fs, fo, n, seed, nseeds;
  real v[24];
  real t_rel, td1, td2, td3, vb1, vb2, vb3;

  always #20 clk = ~clk;  // 25 MHz

  amp_model #(.DT_NS(DT_NS)) s1 (.inp(i1p), .inn(i1n), .outp(o1p), .outn(o1n), .code(c1),
                                 .cmp_clk(k1), .dec(d1));
  amp_model #(.DT_NS(DT_NS)) s2 (.inp(o1p), .inn(o1n), .outp(o2p), .outn(o2n), .code(c2),
                                 .cmp_clk(k2), .dec(d2));
  amp_model #(.DT_NS(DT_NS)) s3 (.inp(o2p), .inn(o2n), .outp(o3p), .outn(o3n), .code(c3),
                                 .cmp_clk(k3), .dec(d3));

  sar_cal u1 (.clk(clk), .rst_n(rst1_n), .dec(d1), .code(c1), .done(done1), .cmp_clk(k1));
  sar_cal u2 (.clk(clk), .rst_n(done1), .dec(d2), .code(c2), .done(done2), .cmp_clk(k2));
  sar_cal u3 (.clk(clk), .rst_n(done2), .dec(d3), .code(c3), .done(done3), .cmp_clk(k3));

  always @(posedge done1) td1 = $realtime - t_rel;
  always @(posedge done2) td2 = $realtime - t_rel;
  always @(posedge done3) td3 = $realtime - t_rel;

  initial begin
    if (!$value$plusargs("seeds=%s", seeds)) $fatal(1, "chain_cal_tb: no +seeds=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "chain_cal_tb: no +out=FILE");
    fs = $fopen(seeds, "r");
    if (fs == 0) $fatal(1, "chain_cal_tb: cannot open %s", seeds);
    fo = $fopen(out, "w");
    if (fo == 0) $fatal(1, "chain_cal_tb: cannot write %s", out);
    nseeds = 0;
    #1;
    while (!$feof(fs)) begin
      n = $fscanf(fs, "%d", seed);
      if (n != 1) break;
      for (int k = 0; k < 24; k++)
        if ($fscanf(fs, "%f", v[k]) != 1) $fatal(1, "chain_cal_tb: short line for seed %0d", seed);
      s1.set_mismatch(v[0], v[3], v[6], v[7], v[8], v[9], v[10], v[11]);
      s2.set_mismatch(v[1], v[4], v[12], v[13], v[14], v[15], v[16], v[17]);
      s3.set_mismatch(v[2], v[5], v[18], v[19], v[20], v[21], v[22], v[23]);
      // reset held (all SARs at the reset code), the stages settle with this seed's offsets
      rst1_n = 1'b0;
      #200;
      vb1 = o1p - o1n;
      // release at a phase of the clock that moves with the seed (0.1 ns to 39.9 ns after a rise)
      @(posedge clk);
      #(0.1 + (seed * 7.3) - 40.0 * $floor((seed * 7.3) / 40.0));
      td1 = -1; td2 = -1; td3 = -1;
      t_rel = $realtime;
      rst1_n = 1'b1;
      // each stage's output before its own search: 35 ns after the previous stage's done, when
      // that stage has settled at its final code and this one's SAR still holds the reset code
      // (its first code change comes two clock edges after its release)
      wait (done1 === 1'b1 || $realtime - t_rel > 3000);
      #35;
      vb2 = o2p - o2n;
      wait (done2 === 1'b1 || $realtime - t_rel > 3000);
      #35;
      vb3 = o3p - o3n;
      wait (done3 === 1'b1 || $realtime - t_rel > 3000);
      #300;
      $fwrite(fo, "%0d %.3f %.3f %.3f %0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e\n", seed, td1,
              td2, td3, c1, c2, c3, vb1, vb2, vb3, o1p - o1n, o2p - o2n, o3p - o3n);
      nseeds++;
    end
    $fclose(fo);
    $display("chain_cal_tb: %0d seeds", nseeds);
    $finish;
  end
endmodule
