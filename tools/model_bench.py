"""The model's command bench (signoff bench `model`): block runs of one stage at the corner
that signoff sets, the model's parameters from them, the model run, and its gain at 10 MHz
against a separate transistor run of the same stage.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the corner's models and the
extracted core with the other blocks' schematics), from the project's root:
  1. benches/model_params.sp   op, Y-parameters of the TIA at 10 MHz, the pair's gm, the
                               closed-loop DC transfer sweep, the trim DAC's current per code
  2. benches/model_cmp.sp      the comparator's decision time at 1 mV
  3. benches/model_gain.sp     the transistor gain at 10 MHz (the reference)
  4. params.txt                the model's parameters (model/amp_model.sv reads them)
  5. model/tone_tb.sv          the model stage with a 1 mV, 10 MHz tone (Icarus)
Prints "name = number" figures: gain_err_db (the model's gain less the transistors'), and
the model's and the transistors' gains, the equations' DC gain, the sweep's slope, the
parameters and the model's poles. Exits non-zero when a run fails or a value is missing.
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


def read_sweep(path):
    if not os.path.exists(path):
        fail(f"no sweep file {path}")
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts or not re.fullmatch(NUM, parts[0]):
                continue  # the names line
            # wr_singlescale: the swept source, then vid and vod
            if len(parts) != 3 or not all(re.fullmatch(NUM, q) for q in parts):
                fail(f"unread sweep line: {line.strip()}")
            rows.append((float(parts[1]), float(parts[2])))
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


def write_params(path, p, cmp_delay_ns, sweep, trim, corner):
    with open(path, "w") as f:
        f.write(f"# twinpair stage model parameters, corner {corner}: written by tools/model_bench.py\n")
        f.write("# from benches/model_params.sp and benches/model_cmp.sp; SI units\n")
        for k in ("gm_pair", "g1", "c1", "gm_t", "g2", "c2", "gf", "cf", "vocm"):
            f.write(f"{k} {p[k]:.9e}\n")
        f.write(f"cmp_delay_ns {cmp_delay_ns:.6f}\n")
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


def run_model(root, folder, params):
    vvp = os.path.join(folder, "tone_tb.vvp")
    src = [os.path.join(root, "model", "amp_model.sv"), os.path.join(root, "model", "tone_tb.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-s", "tone_tb", "-o", vvp] + src,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed: {r.stdout.strip()}")
    r = subprocess.run(["vvp", "-n", vvp, f"+amp_params={params}"], cwd=folder,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "tone_tb.log"), "w") as f:
        f.write(r.stdout)
    if r.returncode != 0 or "FATAL" in r.stdout or "ERROR" in r.stdout:
        fail(f"the model run failed; see tone_tb.log")
    data = read_cols(os.path.join(folder, "model_wave.txt"), 3)
    t, vid, vod = data[:, 0], data[:, 1], data[:, 2]
    keep = t > t[-1] - 5 / F0 - 1e-12   # five whole periods at the end
    hi = harmonic(t[keep], vid[keep], F0)
    ho = harmonic(t[keep], vod[keep], F0)
    return 20 * math.log10(abs(ho) / abs(hi))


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

    write_deck(os.path.join(root, "benches", "model_params.sp"),
               os.path.join(folder, "model_params.sp"), subst)
    real, cplx, trim = parse_values(run_ngspice("model_params.sp", folder))
    p = parameters(real, cplx, trim)
    sweep = read_sweep(os.path.join(folder, "model_sweep.txt"))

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

    # The sweep was taken at code 100000, whose trim current the model adds of its own: shift
    # it by that code's input-referred trim (vod0 over the sweep's slope), so that the curve
    # is the pair's alone and passes through zero.
    centred = sweep.copy()
    centred[:, 0] += real["vod0"] / sweep_slope(sweep)
    params = os.path.join(folder, "params.txt")
    write_params(params, p, creal["cmp_delay_ns"], centred, trim, corner)
    g_model = run_model(root, folder, params)

    a0 = a0_equations(p)
    a0s = sweep_slope(sweep)
    f = poles(p)
    figs = [
        ("gain_err_db", g_model - greal["gain_db"]),
        ("model_gain_db", g_model),
        ("spice_gain_db", greal["gain_db"]),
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
