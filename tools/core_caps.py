"""Wiring capacitance of the drawn core's TIA inputs and outputs, side by side.

Reads the capacitors of the extracted amp_core (the netlist in $SIGNOFF_NETLIST, or the file
given as the first argument): every two-terminal C card inside `.subckt amp_core`. A net's
capacitance is the sum of the capacitors on it, to any other net. Prints, as core figures:

    cdp_ff, cdn_ff, cdpdn_pct      the TIA inputs and their relative difference
    coutp_ff, coutn_ff, coutpn_pct the outputs and their relative difference
    cdp_outp_ff, cdn_outn_ff       input to own output (Miller across Cf)

The relative difference is |a - b| / ((a + b) / 2) in per cent. A netlist without the subcircuit,
without a capacitor on one of the four nets, or with a value that is not a number is an error.
"""
import os
import sys

# The extraction's own reader (layout/merge_ext.py writes the netlist read here): SPICE numbers
# with a scale suffix, and cards with continuations joined and comments dropped.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
from merge_ext import cards, number  # noqa: E402

NETS = ("dp", "dn", "outp", "outn")


def capacitors(text, cell="amp_core"):
    """[(a, b, farads)] of the C cards in .subckt cell."""
    inside, found, seen = False, [], False
    for line in cards(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, seen = True, True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"short capacitor card: {line.strip()}")
            farads = number(words[3].split("=", 1)[-1])
            if farads < 0:
                raise ValueError(f"negative capacitor: {line.strip()}")
            found.append((words[1].lower(), words[2].lower(), farads))
    if not seen:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return found


def net_totals(caps):
    total = {}
    for a, b, farads in caps:
        if a == b:
            continue
        total[a] = total.get(a, 0.0) + farads
        total[b] = total.get(b, 0.0) + farads
    return total


def between(caps, x, y):
    return sum(f for a, b, f in caps if {a, b} == {x, y})


def rel_pct(a, b):
    """Relative difference of two positive values, in per cent; the same in either order."""
    if a <= 0 or b <= 0:
        raise ValueError(f"capacitances must be positive: {a}, {b}")
    return abs(a - b) / ((a + b) / 2.0) * 100.0


def figures(text):
    caps = capacitors(text)
    total = net_totals(caps)
    missing = [n for n in NETS if total.get(n, 0.0) <= 0]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    ff = {n: total[n] * 1e15 for n in NETS}
    return {
        "cdp_ff": ff["dp"], "cdn_ff": ff["dn"], "cdpdn_pct": rel_pct(ff["dp"], ff["dn"]),
        "coutp_ff": ff["outp"], "coutn_ff": ff["outn"], "coutpn_pct": rel_pct(ff["outp"], ff["outn"]),
        "cdp_outp_ff": between(caps, "dp", "outp") * 1e15,
        "cdn_outn_ff": between(caps, "dn", "outn") * 1e15,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.exists(path):
        print(f"core_caps: no netlist ({path or 'SIGNOFF_NETLIST unset'})", file=sys.stderr)
        return 1
    try:
        with open(path) as f:
            found = figures(f.read())
    except ValueError as error:
        print(f"core_caps: {path}: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
