"""Short tests of the model's bench and records scripts: known answers for the parameters taken
from Y-parameters, the gain by the equations, the input referral and failures of the chain's
calibration record, the spectrum lines; garbled or missing inputs fail."""
import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_bench  # noqa: E402
import model_records  # noqa: E402

W = 2 * math.pi * 10e6
# a half-circuit with known elements
P = {"gm_pair": 4e-3, "g1": 0.3e-3, "c1": 400e-15, "gm_t": 3.5e-3, "g2": 0.25e-3,
     "c2": 1.5e-12, "gf": 0.28e-3, "cf": 25e-15}


def y_params(p):
    """The half-circuit's Y-parameters at 10 MHz (injected currents, model/amp_model.sv)."""
    yf = p["gf"] + 1j * W * p["cf"]
    return {"y11": p["g1"] + 1j * W * p["c1"] + yf, "y12": -yf,
            "y21": p["gm_t"] - yf, "y22": p["g2"] + 1j * W * p["c2"] + yf,
            "ypair": complex(p["gm_pair"] / 2, 0)}


def test_parameters_from_y_known_answer():
    real = {"vocm": 0.67, "vdp": 0.58, "vod0": 0.0027}
    trim = {k: (k - 32) * 2e-6 for k in range(64)}
    p = model_bench.parameters(real, y_params(P), trim)
    for k, v in P.items():
        assert p[k] == pytest.approx(v, rel=1e-9), k


def test_parameters_missing_or_negative_fail():
    real = {"vocm": 0.67, "vdp": 0.58, "vod0": 0.0027}
    trim = {k: 0.0 for k in range(64)}
    y = y_params(P)
    del y["y21"]
    with pytest.raises(SystemExit):
        model_bench.parameters(real, y, trim)
    with pytest.raises(SystemExit):
        model_bench.parameters(real, y_params(P), {k: 0.0 for k in range(63)})
    bad = dict(P, gm_t=0.1e-3)   # gm_t below gf: the TIA would not invert
    with pytest.raises(SystemExit):
        model_bench.parameters(real, y_params(bad), trim)


def test_gain_by_the_equations():
    # with g1 = 0 the equations reduce to gm (Rf - 1/gm_t) T/(1 + T), T = gm_t/g2
    p = dict(P, g1=0.0)
    rf, t = 1 / p["gf"], p["gm_t"] / p["g2"]
    assert model_bench.a0_equations(p) == pytest.approx(p["gm_pair"] * (rf - 1 / p["gm_t"]) * t / (1 + t))
    assert model_records.a0(p) == pytest.approx(model_bench.a0_equations(p))
    # the DC response of the solved system is the same gain (vod = 2 v2, u = gm vid / 2)
    assert model_bench.response(P, 0.0).real * P["gm_pair"] == pytest.approx(model_bench.a0_equations(P))


def test_response_falls_and_f3db_is_found():
    f3 = model_bench.f3db(P)
    h0 = abs(model_bench.response(P, 1e3))
    assert abs(model_bench.response(P, f3)) == pytest.approx(h0 / math.sqrt(2), rel=1e-6)
    assert 50e6 < f3 < 2e9


def test_parse_values_reads_and_refuses():
    text = "p vocm 0.67\nc y11 0.00057 2.7e-05\ntrim 3 -1.5e-06\nother line\n"
    real, cplx, trim = model_bench.parse_values(text)
    assert real == {"vocm": 0.67} and cplx["y11"] == complex(0.00057, 2.7e-05) and trim == {3: -1.5e-06}
    with pytest.raises(SystemExit):
        model_bench.parse_values("c y11 0.00057 nan-ish\n")


def test_sweep_slope_and_a_sweep_that_misses_zero():
    s = np.array([[x, 10 * x] for x in np.linspace(-0.01, 0.01, 21)])
    assert model_bench.sweep_slope(s) == pytest.approx(10.0)
    with pytest.raises(SystemExit):
        model_bench.sweep_slope(np.array([[0.01, 0.1], [0.02, 0.2]]))


