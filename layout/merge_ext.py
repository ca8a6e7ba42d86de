"""Merge the fingers of Magic's flat extraction into one device each, for fast simulation.

    python3 layout/merge_ext.py MAGIC.spice SCHEMATIC.spice OUT.spice

Magic writes one MOS device a finger (w = one finger). Fingers in parallel (same model, gate,
bulk, l and finger width, and the same two source/drain nets in either order) become one device
with w the sum, ng the count, and as/ad/ps/pd the sums of the fingers' own (each on its side).
Magic's `ext2spice merge` writes M = count with one finger's junction areas instead, so it is not
used. Other devices (rppd, cap_cmim) and every wiring capacitor stay as Magic wrote them; inner net
names become plain words; a net that only capacitors touch gets 1e15 ohm to vss (a DC path for
ngspice). The subcircuit takes the schematic's name and port order.
"""
import re
import sys
from collections import defaultdict

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}


def number(word):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", word.strip(), re.I)
    if not m:
        raise ValueError(f"not a number: {word!r}")
    return float(m.group(1)) * SCALE[(m.group(2) or "").lower()]


def cards(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    out = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()      # Magic's trailing remarks ($ **FLOATING)
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def ports_of(schematic, name):
    for line in cards(schematic):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return words[2:]
    raise ValueError(f"no .subckt {name} in the schematic")


def merge(text, name, ports):
    """The merged subcircuit's text and a summary (fingers, devices, farads)."""
    body, inside = [], False
    for line in cards(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise ValueError("no subcircuit in Magic's netlist")
    groups, others, caps, fingers = defaultdict(lambda: defaultdict(float)), [], [], 0
    for line in body:
        words = line.split()
        nodes = [w for w in words[1:] if "=" not in w]
        values = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if words[0][0] in "Cc" and len(nodes) == 3:
            farads = number(nodes[2])
            if nodes[0] != nodes[1] and farads > 0:
                caps.append((nodes[0], nodes[1], farads))
        elif words[0][0] in "Xx" and MOS.match(nodes[-1]):
            d, g, s, b, model = nodes
            a, c = sorted((d, s))
            key = (model, g, b, a, c, values["l"], values["w"])
            own = {"as": "as", "ad": "ad", "ps": "ps", "pd": "pd"} if d == a else \
                  {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
            for k, to in own.items():
                groups[key][to] += number(values.get(k, "0"))
            groups[key]["ng"] += 1
            fingers += 1
        elif words[0][0] in "Xx":
            others.append((words[0], nodes[:-1], nodes[-1], [w for w in words[1:] if "=" in w]))
        else:
            raise ValueError(f"unexpected card: {line[:80]}")
    # plain names for inner nets; the ports keep theirs
    used = set(ports)
    rename = {p: p for p in ports}

    def plain(node):
        if node not in rename:
            word = re.sub(r"\W", "_", node).strip("_") or "n"
            word = word if word[0].isalpha() else "n_" + word
            while word in used:
                word += "_"
            used.add(word)
            rename[node] = word
        return rename[node]

    lines, wired = [], set()
    for n, (key, sums) in enumerate(sorted(groups.items())):
        model, g, b, a, c, l, w = key
        ng = round(sums["ng"])
        nodes = [plain(x) for x in (a, g, c, b)]
        wired.update(nodes)
        lines.append(f"X{n} {' '.join(nodes)} {model} w={number(w) * ng * 1e6:.6g}u l={l} ng={ng} "
                     f"as={sums['as'] * 1e12:.6g}p ad={sums['ad'] * 1e12:.6g}p "
                     f"ps={sums['ps'] * 1e6:.6g}u pd={sums['pd'] * 1e6:.6g}u")
    for n, (word, nodes, model, values) in enumerate(others):
        nodes = [plain(x) for x in nodes]
        wired.update(nodes)
        lines.append(f"X{len(groups) + n} {' '.join(nodes)} {model} {' '.join(values)}")
    for n, (a, b, farads) in enumerate(caps):
        lines.append(f"Cw{n} {plain(a)} {plain(b)} {farads * 1e15:.6g}f")
    loose = sorted({plain(x) for a, b, _ in caps for x in (a, b)} - wired - set(ports))
    lines += [f"Rfloat{n} {x} vss 1e15" for n, x in enumerate(loose)]
    missing = [p for p in ports if p not in rename or p not in wired | {plain(x) for a, b, _ in caps for x in (a, b)}]
    if missing:
        raise ValueError(f"ports not in the extraction: {' '.join(missing)}")
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])
    return text, (fingers, len(groups) + len(others), sum(f for *_, f in caps))


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    name = "amp_core"
    try:
        ports = ports_of(open(argv[2]).read(), name)
        text, (fingers, devices, farads) = merge(open(argv[1]).read(), name, ports)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"merge_ext: {error}")
    with open(argv[3], "w") as out:
        out.write(f"* {name}: Magic's flat extraction of build/layout/amp_core.gds (C only), fingers "
                  f"merged by layout/merge_ext.py\n{text}")
    print(f"merge_ext: {fingers} MOS fingers and the other devices as {devices} devices, "
          f"{farads * 1e15:.1f} fF of wiring, {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
