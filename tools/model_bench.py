"""The model's command bench (signoff bench `model`): block runs of one stage at the corner
that signoff sets, the model's parameters from them, the model run, its gain at 10 MHz
against a separate transistor run of the same stage, its -3 dB bandwidth (a figure it was not
fitted to) against a transistor run of the bw bench's set-up, and its noise term.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and the
extracted core with the other blocks' schematics), from the project's root:
  1. benches/model_params.sp   op, Y-parameters of the TIA at 10 MHz, the pair's gm, the
                               closed-loop DC transfer sweep, the trim DAC's current per code,
                               the comparator path's low pass with lp high (lp_tau_ns)
  2. benches/model_cmp.sp      the comparator's decision time at 1 mV
  3. benches/model_gain.sp     the transistor gain at 10 MHz (the reference)
  4. benches/model_bw.sp       the transistors' -3 dB bandwidth, the bw bench's set-up
  5. benches/model_noise.sp    .noise of the stage: the input-referred density at 10 MHz
                               (noise_vn, the model's source) and the output density from
                               1 kHz to 20 GHz, whose 98 % band is noise_bw
  6. params.txt                the model's parameters (model/amp_model.sv reads them)
  7. model/tone_tb.sv          the model stage with a 1 mV tone at 10 MHz, then at frequencies
                               around its bandwidth (Icarus); then quiet, with its noise on
Prints "name = number" figures: gain_err_db (the model's gain less the transistors'),
bw_err_pct (the model's -3 dB bandwidth less the transistors', in per cent of theirs), the
model's and the transistors' gains, bandwidths and output noise (rms over the same band), the
equations' DC gain, the sweep's slope, the parameters and the model's poles. Exits non-zero
when a run fails or a value is missing.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import harmonic  # noqa: E402

F0 = 10e6
W0 = 2 * math.pi * F0

# the noise term: the share of the stage's output noise power that noise_bw holds
NOISE_SHARE = 0.98
# the model's noise check: one stage, quiet inputs, noise on; a fixed, named seed
NOISE_SEED = 20261226
NOISE_DT_NS = 0.05        # its step: the source's band 1/(4 DT) = 5 GHz
NOISE_T_NS = 20000.0      # its record (50 kHz, the low end of the band compared)
NOISE_TS_NS = 1.0         # output samples for the rms
# the model's -3 dB bandwidth: tone runs at these multiples of the equations' f3db
BW_GRID = (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(msg):
    print(f"model_bench: {msg}", file=sys.stderr)
    sys.exit(1)


def write_deck(src, dst, subst):
    text = open(src).read()
    for key, val in subst.items():
        text = text.replace(key, val)
    with open(dst, "w") as f:
        f.write(text)


def run_ngspice(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    r = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = open(os.path.join(folder, log)).read() if os.path.exists(os.path.join(folder, log)) else ""
    if r.returncode != 0:
        fail(f"ngspice failed on {deck} (exit {r.returncode}); see {log}")
    if re.search(r"^\s*(Error|ERROR)", text, re.M) or "simulation(s) aborted" in text:
        fail(f"ngspice reported an error in {deck}; see {log}")
    return text


def parse_values(text):
    """'p NAME value', 'c NAME re im' and 'trim CODE current' lines of a deck's log."""
    real, cplx, trim = {}, {}, {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "p" and re.fullmatch(NUM, parts[2]):
            real[parts[1]] = float(parts[2])
        elif len(parts) == 4 and parts[0] == "c":
            if not (re.fullmatch(NUM, parts[2]) and re.fullmatch(NUM, parts[3])):
                fail(f"unread complex value: {line}")
            cplx[parts[1]] = complex(float(parts[2]), float(parts[3]))
        elif len(parts) == 3 and parts[0] == "trim":
            if not (re.fullmatch(NUM, parts[1]) and re.fullmatch(NUM, parts[2])):
                fail(f"unread trim line: {line}")
            trim[int(round(float(parts[1])))] = float(parts[2])
    return real, cplx, trim


def read_columns3(path, what):
    """The rows of three numbers of a wrdata file (wr_singlescale); a names line is skipped,
    any other line fails the run."""
    if not os.path.exists(path):
        fail(f"no {what} {path}")
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts or not re.fullmatch(NUM, parts[0]):
                continue  # the names line
            if len(parts) != 3 or not all(re.fullmatch(NUM, q) for q in parts):
                fail(f"unread {what} line: {line.strip()}")
            rows.append([float(q) for q in parts])
    return rows


def read_sweep(path):
    # wr_singlescale: the swept source, then vid and vod
    rows = [r[1:] for r in read_columns3(path, "sweep file")]
    if len(rows) < 10:
        fail(f"the sweep has {len(rows)} points")
    return np.array(rows)


def parameters(real, cplx, trim):
    """The half-circuit's parameters from the Y-parameters at 10 MHz (model/amp_model.sv)."""
    for k in ("vocm", "vod0"):
        if k not in real:
            fail(f"missing value {k}")
    for k in ("ypair", "y11", "y21", "y12", "y22"):
        if k not in cplx:
            fail(f"missing value {k}")
    if sorted(trim) != list(range(64)):
        fail(f"trim codes missing: {sorted(set(range(64)) - set(trim))}")
    y11, y21, y12, y22 = cplx["y11"], cplx["y21"], cplx["y12"], cplx["y22"]
    p = {}
    p["gf"] = -y12.real
    p["cf"] = -y12.imag / W0
    p["g1"] = y11.real - p["gf"]
    p["c1"] = y11.imag / W0 - p["cf"]
    p["gm_t"] = y21.real + p["gf"]
    p["g2"] = y22.real - p["gf"]
    p["c2"] = y22.imag / W0 - p["cf"]
    p["gm_pair"] = 2 * cplx["ypair"].real
    p["vocm"] = real["vocm"]
    for k in ("gf", "cf", "c1", "gm_t", "g2", "c2", "gm_pair", "vocm"):
        if not p[k] > 0:
            fail(f"parameter {k} = {p[k]:.4g} is not positive")
    if p["g1"] < 0:
        fail(f"parameter g1 = {p['g1']:.4g} is negative")
    if p["gm_t"] <= p["gf"]:
        fail(f"gm_t = {p['gm_t']:.4g} S does not exceed gf = {p['gf']:.4g} S: no TIA gain")
    return p


def a0_equations(p):
    gm, g1, g2, gt, gf = p["gm_pair"], p["g1"], p["g2"], p["gm_t"], p["gf"]
    return gm * (gt - gf) / ((g1 + gf) * (g2 + gf) + gf * (gt - gf))


def matrices(p):
    """M and A of the half-circuit, M dv/dt = -A v + [-u; 0] (model/amp_model.sv, header)."""
    m = np.array([[p["c1"] + p["cf"], -p["cf"]], [-p["cf"], p["c2"] + p["cf"]]])
    a = np.array([[p["g1"] + p["gf"], -p["gf"]], [p["gm_t"] - p["gf"], p["g2"] + p["gf"]]])
    return m, a


def poles(p):
    """Natural frequencies of M dv/dt = -A v, in Hz (magnitudes, sorted)."""
    m, a = matrices(p)
    return sorted(abs(np.linalg.eigvals(-np.linalg.solve(m, a))) / (2 * math.pi))


def response(p, f):
    """v2 / u of the half-circuit at frequency f (u: current sunk at node 1)."""
    m, a = matrices(p)
    return np.linalg.solve(2j * math.pi * f * m + a, np.array([-1.0, 0.0]))[1]


def f3db(p):
    """The model's -3 dB frequency (Hz), by bisection on |H| between 1 MHz and 10 GHz."""
    h0 = abs(response(p, 1e3))
    lo, hi = 1e6, 1e10
    if abs(response(p, hi)) > h0 / math.sqrt(2):
        fail("the model's response does not fall 3 dB below 10 GHz")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(response(p, mid)) > h0 / math.sqrt(2):
            lo = mid
        else:
            hi = mid
    return lo


def lp_tau(f, h):
    """tau (s) of a first-order low pass from its response h at frequencies f: the -3 dB
    point against the first point, interpolated in f^2 on 1/|h|^2 (exact for one pole); fails
    unless the phase there is -45 +- 5 deg."""
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    if len(f) < 10 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)):
        fail("garbled low-pass response")
    g = np.abs(h / h[0]) ** -2
    k = np.nonzero(g >= 2)[0]
    if len(k) == 0 or k[0] == 0:
        fail("the low pass's -3 dB point is outside its run")
    k = k[0]
    x0, x1 = f[k - 1] ** 2, f[k] ** 2
    f3 = math.sqrt(x0 + (x1 - x0) * (2 - g[k - 1]) / (g[k] - g[k - 1]))
    ph = math.degrees(np.angle(np.interp(f3, f, h.real) + 1j * np.interp(f3, f, h.imag)))
    if not -50 < ph < -40:
        fail(f"the low pass's phase at its -3 dB point is {ph:.1f} deg: not one pole")
    return 1 / (2 * math.pi * f3)