def test_refer_and_failures():
    p = dict(P)
    a = model_records.a0(p)
    good = [1, 260.0, 540.0, 820.0, 30, 33, 35, 5e-3 * a, 1.0 * a ** 2 * 1e-3, 0.0,
            0.2e-3 * a, 0.1e-3 * a ** 2, 0.05e-3 * a ** 3]
    (seed, d, codes, before, after, why), = model_records.refer(p, [good])
    assert seed == 1 and codes == [30, 33, 35] and why == []
    assert before[0] == pytest.approx(5e-3) and after[0] == pytest.approx(0.2e-3)
    assert after[2] == pytest.approx(0.05e-3)
    never = list(good)
    never[3] = -1.0
    end = list(good)
    end[6] = 63
    far = list(good)
    far[12] = 3e-3 * a ** 3
    res = model_records.refer(p, [never, end, far])
    assert "a stage never done" in res[0][5]
    assert "trim at an end code" in res[1][5]
    assert "chain offset beyond 2 mV" in res[2][5]


def test_bit_errors_known_answer_and_missing_codes():
    lsb = 0.5e-3
    codes = {c: c * lsb for c in range(64)}
    codes[1] = 1.1 * lsb   # bit 0 ten per cent heavy (codes 1 only)
    e = model_records.bit_errors(codes)
    assert e[0] == pytest.approx(0.1) and e[5] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        model_records.bit_errors({c: 0.0 for c in range(63)})


def test_lines_dbc_known_answer():
    f0, dt = 2e6, 0.5e-9
    t = np.arange(int(round(10 / f0 / dt))) * dt
    v = 0.2 * np.sin(2 * math.pi * f0 * t) + 0.002 * np.sin(2 * math.pi * 3 * f0 * t)
    res, a1 = model_records.lines_dbc(t, v, f0, 5)
    assert a1 == pytest.approx(0.2, rel=1e-6)
    assert dict(res)[3 * f0] == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(ValueError):
        model_records.lines_dbc(t[:-7], v[:-7], f0, 5)   # not whole periods


def test_mismatch_file_must_be_whole(tmp_path):
    f = tmp_path / "m.txt"
    f.write_text("vos 1e-3\ncmp_vos 2e-3\n")
    with pytest.raises(ValueError):
        model_records.read_mismatch(str(f))
    f.write_text("vos 1e-3 # a\ncmp_vos 2e-3\n" + "".join(f"bit{b} 0.01\n" for b in range(6)))
    assert model_records.read_mismatch(str(f))["cmp_vos"] == 2e-3


# ---- the noise term, the bandwidth figure and the calibration under noise ---------------------

def test_band_power_and_share_known_answer():
    f = np.linspace(0.0, 1e9, 1001)
    d = np.full_like(f, 2e-9)                  # white, 2 nV/rtHz
    assert model_bench.band_power(f, d, 1e8, 6e8) == pytest.approx(4e-18 * 5e8, rel=1e-9)
    assert model_bench.share_band(f, d, 0.98) == pytest.approx(0.98e9, rel=1e-6)
    # a first-order roll-off at 100 MHz: integral to f is d0^2 fc atan(f / fc)
    f = np.logspace(3, 10, 3501)
    d = 1e-8 / np.sqrt(1 + (f / 1e8) ** 2)
    assert model_bench.band_power(f, d, 1e3, 1e10) == pytest.approx(1e-16 * 1e8 * math.atan(100), rel=1e-3)
    with pytest.raises(SystemExit):
        model_bench.band_power(f, d, 1e2, 1e9)   # below the curve


def test_fall_crossing_known_answer_and_unbracketed():
    freqs = [100e6, 200e6, 400e6]
    gains = [20.0, 18.0, 14.0]   # falls 2 dB an octave from 100 to 200 MHz
    assert model_bench.fall_crossing(freqs, gains, 19.0) == pytest.approx(100e6 * math.sqrt(2))
    with pytest.raises(SystemExit):
        model_bench.fall_crossing(freqs, gains, 25.0)
    with pytest.raises(SystemExit):
        model_bench.fall_crossing(freqs, [20.0, 21.0, 22.0], 17.0)   # rising: no fall


