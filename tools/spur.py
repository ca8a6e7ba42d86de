"""Post-processing of the spur and spur_stopped benches: three stages, each calibrated by its own
SAR at transistor level, then the lines that the logic's clock leaves at stage 1's output and at
the chain's, with the host's clock running on (spur) or held low after the last done
(spur_stopped).

Reads, in $SIGNOFF_DIR (or the folder given as the first argument):
  spur_events.txt  lines "event NAME VALUE": vdd_end, t_rst1, t_done1..t_done3, t_clkoff (the
                   first clock edge that the host leaves out; after the record when it runs
                   on), hoststop (0 or 1), t_sig (seconds)
  spur_wave.txt    wrdata, single scale: t, vi, vo1, vo3, clk, dec1..dec3, b10..b15, b20..b25,
                   b30..b35 (vi, vo1, vo3 differential)
Prints, for each stage (stage = k, then its figures): code, done_ns (after its own reset
release: t_rst1 for stage 1, the previous stage's done for the others); then chain_done_ns,
metastable (decisions between 0.3 and 0.7 vdd at the SAR clock's rising edges from each
stage's release to its done), gain1_db and chain_gain_db (vo1 / vi and vo3 / vi at 10 MHz from
the tone's last periods), window_us, and the largest line from 1 to 100 MHz in the quiet window
of stage 1's output over stage 1's gain and of the chain's output over the chain's gain, in uV,
with its frequency in MHz: spur1_uv, spur1_mhz, spur_chain_uv, spur_chain_mhz with the clock
running; spur1_stopped_uv, spur1_stopped_mhz, spur_chain_stopped_uv, spur_chain_stopped_mhz
with it stopped. The quiet window follows the func bench's rule (func.quiet_window): from 0.2 us
after the last done (or after t_clkoff, which must come after it), whole microseconds before
the tone; the lines are taken by an FFT of the whole window (0.5 MHz bins in two
microseconds). Exits non-zero if it cannot measure, and if a done never rose.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from func import (F_SIG, SPUR_BAND, TONE_PERIODS, codes, metastable,  # noqa: E402
                  quiet_window, read_events)
from spectrum import harmonic, largest_line, read_columns, window  # noqa: E402

STAGES = 3
EVENTS = ("vdd_end", "t_rst1", "t_done1", "t_done2", "t_done3", "t_clkoff", "hoststop", "t_sig")
COL_VI, COL_VO1, COL_VO3, COL_CLK = 1, 2, 3, 4
COL_DEC = 5                    # dec1; dec_k at COL_DEC + k - 1
COL_B = COL_DEC + STAGES       # b10; stage k's b0 at COL_B + 6 (k - 1)
NCOLS = COL_B + 6 * STAGES


def line_uv(t, v, t0, t1, gain):
    """Largest line in SPUR_BAND of v over [t0, t1), referred to the input by gain: (uV, MHz)."""
    f, amp = largest_line(*window(t, v, t0, t1), *SPUR_BAND)
    return 1e6 * amp / gain, f / 1e6


def measure(ev, a):
    t = a[:, 0]
    vdd = ev["vdd_end"]
    res = {"stages": []}
    rel = [ev["t_rst1"], ev["t_done1"], ev["t_done2"]]
    for k in range(STAGES):
        done = ev[f"t_done{k + 1}"]
        if not (done > rel[k] > 0):
            raise ValueError(f"stage {k + 1}: done never rose after its reset release")
        res["stages"].append({"code": int(codes(a, vdd, COL_B + 6 * k)[-1]),
                              "done_ns": 1e9 * (done - rel[k])})
    t_last = ev["t_done3"]
    res["chain_done_ns"] = 1e9 * (t_last - ev["t_rst1"])
    res["metastable"] = sum(metastable(t, a[:, COL_CLK], a[:, COL_DEC + k], vdd, rel[k],
                                       ev[f"t_done{k + 1}"]) for k in range(STAGES))
    # gains at 10 MHz over the tone's last whole periods
    t1 = t[-1]
    t0 = t1 - TONE_PERIODS / F_SIG
    if t0 < ev["t_sig"]:
        raise ValueError("the tone is shorter than the measured periods")
    ai, a1, a3 = (abs(harmonic(*window(t, a[:, c], t0, t1), F_SIG))
                  for c in (COL_VI, COL_VO1, COL_VO3))
    if min(ai, a1, a3) <= 0:
        raise ValueError("no tone")
    g1, gc = a1 / ai, a3 / ai
    res["gain1_db"] = 20 * math.log10(g1)
    res["chain_gain_db"] = 20 * math.log10(gc)
    if ev["hoststop"] not in (0.0, 1.0):
        raise ValueError(f"hoststop is {ev['hoststop']}, not 0 or 1")
    stopped = ev["hoststop"] == 1.0
    if stopped:
        if not (t_last < ev["t_clkoff"] < ev["t_sig"]):
            raise ValueError("the host's clock does not stop between the last done and the tone")
        q0, q1 = quiet_window(ev["t_clkoff"], ev["t_sig"])
    else:
        if ev["t_clkoff"] < t[-1]:
            raise ValueError("the host's clock stops inside a run that should keep it")
        q0, q1 = quiet_window(t_last, ev["t_sig"])
    tag = "_stopped" if stopped else ""
    res["window_us"] = 1e6 * (q1 - q0)
    res[f"spur1{tag}_uv"], res[f"spur1{tag}_mhz"] = line_uv(t, a[:, COL_VO1], q0, q1, g1)
    res[f"spur_chain{tag}_uv"], res[f"spur_chain{tag}_mhz"] = line_uv(t, a[:, COL_VO3], q0, q1, gc)
    return res


ORDER = ("chain_done_ns", "metastable", "gain1_db", "chain_gain_db", "window_us",
         "spur1_uv", "spur1_mhz", "spur_chain_uv", "spur_chain_mhz",
         "spur1_stopped_uv", "spur1_stopped_mhz", "spur_chain_stopped_uv", "spur_chain_stopped_mhz")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        ev = read_events(os.path.join(folder, "spur_events.txt"), EVENTS)
        a = read_columns(os.path.join(folder, "spur_wave.txt"), NCOLS)
        res = measure(ev, a)
    except ValueError as e:
        print(f"spur: cannot measure: {e}", file=sys.stderr)
        return 1
    for k, st in enumerate(res["stages"], 1):
        print(f"stage = {k}")
        print(f"code = {st['code']}")
        print(f"done_ns = {st['done_ns']:.6g}")
    for k in (k for k in ORDER if k in res):
        v = res[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