def read_lp(path):
    rows = np.array(read_columns3(path, "low-pass run"))
    if len(rows) < 10:
        fail(f"the low-pass run has {len(rows)} points")
    return lp_tau(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])


def write_params(path, p, cmp_delay_ns, sweep, trim, corner, noise=None, lp_tau_ns=None):
    with open(path, "w") as f:
        f.write(f"# twinpair stage model parameters, corner {corner}: generated by tools/model_bench.py\n")
        f.write("# from benches/model_params.sp, model_cmp.sp and model_noise.sp; SI units\n")
        for k in ("gm_pair", "g1", "c1", "gm_t", "g2", "c2", "gf", "cf", "vocm"):
            f.write(f"{k} {p[k]:.9e}\n")
        f.write(f"cmp_delay_ns {cmp_delay_ns:.6f}\n")
        if noise is not None:
            # the input-referred density at 10 MHz (V/rtHz) and the band (Hz) that holds
            # NOISE_SHARE of the stage's output noise power, 1 kHz to 20 GHz
            f.write(f"noise_vn {noise[0]:.6e}\n")
            f.write(f"noise_bw {noise[1]:.6e}\n")
        if lp_tau_ns is not None:
            # the comparator path's time constant with lp high (cells/cmp_lp.spice)
            f.write(f"lp_tau_ns {lp_tau_ns:.6f}\n")
        for x, y in sweep:
            f.write(f"sweep {x:.9e} {y:.9e}\n")
        for k in range(64):
            f.write(f"trim {k} {trim[k]:.9e}\n")


