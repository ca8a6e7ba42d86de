"""The chain_drift bench's seeds side by side, and the recalibration step they allow.

    python3 tools/chain_drift.py FOLDER [--budget-mv B]

FOLDER holds one run folder a seed (signoff's spec/chain_drift), each with its run.log. For
each temperature: the range over seeds of each figure; then the largest temperature step from
the calibration temperature (27 C) that keeps every seed's chain output within +-B mV, toward
each end, with the output taken as stage 3's input offset times its gain (out_lin_mv) and
linear in temperature between 27 C and the end the bench ran. Exits non-zero when a seed's
log lacks a temperature or a figure.
"""
import glob
import math
import os
import sys

T_CAL = 27.0
ENDS = (-20.0, 85.0)
# the chain output's DC budget (design notes, section 15): stage 3's -45 dBc amplitude less the
# signal's 0.2 V peak
BUDGET_MV = 125.0
FIGURES = ("offset1_mv", "offset2_mv", "offset3_mv", "in3_mv", "out_mv", "out_lin_mv")
DRIFTS = ("drift1_mv", "drift2_mv", "drift3_mv")


def parse(text):
    """Figures of one run: {temperature: {name: value}}, dc_gain as a list of three."""
    temps = {}
    cur = None
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            v = float(value)
        except ValueError:
            continue
        if not math.isfinite(v):
            raise ValueError(f"{name} = {value}")
        if name == "temp_c":
            cur = temps.setdefault(v, {"dc_gain": []})
        elif cur is not None:
            if name == "dc_gain":
                cur["dc_gain"].append(v)
            else:
                cur[name] = v
    for t in (T_CAL,) + ENDS:
        if t not in temps:
            raise ValueError(f"no figures at {t:g} C")
        need = FIGURES + (DRIFTS if t != T_CAL else ())
        missing = [n for n in need if n not in temps[t]]
        if missing or len(temps[t]["dc_gain"]) != 3:
            raise ValueError(f"at {t:g} C: missing {missing or 'dc_gain'}")
    return temps


def step(e0, e1, span, budget):
    """Largest step d in [0, span] from the calibration temperature with |e(x)| <= budget for
    every x <= d, e linear from e0 (at 0) to e1 (at span)."""
    if abs(e0) > budget:
        return 0.0
    if abs(e1) <= budget:
        return span
    slope = (e1 - e0) / span
    edge = budget if slope > 0 else -budget
    return (edge - e0) / slope


def rule(runs, budget):
    """{end: (step, seed that sets it)} over the seeds' runs {seed: temps}."""
    out = {}
    for end in ENDS:
        span = abs(end - T_CAL)
        steps = [(step(r[T_CAL]["out_lin_mv"], r[end]["out_lin_mv"], span, budget), s)
                 for s, r in runs.items()]
        out[end] = min(steps)
    return out


def main(argv):
    args = argv[1:]
    budget = BUDGET_MV
    if "--budget-mv" in args:
        i = args.index("--budget-mv")
        budget = float(args[i + 1])
        del args[i:i + 2]
    if len(args) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    logs = sorted(glob.glob(os.path.join(args[0], "*", "run.log")))
    if not logs:
        print(f"chain_drift: no run.log under {args[0]}", file=sys.stderr)
        return 1
    runs = {}
    for p in logs:
        seed = os.path.basename(os.path.dirname(p))
        try:
            with open(p) as f:
                runs[seed] = parse(f.read())
        except ValueError as e:
            print(f"chain_drift: {seed}: {e}", file=sys.stderr)
            return 1
    print(f"seeds = {len(runs)}")
    for t in (T_CAL,) + ENDS:
        print(f"temp_c = {t:g}")
        for n in FIGURES + (DRIFTS if t != T_CAL else ()):
            vals = [(r[t][n], s) for s, r in runs.items()]
            lo, hi = min(vals), max(vals)
            print(f"{n} = {lo[0]:.4g} to {hi[0]:.4g} ({lo[1]}, {hi[1]})")
        g = [v for r in runs.values() for v in r[t]["dc_gain"]]
        print(f"dc_gain = {min(g):.4g} to {max(g):.4g}")
    print(f"budget_mv = {budget:g}")
    for end, (d, seed) in rule(runs, budget).items():
        side = "cold" if end < T_CAL else "hot"
        whole = " (the whole range run)" if d >= abs(end - T_CAL) else ""
        print(f"step_{side}_c = {d:.1f}{whole} ({seed})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
