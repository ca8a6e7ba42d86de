"""Short tests of the spur bench's measurement (tools/spur.py): lines of known size and
frequency in each window, gains, and records that must fail."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import spur  # noqa: E402

VDD = 1.2
DT = 0.1e-9
T_RST = 1.0e-6
T_DONE = (1.24e-6, 1.52e-6, 1.80e-6)
T_CLKOFF, T_SIG = 4.17e-6, 6.46e-6
T_END = T_SIG + 0.6e-6
CODES = (37, 23, 41)


def tone(t, f, amp, t0, t1):
    return np.where((t >= t0) & (t < t1), amp * np.sin(2 * math.pi * f * t), 0.0)


def record(g1=10.0, gc=1000.0, done3=True):
    """Input-referred lines: stage 1 2 uV at 25 MHz with the clock running, 0.1 uV at 50 MHz
    with it stopped; the chain 3 uV at 75 MHz and 0.2 uV at 25 MHz."""
    t = np.arange(int(round(T_END / DT)) + 1) * DT
    vi = np.where(t >= T_SIG, 0.2e-3 * np.sin(2 * math.pi * 10e6 * (t - T_SIG)), 0.0)
    vo1 = g1 * (vi + tone(t, 25e6, 2e-6, 0, T_CLKOFF) + tone(t, 50e6, 0.1e-6, T_CLKOFF, T_SIG))
    vo3 = gc * (vi + tone(t, 75e6, 3e-6, 0, T_CLKOFF) + tone(t, 25e6, 0.2e-6, T_CLKOFF, T_SIG))
    vo1 = vo1 + 0.3e-3   # offsets: removed with the mean
    clk = np.where((((t - 10e-9) % 40e-9) < 20e-9) & (t < T_CLKOFF), VDD, 0.0)
    dec = [np.full_like(t, VDD)] * 3
    bits = [np.full_like(t, VDD if (c >> k) & 1 else 0.0) for c in CODES for k in range(6)]
    a = np.column_stack([t, vi, vo1, vo3, clk] + dec + bits)
    ev = {"vdd_end": VDD, "t_rst1": T_RST, "t_done1": T_DONE[0], "t_done2": T_DONE[1],
          "t_done3": T_DONE[2] if done3 else -1, "t_clkoff": T_CLKOFF, "t_sig": T_SIG}
    return ev, a


def test_known_answers():
    res = spur.measure(*record())
    assert [s["code"] for s in res["stages"]] == list(CODES)
    assert [s["done_ns"] for s in res["stages"]] == pytest.approx([240, 280, 280], abs=0.01)
    assert res["chain_done_ns"] == pytest.approx(800, abs=0.01)
    assert res["gain1_db"] == pytest.approx(20.0, abs=0.01)
    assert res["chain_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert res["window_running_us"] == pytest.approx(2.0)
    assert res["window_stopped_us"] == pytest.approx(2.0)
    assert res["spur1_uv"] == pytest.approx(2.0, rel=0.02) and res["spur1_mhz"] == pytest.approx(25)
    assert res["spur_chain_uv"] == pytest.approx(3.0, rel=0.02) and res["spur_chain_mhz"] == pytest.approx(75)
    assert res["spur1_stopped_uv"] == pytest.approx(0.1, rel=0.02)
    assert res["spur1_stopped_mhz"] == pytest.approx(50)
    assert res["spur_chain_stopped_uv"] == pytest.approx(0.2, rel=0.02)
    assert res["spur_chain_stopped_mhz"] == pytest.approx(25)
    assert res["metastable"] == 0


def test_a_factor_of_two_in_gain_shows():
    # the same output lines with twice the gain are half the input-referred line
    ev, a = record()
    a2 = a.copy()
    a2[:, spur.COL_VI] = a[:, spur.COL_VI] / 2
    res = spur.measure(ev, a2)
    assert res["gain1_db"] == pytest.approx(26.02, abs=0.01)
    assert res["spur1_uv"] == pytest.approx(1.0, rel=0.02)
    assert res["spur_chain_uv"] == pytest.approx(1.5, rel=0.02)


def test_a_done_that_never_rose_fails():
    with pytest.raises(ValueError, match="stage 3"):
        spur.measure(*record(done3=False))


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    assert spur.main(["spur.py", str(tmp_path)]) == 1
    (tmp_path / "spur_events.txt").write_text("event vdd_end 1.2\nevent t_rst1 oops\n")
    assert spur.main(["spur.py", str(tmp_path)]) == 1
    assert "cannot measure" in capsys.readouterr().err
