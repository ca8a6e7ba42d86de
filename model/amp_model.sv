// amp_model: timed real-number model of one twinpair stage (differential half-circuit).
//
// The stage is the pair, a transconductor, driving the two shunt-feedback TIAs. In the
// differential half-circuit, node 1 is the TIA input (dp) and node 2 its output (outp):
//
//   pair:    i_s  = gm_pair/2 * s(vid + vos) + i_trim(code)/2      current sunk at node 1
//   node 1:  (c1 + cf) dv1/dt - cf dv2/dt = -(g1 + gf) v1 + gf v2 - i_s
//   node 2:  (c2 + cf) dv2/dt - cf dv1/dt = -(gm_t - gf) v1 - (g2 + gf) v2
//   out:     outp = vocm + v2,  outn = vocm - v2
//
// where gf = 1/Rf and cf is the feedback capacitor with the TIA device's gate-drain
// capacitance. At DC this gives the stage's gain
//
//   A0 = gm_pair (gm_t - gf) / ((g1 + gf)(g2 + gf) + gf (gm_t - gf))
//      = gm_pair (Rf - 1/gm_t) T/(1 + T),   T = gm_t/g2,  when g1 = 0,
//
// and two poles (the TIA's loop with Cf, and the next one) with a zero at (gm_t - gf)/cf.
// s(x) is the stage's DC transfer curve from the transistor sweep, centred on the pair's own
// zero by the bench and scaled here to unit slope at zero: it carries the compression (HD3)
// and leaves the small-signal gain to the equations. The trim current per code is the DAC's
// differential current into dp less dn, read at each code in the stage's block run.
//
// Comparator: at each rising edge of cmp_clk the StrongARM decides the sign of
// (outp - outn) + cmp_vos after cmp_delay; dec holds that decision (its SR latch) until
// the next evaluation. With set_lp(1) (the strap lp high) it decides the sign of yf + cmp_vos,
// yf the comparator path's first-order low pass of (outp - outn), tau = lp_tau_ns:
//
//   yf(t + DT) = a yf(t) + (1 - a) x(t + DT) + (a - (1 - a) tau/DT) (x(t + DT) - x(t)),
//   a = exp(-DT/tau),  x = outp - outn
//
// exact for x linear over the step. Off by default; a file without the lp_tau_ns line
// loads, and set_lp(1) then stops the run.
//
// Noise: the stage's input-referred noise vn (V/rtHz, the noise deck's density at 10 MHz on
// the transistors) as a Gaussian source added to vid at the pair's input, so that the
// model's own poles shape it:
//
//   vid_pair = vid + vos + n_k,   n_k independent, mean 0, variance vn^2 / (2 DT)
//
// one sample a step: white with one-sided density vn^2 up to the step's Nyquist frequency
// 1/(2 DT); the trapezoidal step takes the input as (n_k + n_k+1)/2, a cos^2(pi f DT) roll-off,
// so the source's -3 dB band is 1/(4 DT). The bench's noise_bw (the band that holds 98 % of the
// transistors' output noise power of the stage) must lie inside it, or the run stops. The
// noise is off unless the bench calls set_noise(seed, 1); each instance has its own seed, and
// the samples are the standard's $dist_normal (IEEE 1364, probabilistic distribution
// functions, whose C code the standard gives) in integers of 1e-6 sigma. A file without the
// noise lines loads; set_noise(..., 1) then stops the run.
//
// Parameters come from a text file written by the model bench (tools/model_bench.py) at
// one corner: "name value" lines, "sweep vid vod" lines (vid ascending, volts) and
// "trim code current" lines (64, amperes). The file is given by +amp_params=FILE.
// Mismatch of one instance (raw offset, comparator offset, the trim bits' weights) is set by
// the bench through set_mismatch() before the run; a corner run leaves it at zero.
`timescale 1ns / 1ps

module amp_model #(
    parameter real DT_NS = 0.01  // integration step (trapezoidal)
) (
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic [5:0] code,
    input  logic       cmp_clk,
    output logic       dec
);

  localparam int NSWEEP_MAX = 1024;

  // ---- parameters from the block runs (SI units) ----
  real gm_pair, g1, c1, gm_t, g2, c2, gf, cf, vocm, cmp_delay_ns;
  real sweep_x[NSWEEP_MAX];
  real sweep_y[NSWEEP_MAX];
  int  nsweep;
  real a0_sweep;              // the sweep's own slope at zero, V/V
  real i_trim[64];            // DAC differential current per code, A (sunk at dp less dn)
  real noise_vn, noise_bw;    // input-referred density (V/rtHz) and its band (Hz); -1 if absent
  real lp_tau_ns;             // the comparator path's low pass with lp high; -1 if absent

  // ---- mismatch of this instance ----
  real vos = 0.0;             // raw input-referred offset, V
  real cmp_vos = 0.0;         // comparator input offset, V
  real bit_err[6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};  // relative error of each bit's weight

  // ---- noise of this instance ----
  bit noise_on = 1'b0;
  integer rng = 0;                // $dist_normal's seed, carried from call to call
  real n_sigma = 0.0;             // per-step sigma, vn / sqrt(2 DT), V
  real n_now = 0.0;               // this step's sample, V

  // ---- comparator path ----
  bit lp_on = 1'b0;
  real lp_a = 0.0, lp_b = 0.0;    // yf' = lp_a yf + (1 - lp_a) x' + lp_b (x' - x)
  real yf = 0.0, x_prev = 0.0;

  // ---- state ----
  real v1, v2, u_prev;
  real p11, p12, p21, p22, q1, q2;  // trapezoidal update v' = P v + Q (u + u_prev)
  logic ready = 1'b0;
  logic loaded = 1'b0;              // the parameter file read
  int seg = 0;                      // the sweep's segment of the last shape() call
  logic [5:0] code_held = 6'bxxxxxx;  // the code whose trim current i_code holds
  real i_code = 0.0;

  // The step's functions are static: Icarus allocates a frame for each call of an automatic
  // one, which was most of a step's time.

  // s(x): the transfer sweep, linear between its points, held at its ends, unit slope at 0.
  // From step to step x moves by little, so the segment is searched from the last one.
  function real shape(input real x);
    real y;
    if (x <= sweep_x[0]) y = sweep_y[0];
    else if (x >= sweep_x[nsweep-1]) y = sweep_y[nsweep-1];
    else begin
      while (seg > 0 && sweep_x[seg] > x) seg--;
      while (seg < nsweep - 2 && sweep_x[seg+1] <= x) seg++;
      y = sweep_y[seg] + (sweep_y[seg+1] - sweep_y[seg]) * (x - sweep_x[seg]) /
          (sweep_x[seg+1] - sweep_x[seg]);
    end
    return y / a0_sweep;
  endfunction

  // trim current per code with this instance's bit errors on the nominal bit weights
  function real trim_current(input logic [5:0] c);
    real i;
    i = i_trim[c];
    for (int b = 0; b < 6; b++) if (c[b]) i += bit_err[b] * (i_trim[1 << b] - i_trim[0]);
    return i;
  endfunction

  // current sunk at node 1 (half-circuit), with this step's noise sample at the pair's input;
  // the trim current is recomputed when the code (or the mismatch) has changed
  function real sink(input real vid);
    if (code !== code_held) begin
      i_code = trim_current(code);
      code_held = code;
    end
    return 0.5 * gm_pair * shape(vid + vos + n_now) + 0.5 * i_code;
  endfunction

  // the bench turns this instance's noise on or off; seed: a fixed, named seed per instance
  task automatic set_noise(input integer seed, input bit on);
    if (on && !(noise_vn > 0 && noise_bw > 0))
      $fatal(1, "amp_model: noise asked for, but the parameter file has no noise_vn and noise_bw lines");
    if (on && noise_bw > 1.0 / (4.0 * DT_NS * 1.0e-9))
      $fatal(1, "amp_model: step %.3f ns: the source's band 1/(4 DT) = %.3g Hz is below noise_bw = %.3g Hz",
             DT_NS, 1.0 / (4.0 * DT_NS * 1.0e-9), noise_bw);
    rng = seed;
    noise_on = on;
    n_sigma = on ? noise_vn / $sqrt(2.0 * DT_NS * 1.0e-9) : 0.0;
    n_now = 0.0;
  endtask

  task automatic set_lp(input bit on);
    wait (loaded);  // a call at time 0 may come before read_params()
    if (on && !(lp_tau_ns > 0))
      $fatal(1, "amp_model: lp asked for, but the parameter file has no lp_tau_ns line");
    lp_on = on;
    if (on) begin
      lp_a = $exp(-DT_NS / lp_tau_ns);
      lp_b = lp_a - (1.0 - lp_a) * lp_tau_ns / DT_NS;
    end
    x_prev = outp - outn;
    yf = x_prev;
  endtask

  task automatic set_mismatch(input real vos_v, input real cmp_vos_v, input real e0,
                              input real e1, input real e2, input real e3, input real e4,
                              input real e5);
    vos = vos_v;
    cmp_vos = cmp_vos_v;
    bit_err = '{e0, e1, e2, e3, e4, e5};
    code_held = 6'bxxxxxx;  // the trim current again, with these errors
  endtask

  task automatic read_params();
    string fname, key, line;
    int fd, n, c;
    real a, b;
    if (!$value$plusargs("amp_params=%s", fname)) $fatal(1, "amp_model: no +amp_params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "amp_model: cannot open %s", fname);
    nsweep = 0;
    for (int k = 0; k < 64; k++) i_trim[k] = 1.0e99;
    gm_pair = -1; g1 = -1; c1 = -1; gm_t = -1; g2 = -1; c2 = -1; gf = -1; cf = -1;
    vocm = -1; cmp_delay_ns = -1; noise_vn = -1; noise_bw = -1; lp_tau_ns = -1;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %f %f", key, a, b);
      if (n < 2) $fatal(1, "amp_model: unread line in %s: %s", fname, line);
      if (key == "sweep") begin
        if (n != 3 || nsweep >= NSWEEP_MAX) $fatal(1, "amp_model: bad sweep line: %s", line);
        if (nsweep > 0 && a <= sweep_x[nsweep-1]) $fatal(1, "amp_model: sweep not ascending");
        sweep_x[nsweep] = a;
        sweep_y[nsweep] = b;
        nsweep++;
      end else if (key == "trim") begin
        c = int'(a);
        if (n != 3 || c < 0 || c > 63) $fatal(1, "amp_model: bad trim line: %s", line);
        i_trim[c] = b;
      end
      else if (key == "gm_pair") gm_pair = a;
      else if (key == "g1") g1 = a;
      else if (key == "c1") c1 = a;
      else if (key == "gm_t") gm_t = a;
      else if (key == "g2") g2 = a;
      else if (key == "c2") c2 = a;
      else if (key == "gf") gf = a;
      else if (key == "cf") cf = a;
      else if (key == "vocm") vocm = a;
      else if (key == "cmp_delay_ns") cmp_delay_ns = a;
      else if (key == "noise_vn") noise_vn = a;
      else if (key == "noise_bw") noise_bw = a;
      else if (key == "lp_tau_ns") lp_tau_ns = a;
      // other lines of the file (the bench's records) are not the model's
    end
    $fclose(fd);
    if (gm_pair <= 0 || g1 < 0 || c1 <= 0 || gm_t <= 0 || g2 <= 0 || c2 <= 0 || gf <= 0 ||
        cf < 0 || vocm <= 0 || cmp_delay_ns < 0)
      $fatal(1, "amp_model: a parameter is missing or out of range in %s", fname);
    if (nsweep < 3) $fatal(1, "amp_model: the transfer sweep has %0d points", nsweep);
    for (int k = 0; k < 64; k++) if (i_trim[k] > 1.0e98) $fatal(1, "amp_model: trim code %0d missing", k);
    a0_sweep = slope_at_zero();
    loaded = 1'b1;
  endtask

  // the sweep's slope at vid = 0 (central difference over its two nearest points)
  function automatic real slope_at_zero();
    int k;
    k = 0;
    while (k < nsweep - 1 && sweep_x[k+1] < 0.0) k++;
    if (k + 1 >= nsweep || sweep_x[k] > 0.0) $fatal(1, "amp_model: the sweep does not span zero");
    return (sweep_y[k+1] - sweep_y[k]) / (sweep_x[k+1] - sweep_x[k]);
  endfunction

  // trapezoidal update matrices for M dv/dt = -A v + [-u; 0]
  task automatic discretise();
    real h, m11, m12, m21, m22, a11, a12, a21, a22;
    real l11, l12, l21, l22, r11, r12, r21, r22, det, i11, i12, i21, i22;
    h = DT_NS * 1.0e-9;
    m11 = c1 + cf;  m12 = -cf;  m21 = -cf;  m22 = c2 + cf;
    a11 = g1 + gf;  a12 = -gf;  a21 = gm_t - gf;  a22 = g2 + gf;
    l11 = m11 / h + a11 / 2;  l12 = m12 / h + a12 / 2;
    l21 = m21 / h + a21 / 2;  l22 = m22 / h + a22 / 2;
    r11 = m11 / h - a11 / 2;  r12 = m12 / h - a12 / 2;
    r21 = m21 / h - a21 / 2;  r22 = m22 / h - a22 / 2;
    det = l11 * l22 - l12 * l21;
    i11 = l22 / det;  i12 = -l12 / det;  i21 = -l21 / det;  i22 = l11 / det;
    p11 = i11 * r11 + i12 * r21;  p12 = i11 * r12 + i12 * r22;
    p21 = i21 * r11 + i22 * r21;  p22 = i21 * r12 + i22 * r22;
    // input vector [-u/2; 0] for (u_n + u_n+1)
    q1 = -i11 / 2;
    q2 = -i21 / 2;
  endtask

  // DC solution for a sunk current u: A v = [-u; 0]
  task automatic settle(input real u);
    real det;
    det = (g1 + gf) * (g2 + gf) - (-gf) * (gm_t - gf);
    v1 = -u * (g2 + gf) / det;
    v2 = u * (gm_t - gf) / det;
    u_prev = u;
  endtask

  initial begin
    read_params();
    discretise();
    #0;  // the bench's set_mismatch() and inputs at time 0
    settle(sink(inp - inn));
    outp = vocm + v2;
    outn = vocm - v2;
    x_prev = 2.0 * v2;
    yf = x_prev;
    dec = 1'b0;
    ready = 1'b1;
  end

  // the timed update (sink() and shape() written out: a call costs more than the arithmetic;
  // the noise sample is n_sigma times a standard normal deviate from $dist_normal)
  always #(DT_NS) if (ready) begin : step
    real u, n1, n2, x, y;
    if (noise_on) n_now = n_sigma * $dist_normal(rng, 0, 1000000) * 1.0e-6;
    if (code !== code_held) begin
      i_code = trim_current(code);
      code_held = code;
    end
    x = inp - inn + vos + n_now;
    if (x <= sweep_x[0]) y = sweep_y[0];
    else if (x >= sweep_x[nsweep-1]) y = sweep_y[nsweep-1];
    else begin
      while (seg > 0 && sweep_x[seg] > x) seg--;
      while (seg < nsweep - 2 && sweep_x[seg+1] <= x) seg++;
      y = sweep_y[seg] + (sweep_y[seg+1] - sweep_y[seg]) * (x - sweep_x[seg]) /
          (sweep_x[seg+1] - sweep_x[seg]);
    end
    u = 0.5 * gm_pair * y / a0_sweep + 0.5 * i_code;   // = sink(inp - inn)
    n1 = p11 * v1 + p12 * v2 + q1 * (u + u_prev);
    n2 = p21 * v1 + p22 * v2 + q2 * (u + u_prev);
    v1 = n1;
    v2 = n2;
    u_prev = u;
    outp = vocm + v2;
    outn = vocm - v2;
    if (lp_on) yf = lp_a * yf + (1.0 - lp_a) * 2.0 * v2 + lp_b * (2.0 * v2 - x_prev);
    x_prev = 2.0 * v2;
  end

  // comparator: decision of the sign at the rising edge, after cmp_delay
  always @(posedge cmp_clk) if (ready) begin : decide
    logic d;
    d = ((lp_on ? yf : outp - outn) + cmp_vos) > 0.0;
    dec <= #(cmp_delay_ns) d;
  end

endmodule
