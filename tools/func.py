"""Post-processing of the func (and cal) bench: the whole stage after calibration.

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  func_events.txt  lines "event NAME VALUE": vdd_end, t_rst, t_done, t_sig (seconds)
  func_wave.txt    wrdata, single scale: t, vo, vi, clk, dec, b0..b5 (vo, vi differential)
Prints code, done_ns, offset_pre_mv (before the search, at the reset code), offset_mv
(after done), spur_uv, metastable (decisions between 0.3 and 0.7 vdd at the SAR's rising
clock edges from reset release to done) and, only if done rose and the offset after done
is inside +-2 mV, gain_db. Exits non-zero if it cannot measure.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import harmonic, largest_line, read_columns, window  # noqa: E402

F_SIG = 10e6          # tone frequency
TONE_PERIODS = 5      # whole periods measured at the end of the tone
QUIET_DELAY = 0.2e-6  # after done, before the quiet window
QUIET_UNIT = 1.0e-6   # the quiet window is a whole number of these (whole periods of 25 MHz
                      # and of the 1 MHz bins): as many as fit before the tone, at least one
SPUR_BAND = (1e6, 100e6)
OFFSET_LIMIT_MV = 2.0
PRE_WINDOW = (0.3e-6, 0.05e-6)   # before reset release: the reset code's offset
META_BAND = (0.3, 0.7)           # of vdd: an undecided comparator output
NCOLS = 11


EVENTS = ("vdd_end", "t_rst", "t_done", "t_sig")


def read_events(path, required=EVENTS):
    """Events written by a bench's control block, as {name: seconds or volts}; every name in
    `required` must be there."""
    if not os.path.exists(path):
        raise ValueError(f"no event file {path}")
    ev = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3 or parts[0] != "event":
                raise ValueError(f"{path}:{n}: cannot read: {line.strip()}")
            try:
                ev[parts[1]] = float(parts[2])
            except ValueError:
                raise ValueError(f"{path}:{n}: not a number: {line.strip()}") from None
    for k in required:
        if k not in ev:
            raise ValueError(f"{path}: no event {k}")
    return ev


def codes(a, vdd, col=5):
    """The 6-bit code at every sample, from columns col (b0) to col + 5 (b5)."""
    bits = a[:, col:col + 6] > 0.5 * vdd
    return (bits * (1 << np.arange(6))).sum(axis=1).astype(int)


def metastable(t, clk, dec, vdd, t0, t1):
    """Count rising clock edges in [t0, t1] at which dec lies inside META_BAND of vdd."""
    half = 0.5 * vdd
    edges = np.flatnonzero((clk[:-1] < half) & (clk[1:] >= half))
    n = 0
    for i in edges:
        if t0 <= t[i] <= t1 and META_BAND[0] * vdd < dec[i] < META_BAND[1] * vdd:
            n += 1
    return n


def quiet_window(t_done, t_sig):
    """The quiet window after done: from QUIET_DELAY after it, as many whole QUIET_UNITs as fit
    before the tone (at least one)."""
    q0 = t_done + QUIET_DELAY
    units = math.floor((t_sig - q0) / QUIET_UNIT + 1e-9)
    if units < 1:
        raise ValueError("no whole quiet window before the tone")
    return q0, q0 + units * QUIET_UNIT


def measure(ev, a):
    t, vo, vi, clk, dec = a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4]
    vdd = ev["vdd_end"]
    res = {}
    done = ev["t_done"] > ev["t_rst"] > 0
    if done:
        res["done_ns"] = 1e9 * (ev["t_done"] - ev["t_rst"])
    res["code"] = int(codes(a, ev["vdd_end"])[-1])
    # gain at 10 MHz, last whole periods of the tone
    t1 = t[-1]
    t0 = t1 - TONE_PERIODS / F_SIG
    if t0 < ev["t_sig"]:
        raise ValueError("the tone is shorter than the measured periods")
    tw, vow = window(t, vo, t0, t1)
    _, viw = window(t, vi, t0, t1)
    ao, ai = abs(harmonic(tw, vow, F_SIG)), abs(harmonic(tw, viw, F_SIG))
    if ai <= 0 or ao <= 0:
        raise ValueError("no tone")
    gain = ao / ai
    p0, p1 = ev["t_rst"] - PRE_WINDOW[0], ev["t_rst"] - PRE_WINDOW[1]
    if ev["t_rst"] > 0 and p0 > t[0]:
        _, vp = window(t, vo, p0, p1)
        res["offset_pre_mv"] = 1e3 * float(np.mean(vp)) / gain
    if done:
        res["metastable"] = metastable(t, clk, dec, vdd, ev["t_rst"], ev["t_done"])
        q0, q1 = quiet_window(ev["t_done"], ev["t_sig"])
        tq, vq = window(t, vo, q0, q1)
        res["offset_mv"] = 1e3 * float(np.mean(vq)) / gain
        _, amp = largest_line(tq, vq, *SPUR_BAND)
        res["spur_uv"] = 1e6 * amp / gain
        if abs(res["offset_mv"]) <= OFFSET_LIMIT_MV:
            res["gain_db"] = 20 * math.log10(gain)
    return res


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        ev = read_events(os.path.join(folder, "func_events.txt"))
        a = read_columns(os.path.join(folder, "func_wave.txt"), NCOLS)
        res = measure(ev, a)
    except ValueError as e:
        print(f"func: cannot measure: {e}", file=sys.stderr)
        return 1
    for k in ("code", "done_ns", "offset_pre_mv", "offset_mv", "spur_uv", "metastable", "gain_db"):
        if k in res:
            v = res[k]
            print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    if "done_ns" not in res:
        print("func: done never rose after reset", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