def test_noise_curve_reader_refuses_garbled(tmp_path):
    f = tmp_path / "n.txt"
    rows = "".join(f"{x:.6e} {1e-8:.6e} {1e-9:.6e}\n" for x in np.logspace(3, 9, 60))
    f.write_text(" frequency onoise inoise\n" + rows)
    fr, on, inn = model_bench.read_noise_curve(str(f))
    assert len(fr) == 60 and on[0] == pytest.approx(1e-8)
    f.write_text(rows + "1e10 nan-ish 1e-9\n")
    with pytest.raises(SystemExit):
        model_bench.read_noise_curve(str(f))
    with pytest.raises(SystemExit):
        model_bench.read_noise_curve(str(tmp_path / "missing.txt"))


def test_decision_sigma_known_answer(monkeypatch):
    # a first-order stage G = A0 / (1 + j f / fc): integral |G|^2 = A0^2 pi fc / 2,
    # integral |G|^4 = A0^4 pi fc / 4
    a0, fc, vn = 10.0, 200e6, 5e-9
    p = dict(P, noise_vn=vn)
    monkeypatch.setattr(model_records, "model_gain", lambda p_, f: a0 / (1 + 1j * f / fc))
    monkeypatch.setattr(model_records, "a0", lambda p_: a0)
    s1 = model_records.decision_sigma(p, 1, fmax=1e12, npts=20000)
    s2 = model_records.decision_sigma(p, 2, fmax=1e12, npts=20000)
    assert s1 == pytest.approx(vn * math.sqrt(math.pi * fc / 2), rel=0.01)
    assert s2 == pytest.approx(vn * math.sqrt(math.pi * fc / 2 + a0 ** 2 * math.pi * fc / 4) , rel=0.01)
    with pytest.raises(ValueError):
        model_records.decision_sigma(dict(P), 1)   # no noise lines


def test_vote_sigma_size_straps_and_time():
    assert model_records.vote_sigma(1e-3, 0) == 1e-3
    assert model_records.vote_sigma(1e-3, 4) == pytest.approx(math.sqrt(math.pi / 2) * 1e-3 / 4)
    # decisions that all agree average nothing
    assert model_records.vote_sigma(1e-3, 4, np.ones(15)) == pytest.approx(math.sqrt(math.pi / 2) * 1e-3)
    with pytest.raises(ValueError):
        model_records.vote_sigma(1e-3, 4, np.zeros(3))
    # room: 2 - 0.987 - 3 * 0.19 = 0.443 mV for 3 vote sigmas and the lag; sigma 1 mV,
    # independent decisions: N = 64 gives 0.1567 mV (over), N = 128 0.1108 mV; the lag of
    # 8 mV through 50 ns within 0.011 mV: 40 S + 20 >= 50 ln(722), S = 8
    c = {"sigma": 1e-3, "rho": None, "cmp": 0.19e-3, "dv": 8e-3, "tau_ns": 50.0}
    avg, settle, rows = model_records.size_straps([c])
    assert (avg, settle) == (7, 8)
    assert rows[0][2] == pytest.approx(0.987e-3 + 0.57e-3 + 3 * 0.11078e-3 + 8e-3 * math.exp(-340 / 50), rel=1e-3)
    assert model_records.size_straps([dict(c, tau_ns=None)])[:2] == (7, 0)
    assert model_records.size_straps([dict(c, sigma=50e-3)]) is None
    assert model_records.cal_time_ns(0) == pytest.approx(280.0)
    assert model_records.cal_time_ns(10) == pytest.approx((1 + 6 * 1024) * 40.0)
    assert model_records.cal_time_ns(8, 10) == pytest.approx((1 + 6 * (10 + 256)) * 40.0)


def test_settle_clocks_known_answer():
    # 8 mV through 50 ns to 0.01 mV: 40 S + 20 >= 50 ln 800 = 334.2 ns, S = 8
    assert model_records.settle_clocks(8e-3, 50.0, 1e-5) == 8
    assert model_records.lag_left(8e-3, 50.0, 8) == pytest.approx(8e-3 * math.exp(-340 / 50))
    assert model_records.lag_left(8e-3, 50.0, 7) > 1e-5
    assert model_records.settle_clocks(8e-3, None, 1e-9) == 0
    assert model_records.settle_clocks(8e-3, 500.0, 1e-5) is None


