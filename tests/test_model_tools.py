"""Short tests of the model's bench and records scripts: known answers for the parameters taken
from Y-parameters, the gain by the equations, the input referral and failures of the chain's
calibration record, the spectrum lines; garbled or missing inputs fail."""
import math
import os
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


def test_vote_sigma_size_avg_and_time():
    assert model_records.vote_sigma(1e-3, 0) == 1e-3
    assert model_records.vote_sigma(1e-3, 4) == pytest.approx(math.sqrt(math.pi / 2) * 1e-3 / 4)
    # room: 2 - 0.25 - 3 * 0.2 = 1.15 mV; 3 * 1.2533 * sigma / sqrt(N) <= 1.15 mV:
    # sigma 7.7 mV needs N >= 633 (avg 10), 5 mV N >= 267 (avg 9)
    assert model_records.size_avg(7.7e-3, 0.2e-3) == 10
    assert model_records.size_avg(5e-3, 0.2e-3) == 9
    assert model_records.size_avg(0.08e-3, 0.2e-3) == 0
    assert model_records.size_avg(50e-3, 0.2e-3) is None
    assert model_records.cal_time_ns(0) == pytest.approx(280.0)
    assert model_records.cal_time_ns(10) == pytest.approx((1 + 6 * 1024) * 40.0)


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