def sweep_slope(sweep):
    x, y = sweep[:, 0], sweep[:, 1]
    k = int(np.searchsorted(x, 0.0))
    if k < 1 or k >= len(x):
        fail("the sweep does not span zero")
    return (y[k] - y[k - 1]) / (x[k] - x[k - 1])


def read_noise_curve(path):
    """f (Hz), output density and input-referred density (V/rtHz) of model_noise_curve.txt."""
    rows = read_columns3(path, "noise curve")
    arr = np.array(rows)
    if len(arr) < 50 or np.any(np.diff(arr[:, 0]) <= 0) or np.any(arr[:, 1:] <= 0):
        fail(f"garbled noise curve {path}")
    return arr[:, 0], arr[:, 1], arr[:, 2]


def band_power(f, d, f_lo, f_hi):
    """Integral of d^2 over f_lo..f_hi (trapezoids in f; d^2 linear between the points)."""
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        fail(f"band {f_lo:.3g} to {f_hi:.3g} Hz outside the curve's {f[0]:.3g} to {f[-1]:.3g} Hz")
    p = d ** 2
    x = np.concatenate([[f_lo], f[(f > f_lo) & (f < f_hi)], [f_hi]])
    y = np.interp(x, f, p)
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def share_band(f, d, share):
    """The frequency below which `share` of the curve's whole power (from its first point) lies."""
    p = d ** 2
    cum = np.concatenate([[0.0], np.cumsum(np.diff(f) * (p[1:] + p[:-1]) / 2)])
    if not 0 < share < 1 or cum[-1] <= 0:
        fail("no noise power to share")
    return float(np.interp(share * cum[-1], cum, f))


def fall_crossing(freqs, gains_db, level):
    """Where gains_db first falls through level (interpolated in log f); fails when the grid
    does not bracket it."""
    for k in range(len(freqs) - 1):
        g0, g1 = gains_db[k], gains_db[k + 1]
        if g0 >= level > g1:
            x0, x1 = math.log(freqs[k]), math.log(freqs[k + 1])
            return math.exp(x0 + (x1 - x0) * (g0 - level) / (g0 - g1))
    fail(f"the model's gain does not fall through {level:.3f} dB between "
         f"{freqs[0] / 1e6:.1f} and {freqs[-1] / 1e6:.1f} MHz")


def compile_tone(root, folder, name, dt_ns=None):
    vvp = os.path.join(folder, name)
    src = [os.path.join(root, "model", "amp_model.sv"), os.path.join(root, "model", "tone_tb.sv")]
    opt = [f"-Ptone_tb.DT_NS={dt_ns}"] if dt_ns is not None else []
    r = subprocess.run(["iverilog", "-g2012", "-s", "tone_tb", "-o", vvp] + opt + src,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed: {r.stdout.strip()}")
    return vvp


def run_tone(vvp, folder, params, args, log):
    r = subprocess.run(["vvp", "-n", vvp, f"+amp_params={params}"] + args, cwd=folder,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log), "w") as f:
        f.write(r.stdout)
    if r.returncode != 0 or "FATAL" in r.stdout or "ERROR" in r.stdout:
        fail(f"the model run failed; see {log}")