def test_vote_sigma_correlated_against_monte_carlo():
    # first-order (AR(1)) samples, correlation 0.47 a lag: the count's variance at zero input
    # by the arcsine sum against 40000 draws (fixed seed)
    n, r = 16, 0.47
    rng = np.random.default_rng(4711)
    x = np.empty((40000, n))
    x[:, 0] = rng.normal(size=40000)
    for k in range(1, n):
        x[:, k] = r * x[:, k - 1] + math.sqrt(1 - r * r) * rng.normal(size=40000)
    var_mc = np.var(np.sign(x).sum(axis=1))
    v = model_records.vote_sigma(1.0, 4, r ** np.arange(1, n))
    var = (v * n / math.sqrt(math.pi / 2)) ** 2
    assert var == pytest.approx(var_mc, rel=0.04)
    assert var > 1.5 * n


def test_low_pass_noise_bandwidth_and_correlation(monkeypatch):
    # a first-order stage (tau1) behind the comparator's low pass (tau2), white source:
    # integral of |H1 H2|^2 = 1 / (4 (tau1 + tau2)); correlation
    # (tau1 exp(-t/tau1) - tau2 exp(-t/tau2)) / (tau1 - tau2)
    a0, fc, vn, tau2 = 10.0, 200e6, 5e-9, 52e-9
    tau1 = 1 / (2 * math.pi * fc)
    p = dict(P, noise_vn=vn)
    monkeypatch.setattr(model_records, "model_gain", lambda p_, f: a0 / (1 + 1j * np.asarray(f) / fc))
    monkeypatch.setattr(model_records, "a0", lambda p_: a0)
    s = model_records.decision_sigma(p, 1, tau2, fmax=1e12, npts=20000)
    assert s == pytest.approx(vn / math.sqrt(4 * (tau1 + tau2)), rel=0.01)
    rho = model_records.decision_correlation(p, 1, tau2, 4)
    t = np.array([40e-9, 80e-9, 120e-9])
    want = (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)
    assert rho == pytest.approx(want, rel=0.01)
    # without the low pass, decisions 40 ns apart are independent
    assert abs(model_records.decision_correlation(p, 1, None, 2)[0]) < 1e-6
    with pytest.raises(ValueError):
        model_records.decision_correlation(p, 1, tau2, 4, spacing_ns=40.01)


def test_model_gain_is_the_response():
    for f in (0.0, 10e6, 300e6):
        want = model_bench.response(P, f) * P["gm_pair"]
        assert model_records.model_gain(P, f) == pytest.approx(want, rel=1e-9)


def test_code_change_known_answer():
    # 2 uA a code: 16 codes are 32 uA, over gm_pair 4 mS at the input: 8 mV
    p = dict(P, trim={k: (k - 32) * 2e-6 for k in range(64)})
    assert model_records.code_change_v(p) == pytest.approx(8e-3, rel=1e-6)


def test_lp_tau_known_answer_and_refusals():
    f = np.logspace(4, 8, 201)
    tau = 52e-9
    h = 1 / (1 + 2j * math.pi * f * tau)
    assert model_bench.lp_tau(f, h) == pytest.approx(tau, rel=1e-4)
    assert model_bench.lp_tau(f, 0.8 * h) == pytest.approx(tau, rel=1e-4)
    with pytest.raises(SystemExit):
        model_bench.lp_tau(f, h * h)                   # two poles: -65 deg at its -3 dB point
    with pytest.raises(SystemExit):
        model_bench.lp_tau(f[:50], h[:50])             # the -3 dB point beyond the run
    bad = h.copy()
    bad[7] = np.nan
    with pytest.raises(SystemExit):
        model_bench.lp_tau(f, bad)


