"""Short tests of the chain_drift summary: parsing a run's log, the step within a budget, the
worst seed in either order, and logs that must fail."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import chain_drift  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "chain_drift.py")


def log(out_lin, offset1=(-0.3, 0.2, -0.7)):
    """A run's log as the deck prints it: out_lin_mv and offset1_mv at 27, -20 and 85 C."""
    lines = ["code = 31", "code = 36", "code = 39"]
    for k, t in enumerate((27, -20, 85)):
        lines += [f"temp_c = {t}", f"offset1_mv = {offset1[k]}", "offset2_mv = 2.3",
                  "offset3_mv = 3.9", f"in3_mv = {out_lin[k] / 10}", f"out_mv = {out_lin[k]}",
                  f"out_lin_mv = {out_lin[k]}", "dc_gain = 10.4", "dc_gain = 10.5",
                  "dc_gain = 10.6", "null_steps = 1"]
        if t != 27:
            lines += ["drift1_mv = 0.1", "drift2_mv = -0.2", "drift3_mv = 0.05"]
    return "\n".join(lines) + "\n"


def test_parse_keeps_each_temperature_apart():
    r = chain_drift.parse("noise = line\n" + log((-2.0, -90.0, 160.0)))
    assert r[27.0]["out_lin_mv"] == -2.0
    assert r[-20.0]["out_lin_mv"] == -90.0
    assert r[85.0]["out_lin_mv"] == 160.0
    assert r[-20.0]["offset1_mv"] == 0.2 and r[85.0]["offset1_mv"] == -0.7
    assert r[85.0]["dc_gain"] == [10.4, 10.5, 10.6]


def test_step_known_answers():
    # 0 to +200 mV over 58 C: +125 mV is reached at 36.25 C
    assert chain_drift.step(0.0, 200.0, 58.0, 125.0) == pytest.approx(36.25)
    # -10 to -250 mV over 47 C: -125 mV at 115 / 240 of the span
    assert chain_drift.step(-10.0, -250.0, 47.0, 125.0) == pytest.approx(47.0 * 115 / 240)
    # within the budget at the end: the whole span; beyond it at 27 C already: none
    assert chain_drift.step(5.0, -100.0, 47.0, 125.0) == 47.0
    assert chain_drift.step(130.0, 0.0, 47.0, 125.0) == 0.0


def test_rule_takes_the_worst_seed_in_either_order():
    a = chain_drift.parse(log((0.0, -50.0, 200.0)))
    b = chain_drift.parse(log((0.0, -250.0, 100.0)))
    for runs in ({"s1": a, "s2": b}, {"s2": b, "s1": a}):
        r = chain_drift.rule(runs, 125.0)
        assert r[85.0] == (pytest.approx(36.25), "s1")
        assert r[-20.0] == (pytest.approx(23.5), "s2")


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(ValueError):
        chain_drift.parse(log((0.0, 1.0, 2.0)).replace("temp_c = 85", "temp_c = 80"))
    with pytest.raises(ValueError):
        chain_drift.parse(log((0.0, 1.0, 2.0)).replace("out_lin_mv = 2.0", "out_lin_mv = nan?"))
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    (tmp_path / "seed_1").mkdir()
    (tmp_path / "seed_1" / "run.log").write_text(log((0.0, 1.0, 2.0)).split("temp_c = 85")[0])
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0 and "85" in r.stderr


def test_the_whole_script(tmp_path):
    for s, o in (("seed_1", (0.0, -50.0, 200.0)), ("seed_2", (0.0, -250.0, 100.0))):
        (tmp_path / s).mkdir()
        (tmp_path / s / "run.log").write_text(log(o))
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "step_hot_c = 36.2 (seed_1)" in r.stdout
    assert "step_cold_c = 23.5 (seed_2)" in r.stdout
    assert "out_lin_mv = -250 to -50 (seed_2, seed_1)" in r.stdout
