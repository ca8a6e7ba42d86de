"""Short tests of the trim reach, step and bit-weight measurement."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dac  # noqa: E402

GAIN = 9.0
LSB = 0.49e-3


def record(step_at=None, big=None, gain=GAIN, drop=None, jumps=None, weights=None, offset=0.0):
    """A dac_codes.txt record. jumps: {code: extra} adds extra (V, input-referred) to every
    code above that code; weights: six bit weights in LSB (default 1, 2, 4, ... 32); offset:
    the stage's own input-referred offset (V), at every code."""
    jumps = dict(jumps or {})
    if step_at is not None:
        jumps[step_at] = big
    w = weights or [float(1 << k) for k in range(6)]
    lines = [f"gain_point 0.5e-3 {gain * 0.5e-3}", f"gain_point -0.5e-3 {-gain * 0.5e-3}"]
    for c in range(64):
        if c == drop:
            continue
        trim = LSB * (sum(w[k] for k in range(6) if (c >> k) & 1) - 31.5)
        trim += sum(v for at, v in jumps.items() if c > at) + offset
        lines.append(f"code {c} {gain * trim}")
    return lines


def test_known_answer():
    r = dac.measure(*dac.parse(record()))
    assert r["step_mv"] == pytest.approx(0.49, rel=1e-6)
    assert r["lsb_mv"] == pytest.approx(0.49, rel=1e-6)
    assert r["span_mv"] == pytest.approx(31.5 * 0.49, rel=1e-6)
    assert r["gain_vv"] == pytest.approx(GAIN)
    for k in range(6):
        assert r[f"bit{k}_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_gain_is_divided_out_not_multiplied():
    # the same trim through twice the gain gives the same input-referred figures
    r = dac.measure(*dac.parse(record(gain=2 * GAIN)))
    assert r["step_mv"] == pytest.approx(0.49, rel=1e-6)


def test_largest_step_found_low_and_high():
    for at in (3, 60):
        r = dac.measure(*dac.parse(record(step_at=at, big=0.3e-3)))
        assert r["step_mv"] == pytest.approx(0.79, rel=1e-6)
        assert r["step_code"] == at


def test_step_code_is_the_larger_jump_in_either_order():
    # two planted jumps: the larger wins whether it sits below or above the other
    lo_big = dac.measure(*dac.parse(record(jumps={9: 0.3e-3, 50: 0.2e-3})))
    assert lo_big["step_code"] == 9
    hi_big = dac.measure(*dac.parse(record(jumps={9: 0.2e-3, 50: 0.3e-3})))
    assert hi_big["step_code"] == 50
    # a falling step larger than any rising one is the largest step
    fall = dac.measure(*dac.parse(record(jumps={20: -1.5e-3, 40: 0.3e-3})))
    assert fall["step_code"] == 20
    assert fall["step_mv"] == pytest.approx(1.5 - 0.49, rel=1e-6)
    fall = dac.measure(*dac.parse(record(jumps={20: 0.3e-3, 40: -1.5e-3})))
    assert fall["step_code"] == 40


def test_planted_weight_error_found_at_its_bit_and_sign():
    # bit 3 two per cent heavy: the fit's LSB is (63 + 0.16) / 63 of the nominal one
    w = [float(1 << k) for k in range(6)]
    w[3] *= 1.02
    r = dac.measure(*dac.parse(record(weights=w)))
    lsb_fit = (63 + 0.16) / 63
    assert r["bit3_err_pct"] == pytest.approx(100 * (1.02 / lsb_fit - 1), rel=1e-6)
    for k in (0, 1, 2, 4, 5):
        assert r[f"bit{k}_err_pct"] == pytest.approx(100 * (1 / lsb_fit - 1), rel=1e-6)
    # bit 5 one per cent light: the mid-code step shrinks, bit 5's error is the negative one
    w = [float(1 << k) for k in range(6)]
    w[5] *= 0.99
    r = dac.measure(*dac.parse(record(weights=w)))
    errs = [r[f"bit{k}_err_pct"] for k in range(6)]
    assert min(range(6), key=lambda k: errs[k]) == 5 and errs[5] < 0
    assert all(e > 0 for e in errs[:5])


def test_heavy_msb_is_the_mid_code_step():
    w = [float(1 << k) for k in range(6)]
    w[5] *= 1.02
    r = dac.measure(*dac.parse(record(weights=w)))
    assert r["step_code"] == 31
    assert r["step_mv"] == pytest.approx(0.49 * (32 * 1.02 - 31), rel=1e-6)


def test_span_is_the_smaller_end_either_way():
    # a jump in the upper half shortens the lower reach, and the reverse
    up = dac.measure(*dac.parse(record(step_at=40, big=2e-3)))
    assert up["span_mv"] == pytest.approx(31.5 * 0.49 - 0.0, rel=1e-6)
    lo = dac.measure(*dac.parse(record(step_at=10, big=2e-3)))
    assert lo["span_mv"] == pytest.approx(31.5 * 0.49, rel=1e-6)
    mid = dac.measure(*dac.parse(record(step_at=31, big=-2e-3)))
    # the jump sits at mid-code: the stage's zero stays, the upper end loses the 2 mV
    assert mid["span_mv"] == pytest.approx(31.5 * 0.49 - 2.0, rel=1e-6)


def test_span_is_measured_from_the_stage_zero_not_the_mid_code():
    # the stage's own offset moves every code alike: the mid-code reach would not see it, the
    # reach from the stage's zero loses it at one end (the lower end for a positive offset)
    pos = dac.measure(*dac.parse(record(offset=1.0e-3)))
    assert pos["span_mv"] == pytest.approx(31.5 * 0.49 - 1.0, rel=1e-6)
    neg = dac.measure(*dac.parse(record(offset=-0.5e-3)))
    assert neg["span_mv"] == pytest.approx(31.5 * 0.49 - 0.5, rel=1e-6)
    # an offset beyond an end leaves no reach on that side: a negative span
    far = dac.measure(*dac.parse(record(offset=20e-3)))
    assert far["span_mv"] < 0


def test_missing_code_fails():
    with pytest.raises(ValueError):
        dac.measure(*dac.parse(record(drop=17)))


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        dac.parse(["code 3 abc"])
    with pytest.raises(ValueError):
        dac.parse(["stray text"])
    with pytest.raises(ValueError):
        dac.parse(["code 3 nan"])
    with pytest.raises(ValueError):
        dac.parse(["gain_point 0.5e-3 inf"])
    with pytest.raises(ValueError):
        dac.parse(["code 3 0.1", "code 3 0.2"])


def test_script_fails_without_record(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "dac.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "step_mv" not in r.stdout


def test_script_fails_on_a_cut_record(tmp_path):
    (tmp_path / "dac_codes.txt").write_text("\n".join(record()[:40]) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "dac.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "step_mv" not in r.stdout


def test_script_prints_every_figure(tmp_path):
    w = [float(1 << k) for k in range(6)]
    w[2] *= 0.97
    (tmp_path / "dac_codes.txt").write_text("\n".join(record(weights=w)) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "dac.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0
    got = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert set(got) == set(dac.FIGURES)
    # bit 2 light: the steps where it turns off (codes 7, 15, ... 55) are the large ones
    assert int(got["step_code"]) % 8 == 7
    assert float(got["bit2_err_pct"]) < 0