def test_model_low_pass_known_answer_and_missing_line(tmp_path):
    """The model's comparator path (Icarus, tests/cases/lp_tb.sv): a step at the stage's input;
    with lp the low pass has covered 1 - 1/e of it one tau later and the comparator set at half
    of it decides tau ln 2 after the step; without lp at once. A file without lp_tau_ns loads
    and stops when lp is asked for; a garbled line stops the run."""
    base = [ln for ln in open(os.path.join(ROOT, "model", "params_tt.txt"))
            if not ln.startswith("lp_tau_ns")]
    tau = 52.0
    quiet = tmp_path / "nolp.txt"
    quiet.write_text("".join(base))
    lp = tmp_path / "lp.txt"
    lp.write_text("".join(base) + f"lp_tau_ns {tau}\n")
    vvp = str(tmp_path / "lp.vvp")
    model_records.compile_tb("lp_tb", [os.path.join(ROOT, "model", "amp_model.sv"),
                                       os.path.join(ROOT, "tests", "cases", "lp_tb.sv")], vvp)

    def run(params, *args):
        out = model_records.run_vvp(vvp, [f"+amp_params={params}"] + list(args), str(tmp_path))
        return {m.group(1): float(m.group(2))
                for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}
    r0 = run(quiet, "+lp=0")
    v0, v1 = r0["vod_start"], r0["vod_end"]
    assert v1 - v0 > 5e-3
    cvos = f"+cvos={-(v0 + v1) / 2:.9e}"
    assert run(quiet, "+lp=0", cvos)["t_dec_ns"] <= 4.0
    r1 = run(lp, "+lp=1", f"+t_ns={tau}", cvos)
    assert (r1["yf_at"] - v0) / (v1 - v0) == pytest.approx(1 - math.exp(-1), abs=0.015)
    assert r1["t_dec_ns"] == pytest.approx(tau * math.log(2), abs=3.0)
    with pytest.raises(RuntimeError):
        run(quiet, "+lp=1")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(base) + "lp_tau_ns fifty\n")
    with pytest.raises(RuntimeError):
        run(garbled, "+lp=0")


def test_own_offsets_and_failures():
    p = dict(P)
    a = model_records.a0(p)
    avgs = [0, 3, 10]
    d1 = 280.0
    d2 = d1 + model_records.cal_time_ns(3)
    d3 = d2 + model_records.cal_time_ns(10)
    good = [1, d1, d2, d3, 30, 33, 35, 0, 0, 0, 0.2e-3 * a, -1.5e-3 * a, 0.7e-3 * a]
    (seed, d, codes, off, why), = model_records.own_offsets(p, [good], avgs)
    assert why == [] and off[0] == pytest.approx(0.2e-3) and off[1] == pytest.approx(-1.5e-3)
    far = list(good)
    far[11] = -2.5e-3 * a
    late = list(good)
    late[3] = d3 + 100.0
    res = model_records.own_offsets(p, [far, late], avgs)
    assert res[0][4] == ["stage 2 offset beyond 2 mV"]
    assert res[1][4] == ["stage 3 late"]


def test_model_noise_source_known_answer_and_missing_lines(tmp_path):
    """The model stage's output noise rms against vn * sqrt(integral |G|^2) of its own
    equations (Icarus; two microseconds at 0.05 ns); a file without the noise lines runs quiet
    and stops when the noise is asked for."""
    base = [ln for ln in open(os.path.join(ROOT, "model", "params_tt.txt"))
            if not ln.startswith("noise_")]
    quiet = tmp_path / "quiet.txt"
    quiet.write_text("".join(base))
    noisy = tmp_path / "noisy.txt"
    noisy.write_text("".join(base) + "noise_vn 5e-09\nnoise_bw 7.5e8\n")
    vvp = str(tmp_path / "tone.vvp")
    model_records.compile_tb("tone_tb", [os.path.join(ROOT, "model", "amp_model.sv"),
                                         os.path.join(ROOT, "model", "tone_tb.sv")], vvp,
                             ["-Ptone_tb.DT_NS=0.05"])
    args = ["+amp_v=0", "+t_end_ns=4000", "+ts_ns=1"]
    model_records.run_vvp(vvp, [f"+amp_params={quiet}", f"+out={tmp_path / 'q.txt'}"] + args, str(tmp_path))
    assert np.std(np.loadtxt(tmp_path / "q.txt")[:, 2]) < 1e-12
    with pytest.raises(RuntimeError):
        model_records.run_vvp(vvp, [f"+amp_params={quiet}", "+noise_seed=5",
                                    f"+out={tmp_path / 'q2.txt'}"] + args, str(tmp_path))
    model_records.run_vvp(vvp, [f"+amp_params={noisy}", "+noise_seed=5",
                                f"+out={tmp_path / 'n.txt'}"] + args, str(tmp_path))
    rms = np.std(np.loadtxt(tmp_path / "n.txt")[200:, 2])
    p = model_records.read_params(str(noisy))
    want = model_records.decision_sigma(p, 1) * model_records.a0(p)
    assert rms == pytest.approx(want, rel=0.1)
