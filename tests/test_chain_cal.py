"""Short tests of the chain calibration measurement (chain_cal bench): a three-stage record with
known gains, offsets, codes and done times; the gate on chain_gain_db; records that must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import chain_cal  # noqa: E402

VDD = 1.08
DT = 0.1e-9
T_RST1 = 1.009e-6
# done after its own reset release: the 7th rising clock edge (clock edges at 10 ns + 40 ns k)
DONE_AFTER = (241e-9, 280.5e-9, 280.5e-9)
# first code change after the reset release: the second rising edge after it
FIRST_MOVE = (41.3e-9, 80.3e-9, 80.3e-9)
T_SIG = T_RST1 + 1.0e-6 + 2.2e-6
T_END = T_SIG + 1.0e-6
# unequal stage gains, so that a swapped stage or a factor of two shows
GAINS = (10.0, 8.0, 12.0)
CODES = (37, 20, 45)


def record(own_pre=(3e-3, -1.5e-3, 2e-3), after=(0.2e-3, -0.4e-3, 0.3e-3), vi_amp=0.1e-3,
           done=(True, True, True)):
    """own_pre: each stage's own offset at the reset code (input-referred); after: each stage's
    output after the last done divided by its gain."""
    t = np.arange(int(round(T_END / DT)) + 1) * DT
    rel, dn = [], []
    r = T_RST1
    for k in range(3):
        rel.append(r)
        d = r + DONE_AFTER[k] if done[k] and r > 0 else -1.0
        dn.append(d)
        r = d
    vi_tone = np.where(t >= T_SIG, vi_amp * np.sin(2 * math.pi * 10e6 * (t - T_SIG)), 0.0)
    vo, bits = [], []
    prev_dc, prev_tone = np.zeros_like(t), vi_tone
    for k in range(3):
        g = GAINS[k]
        move = rel[k] + FIRST_MOVE[k] if rel[k] > 0 else np.inf
        end = dn[k] if dn[k] > 0 else np.inf
        dc = np.full_like(t, 0.25)                          # saturated while upstream searches
        at_reset = (t >= (rel[k] if k else 0.0)) & (t < move)
        dc[at_reset] = g * (own_pre[k] + prev_dc[at_reset])
        searching = (t >= move) & (t < end)
        dc[searching] = g * 4e-3 * np.sign(np.sin(2 * math.pi * t[searching] / 80e-9))
        dc[t >= end] = g * after[k]
        tone = g * prev_tone
        vo.append(dc + tone)
        code = np.where(t < move, 32, np.where(t < end, 16, CODES[k]))
        bits += [np.where((code >> b) & 1, VDD, 0.0) for b in range(6)]
        prev_dc, prev_tone = dc, tone
    clk = np.where(((t - 10e-9) % 40e-9) < 20e-9, VDD, 0.0)
    dec = [np.full_like(t, VDD) for _ in range(3)]
    a = np.column_stack([t, vi_tone] + vo + [clk] + dec + bits)
    ev = {"vdd_end": VDD, "t_rst1": T_RST1, "t_done1": dn[0], "t_done2": dn[1],
          "t_done3": dn[2], "t_sig": T_SIG}
    return ev, a


def test_known_answers():
    stages, chain = chain_cal.measure(*record())
    for k, s in enumerate(stages):
        assert s["code"] == CODES[k]
        assert s["done_ns"] == pytest.approx(1e9 * DONE_AFTER[k], abs=0.01)
        assert s["stage_gain_db"] == pytest.approx(20 * math.log10(GAINS[k]), abs=0.01)
        assert s["metastable"] == 0
    assert [s["own_offset_pre_mv"] for s in stages] == pytest.approx([3.0, -1.5, 2.0], abs=0.01)
    # what each SAR sees before its search: its own offset plus the previous stage's output
    # (stage 1's 0.2 mV residual times 10 at stage 2; stage 2's -0.4 mV times 8 at stage 3)
    assert [s["offset_pre_mv"] for s in stages] == pytest.approx([3.0, 0.5, -1.2], abs=0.01)
    assert [s["offset_mv"] for s in stages] == pytest.approx([0.2, -0.4, 0.3], abs=0.01)
    assert chain["chain_done_ns"] == pytest.approx(1e9 * sum(DONE_AFTER), abs=0.01)
    assert chain["chain_gain_db"] == pytest.approx(20 * math.log10(960.0), abs=0.01)


def test_signs_are_kept():
    stages, _ = chain_cal.measure(*record(own_pre=(-3e-3, 1.5e-3, -2e-3),
                                          after=(-0.2e-3, 0.4e-3, -0.3e-3)))
    assert [s["own_offset_pre_mv"] for s in stages] == pytest.approx([-3.0, 1.5, -2.0], abs=0.01)
    assert [s["offset_mv"] for s in stages] == pytest.approx([-0.2, 0.4, -0.3], abs=0.01)


def test_no_chain_gain_when_an_offset_is_outside_the_limit():
    stages, chain = chain_cal.measure(*record(after=(0.2e-3, 2.5e-3, 0.3e-3)))
    assert "chain_gain_db" not in chain
    assert stages[1]["offset_mv"] == pytest.approx(2.5, abs=0.01)


def test_a_stage_whose_done_never_rose():
    stages, chain = chain_cal.measure(*record(done=(True, False, False)))
    assert "done_ns" in stages[0] and "done_ns" not in stages[1]
    # stage 3 never left reset: no done, no offset before its search
    assert "done_ns" not in stages[2] and "offset_pre_mv" not in stages[2]
    assert "chain_gain_db" not in chain and "chain_done_ns" not in chain
    assert all("offset_mv" not in s for s in stages)


def test_reset_code_window_must_follow_the_previous_done():
    code = np.where(np.arange(1000) < 500, 32, 16)
    t = np.arange(1000) * DT
    with pytest.raises(ValueError):
        chain_cal.pre_window(t, code, 10e-9, 30e-9)
    t0, t1 = chain_cal.pre_window(t, code, 10e-9, 0.0)
    assert (t0, t1) == pytest.approx((7e-9, 47e-9), abs=1e-12)


def test_missing_and_garbled_records_fail(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "chain_cal.py"),
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0 and "chain_gain_db" not in r.stdout
    (tmp_path / "chain_events.txt").write_text(
        "event vdd_end 1.08\nevent t_rst1 1e-6\nevent t_done1 1.2e-6\nevent t_done2 1.5e-6\n"
        "event t_sig 4e-6\n")
    with pytest.raises(ValueError):
        chain_cal.read_events(str(tmp_path / "chain_events.txt"), chain_cal.EVENTS)
    (tmp_path / "chain_events.txt").write_text(
        "event vdd_end 1.08\nevent t_rst1 1e-6\nevent t_done1 1.2e-6\nevent t_done2 1.5e-6\n"
        "event t_done3 1.8e-6\nevent t_sig 4e-6\n")
    # a wave record with one column missing
    (tmp_path / "chain_wave.txt").write_text(
        "\n".join(" ".join(["0"] * (chain_cal.NCOLS - 1)) for _ in range(40)) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "chain_cal.py"),
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0 and "cannot measure" in r.stderr


def test_the_whole_script_prints_each_stage(tmp_path):
    ev, a = record()
    (tmp_path / "chain_events.txt").write_text("".join(f"event {k} {v}\n" for k, v in ev.items()))
    np.savetxt(tmp_path / "chain_wave.txt", a)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "chain_cal.py"),
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.split("\n")
    assert [ln for ln in lines if ln.startswith("code = ")] == ["code = 37", "code = 20",
                                                                "code = 45"]
    assert sum(ln.startswith("offset_mv = ") for ln in lines) == 3
    assert any(ln.startswith("chain_gain_db = 59.6") for ln in lines)


def test_one_decision_a_bit_is_counted_as_such():
    stages, _ = chain_cal.measure(*record())
    for s in stages:
        assert s["decisions_per_bit"] == 1
        assert s["split_bits"] == 0
        assert s["positive"] == [1] * 6      # the record's comparators say positive throughout


def clocked(n, pattern, vdd=VDD, t_rel=15e-9):
    """A clock of 40 ns (rising at 10 ns + 40 ns k) and a decision that takes pattern[j] (0/1)
    in the period before the j-th deciding edge; done 0.4 ns after edge 1 + 6 n."""
    dt = 0.1e-9
    t_done = 10e-9 + 40e-9 * (1 + 6 * n) + 0.4e-9
    t = np.arange(int(round((t_done + 60e-9) / dt))) * dt
    clk = np.where(((t - 10e-9) % 40e-9) < 20e-9, vdd, 0.0)
    dec = np.zeros_like(t)
    for j, p in enumerate(pattern):
        edge = 10e-9 + 40e-9 * (2 + j)           # the first edge after release takes it
        dec[(t > edge - 30e-9) & (t <= edge + 5e-9)] = vdd * p
    return t, clk, dec, t_rel, t_done


def test_counted_decisions_bit_by_bit_in_either_order():
    # N = 4: bit 5 all positive, bit 4 split 3:1, bit 3 split 1:3, bits 2..0 none, one, all
    pat = [1, 1, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1, 1, 1, 1]
    t, clk, dec, t_rel, t_done = clocked(4, pat)
    n, pos = chain_cal.decision_counts(t, clk, dec, VDD, t_rel, t_done)
    assert n == 4 and pos == [4, 3, 1, 0, 1, 4]
    t, clk, dec, t_rel, t_done = clocked(4, pat[::-1])
    n, pos = chain_cal.decision_counts(t, clk, dec, VDD, t_rel, t_done)
    assert n == 4 and pos == [4, 1, 0, 1, 3, 4]


def test_settling_decisions_are_not_counted():
    # S = 2, N = 2: each bit's two settling decisions say the opposite of its two counted ones
    pat = []
    for counted in ([1, 1], [0, 0], [1, 0], [0, 1], [1, 1], [0, 0]):
        pat += [1 - counted[0], 1 - counted[1]] + counted
    t, clk, dec, t_rel, t_done = clocked(4, pat)
    n, pos = chain_cal.decision_counts(t, clk, dec, VDD, t_rel, t_done, settle=2)
    assert n == 2 and pos == [2, 0, 1, 1, 2, 0]
    with pytest.raises(ValueError):
        chain_cal.decision_counts(t, clk, dec, VDD, t_rel, t_done, settle=4)


def test_a_count_that_is_not_six_bits_fails():
    t, clk, dec, t_rel, t_done = clocked(2, [0] * 12)
    with pytest.raises(ValueError):
        chain_cal.decision_counts(t, clk, dec, VDD, t_rel, t_done - 40e-9)


def test_two_calibrated_stages_and_a_load():
    ev, a = record()
    ev["calibrated"] = 2.0
    stages, chain = chain_cal.measure(ev, a)
    assert len(stages) == 2
    assert chain["chain_done_ns"] == pytest.approx(1e9 * (DONE_AFTER[0] + DONE_AFTER[1]), abs=0.01)
    # the chain's gain is stage 2's output over vi: 10 x 8
    assert chain["chain_gain_db"] == pytest.approx(20 * math.log10(80.0), abs=0.01)
    ev["calibrated"] = 4.0
    with pytest.raises(ValueError):
        chain_cal.measure(ev, a)
