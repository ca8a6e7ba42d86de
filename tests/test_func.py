"""Short tests of the whole-stage measurement (func and cal benches): known answers, the
gate on gain_db, and records that must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import func  # noqa: E402

VDD = 1.2
DT = 0.1e-9
T_RST, T_DONE, T_SIG = 1.0e-6, 1.28e-6, 3.6e-6
T_END = T_SIG + 1.0e-6


def record(gain=10.0, vi_amp=0.01, offset_in=0.5e-3, pre_in=3e-3, spur_in=2e-6, code=37,
           done=True, undecided_at=None):
    t = np.arange(int(round(T_END / DT)) + 1) * DT
    vi = np.where(t >= T_SIG, vi_amp * np.sin(2 * math.pi * 10e6 * (t - T_SIG)), 0.0)
    vo = gain * vi
    vo = vo + np.where(t < T_RST, gain * pre_in, gain * offset_in)
    vo = vo + gain * spur_in * np.sin(2 * math.pi * 25e6 * t)
    clk = np.where(((t - 10e-9) % 40e-9) < 20e-9, VDD, 0.0)
    dec = np.full_like(t, VDD)
    if undecided_at is not None:
        dec[np.abs(t - undecided_at) < 2e-9] = 0.5 * VDD
    bits = [np.full_like(t, VDD if (code >> k) & 1 else 0.0) for k in range(6)]
    a = np.column_stack([t, vo, vi, clk, dec] + bits)
    ev = {"vdd_end": VDD, "t_rst": T_RST, "t_done": T_DONE if done else -1, "t_sig": T_SIG}
    return ev, a


def test_known_answers():
    res = func.measure(*record())
    assert res["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert res["offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert res["offset_pre_mv"] == pytest.approx(3.0, abs=0.01)
    assert res["spur_uv"] == pytest.approx(2.0, rel=0.02)
    assert res["code"] == 37
    assert res["done_ns"] == pytest.approx(280.0, abs=0.01)
    assert res["metastable"] == 0


def test_a_factor_of_two_in_gain_shows():
    assert func.measure(*record(gain=20.0))["gain_db"] == pytest.approx(26.02, abs=0.01)


def test_offset_sign_is_kept():
    assert func.measure(*record(offset_in=-0.7e-3))["offset_mv"] == pytest.approx(-0.7, abs=0.01)


def test_no_gain_when_offset_outside_limit():
    res = func.measure(*record(offset_in=2.5e-3))
    assert "gain_db" not in res and res["offset_mv"] == pytest.approx(2.5, abs=0.01)
    res = func.measure(*record(offset_in=-2.5e-3))
    assert "gain_db" not in res


def test_no_gain_when_done_never_rose():
    res = func.measure(*record(done=False))
    assert "gain_db" not in res and "done_ns" not in res


def test_undecided_comparator_is_counted():
    # a rising clock edge at 10 ns + 40 ns k; 1.13 us is one of them
    assert func.measure(*record(undecided_at=1.13e-6))["metastable"] == 1


def test_missing_and_garbled_records_fail(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "func.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "gain_db" not in r.stdout
    (tmp_path / "func_events.txt").write_text("event vdd_end 1.2\nevent t_rst\n")
    with pytest.raises(ValueError):
        func.read_events(str(tmp_path / "func_events.txt"))


def test_quiet_window_is_whole_microseconds_before_the_tone():
    # T_SIG - (T_DONE + 0.2 us) = 2.12 us: two whole units; a spur at 1.5 MHz is a whole
    # number of periods in 2 us and is read at its amplitude
    ev, a = record(spur_in=0.0)
    t = a[:, 0]
    a[:, 1] += 10.0 * 3e-6 * np.sin(2 * math.pi * 1.5e6 * t) * (t < T_SIG)
    assert func.measure(ev, a)["spur_uv"] == pytest.approx(3.0, rel=0.02)
    # less than a whole microsecond before the tone fails
    ev, a = record()
    ev["t_sig"] = T_DONE + 0.2e-6 + 0.9e-6
    with pytest.raises(ValueError):
        func.measure(ev, a)
