"""Post-processing of the chain_cal bench: three stages cascaded DC-coupled, each calibrated in
turn by its own SAR (stage k leaves reset on stage k-1's done), then a 10 MHz tone.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  chain_events.txt  lines "event NAME VALUE": vdd_end, t_rst1, t_done1..t_done3, t_sig (s)
  chain_wave.txt    wrdata, single scale: t, vi, vo1, vo2, vo3, clk, dec1..dec3, b10..b15,
                    b20..b25, b30..b35 (vi and vo differential)
Stage k's reset release is t_rst1 for stage 1 and t_done(k-1) for the others: done1 and done2
are the nets rst2_n and rst3_n. An optional event "calibrated" (1 to 3, default 3) gives how
many stages the bench calibrates: the noise_cal bench calibrates two, fed through stage 1,
and keeps stage 3 as a load at its reset code; only those stages are measured, and the chain's
gain is then the last calibrated stage's output over vi. Optional events "settle1" to
"settle3" (default 0) give each stage's settling clocks a bit, whose decisions the SAR does not
count.

Prints, for each stage in order (stage = k, then each name once a stage):
  code               its final trim code
  done_ns            its done after its own reset release
  stage_gain_db      its gain at 10 MHz from the tone, vo_k over vo_k-1 (vo_0 = vi)
  offset_pre_mv      before its own search, at the reset code: vo_k / G_k
  own_offset_pre_mv  the same less the previous stage's output: vo_k / G_k - vo_k-1, the
                     stage's own offset at the reset code
  offset_mv          after the last done, in the quiet window: vo_k / G_k
  metastable         decisions between 0.3 and 0.7 vdd at the SAR's rising clock edges from its
                     reset release to its done (design review F9)
  decisions_per_bit  N: the comparator decisions the SAR counted for each bit, from the rising
                     clock edges after its reset release (the first takes the release, then
                     6 (S + N), S settling and N counted a bit; the last sets done)
  split_bits         the bits whose N decisions were not all alike (the noise flipped them)
  positive           for each bit, MSB first, how many of its N decisions were positive
Offsets are referred to the stage's own input: its differential output divided by its own
gain G_k (the 10 MHz gain from the tone; the stage's bandwidth is above 150 MHz), so each is
what that stage's SAR sees and trims: its own offset plus the previous stage's output.
Then chain_done_ns (the last done after stage 1's reset release) and, only if every done rose
and every stage's offset after is inside +-2 mV, chain_gain_db (vo3 over vi at 10 MHz).
Exits non-zero if it cannot measure.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from func import (F_SIG, OFFSET_LIMIT_MV, TONE_PERIODS, codes,  # noqa: E402
                  metastable, quiet_window, read_events)
from spectrum import harmonic, read_columns, window  # noqa: E402

STAGES = 3
EVENTS = ("vdd_end", "t_rst1", "t_done1", "t_done2", "t_done3", "t_sig")
NCOLS = 1 + 1 + STAGES + 1 + STAGES + 6 * STAGES
COL_VI = 1
COL_VO = 2                     # vo1; vo_k at COL_VO + k - 1
COL_CLK = COL_VO + STAGES
COL_DEC = COL_CLK + 1          # dec1; dec_k at COL_DEC + k - 1
COL_B = COL_DEC + STAGES       # b10; stage k's b0 at COL_B + 6 (k - 1)
CLK_PERIOD = 40e-9             # the SAR clock (25 MHz)
PRE_GUARD = 3e-9               # the reset-code window ends this long before the first new code
PRE_SETTLE = 20e-9             # and starts at least this long after the previous stage's done


def pre_window(t, code, t_rel, settle_from):
    """One SAR clock period at the reset code: it ends PRE_GUARD before the first code change
    after t_rel (the reset release) and may not start before settle_from."""
    i_rel = int(np.searchsorted(t, t_rel))
    if i_rel >= len(t):
        raise ValueError("the reset release lies after the record")
    moved = np.flatnonzero(code[i_rel:] != code[i_rel])
    if len(moved) == 0:
        raise ValueError("the code never left its reset value")
    t1 = t[i_rel + moved[0]] - PRE_GUARD
    t0 = t1 - CLK_PERIOD
    if t0 < settle_from:
        raise ValueError(f"the reset-code window starts at {t0:.4g} s, before {settle_from:.4g} s")
    return t0, t1


def decision_counts(t, clk, dec, vdd, t_rel, t_done, settle=0):
    """The comparator decisions the SAR counted, bit by bit, MSB first: the rising clock
    edges in (t_rel, t_done], less the first (it takes the reset release onto the clock);
    the rest are 6 (S + N), S settling then N counted for each bit. Returns
    (N, [positive decisions of each bit])."""
    half = 0.5 * vdd
    edges = np.flatnonzero((clk[:-1] < half) & (clk[1:] >= half))
    edges = [i for i in edges if t_rel < t[i] <= t_done]
    if len(edges) < 7:
        raise ValueError(f"{len(edges)} clock edges between release and done, fewer than 7")
    deciding = edges[1:]
    if len(deciding) % 6:
        raise ValueError(f"{len(deciding)} deciding edges is not six bits' worth")
    per = len(deciding) // 6
    n = per - settle
    if n < 1:
        raise ValueError(f"{per} edges a bit, not more than {settle} settling")
    pos = [int(sum(dec[i] > half for i in deciding[b * per + settle:(b + 1) * per]))
           for b in range(6)]
    return n, pos


def measure(ev, a):
    t = a[:, 0]
    vdd = ev["vdd_end"]
    cal = int(ev.get("calibrated", STAGES))
    if not 1 <= cal <= STAGES or cal != ev.get("calibrated", STAGES):
        raise ValueError(f"calibrated = {ev.get('calibrated')} is not 1 to {STAGES}")
    v = [a[:, COL_VI]] + [a[:, COL_VO + k] for k in range(STAGES)]   # vo_0 = vi, vo_1..vo_3
    # amplitudes at 10 MHz over the last whole periods of the tone
    t1 = t[-1]
    t0 = t1 - TONE_PERIODS / F_SIG
    if t0 < ev["t_sig"]:
        raise ValueError("the tone is shorter than the measured periods")
    amp = [abs(harmonic(*window(t, x, t0, t1), F_SIG)) for x in v]
    if min(amp) <= 0:
        raise ValueError("no tone")
    gain = [amp[k + 1] / amp[k] for k in range(cal)]
    t_rel = [ev["t_rst1"]] + [ev[f"t_done{k}"] for k in range(1, cal)]
    t_done = [ev[f"t_done{k}"] for k in range(1, cal + 1)]
    stages = []
    for k in range(cal):
        s = {"stage_gain_db": 20 * math.log10(gain[k])}
        code = codes(a, vdd, COL_B + 6 * k)
        s["code"] = int(code[-1])
        if t_done[k] > t_rel[k] > 0:
            s["done_ns"] = 1e9 * (t_done[k] - t_rel[k])
            s["metastable"] = metastable(t, a[:, COL_CLK], a[:, COL_DEC + k], vdd,
                                         t_rel[k], t_done[k])
            try:
                n, pos = decision_counts(t, a[:, COL_CLK], a[:, COL_DEC + k], vdd,
                                         t_rel[k], t_done[k], int(ev.get(f"settle{k + 1}", 0)))
            except ValueError as e:
                s["count_note"] = str(e)
            else:
                s["decisions_per_bit"] = n
                s["split_bits"] = sum(0 < p < n for p in pos)
                s["positive"] = pos
        if t_rel[k] > 0:
            settle_from = t[0] if k == 0 else t_rel[k] + PRE_SETTLE
            try:
                p0, p1 = pre_window(t, code, t_rel[k], settle_from)
            except ValueError as e:
                s["pre_note"] = str(e)
            else:
                own = float(np.mean(window(t, v[k + 1], p0, p1)[1])) / gain[k]
                before = float(np.mean(window(t, v[k], p0, p1)[1]))
                s["offset_pre_mv"] = 1e3 * own
                s["own_offset_pre_mv"] = 1e3 * (own - before)
        stages.append(s)
    chain = {}
    all_done = all("done_ns" in s for s in stages)
    if all_done:
        chain["chain_done_ns"] = 1e9 * (t_done[-1] - t_rel[0])
        q0, q1 = quiet_window(t_done[-1], ev["t_sig"])
        for k, s in enumerate(stages):
            s["offset_mv"] = 1e3 * float(np.mean(window(t, v[k + 1], q0, q1)[1])) / gain[k]
        if all(abs(s["offset_mv"]) <= OFFSET_LIMIT_MV for s in stages):
            chain["chain_gain_db"] = 20 * math.log10(amp[cal] / amp[0])
    return stages, chain


STAGE_FIGURES = ("code", "done_ns", "stage_gain_db", "offset_pre_mv", "own_offset_pre_mv",
                 "offset_mv", "metastable", "decisions_per_bit", "split_bits")


def fmt(k, v):
    return f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}"


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        ev = read_events(os.path.join(folder, "chain_events.txt"), EVENTS)
        a = read_columns(os.path.join(folder, "chain_wave.txt"), NCOLS)
        stages, chain = measure(ev, a)
    except ValueError as e:
        print(f"chain_cal: cannot measure: {e}", file=sys.stderr)
        return 1
    for n, s in enumerate(stages, 1):
        print(f"stage = {n}")
        for k in STAGE_FIGURES:
            if k in s:
                print(fmt(k, s[k]))
        for p in s.get("positive", []):
            print(f"positive = {p}")
        if "count_note" in s:
            print(f"chain_cal: stage {n}: no decision count: {s['count_note']}", file=sys.stderr)
        if "done_ns" not in s:
            print(f"chain_cal: stage {n}: done never rose after its reset release", file=sys.stderr)
        if "pre_note" in s:
            print(f"chain_cal: stage {n}: no offset before its search: {s['pre_note']}",
                  file=sys.stderr)
    for k in ("chain_done_ns", "chain_gain_db"):
        if k in chain:
            print(fmt(k, chain[k]))
    if "chain_gain_db" not in chain:
        print("chain_cal: no chain gain: a done never rose or an offset after is outside "
              f"+-{OFFSET_LIMIT_MV} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