def model_gain_db(vvp, folder, params, f_hz, t_end_ns, ts_ns, periods, tag):
    """The model's gain (dB) at f_hz: a 1 mV tone, the last `periods` whole periods."""
    wave = f"model_wave_{tag}.txt"
    run_tone(vvp, folder, params, [f"+f_hz={f_hz:.6e}", f"+t_end_ns={t_end_ns}",
                                   f"+ts_ns={ts_ns}", f"+out={wave}"], f"tone_{tag}.log")
    data = read_cols(os.path.join(folder, wave), 3)
    t, vid, vod = data[:, 0], data[:, 1], data[:, 2]
    n = int(round(periods / f_hz / (ts_ns * 1e-9)))   # samples in the whole periods
    if n < 50 or n > len(t):
        fail(f"the record at {f_hz:.3g} Hz is too short")
    hi = harmonic(t[-n:], vid[-n:], f_hz)
    ho = harmonic(t[-n:], vod[-n:], f_hz)
    return 20 * math.log10(abs(ho) / abs(hi))


def model_noise_rms(vvp, folder, params):
    """Output noise rms (V) of one model stage, quiet inputs, its noise on."""
    wave = "model_noise_wave.txt"
    run_tone(vvp, folder, params, ["+amp_v=0", "+stages=1", f"+noise_seed={NOISE_SEED}",
                                   f"+t_end_ns={NOISE_T_NS}", f"+ts_ns={NOISE_TS_NS}",
                                   f"+out={wave}"], "tone_noise.log")
    data = read_cols(os.path.join(folder, wave), 3)
    vod = data[:, 2]
    if np.std(vod) <= 0:
        fail("the model's noise run is silent")
    return float(np.std(vod))


def run_model(root, folder, params):
    """The model's gain at 10 MHz (dB): a 1 mV tone for 1 us, the last five periods."""
    vvp = compile_tone(root, folder, "tone_tb.vvp")
    return model_gain_db(vvp, folder, params, F0, 1000, 0.05, 5, "10mhz"), vvp


