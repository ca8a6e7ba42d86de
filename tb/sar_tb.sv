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
// N_RANDOM cases drawn from the named seeds below; all at avg = 0 (one decision a bit). Then
// counted decisions (N = 2**avg a bit): avg 1 and 4 on the model's comparator alone, and avg
// 4 and 7 with a minority of each bit's decisions flipped in the bench's comparator path
// (between the model's dec and sar_cal's): (N - 1) / 2 of the N, at places drawn from
// SEED_FLIP, so each bit's majority is still the comparator's own decision and the code must
// be the table's. Then the straps a chain prescribes for its stages 2 and 3 (S2_*, S3_*: avg,
// settle and the band-limited comparator path, amp_model's set_lp). Each case after the first
// starts from a reset after the previous one's done: each re-arms the stopped clock.
//
// Beside the model's cases, the bench's forced decisions (no model) run on NX more sar_cal
// instances at once, one after another on each: at each bit the comparator says "positive"
// exactly N/2 times (a tie) or N/2 + 1 times (for N = 1: 0 or 1), at places drawn from
// SEED_FORCE + the instance's index, by a 6-bit mask (1: more than half, the bit is cleared),
// so the code must end at ~mask. They cover avg 0 to 11, 13 and 15 (11 to 15 act as 10), and
// settle 1, 3, 8 and 15, whose decisions say the opposite of the bit's majority.
//
// Checks of each case (each failed check adds one to failures):
//   done      done rises within T_TIMEOUT + 6 N clock periods of reset release;
//   edges     done rises at the (1 + 6 (S + N))-th rising edge of clk after reset release;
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
//   flips     (flipped cases) every planned flip was applied: 6 (N - 1) / 2;
//   pulses    over T_HOLD after done: cmp_clk does not move; the flops' gated clock and the
//             clock gate's enable each fall once (the falling edge after the pulse that set
//             done), then stay low;
//   hold      code and done do not change over T_HOLD after done.
// The forced cases check done, edges, code (~mask), pulses, hold and no unknown output at done.
//
// Prints a line for each case, then
//   failures = N          failed checks over all cases
//   cal_time_ns = T       the longest time from reset release to done over the cases at the
//                         straps a chain prescribes, every stage (the sar_time row)
//   cal_time_ns_stageK = T  the same at stage K's straps; cal_time_ns_chain their sum
//   cal_time_ns_avgK = T  the same over the other cases at avg = K, for each K > 0 run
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
  localparam int SEED_FLIP  = 20215;   // places of the flipped decisions of each bit
  localparam int SEED_FORCE = 20216;   // places of the forced positive decisions (+ instance)

  // the straps a chain prescribes (datasheet): stage 1 bypassed, one decision a bit
  localparam int S2_AVG = 0, S2_SET = 10, S2_LP = 1;
  localparam int S3_AVG = 8, S3_SET = 10, S3_LP = 1;

  // ---- the loop ----
  logic clk = 1'b0;
  logic rst_n;                         // unknown until the first reset, as from a bridge
  logic [5:0] code;
  logic done, cmp_clk, dec;           // dec: the model's comparator
  logic flip = 1'b0;                   // the bench's comparator path: flips dec when set
  wire  dec_sar = dec ^ flip;          // what sar_cal sees
  real inp = VCM, inn = VCM;
  real outp, outn;

  always #(T_HALF) clk = ~clk;

  logic [3:0] avg = 4'd0;
  logic [3:0] settle = 4'd0;

  sar_cal u_sar (
      .clk(clk), .rst_n(rst_n), .dec(dec_sar), .avg(avg), .settle(settle), .code(code), .done(done),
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

  // rising edges of clk after reset release, to done's (done rises in the same time step,
  // after this count, so its edge is counted)
  bit  counting = 1'b0;
  int  n_edges = 0;
  real t_rel_g = 0.0;
  always @(posedge clk) if (counting && $realtime > t_rel_g) n_edges++;

  always @(posedge done) begin
    t_done = $realtime;
    counting = 1'b0;
  end
  // After done: gclk and the gate's enable fall once (the falling edge that ends the pulse that
  // set done), then neither moves; cmp_clk does not move at all (it is already low at done).
  int  gclk_falls = 0, en_falls = 0;
  always @(posedge u_sar.gclk or posedge u_sar.en or cmp_clk) if (holding && done === 1'b1)
    pulses++;
  always @(negedge u_sar.gclk) if (holding && done === 1'b1) gclk_falls++;
  always @(negedge u_sar.en) if (holding && done === 1'b1) en_falls++;
  always @(code or done) if (holding) hold_changes++;

  // Minority flips: at each falling edge of clk, whether the decision sampled at the next
  // rising edge (the k-th of the search, k = n_edges - 1; edge 1 takes the release) is flipped;
  // (N - 1) / 2 of each bit's N, at places drawn sequentially from SEED_FLIP.
  bit  flips_on = 1'b0;
  int  n_cur = 1;                      // N of the current case
  int  s_cur = 0;                      // settling clocks a bit of the current case
  int  s_flip = SEED_FLIP;
  int  f_left = 0, r_left = 0, n_flipped = 0;
  always @(negedge clk) begin
    flip = 1'b0;
    if (flips_on && counting && n_edges >= 1 && n_edges - 1 < 6 * (s_cur + n_cur)
        && (n_edges - 1) % (s_cur + n_cur) >= s_cur) begin
      if ((n_edges - 1) % (s_cur + n_cur) == s_cur) begin
        f_left = (n_cur - 1) / 2;
        r_left = n_cur;
      end
      if (f_left > 0 && ($unsigned($random(s_flip)) % r_left) < f_left) begin
        flip = 1'b1;
        f_left--;
        n_flipped++;
      end
      r_left--;
    end
  end

  // ---- forced decisions on NX more instances (no model) ----
  // The list: instance, avg, mask (bit b set: more than half of bit b's decisions positive).
  // Each instance runs its entries in order; the instances run at once, beside the model's
  // cases, and each takes at most one N = 1024 search (246 us), the run's length. Masks are not their own bit reverse, so a swapped bit order fails.
  localparam int NX = 6;
  localparam int NF = 16;
  int fx_inst[NF] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 2, 3, 4, 5};
  int fx_avg[NF]  = '{0, 0, 1, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 13, 15};
  int fx_set[NF]  = '{0, 15, 0, 1, 0, 8, 0, 3, 0, 0, 0, 0, 0, 0, 0, 0};
  logic [5:0] fx_mask[NF] = '{6'b000000, 6'b111111, 6'b101001, 6'b010110,
                                   6'b110100, 6'b001011, 6'b100110, 6'b011001,
                                   6'b110001, 6'b001110, 6'b101100, 6'b010011,
                                   6'b111001, 6'b000110, 6'b100011, 6'b011100};
  localparam real T_REL_X = 10.0;      // release, ns after a rising edge (off every clock edge)

  logic [NX-1:0] x_rst_n, x_dec, x_done, x_cmp;
  logic [5:0] x_code[NX];
  logic [3:0] x_avg[NX];
  logic [3:0] x_set[NX];
  int x_fails[NX];
  int x_finished = 0;

  for (genvar gi = 0; gi < NX; gi++) begin : gx
    sar_cal u (
        .clk(clk), .rst_n(x_rst_n[gi]), .dec(x_dec[gi]), .avg(x_avg[gi]), .settle(x_set[gi]),
        .code(x_code[gi]),
        .done(x_done[gi]), .cmp_clk(x_cmp[gi])
    );

    bit  counting = 1'b0, holding = 1'b0;
    int  edges = 0, toggles = 0, changes = 0, n = 1, sn = 0, p_left = 0, r_left = 0;
    int  seed = SEED_FORCE + gi;
    logic [5:0] mask = '0;
    real t_done = -1.0;

    always @(posedge clk) if (counting) edges++;
    always @(posedge x_done[gi]) begin
      counting = 1'b0;
      t_done = $realtime;
    end
    int  gclk_falls = 0, en_falls = 0;
    always @(posedge u.gclk or posedge u.en or x_cmp[gi]) if (holding && x_done[gi] === 1'b1)
      toggles++;
    always @(negedge u.gclk) if (holding && x_done[gi] === 1'b1) gclk_falls++;
    always @(negedge u.en) if (holding && x_done[gi] === 1'b1) en_falls++;
    always @(x_code[gi] or x_done[gi]) if (holding) changes++;
    // the decision sampled at the next rising edge: the k-th, k = edges - 1, of bit
    // 5 - k / (S + N); while settling, the opposite of the bit's majority (never counted)
    always @(negedge clk) if (counting && edges >= 1 && edges - 1 < 6 * (sn + n)) begin
      if ((edges - 1) % (sn + n) < sn) x_dec[gi] = !mask[5 - (edges - 1) / (sn + n)];
      else begin
        if ((edges - 1) % (sn + n) == sn) begin
          p_left = n / 2 + mask[5 - (edges - 1) / (sn + n)];
          r_left = n;
        end
        x_dec[gi] = ($unsigned($random(seed)) % r_left) < p_left;
        if (x_dec[gi]) p_left--;
        r_left--;
      end
    end

    initial begin : run
      bit ok;
      logic [5:0] c;
      real t_rel;
      x_fails[gi] = 0;
      x_dec[gi] = 1'b0;
      x_avg[gi] = 4'd0;
      x_set[gi] = 4'd0;
      #1 x_rst_n[gi] = 1'b0;
      for (int f = 0; f < NF; f++) if (fx_inst[f] == gi) begin
        int fails0;
        fails0 = x_fails[gi];
        x_rst_n[gi] = 1'b0;
        x_avg[gi] = fx_avg[f][3:0];
        x_set[gi] = fx_set[f][3:0];
        n = n_of(fx_avg[f]);
        sn = fx_set[f];
        mask = fx_mask[f];
        #(T_SETTLE);
        @(posedge clk);
        #(T_REL_X);
        x_rst_n[gi] = 1'b1;
        t_rel = $realtime;
        edges = 0;
        counting = 1'b1;
        while (x_done[gi] !== 1'b1 && $realtime - t_rel < T_TIMEOUT + 6.0 * (sn + n) * 2.0 * T_HALF)
          #1.0;
        counting = 1'b0;
        c = x_code[gi];
        if (x_done[gi] === 1'b1) begin
          toggles = 0;
          gclk_falls = 0;
          en_falls = 0;
          changes = 0;
          holding = 1'b1;
          #(T_HOLD);
          holding = 1'b0;
          toggles += (gclk_falls > 1 ? gclk_falls - 1 : 0) + (en_falls > 1 ? en_falls - 1 : 0)
                     + (u.gclk !== 1'b0) + (u.en !== 1'b0);
        end
        ok = (x_done[gi] === 1'b1);
        if (!ok) $display("  forced %0d FAIL: done did not rise", f);
        if (ok && (^{c, x_cmp[gi]}) === 1'bx) begin
          $display("  forced %0d FAIL: unknown output at done", f);
          ok = 1'b0;
        end
        if (ok && c !== ~fx_mask[f]) begin
          $display("  forced %0d FAIL: code %b, not %b", f, c, ~fx_mask[f]);
          x_fails[gi]++;
        end
        if (ok && edges != 1 + 6 * (sn + n)) begin
          $display("  forced %0d FAIL: done at edge %0d, not %0d", f, edges, 1 + 6 * (sn + n));
          x_fails[gi]++;
        end
        if (ok && toggles != 0) begin
          $display("  forced %0d FAIL: %0d clock edges after done", f, toggles);
          x_fails[gi]++;
        end
        if (ok && changes != 0) begin
          $display("  forced %0d FAIL: code or done changed %0d times after done", f, changes);
          x_fails[gi]++;
        end
        if (!ok) x_fails[gi]++;
        $display("forced %0d: instance %0d, avg %0d (N %0d), settle %0d, mask %b, code %b, done at edge %0d, %0.2f ns after release: %s",
                 f, gi, fx_avg[f], n, sn, fx_mask[f], c, edges, t_done - t_rel,
                 x_fails[gi] == fails0 ? "pass" : "FAIL");
      end
      x_finished++;
    end
  end

  // ---- results ----
  int  failures = 0;
  int  n_cases = 0;
  real cal_time_max = -1.0;            // the prescribed straps' cases (the sar_time row)
  real cal_time_stage[3] = '{-1.0, -1.0, -1.0};
  real cal_time_avg[16];               // model's cases at avg = K > 0 (-1: none run)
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

  task automatic watch_sar(input real t_rel, input real t_out, output bit got_done,
                           output real t_cal, output logic [5:0] code_done);
    got_done = 1'b0;
    t_cal = -1.0;
    code_done = 'x;
    while (done !== 1'b1 && $realtime - t_rel < t_out) #1.0;
    if (done === 1'b1) begin
      got_done = 1'b1;
      t_cal = t_done - t_rel;
      code_done = code;
      pulses = 0;
      gclk_falls = 0;
      en_falls = 0;
      hold_changes = 0;
      holding = 1'b1;
      #(T_HOLD);
      holding = 1'b0;
      pulses += (gclk_falls > 1 ? gclk_falls - 1 : 0) + (en_falls > 1 ? en_falls - 1 : 0)
                + (u_sar.gclk !== 1'b0) + (u_sar.en !== 1'b0);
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

  function automatic int n_of(input int a);
    return 1 << (a > 10 ? 10 : a);
  endfunction

  // kind: 0 inside or near the range, 1 listed as beyond it, 2 random; avg_k: the strap;
  // flips: a minority of each bit's decisions flipped in the bench's comparator path
  // set_k, lp_k: settling clocks and comparator path; stage_k: 1..3 for a chain's prescribed
  // straps, 0 for others
  task automatic run_case_s(input string name, input int kind, input int avg_k, input int set_k,
                            input bit lp_k, input int stage_k, input bit flips,
                            input real vos, input real cmp_vos,
                            input real e5, input real e4, input real e3, input real e2,
                            input real e1, input real e0, input real phase);
    real t_rel, t_cal, step_max, best_abs, bound, y_fin, thr_lo, thr_hi;
    bit got_done, mono, beyond, beyond_pos, beyond_neg, code_ok;
    logic [5:0] code_done;
    string verdict, where;
    int exp_lo, exp_hi, best_c, fails_before, x_before, nfin, n, edges, per;

    n_cases++;
    fails_before = failures;
    n = n_of(avg_k);
    per = set_k + n;
    // reset, new mismatch and strap, settle with the clock running
    rst_n = 1'b0;
    avg = avg_k[3:0];
    settle = set_k[3:0];
    u_amp.set_lp(lp_k);
    n_cur = n;
    s_cur = set_k;
    flips_on = flips;
    n_flipped = 0;
    u_amp.set_mismatch(vos, cmp_vos, e0, e1, e2, e3, e4, e5);
    u_ref.set_mismatch(vos, cmp_vos, e0, e1, e2, e3, e4, e5);
    x_before = x_count;
    #(T_SETTLE);
    @(posedge clk);
    #(phase);
    rst_n = 1'b1;
    t_rel = $realtime;
    t_rel_g = t_rel;
    n_edges = 0;
    counting = 1'b1;
    fork
      measure_table();
      watch_sar(t_rel, T_TIMEOUT + 6.0 * per * 2.0 * T_HALF, got_done, t_cal, code_done);
    join
    edges = n_edges;
    counting = 1'b0;
    flips_on = 1'b0;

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

    check(got_done, n_cases, $sformatf("done did not rise within %0.0f ns",
                                       T_TIMEOUT + 6.0 * per * 2.0 * T_HALF));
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
      check(edges == 1 + 6 * per, n_cases,
            $sformatf("done at rising edge %0d after release, not %0d", edges, 1 + 6 * per));
      if (flips) check(n_flipped == 6 * ((n - 1) / 2), n_cases,
                       $sformatf("%0d decisions flipped, not %0d", n_flipped, 6 * ((n - 1) / 2)));
      check(pulses == 0, n_cases, $sformatf("%0d clock edges after done", pulses));
      check(hold_changes == 0, n_cases,
            $sformatf("code or done changed %0d times after done", hold_changes));
      if (stage_k > 0 && t_cal > cal_time_stage[stage_k - 1]) cal_time_stage[stage_k - 1] = t_cal;
      if (stage_k > 0 && t_cal > cal_time_max) cal_time_max = t_cal;
      if (stage_k == 0 && avg_k > 0 && t_cal > cal_time_avg[avg_k]) cal_time_avg[avg_k] = t_cal;
    end
    if (kind == 1) check(beyond, n_cases, "listed as beyond the trim range, but inside it");

    verdict = failures == fails_before ? "pass" : "FAIL";
    where = beyond ? ", beyond the range" : "";
    $display("case %0d %s: avg %0d (N %0d%s), settle %0d, lp %0d, vos %+0.3f mV, cmp %+0.3f mV, release %0.2f ns after a rising edge, code %0d (table %0d..%0d, best %0d), residual %+0.3f mV (best %0.3f, bound %0.3f), done after %0.2f ns at edge %0d%s: %s",
             n_cases, name, avg_k, n, flips ? $sformatf(", %0d flipped", n_flipped) : "",
             set_k, lp_k,
             vos / MV, cmp_vos / MV, phase, got_done ? int'(code_done) : -1,
             exp_lo, exp_hi, best_c, got_done ? y_tab[nfin] / MV : 0.0, best_abs / MV,
             (best_abs + step_max + absr(cmp_vos)) / MV, t_cal, edges, where, verdict);
  endtask

  // counted decisions, no settling clocks, the path bypassed
  task automatic run_case_n(input string name, input int kind, input int avg_k, input bit flips,
                            input real vos, input real cmp_vos,
                            input real e5, input real e4, input real e3, input real e2,
                            input real e1, input real e0, input real phase);
    run_case_s(name, kind, avg_k, 0, 1'b0, avg_k == 0 ? 1 : 0, flips, vos, cmp_vos, e5, e4, e3,
               e2, e1, e0, phase);
  endtask

  // the one-decision cases (avg = 0): stage 1's straps
  task automatic run_case(input string name, input int kind, input real vos, input real cmp_vos,
                          input real e5, input real e4, input real e3, input real e2,
                          input real e1, input real e0, input real phase);
    run_case_n(name, kind, 0, 1'b0, vos, cmp_vos, e5, e4, e3, e2, e1, e0, phase);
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

    for (int a = 0; a < 16; a++) cal_time_avg[a] = -1.0;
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

    // counted decisions: the model's comparator alone, then with a minority of each bit's
    // decisions flipped (SEED_FLIP)
    run_case_n("avg 1", 0, 1, 1'b0, -3.1 * MV, 0.0, 0, 0, 0, 0, 0, 0, 10.0);
    run_case_n("avg 4", 0, 4, 1'b0, 3.1 * MV, 0.0, 0, 0, 0, 0, 0, 0, 0.0);
    run_case_n("avg 4, cmp +8 mV", 0, 4, 1'b0, -10.3 * MV, 8.0 * MV, 0, 0, 0, 0, 0, 0, 30.0);
    run_case_n("avg 4, flipped", 0, 4, 1'b1, 7.3 * MV, 3.0 * MV, 0.005, -0.005, 0.005, -0.005,
               0.005, -0.005, 20.0);
    run_case_n("avg 4, -1/2 LSB, cmp -8 mV, flipped", 0, 4, 1'b1, -0.25 * MV, -8.0 * MV,
               0, 0, 0, 0, 0, 0, 39.99);
    run_case_n("avg 4, beyond +20 mV, flipped", 1, 4, 1'b1, 20.0 * MV, 0.0, 0, 0, 0, 0, 0, 0,
               0.01);
    run_case_n("avg 7, flipped", 0, 7, 1'b1, 1.7 * MV, 5.0 * MV, 0, 0, 0, 0, 0, 0, 10.0);

    // a chain's stages 2 and 3 at their straps, the comparator path band-limited
    run_case_s("stage 2", 0, S2_AVG, S2_SET, S2_LP, 2, 1'b0, 3.1 * MV, 0.0,
               0, 0, 0, 0, 0, 0, 10.0);
    run_case_s("stage 2, -1/2 LSB, cmp -8 mV", 0, S2_AVG, S2_SET, S2_LP, 2, 1'b0, -0.25 * MV,
               -8.0 * MV, 0, 0, 0, 0, 0, 0, 30.0);
    run_case_s("stage 2, near - end", 0, S2_AVG, S2_SET, S2_LP, 2, 1'b0, -14.6 * MV, 0.0,
               0.005, -0.005, 0.005, -0.005, 0.005, -0.005, 0.01);
    run_case_s("stage 3, flipped", 0, S3_AVG, S3_SET, S3_LP, 3, 1'b1, -10.3 * MV, 3.0 * MV,
               0, 0, 0, 0, 0, 0, 20.0);
    run_case_s("stage 3, +1/2 LSB, cmp +8 mV", 0, S3_AVG, S3_SET, S3_LP, 3, 1'b0, 0.25 * MV,
               8.0 * MV, 0, 0, 0, 0, 0, 0, 39.99);

    wait (x_finished == NX);
    for (int i = 0; i < NX; i++) failures += x_fails[i];

    if (cal_time_max < 0.0) $display("sar_tb: done never rose");
    $display("sar_tb: %0d cases on the model, %0d forced", n_cases, NF);
    $display("failures = %0d", failures);
    // no case reached done: no time to print, and failures counts every case
    if (cal_time_max >= 0.0) $display("cal_time_ns = %0.2f", cal_time_max);
    for (int k = 0; k < 3; k++)
      if (cal_time_stage[k] >= 0.0) $display("cal_time_ns_stage%0d = %0.2f", k + 1, cal_time_stage[k]);
    if (cal_time_stage[0] >= 0.0 && cal_time_stage[1] >= 0.0 && cal_time_stage[2] >= 0.0)
      $display("cal_time_ns_chain = %0.2f", cal_time_stage[0] + cal_time_stage[1] + cal_time_stage[2]);
    for (int a = 1; a < 16; a++)
      if (cal_time_avg[a] >= 0.0) $display("cal_time_ns_avg%0d = %0.2f", a, cal_time_avg[a]);
    $finish;
  end

endmodule
