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
T_RST = 0.2e-6
T_DONE = (0.44e-6, 0.72e-6, 1.00e-6)
T_SIG = T_RST + 3.25e-6
T_END = T_SIG + 0.6e-6
T_CLKOFF_STOP = 1.17e-6          # the host's first left-out edge (spur_stopped)
T_CLKOFF_RUN = T_END + 80e-9     # after the record (spur)
CODES = (37, 23, 41)


def tone(t, f, amp, t0, t1):
    return np.where((t >= t0) & (t < t1), amp * np.sin(2 * math.pi * f * t), 0.0)


def record(g1=10.0, gc=1000.0, done3=True, stopped=False):
    """Input-referred lines after the last done: stage 1 2 uV at 25 MHz, the chain 3 uV at
    75 MHz; and, before it (during the search), a larger line at 50 MHz that must not count."""
    t = np.arange(int(round(T_END / DT)) + 1) * DT
    t_clkoff = T_CLKOFF_STOP if stopped else T_CLKOFF_RUN
    quiet = T_CLKOFF_STOP if stopped else T_DONE[2]
    vi = np.where(t >= T_SIG, 0.2e-3 * np.sin(2 * math.pi * 10e6 * (t - T_SIG)), 0.0)
    vo1 = g1 * (vi + tone(t, 25e6, 2e-6, quiet, T_SIG) + tone(t, 50e6, 50e-6, 0, quiet))
    vo3 = gc * (vi + tone(t, 75e6, 3e-6, quiet, T_SIG) + tone(t, 50e6, 50e-6, 0, quiet))
    vo1 = vo1 + 0.3e-3   # an offset: removed with the mean
    clk = np.where((((t - 10e-9) % 40e-9) < 20e-9) & (t < t_clkoff), VDD, 0.0)
    dec = [np.full_like(t, VDD)] * 3
    bits = [np.full_like(t, VDD if (c >> k) & 1 else 0.0) for c in CODES for k in range(6)]
    a = np.column_stack([t, vi, vo1, vo3, clk] + dec + bits)
    ev = {"vdd_end": VDD, "t_rst1": T_RST, "t_done1": T_DONE[0], "t_done2": T_DONE[1],
          "t_done3": T_DONE[2] if done3 else -1, "t_clkoff": t_clkoff,
          "hoststop": 1.0 if stopped else 0.0, "t_sig": T_SIG}
    return ev, a


@pytest.mark.parametrize("stopped", [False, True])
def test_known_answers(stopped):
    res = spur.measure(*record(stopped=stopped))
    tag = "_stopped" if stopped else ""
    assert [s["code"] for s in res["stages"]] == list(CODES)
    assert [s["done_ns"] for s in res["stages"]] == pytest.approx([240, 280, 280], abs=0.01)
    assert res["chain_done_ns"] == pytest.approx(800, abs=0.01)
    assert res["gain1_db"] == pytest.approx(20.0, abs=0.01)
    assert res["chain_gain_db"] == pytest.approx(60.0, abs=0.01)
    assert res["window_us"] == pytest.approx(2.0)
    assert res[f"spur1{tag}_uv"] == pytest.approx(2.0, rel=0.02)
    assert res[f"spur1{tag}_mhz"] == pytest.approx(25)
    assert res[f"spur_chain{tag}_uv"] == pytest.approx(3.0, rel=0.02)
    assert res[f"spur_chain{tag}_mhz"] == pytest.approx(75)
    other = "" if stopped else "_stopped"
    assert f"spur1{other}_uv" not in res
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


def test_a_clock_that_stops_where_it_should_not_fails():
    ev, a = record(stopped=True)
    ev["t_clkoff"] = T_DONE[2] - 40e-9      # stopped before the last done
    with pytest.raises(ValueError, match="does not stop between"):
        spur.measure(ev, a)
    ev, a = record()
    ev["t_clkoff"] = T_CLKOFF_STOP          # the running bench's clock stops
    with pytest.raises(ValueError, match="should keep it"):
        spur.measure(ev, a)
    ev, a = record()
    ev["hoststop"] = 0.5
    with pytest.raises(ValueError, match="hoststop"):
        spur.measure(ev, a)


def test_a_done_that_never_rose_fails():
    with pytest.raises(ValueError, match="stage 3"):
        spur.measure(*record(done3=False))


def test_missing_or_garbled_record_fails(tmp_path, capsys):
    assert spur.main(["spur.py", str(tmp_path)]) == 1
    (tmp_path / "spur_events.txt").write_text("event vdd_end 1.2\nevent t_rst1 oops\n")
    assert spur.main(["spur.py", str(tmp_path)]) == 1
    assert "cannot measure" in capsys.readouterr().err
