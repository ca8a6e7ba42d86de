// chain_cal_tb: three amp_model stages cascaded, each calibrated by its own sar_cal (the RTL),
// in sequence: stage 1's SAR starts at reset release, each stage's done releases the next
// stage's reset (design review F5, R6). The first stage's inputs sit at common mode.
// Each SAR takes N_k = 2**avg_k comparator decisions a bit (its avg strap, +avg1= +avg2=
// +avg3=, default 0: one decision a bit) after S_k clocks not counted (its settle strap,
// +set1= +set2= +set3=, default 0) and is done 1 + 6 (S_k + N_k) clock edges after its release.
// +lp1= +lp2= +lp3= (default 0) put each stage's comparator behind its low pass (amp_model's
// set_lp, the strap lp).
// With +noise_seed=S each stage's input-referred noise is on during the search (amp_model's
// set_noise; stage k of seed n seeded S + 3 n + k, fixed and named by the caller); it is
// turned off once the third stage is done, so that the outputs read afterwards are the
// offsets the searches left, not one noise sample.
// One run takes every mismatch seed of +seeds=FILE in turn; a line a seed:
//   seed vos1 vos2 vos3 cvos1 cvos2 cvos3 e1_0..e1_5 e2_0..e2_5 e3_0..e3_5
// (raw offsets and comparator offsets in volts, bit-weight errors relative). For each seed:
// the stages settle at the reset code, reset is released at a phase of the 25 MHz clock that
// moves from seed to seed, and once the third stage is done (or its time is up: each stage
// gets 6 (S_k + N_k) + 3 clocks after the one before) it writes to +out=FILE one line:
//   seed done1_ns done2_ns done3_ns code1 code2 code3 vb1 vb2 vb3 va1 va2 va3
// (done times from reset release, -1 if never; vb/va: each stage's output vod before its
// search and after the last done, volts; vb carries that instant's noise when the noise is
// on). tools/model_records.py refers them to the inputs. Parameters from +amp_params=FILE.
`timescale 1ns / 1ps

module chain_cal_tb;
  parameter real DT_NS = 0.05;  // poles near 200 MHz: 0.06 rad a step
  localparam real TCLK = 40.0;  // 25 MHz

  real i1p = 0.6, i1n = 0.6, o1p, o1n, o2p, o2n, o3p, o3n;
  logic clk = 1'b0, rst1_n = 1'b0;
  logic [5:0] c1, c2, c3;
  logic [3:0] a1 = 4'd0, a2 = 4'd0, a3 = 4'd0;
  logic [3:0] st1 = 4'd0, st2 = 4'd0, st3 = 4'd0;
  bit lp1 = 1'b0, lp2 = 1'b0, lp3 = 1'b0;
  logic d1, d2, d3, done1, done2, done3, k1, k2, k3;
  string seeds, out;
  int fs, fo, n, seed, nseeds, av, noise_seed;
  bit noisy;
  real v[24];
  real t_rel, td1, td2, td3, vb1, vb2, vb3, lim1, lim2, lim3;

  always #(TCLK / 2) clk = ~clk;

  amp_model #(.DT_NS(DT_NS)) s1 (.inp(i1p), .inn(i1n), .outp(o1p), .outn(o1n), .code(c1),
                                 .cmp_clk(k1), .dec(d1));
  amp_model #(.DT_NS(DT_NS)) s2 (.inp(o1p), .inn(o1n), .outp(o2p), .outn(o2n), .code(c2),
                                 .cmp_clk(k2), .dec(d2));
  amp_model #(.DT_NS(DT_NS)) s3 (.inp(o2p), .inn(o2n), .outp(o3p), .outn(o3n), .code(c3),
                                 .cmp_clk(k3), .dec(d3));

  sar_cal u1 (.clk(clk), .rst_n(rst1_n), .dec(d1), .avg(a1), .settle(st1), .code(c1), .done(done1), .cmp_clk(k1));
  sar_cal u2 (.clk(clk), .rst_n(done1), .dec(d2), .avg(a2), .settle(st2), .code(c2), .done(done2), .cmp_clk(k2));
  sar_cal u3 (.clk(clk), .rst_n(done2), .dec(d3), .avg(a3), .settle(st3), .code(c3), .done(done3), .cmp_clk(k3));

  always @(posedge done1) td1 = $realtime - t_rel;
  always @(posedge done2) td2 = $realtime - t_rel;
  always @(posedge done3) td3 = $realtime - t_rel;

  // a stage's time: 1 + 6 (S + N) edges after its release, with two clocks to spare
  function automatic real stage_time(input logic [3:0] a, input logic [3:0] st);
    int nd;
    nd = 1 << ((a > 4'd10) ? 10 : a);
    return (6 * (st + nd) + 3) * TCLK;
  endfunction

  // wait for a stage's done, or until its time from reset release is up
  task automatic wait_done(input int k, input real lim);
    fork
      begin
        case (k)
          1: wait (done1 === 1'b1);
          2: wait (done2 === 1'b1);
          default: wait (done3 === 1'b1);
        endcase
      end
      #(t_rel + lim - $realtime);
    join_any
    disable fork;
  endtask

  initial begin
    if (!$value$plusargs("seeds=%s", seeds)) $fatal(1, "chain_cal_tb: no +seeds=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "chain_cal_tb: no +out=FILE");
    if ($value$plusargs("avg1=%d", av)) a1 = av;
    if ($value$plusargs("avg2=%d", av)) a2 = av;
    if ($value$plusargs("avg3=%d", av)) a3 = av;
    if ($value$plusargs("set1=%d", av)) st1 = av;
    if ($value$plusargs("set2=%d", av)) st2 = av;
    if ($value$plusargs("set3=%d", av)) st3 = av;
    if ($value$plusargs("lp1=%d", av)) lp1 = av;
    if ($value$plusargs("lp2=%d", av)) lp2 = av;
    if ($value$plusargs("lp3=%d", av)) lp3 = av;
    noisy = $value$plusargs("noise_seed=%d", noise_seed);
    lim1 = stage_time(a1, st1);
    lim2 = lim1 + stage_time(a2, st2);
    lim3 = lim2 + stage_time(a3, st3);
    fs = $fopen(seeds, "r");
    if (fs == 0) $fatal(1, "chain_cal_tb: cannot open %s", seeds);
    fo = $fopen(out, "w");
    if (fo == 0) $fatal(1, "chain_cal_tb: cannot write %s", out);
    nseeds = 0;
    #1;
    s1.set_lp(lp1);
    s2.set_lp(lp2);
    s3.set_lp(lp3);
    while (!$feof(fs)) begin
      n = $fscanf(fs, "%d", seed);
      if (n != 1) break;
      for (int k = 0; k < 24; k++)
        if ($fscanf(fs, "%f", v[k]) != 1) $fatal(1, "chain_cal_tb: short line for seed %0d", seed);
      s1.set_mismatch(v[0], v[3], v[6], v[7], v[8], v[9], v[10], v[11]);
      s2.set_mismatch(v[1], v[4], v[12], v[13], v[14], v[15], v[16], v[17]);
      s3.set_mismatch(v[2], v[5], v[18], v[19], v[20], v[21], v[22], v[23]);
      s1.set_noise(noise_seed + 3 * seed + 1, noisy);
      s2.set_noise(noise_seed + 3 * seed + 2, noisy);
      s3.set_noise(noise_seed + 3 * seed + 3, noisy);
      // reset held (all SARs at the reset code), the stages settle with this seed's offsets
      rst1_n = 1'b0;
      #200;
      vb1 = o1p - o1n;
      // release at a phase of the clock that moves with the seed (0.1 ns to 39.9 ns after a rise)
      @(posedge clk);
      #(0.1 + (seed * 7.3) - TCLK * $floor((seed * 7.3) / TCLK));
      td1 = -1; td2 = -1; td3 = -1;
      t_rel = $realtime;
      rst1_n = 1'b1;
      // each stage's output before its own search: 35 ns after the previous stage's done, when
      // that stage has settled at its final code and this one's SAR still holds the reset code
      // (its first code change comes at least two clock edges after its release)
      wait_done(1, lim1);
      #35;
      vb2 = o2p - o2n;
      wait_done(2, lim2);
      #35;
      vb3 = o3p - o3n;
      wait_done(3, lim3);
      // the searches are over: noise off, the offsets they left settle
      s1.set_noise(0, 1'b0);
      s2.set_noise(0, 1'b0);
      s3.set_noise(0, 1'b0);
      #300;
      $fwrite(fo, "%0d %.3f %.3f %.3f %0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e\n", seed, td1,
              td2, td3, c1, c2, c3, vb1, vb2, vb3, o1p - o1n, o2p - o2n, o3p - o3n);
      $fflush(fo);
      nseeds++;
    end
    $fclose(fo);
    $display("chain_cal_tb: %0d seeds", nseeds);
    $finish;
  end
endmodule
