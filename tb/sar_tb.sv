// sar_tb: self-checking bench of sar_cal calibrating one stage of the real-number model.
//
// Loop: sar_cal drives the stage's trim code and cmp_clk; dec is the stage's comparator
// (amp_model); the stage's inputs are held at common mode, as during the start-up calibration.
// A second model instance, u_ref, with the same parameter file and the same mismatch as the
// stage (and a longer integration step: only its settled values are read), gives the trim table
// of each case: its output (outp - outn) settled at every code 0..63, measured while the search
// runs (it only ever sees the bench's code).
//
// Cases, one after another in one run: reset is asserted, the mismatch of the case is set in
// both instances (set_mismatch), both settle for T_SETTLE with the clock running, and reset is
// released at a given phase after a rising edge of the 25 MHz clock. The list: a fixed set of
// raw offsets (0, +-1/2 and +-1 LSB, mid-range, near and at the ends of the +-15 mV span,
// beyond it up to the transfer sweep's ends), comparator offsets up to 3 sigma (24 mV, the
// specification's 8 mV sigma at the calibration condition), a few bit-weight errors, then
// N_RANDOM cases drawn from the named seeds below.
//
// Checks of each case (each failed check adds one to failures):
//   done      done rises within T_TIMEOUT of reset release;
//   unknown   no X or Z on code, done or cmp_clk, at any change or 1 ns sample, from one clock
//             period after the first reset to the end of the run;
//   table     the trim table is settled (two readings 1 ns apart agree within 1 uV) and rises
//             with the code, so that the expected code below is defined;
//   code      the final code is the one the table gives for the comparator's threshold: the
//             search keeps a bit while y + cmp_vos <= 0 (y = outp - outn), so it ends at the
//             highest code with y(code) + cmp_vos <= 0, or 0 if there is none; where y + cmp_vos
//             lies within EPS_V of 0 at that boundary, either neighbour is accepted;
//   residual  |y(code)| <= min over codes |y| + largest step of the table + |cmp_vos| + EPS_V:
//             the smallest reachable residual, within one step (the search truncates, it does
//             not round) and the comparator's offset, which moves its threshold;
//   end       an offset beyond the trim range (y + cmp_vos of one sign at every code) ends at
//             code 0 for a positive raw offset and 63 for a negative one; the cases listed as
//             beyond must be beyond in their table;
//   pulses    no rising edge of the flops' gated clock or of cmp_clk while done is high, over
//             T_HOLD after done;
//   hold      code and done do not change over T_HOLD after done.
//
// Prints a line for each case, then
//   failures = N          failed checks over all cases
//   cal_time_ns = T       the longest time from reset release to done over all cases
// It stops with $fatal when it cannot run: no +amp_params=FILE, or a file it cannot open (the
// model also stops on a file it cannot read).
`timescale 1ns / 1ps

module sar_tb;

  // ---- bench constants ----
  localparam real T_HALF    = 20.0;    // 25 MHz clock
  localparam real T_SETTLE  = 60.0;    // reset held after each new mismatch (stage tau ~1 ns)
  localparam real T_TIMEOUT = 2000.0;  // done must rise within this of reset release
  localparam real T_HOLD    = 240.0;   // six clock periods watched after done
  localparam real T_CODE    = 12.0;    // u_ref at each code: a step's 5 mV to 1 uV in 9 tau
  localparam real DT_LOOP   = 0.05;    // the stage's integration step, ns (some 20 a time constant)
  localparam real DT_REF    = 0.1;     // u_ref's: only its settled values are read
  localparam real VCM       = 0.6;     // input common mode (the model reads only inp - inn)
  localparam real EPS_V     = 1.0e-6;  // numerical tolerance on outp - outn, V
  localparam real MV        = 1.0e-3;

  // Named seeds of the random set (fixed; a new draw is a new seed here, in the source)
  localparam int SEED_VOS   = 20211;   // raw offset, uniform over +-24 mV
  localparam int SEED_CMP   = 20212;   // comparator offset, normal, sigma 8 mV
  localparam int SEED_BITS  = 20213;   // bit-weight errors, uniform over +-0.5 %
  localparam int SEED_PHASE = 20214;   // reset release, uniform over one clock period
  localparam int N_RANDOM   = 32;

  // ---- the loop ----
  logic clk = 1'b0;
  logic rst_n;                         // unknown until the first reset, as from a bridge
  logic [5:0] code;
  logic done, cmp_clk, dec;
  real inp = VCM, inn = VCM;
  real outp, outn;

  always #(T_HALF) clk = ~clk;

  logic [3:0] avg = 4'd0;

  sar_cal u_sar (
      .clk(clk), .rst_n(rst_n), .dec(dec), .avg(avg), .code(code), .done(done),
      .cmp_clk(cmp_clk)
  );

  amp_model #(.DT_NS(DT_LOOP)) u_amp (
      .inp(inp), .inn(inn), .outp(outp), .outn(outn), .code(code), .cmp_clk(cmp_clk), .dec(dec)
  );

  // ---- the reference instance: the trim table of each case ----
  logic [5:0] ref_code = 6'd32;
  logic ref_cmp_clk = 1'b0;
  logic ref_dec;
  real ref_outp, ref_outn;

  amp_model #(.DT_NS(DT_REF)) u_ref (
      .inp(inp), .inn(inn), .outp(ref_outp), .outn(ref_outn), .code(ref_code),
      .cmp_clk(ref_cmp_clk), .dec(ref_dec)
  );

  // ---- watchers ----
  bit  x_armed = 1'b0;                 // from one period after the first reset
  int  x_count = 0;                    // unknown samples or changes in the current case
  bit  holding = 1'b0;                 // the T_HOLD window after done
  int  pulses = 0;                     // clock edges while done in that window
  int  hold_changes = 0;               // changes of code or done in that window
  real t_done = -1.0;

  always @(code or done or cmp_clk) if (x_armed && (^{code, done, cmp_clk}) === 1'bx) x_count++;
  always #1 if (x_armed && (^{code, done, cmp_clk}) === 1'bx) x_count++;

  always @(posedge done) t_done = $realtime;
  always @(posedge u_sar.gclk or posedge cmp_clk) if (holding && done === 1'b1) pulses++;
  always @(code or done) if (holding) hold_changes++;

  // ---- results ----
  int  failures = 0;
  int  n_cases = 0;
  real cal_time_max = -1.0;
  real y_tab[64];                      // u_ref's outp - outn at each code, V
  bit  tab_settled;

  task automatic measure_table();
    real y1;
    tab_settled = 1'b1;
    for (int c = 0; c < 64; c++) begin
      ref_code = c[5:0];
      if (c == 0) #(T_CODE);           // the jump from mid-scale
      #(T_CODE - 1.0);
      y1 = ref_outp - ref_outn;
      #1.0;
      y_tab[c] = ref_outp - ref_outn;
      if (y_tab[c] - y1 > EPS_V || y1 - y_tab[c] > EPS_V) tab_settled = 1'b0;
    end
    ref_code = 6'd32;
  endtask

  task automatic watch_sar(input real t_rel, output bit got_done, output real t_cal,
                           output logic [5:0] code_done);
    got_done = 1'b0;
    t_cal = -1.0;
    code_done = 'x;
    while (done !== 1'b1 && $realtime - t_rel < T_TIMEOUT) #1.0;
    if (done === 1'b1) begin
      got_done = 1'b1;
      t_cal = t_done - t_rel;
      code_done = code;
      pulses = 0;
      hold_changes = 0;
      holding = 1'b1;
      #(T_HOLD);
      holding = 1'b0;
    end
  endtask

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // one check: counts and prints a failure
  function automatic void check(input bit ok, input int n, input string what);
    if (!ok) begin
      failures++;
      $display("  case %0d FAIL: %s", n, what);
    end
  endfunction

  // kind: 0 inside or near the range, 1 listed as beyond it, 2 random
  task automatic run_case(input string name, input int kind, input real vos, input real cmp_vos,
                          input real e5, input real e4, input real e3, input real e2,
                          input real e1, input real e0, input real phase);
    real t_rel, t_cal, step_max, best_abs, bound, y_fin, thr_lo, thr_hi;
    bit got_done, mono, beyond, beyond_pos, beyond_neg, code_ok;
    logic [5:0] code_done;
    string verdict, where;
    int exp_lo, exp_hi, best_c, fails_before, x_before, nfin;

    n_cases++;
    fails_before = failures;
    // reset, new mismatch, settle with the clock running
    rst_n = 1'b0;
    u_amp.set_mismatch(vos, cmp_vos, e0, e1, e2, e3, e4, e5);
    u_ref.set_mismatch(vos, cmp_vos, e0, e1, e2, e3, e4, e5);
    x_before = x_count;
    #(T_SETTLE);
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;
    t_rel = $realtime;
    fork
      measure_table();
      watch_sar(t_rel, got_done, t_cal, code_done);
    join

    // the table: settled and rising
    mono = 1'b1;
    step_max = 0.0;
    for (int c = 0; c < 63; c++) begin
      if (y_tab[c+1] <= y_tab[c]) mono = 1'b0;
      if (absr(y_tab[c+1] - y_tab[c]) > step_max) step_max = absr(y_tab[c+1] - y_tab[c]);
    end
    best_c = 0;
    best_abs = absr(y_tab[0]);
    for (int c = 1; c < 64; c++) if (absr(y_tab[c]) < best_abs) begin
      best_abs = absr(y_tab[c]);
      best_c = c;
    end
    // the code the table gives for the comparator's threshold (y + cmp_vos <= 0 keeps a bit)
    exp_lo = 0;
    exp_hi = 0;
    for (int c = 0; c < 64; c++) begin
      if (y_tab[c] + cmp_vos <= -EPS_V) exp_lo = c;
      if (y_tab[c] + cmp_vos <= EPS_V) exp_hi = c;
    end
    beyond_pos = (y_tab[0] + cmp_vos > 0.0);   // positive at every code of a rising table
    beyond_neg = (y_tab[63] + cmp_vos <= 0.0);  // negative (or zero) at every code
    beyond = beyond_pos || beyond_neg;

    check(got_done, n_cases, $sformatf("done did not rise within %0.0f ns", T_TIMEOUT));
    check(x_count == x_before, n_cases,
          $sformatf("%0d unknown samples of code, done or cmp_clk", x_count - x_before));
    check(tab_settled, n_cases, "trim table not settled: the case cannot be judged");
    check(mono, n_cases, "trim table not rising with the code: the case cannot be judged");
    if (got_done) begin
      nfin = code_done;
      y_fin = y_tab[nfin];
      bound = best_abs + step_max + absr(cmp_vos) + EPS_V;
      code_ok = (nfin >= exp_lo && nfin <= exp_hi);
      check(code_ok, n_cases, $sformatf("final code %0d, the table gives %0d..%0d", nfin, exp_lo,
                                        exp_hi));
      check(absr(y_fin) <= bound, n_cases,
            $sformatf("residual %0.3f mV above the bound %0.3f mV", y_fin / MV, bound / MV));
      if (beyond) check(nfin == (vos > 0.0 ? 0 : 63), n_cases,
                        $sformatf("beyond the range, ended at %0d, not at the end of its side",
                                  nfin));
      check(pulses == 0, n_cases, $sformatf("%0d clock pulses after done", pulses));
      check(hold_changes == 0, n_cases,
            $sformatf("code or done changed %0d times after done", hold_changes));
      if (t_cal > cal_time_max) cal_time_max = t_cal;
    end
    if (kind == 1) check(beyond, n_cases, "listed as beyond the trim range, but inside it");

    verdict = failures == fails_before ? "pass" : "FAIL";
    where = beyond ? ", beyond the range" : "";
    $display("case %0d %s: vos %+0.3f mV, cmp %+0.3f mV, release %0.2f ns after a rising edge, code %0d (table %0d..%0d, best %0d), residual %+0.3f mV (best %0.3f, bound %0.3f), done after %0.2f ns%s: %s",
             n_cases, name, vos / MV, cmp_vos / MV, phase, got_done ? int'(code_done) : -1,
             exp_lo, exp_hi, best_c, got_done ? y_tab[nfin] / MV : 0.0, best_abs / MV,
             (best_abs + step_max + absr(cmp_vos)) / MV, t_cal, where, verdict);
  endtask

  // uniform real in [lo, hi) from a seed
  task automatic uni(inout int seed, input real lo, input real hi, output real v);
    int unsigned r;
    r = $random(seed);
    v = lo + (hi - lo) * (real'(r) / 4294967296.0);
  endtask

  // release phases (ns after a rising edge): on the edge, just after it, mid-high, just before
  // the falling edge, on it, just after, mid-low, just before the next rising edge
  real phases[9] = '{0.0, 0.01, 1.0, 10.0, 19.99, 20.0, 20.01, 30.0, 39.99};

  initial begin : main
    string params;
    int fd, k, s_vos, s_cmp, s_bits, s_phase;
    real e[6];

    if (!$value$plusargs("amp_params=%s", params)) $fatal(1, "sar_tb: no +amp_params=FILE");
    fd = $fopen(params, "r");
    if (fd == 0) $fatal(1, "sar_tb: cannot open %s", params);
    $fclose(fd);
    $display("sar_tb: model parameters from %s", params);

    #1 rst_n = 1'b0;                  // first reset: x to 0, clock running
    #(2 * T_HALF + 5.0) x_armed = 1'b1;

    // fixed list (raw offset at the stage's input, comparator offset at its output)
    k = 0;
    run_case("zero", 0, 0.0, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("+1/2 LSB", 0, 0.25 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("-1/2 LSB", 0, -0.25 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("+1 LSB", 0, 0.5 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("-1 LSB", 0, -0.5 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("+3.1 mV", 0, 3.1 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("-3.1 mV", 0, -3.1 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("+10.3 mV", 0, 10.3 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("-10.3 mV", 0, -10.3 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("near + end", 0, 14.6 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("near - end", 0, -14.6 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("+ end", 0, 15.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("- end", 0, -15.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("at + end", 0, 15.9 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("at - end", 0, -15.9 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond +20 mV", 1, 20.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond -20 mV", 1, -20.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond +40 mV", 1, 40.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond -40 mV", 1, -40.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond +150 mV", 1, 150.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond -150 mV", 1, -150.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond +300 mV", 1, 300.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond -300 mV", 1, -300.0 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    // comparator offsets
    run_case("cmp +8 mV", 0, 0.0, 8.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("cmp -8 mV", 0, 0.0, -8.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("cmp +24 mV", 0, 1.7 * MV, 24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("cmp -24 mV", 0, -1.7 * MV, -24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("near + end, cmp -24 mV", 0, 14.6 * MV, -24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("near - end, cmp +24 mV", 0, -14.6 * MV, 24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond +20 mV, cmp -24 mV", 1, 20.0 * MV, -24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("beyond -20 mV, cmp +24 mV", 1, -20.0 * MV, 24.0 * MV, 0, 0, 0, 0, 0, 0, phases[k++ % 9]);
    // bit-weight errors (MSB first): the mid-code step at its worst within a rising table
    run_case("MSB +1 %", 0, 0.1 * MV, 0.0, 0.01, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("MSB -1 %", 0, -0.1 * MV, 0.0, -0.01, 0, 0, 0, 0, 0, phases[k++ % 9]);
    run_case("bits +-0.5 %", 0, 7.3 * MV, 3.0 * MV, 0.005, -0.005, 0.005, -0.005, 0.005, -0.005,
             phases[k++ % 9]);
    // every release phase once more, at one offset
    for (int p = 0; p < 9; p++)
      run_case($sformatf("phase %0d", p), 0, -6.2 * MV, 0.0, 0, 0, 0, 0, 0, 0, phases[p]);

    // random set
    s_vos = SEED_VOS;
    s_cmp = SEED_CMP;
    s_bits = SEED_BITS;
    s_phase = SEED_PHASE;
    for (int r = 0; r < N_RANDOM; r++) begin
      real vos, cmpv, ph;
      uni(s_vos, -24.0, 24.0, vos);
      vos = vos * MV;
      cmpv = $dist_normal(s_cmp, 0, 8000) * 1.0e-6;
      for (int b = 0; b < 6; b++) uni(s_bits, -0.005, 0.005, e[b]);
      uni(s_phase, 0.0, 40.0, ph);
      ph = $floor(ph * 100.0) / 100.0;
      run_case($sformatf("random %0d", r), 2, vos, cmpv, e[5], e[4], e[3], e[2], e[1], e[0], ph);
    end

    if (cal_time_max < 0.0) $display("sar_tb: done never rose");
    $display("sar_tb: %0d cases", n_cases);
    $display("failures = %0d", failures);
    // no case reached done: no time to print, and failures counts every case
    if (cal_time_max >= 0.0) $display("cal_time_ns = %0.2f", cal_time_max);
    $finish;
  end

endmodule
