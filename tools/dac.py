"""Post-processing of the dac bench: input-referred trim reach, step and bit weights.

Reads dac_codes.txt in $SIGNOFF_DIR (or the folder given as the first argument):
  gain_point <vin_diff> <vout_diff>   two or more points at one code: the DC gain
  code <c> <vout_diff>                one line for each code 0..63
Prints step_mv (largest |trim(c+1) - trim(c)|), step_code (its lower code c), span_mv (the
reach from the stage's own zero, trim = 0, to each end: the smaller of trim(63) and -trim(0),
which is the largest input offset of either sign that the codes can cancel; with mismatch the
stage's own offset is in trim and uses up part of one end), lsb_mv (end-point LSB), gain_vv
and bit0_err_pct .. bit5_err_pct: each bit's weight from a least-squares fit of
trim(c) = a + sum_k w_k bit_k(c) over the 64 codes, against its ideal 2^k LSB_fit, where
LSB_fit = sum_k w_k / 63 (so the errors, weighted by 2^k, sum to zero: they show linearity,
not the LSB's scale). Exits non-zero if the record is incomplete or
holds a value that is not a finite number.
"""
import math
import os
import sys

import numpy as np

NBITS = 6
NCODES = 1 << NBITS


def parse(lines):
    gain_pts, codes = [], {}
    for n, line in enumerate(lines, 1):
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "gain_point" and len(parts) == 3:
                x, y = float(parts[1]), float(parts[2])
                if not (math.isfinite(x) and math.isfinite(y)):
                    raise ValueError(f"line {n}: not finite: {line.strip()}")
                gain_pts.append((x, y))
            elif parts[0] == "code" and len(parts) == 3:
                c = int(round(float(parts[1])))
                v = float(parts[2])
                if not math.isfinite(v):
                    raise ValueError(f"line {n}: not finite: {line.strip()}")
                if c in codes:
                    raise ValueError(f"line {n}: code {c} twice")
                codes[c] = v
            else:
                raise ValueError(f"line {n}: cannot read: {line.strip()}")
        except ValueError as e:
            if "line" in str(e):
                raise
            raise ValueError(f"line {n}: not a number: {line.strip()}") from None
    return gain_pts, codes


def bit_weights(trim):
    """Least-squares bit weights w_0..w_5 (and offset) of a 64-code transfer."""
    a = np.array([[1.0] + [float((c >> k) & 1) for k in range(NBITS)] for c in range(NCODES)])
    sol, *_ = np.linalg.lstsq(a, np.asarray(trim, dtype=float), rcond=None)
    return [float(w) for w in sol[1:]]


def measure(gain_pts, codes):
    if len(gain_pts) < 2:
        raise ValueError("fewer than two gain points")
    (x0, y0), (x1, y1) = gain_pts[0], gain_pts[-1]
    if x1 == x0:
        raise ValueError("gain points at one input")
    gain = (y1 - y0) / (x1 - x0)
    if gain <= 0:
        raise ValueError(f"gain {gain:g} is not positive")
    missing = [c for c in range(NCODES) if c not in codes]
    if missing:
        raise ValueError(f"codes missing: {missing[:8]}")
    extra = sorted(c for c in codes if not 0 <= c < NCODES)
    if extra:
        raise ValueError(f"codes out of range: {extra[:8]}")
    trim = [codes[c] / gain for c in range(NCODES)]
    steps = [trim[c + 1] - trim[c] for c in range(NCODES - 1)]
    # the first of equal steps wins; the lower code of the pair is reported
    step_code = max(range(NCODES - 1), key=lambda c: abs(steps[c]))
    step = abs(steps[step_code])
    # reach from the stage's own zero (no output at trim = 0), not from the DAC's mid-code
    span = min(trim[NCODES - 1], -trim[0])
    lsb = (trim[NCODES - 1] - trim[0]) / (NCODES - 1)
    w = bit_weights(trim)
    lsb_fit = sum(w) / (NCODES - 1)
    if abs(lsb_fit) < 1e-12:
        raise ValueError("the codes do not move the output")
    res = {"step_mv": 1e3 * step, "step_code": step_code, "span_mv": 1e3 * span,
           "lsb_mv": 1e3 * lsb, "gain_vv": gain}
    for k in range(NBITS):
        res[f"bit{k}_err_pct"] = 100.0 * (w[k] / ((1 << k) * lsb_fit) - 1.0)
    return res


FIGURES = ["step_mv", "step_code", "span_mv", "lsb_mv", "gain_vv"] + \
          [f"bit{k}_err_pct" for k in range(NBITS)]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "dac_codes.txt")
    try:
        if not os.path.exists(path):
            raise ValueError(f"no file {path}")
        with open(path) as f:
            res = measure(*parse(f.readlines()))
    except ValueError as e:
        print(f"dac: cannot measure: {e}", file=sys.stderr)
        return 1
    for k in FIGURES:
        if k == "step_code":
            print(f"{k} = {res[k]:d}")
        else:
            print(f"{k} = {res[k]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