def read_cols(path, n):
    if not os.path.exists(path):
        fail(f"no model output {path}")
    arr = np.loadtxt(path)
    if arr.ndim != 2 or arr.shape[1] != n or arr.shape[0] < 100:
        fail(f"garbled model output {path}")
    return arr


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not (folder and header and netlist):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
    subst = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$ROOT": root}
    # the decks' own text gets $ROOT above; the files they include (coded_stage.inc includes
    # benches/code_pins.inc) are read by ngspice, which takes $ROOT from the environment
    os.environ["ROOT"] = root

    write_deck(os.path.join(root, "benches", "model_params.sp"),
               os.path.join(folder, "model_params.sp"), subst)
    real, cplx, trim = parse_values(run_ngspice("model_params.sp", folder))
    p = parameters(real, cplx, trim)
    sweep = read_sweep(os.path.join(folder, "model_sweep.txt"))
    tau_lp = read_lp(os.path.join(folder, "model_lp.txt"))

    # the comparator at the stage's output common mode from the parameter runs
    write_deck(os.path.join(root, "benches", "model_cmp.sp"), os.path.join(folder, "model_cmp.sp"),
               dict(subst, **{".param vcmo=0.6": f".param vcmo={p['vocm']:.6f}"}))
    creal, _, _ = parse_values(run_ngspice("model_cmp.sp", folder))
    if "cmp_delay_ns" not in creal or not 0 < creal["cmp_delay_ns"] < 20:
        fail("no comparator decision within the evaluation half")

    write_deck(os.path.join(root, "benches", "model_gain.sp"),
               os.path.join(folder, "model_gain.sp"), subst)
    greal, _, _ = parse_values(run_ngspice("model_gain.sp", folder))
    if "gain_db" not in greal:
        fail("no transistor gain")

    write_deck(os.path.join(root, "benches", "model_bw.sp"),
               os.path.join(folder, "model_bw.sp"), subst)
    breal, _, _ = parse_values(run_ngspice("model_bw.sp", folder))
    if "f3db_mhz" not in breal or not breal["f3db_mhz"] > 0:
        fail("no transistor bandwidth")

    write_deck(os.path.join(root, "benches", "model_noise.sp"),
               os.path.join(folder, "model_noise.sp"), subst)
    nreal, _, _ = parse_values(run_ngspice("model_noise.sp", folder))
    if "noise_vn" not in nreal or not nreal["noise_vn"] > 0:
        fail("no input-referred noise density")
    nf, non, _ = read_noise_curve(os.path.join(folder, "model_noise_curve.txt"))
    noise_bw = share_band(nf, non, NOISE_SHARE)

    # The sweep was taken at code 100000, whose trim current the model adds of its own: shift
    # it by that code's input-referred trim (vod0 over the sweep's slope), so that the curve
    # is the pair's alone and passes through zero.
    centred = sweep.copy()
    centred[:, 0] += real["vod0"] / sweep_slope(sweep)
    params = os.path.join(folder, "params.txt")
    write_params(params, p, creal["cmp_delay_ns"], centred, trim, corner,
                 (nreal["noise_vn"], noise_bw), tau_lp * 1e9)
    g_model, vvp = run_model(root, folder, params)

    # the model's -3 dB bandwidth: tone runs on a grid around the equations' f3db, the
    # crossing of its 10 MHz gain less 3 dB (the bw bench's definition)
    f_eq = f3db(p)
    grid = [k * f_eq for k in BW_GRID]
    gains = [model_gain_db(vvp, folder, params, fk, 80, 0.01, 10, f"bw{j}")
             for j, fk in enumerate(grid)]
    bw_model = fall_crossing(grid, gains, g_model - 3)
    bw_spice = breal["f3db_mhz"] * 1e6

    # the noise term: one model stage's output rms against the transistors' output noise
    # over the same band (the record's 1/T to the source's 1/(4 DT))
    nvvp = compile_tone(root, folder, "tone_noise.vvp", NOISE_DT_NS)
    rms_model = model_noise_rms(nvvp, folder, params)
    f_lo, f_hi = 1 / (NOISE_T_NS * 1e-9), 1 / (4 * NOISE_DT_NS * 1e-9)
    rms_spice = math.sqrt(band_power(nf, non, f_lo, f_hi))

    a0 = a0_equations(p)
    a0s = sweep_slope(sweep)
    f = poles(p)
    figs = [
        ("gain_err_db", g_model - greal["gain_db"]),
        ("bw_err_pct", 100 * (bw_model - bw_spice) / bw_spice),
        ("model_gain_db", g_model),
        ("spice_gain_db", greal["gain_db"]),
        ("model_bw_mhz", bw_model / 1e6),
        ("spice_bw_mhz", bw_spice / 1e6),
        ("spice_bw_gain10_db", breal["gain10_db"]),
        ("noise_vn_nv", nreal["noise_vn"] * 1e9),
        ("noise_bw_mhz", noise_bw / 1e6),
        # output noise rms of one stage over 50 kHz to 5 GHz: the model's run, the transistors'
        ("noise_model_mv", rms_model * 1e3),
        ("noise_spice_mv", rms_spice * 1e3),
        ("noise_err_pct", 100 * (rms_model - rms_spice) / rms_spice),
        ("a0_eq_db", 20 * math.log10(a0)),
        ("a0_sweep_db", 20 * math.log10(a0s)),
        ("gm_pair_ms", p["gm_pair"] * 1e3),
        ("gm_t_ms", p["gm_t"] * 1e3),
        ("rf_kohm", 1e-3 / p["gf"]),
        ("t0", p["gm_t"] / p["g2"]),
        ("cf_ff", p["cf"] * 1e15),
        ("c1_ff", p["c1"] * 1e15),
        ("c2_ff", p["c2"] * 1e15),
        ("vocm_v", p["vocm"]),
        ("f3db_mhz", f3db(p) / 1e6),
        ("pole1_mhz", f[0] / 1e6),
        ("pole2_mhz", f[1] / 1e6),
        ("cmp_delay_ns", creal["cmp_delay_ns"]),
        ("lp_tau_ns", tau_lp * 1e9),
        # the trim's sign and scale: the output at code 100000, vid = 0, model and op
        # (vod = 2 v2, v2 = H(0) u, u = trim/2 sunk at each side)
        ("vod0_model_mv", 1e3 * response(p, 0.0).real * trim[32]),
        ("vod0_spice_mv", 1e3 * real["vod0"]),
    ]
    for name, val in figs:
        if not math.isfinite(val):
            fail(f"{name} is not finite")
        print(f"{name} = {val:.5g}")


if __name__ == "__main__":
    main()
