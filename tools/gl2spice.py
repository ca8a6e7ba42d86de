"""The flow's gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells, so
that ngspice runs the logic at transistor level on the supply of the block around it.

    python3 tools/gl2spice.py NETLIST.v KIT.spice KIT.v OUT.spice [--def FINAL.def]
                              [--name SUBCKT] [--command "how OUT was made"]

NETLIST.v is a structural netlist as OpenROAD writes it (one module: ports, wires, instances of
kit cells, assign statements between nets). KIT.spice is the kit's sg13g2_stdcell.spice: every
instance becomes one X line with that cell's port order, its VDD and VSS on the subcircuit's
vdd and vss. KIT.v is the kit's Verilog model of the cells, read for the pins' directions only.

The subcircuit's ports are vdd vss, then the module's ports in their order, a bus bit by bit
from its first index to its last (code[5:0] gives code_5 ... code_0). Nets are named from the
Verilog with every character outside [A-Za-z0-9_] made '_'.

With --def, the routed DEF's COMPONENTS are read too: cells that are there but not in the
netlist (physical-only: fill, decap, tap) are instantiated when the kit's subcircuit holds a
device (a decap, on vdd and vss) and left out when it holds none (the kit's fill cells are
empty subcircuits), each counted in the output's header; every other cell type must occur the
same number of times in both.

An output pin that the netlist leaves open (the clock tree's load cells, clkload*, whose output
drives nothing) gets a node of its own, nc_INSTANCE_PIN, and is listed in the header.

Errors (exit 1, nothing written): a cell the kit's SPICE does not have; an input pin of an
instance left unconnected, or any pin connected to a constant; a pin the cell does not have; a net read by a
cell input or a module output that nothing drives, or driven twice; a concatenation or
anything else the reader does not know; two names that SPICE (case-blind) would merge.
"""
import argparse
import hashlib
import os
import re
import sys
from collections import Counter

POWER = ("VDD", "VSS")
PUNCT = set("()[]{};:,.=")


class NetlistError(ValueError):
    pass


# ---- the kit ---------------------------------------------------------------------------------

def read_kit_spice(text):
    """{cell: (ports, has_devices)} from the kit's SPICE library (.subckt NAME PORTS ... .ends)."""
    cells = {}
    name = None
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            name = parts[1]
            cells[name] = [parts[2:], False]
        elif low.startswith(".ends"):
            name = None
        elif name is not None and not s.startswith("+"):
            cells[name][1] = True
        elif name is not None:
            cells[name][0] += s[1:].split()   # a continued .subckt line
    return {k: (tuple(v[0]), v[1]) for k, v in cells.items()}


def read_kit_directions(text):
    """{cell: {pin: 'input' | 'output' | 'inout'}} from the kit's Verilog models."""
    dirs = {}
    for m in re.finditer(r"(?ms)^module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^endmodule", text):
        name, body = m.group(1), m.group(3)
        d = {}
        for dm in re.finditer(r"(?m)^\s*(input|output|inout)\s+([^;]+);", body):
            for pin in dm.group(2).split(","):
                d[pin.strip()] = dm.group(1)
        dirs[name] = d
    return dirs


# ---- the netlist -----------------------------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};:,.=]")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    out = []
    pos = 0
    for m in TOKEN.finditer(text):
        gap = text[pos:m.start()]
        if gap.strip():
            raise NetlistError(f"cannot read {gap.strip()[:40]!r}")
        pos = m.end()
        tok = m.group(0)
        if tok.startswith("\\"):
            tok = tok[1:]          # an escaped identifier ends at the white space
        out.append(tok)
    if text[pos:].strip():
        raise NetlistError(f"cannot read {text[pos:].strip()[:40]!r}")
    return out


class Reader:
    def __init__(self, toks):
        self.t = toks
        self.i = 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else None

    def take(self, want=None):
        if self.i >= len(self.t):
            raise NetlistError("the netlist ends early")
        tok = self.t[self.i]
        if want is not None and tok != want:
            raise NetlistError(f"expected {want!r}, found {tok!r}")
        self.i += 1
        return tok

    def range_(self):
        """[msb:lsb] as (msb, lsb), or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb

    def names(self):
        out = [self.take()]
        while self.peek() == ",":
            self.take(",")
            out.append(self.take())
        self.take(";")
        return out

    def net(self):
        """One net expression: NAME, NAME[i], or a constant (returned as ('const', text))."""
        tok = self.take()
        if tok in ("{", "}"):
            raise NetlistError("concatenations are not read")
        if re.match(r"\d+'", tok):
            return ("const", tok)
        if tok in PUNCT:
            raise NetlistError(f"expected a net, found {tok!r}")
        if self.peek() == "[":
            self.take("[")
            bit = int(self.take())
            self.take("]")
            return (tok, bit)
        return (tok, None)


def bits(rng):
    msb, lsb = rng
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def parse(text):
    """The one module: {'name', 'ports' [(name, dir, range)], 'wires' {name: range},
    'assigns' [(lhs, rhs)], 'insts' [(cell, inst, {pin: net or None})]}."""
    r = Reader(tokens(text))
    r.take("module")
    mod = {"name": r.take(), "ports": [], "wires": {}, "assigns": [], "insts": []}
    order = []
    r.take("(")
    if r.peek() != ")":
        order.append(r.take())
        while r.peek() == ",":
            r.take(",")
            order.append(r.take())
    r.take(")")
    r.take(";")
    dirs = {}
    while True:
        tok = r.peek()
        if tok is None:
            raise NetlistError("no endmodule")
        if tok == "endmodule":
            r.take()
            break
        if tok in ("input", "output", "inout"):
            r.take()
            rng = r.range_()
            for n in r.names():
                dirs[n] = (tok, rng)
        elif tok == "wire":
            r.take()
            rng = r.range_()
            for n in r.names():
                mod["wires"][n] = rng
        elif tok == "assign":
            r.take()
            lhs = r.net()
            r.take("=")
            rhs = r.net()
            r.take(";")
            mod["assigns"].append((lhs, rhs))
        else:
            cell = r.take()
            if not re.match(r"[A-Za-z_]\w*$", cell):
                raise NetlistError(f"cannot read {cell!r}")
            if r.peek() == "#":
                raise NetlistError(f"{cell}: parameters are not read")
            inst = r.take()
            r.take("(")
            pins = {}
            while r.peek() != ")":
                r.take(".")
                pin = r.take()
                if pin in pins:
                    raise NetlistError(f"{inst}: pin {pin} twice")
                r.take("(")
                pins[pin] = None if r.peek() == ")" else r.net()
                r.take(")")
                if r.peek() == ",":
                    r.take(",")
            r.take(")")
            r.take(";")
            mod["insts"].append((cell, inst, pins))
    if r.peek() is not None:
        raise NetlistError("text after endmodule (one module a netlist)")
    for n in order:
        if n not in dirs:
            raise NetlistError(f"port {n} has no direction")
        mod["ports"].append((n, dirs[n][0], dirs[n][1]))
    return mod


def read_def_components(text):
    """Counter of cell types in the DEF's COMPONENTS section."""
    m = re.search(r"(?ms)^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text)
    if not m:
        raise NetlistError("no COMPONENTS section in the DEF")
    comps = re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", m.group(2))
    if len(comps) != int(m.group(1)):
        raise NetlistError(f"the DEF names {m.group(1)} components, {len(comps)} read")
    return Counter(comps)


# ---- the conversion --------------------------------------------------------------------------

def spice_name(name, bit=None):
    s = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return s if bit is None else f"{s}_{bit}"


def convert(v_text, kit_spice, kit_dirs, def_text=None, subckt=None, source="", command=""):
    """The SPICE text of the netlist's module as a subcircuit."""
    mod = parse(v_text)
    name = subckt or mod["name"]

    # every net of the module, as (name, bit): ports and wires with their bits
    declared = {}
    for n, d, rng in mod["ports"]:
        declared[n] = rng
    for n, rng in mod["wires"].items():
        if n in declared and declared[n] != rng:
            raise NetlistError(f"{n}: declared with two widths")
        declared[n] = rng

    def check(net, where):
        if net is None:
            raise NetlistError(f"{where}: unconnected")
        if net[0] == "const":
            raise NetlistError(f"{where}: tied to the constant {net[1]} (the flow ties pins with "
                               "tie cells; a constant here has no transistor)")
        n, b = net
        if n not in declared:
            raise NetlistError(f"{where}: net {n} is not declared")
        rng = declared[n]
        if b is None and rng is not None:
            raise NetlistError(f"{where}: the whole bus {n} on one pin")
        if b is not None and (rng is None or b not in bits(rng)):
            raise NetlistError(f"{where}: {n}[{b}] is not a declared bit")
        return net

    # assign lhs = rhs: one node; a port keeps its name
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x

    port_bits = []
    for n, d, rng in mod["ports"]:
        for b in ([None] if rng is None else bits(rng)):
            port_bits.append(((n, b), d))
    is_port = {pb for pb, _ in port_bits}
    for lhs, rhs in mod["assigns"]:
        a, b = find(check(lhs, "assign")), find(check(rhs, "assign"))
        if a == b:
            continue
        if a in is_port and b in is_port:
            raise NetlistError(f"assign joins two ports ({a[0]}, {b[0]}): a SPICE subcircuit "
                               "cannot give one node two port names")
        if b in is_port:
            a, b = b, a
        parent[b] = a

    # drivers and readers of every node
    drivers, readers = Counter(), Counter()
    for (pb, d) in port_bits:
        if d == "input":
            drivers[find(pb)] += 1
        elif d == "output":
            readers[find(pb)] += 1
        else:
            raise NetlistError(f"port {pb[0]}: inout is not read")
    lines = []
    used = Counter()
    open_outputs = []
    for cell, inst, pins in mod["insts"]:
        if cell not in kit_spice:
            raise NetlistError(f"{inst}: cell {cell} is not in the kit's SPICE library")
        ports, _ = kit_spice[cell]
        if cell not in kit_dirs:
            raise NetlistError(f"{inst}: cell {cell} is not in the kit's Verilog models")
        signal = [p for p in ports if p not in POWER]
        if set(signal) != set(kit_dirs[cell]):
            raise NetlistError(f"cell {cell}: the kit's SPICE pins {signal} and Verilog pins "
                               f"{sorted(kit_dirs[cell])} differ")
        for pin in pins:
            if pin not in signal:
                raise NetlistError(f"{inst}: cell {cell} has no pin {pin}")
        nodes = []
        for p in ports:
            if p == "VDD":
                nodes.append("vdd")
                continue
            if p == "VSS":
                nodes.append("vss")
                continue
            if pins.get(p) is None and kit_dirs[cell][p] == "output":
                # an output the netlist leaves open (the clock tree's load cells, clkload*):
                # its own node, named after the instance and pin, and listed in the header
                node = (f"nc_{spice_name(inst)}_{p}", None)
                open_outputs.append(f"{inst}.{p}")
                nodes.append(node)
                continue
            if p not in pins:
                raise NetlistError(f"{inst}: pin {p} of {cell} unconnected")
            node = find(check(pins[p], f"{inst} pin {p}"))
            if kit_dirs[cell][p] == "output":
                drivers[node] += 1
            elif kit_dirs[cell][p] == "input":
                readers[node] += 1
            else:
                raise NetlistError(f"{inst}: pin {p} of {cell} is inout")
            nodes.append(node)
        used[cell] += 1
        lines.append((inst, cell, nodes))

    for node, k in readers.items():
        if drivers[node] == 0:
            raise NetlistError(f"net {node[0]}{'' if node[1] is None else [node[1]]} is read "
                               "but nothing drives it")
    for node, k in drivers.items():
        if k > 1:
            raise NetlistError(f"net {node[0]} has {k} drivers")

    # SPICE names, unique whatever the case
    names = {}
    taken = {"vdd": "vdd", "vss": "vss"}

    def node_name(node):
        if node in ("vdd", "vss"):
            return node
        if node not in names:
            s = spice_name(*node)
            if s.lower() in taken:
                raise NetlistError(f"net {node[0]} and {taken[s.lower()]} give one SPICE name {s}")
            taken[s.lower()] = node[0]
            names[node] = s
        return names[node]

    ports_out = ["vdd", "vss"] + [node_name(find(pb)) for pb, _ in port_bits]
    inst_names = set()
    body = []
    for inst, cell, nodes in lines:
        xi = "x" + spice_name(inst)
        if xi.lower() in inst_names:
            raise NetlistError(f"instance {inst} gives a SPICE name {xi} already taken")
        inst_names.add(xi.lower())
        body.append(f"{xi} {' '.join(node_name(n) for n in nodes)} {cell}")

    # physical-only cells from the DEF
    phys_note = []
    if def_text is not None:
        comps = read_def_components(def_text)
        extra = []
        for cell, k in sorted(comps.items()):
            if cell not in kit_spice:
                raise NetlistError(f"the DEF's cell {cell} is not in the kit's SPICE library")
            ports, has_devices = kit_spice[cell]
            if used[cell] == k:
                continue
            if used[cell] != 0 or set(ports) != set(POWER):
                raise NetlistError(f"cell {cell}: {k} in the DEF, {used[cell]} in the netlist")
            if has_devices:
                for i in range(k):
                    extra.append(f"xphys_{cell}_{i} {' '.join(p.lower() for p in ports)} {cell}")
                phys_note.append(f"{k} {cell} (physical-only, in the DEF: instantiated on vdd and vss)")
            else:
                phys_note.append(f"{k} {cell} (physical-only, in the DEF: left out, the kit's "
                                 "subcircuit holds no device)")
        for cell in used:
            if cell not in comps:
                raise NetlistError(f"cell {cell}: {used[cell]} in the netlist, none in the DEF")
        body += extra

    digest = hashlib.sha256(v_text.encode()).hexdigest()[:16]
    head = [
        f"* Generated by tools/gl2spice.py from {source or 'the gate-level netlist'}"
        f"{f' ({command})' if command else ''}: do not edit.",
        f"* {name}: the gate-level netlist of module {mod['name']} (sha256 {digest}...) as kit "
        "standard cells at transistor level (sg13g2_stdcell.spice, port order from each .subckt).",
        "* Every cell's VDD and VSS on the subcircuit's vdd and vss.",
        f"* {len(lines)} cells: " + ", ".join(f"{k} {c}" for c, k in sorted(used.items())) + ".",
    ]
    head += [f"* {n}." for n in phys_note]
    if open_outputs:
        head.append(f"* {len(open_outputs)} outputs left open by the netlist, each on a node of its "
                    "own (nc_INSTANCE_PIN): " + ", ".join(open_outputs) + ".")
    head.append("* Ports: " + " ".join(ports_out))
    return "\n".join(head + [f".subckt {name} {' '.join(ports_out)}"] + body + [f".ends {name}", ""])


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_spice")
    ap.add_argument("kit_v")
    ap.add_argument("out")
    ap.add_argument("--def", dest="def_path")
    ap.add_argument("--name")
    ap.add_argument("--command", default="")
    a = ap.parse_args(argv[1:])
    try:
        for p in (a.netlist, a.kit_spice, a.kit_v) + ((a.def_path,) if a.def_path else ()):
            if not os.path.exists(p):
                raise NetlistError(f"no file {p}")
        with open(a.netlist) as f:
            v_text = f.read()
        with open(a.kit_spice) as f:
            kit_spice = read_kit_spice(f.read())
        with open(a.kit_v) as f:
            kit_dirs = read_kit_directions(f.read())
        def_text = None
        if a.def_path:
            with open(a.def_path) as f:
                def_text = f.read()
        out = convert(v_text, kit_spice, kit_dirs, def_text, a.name, a.netlist, a.command)
    except NetlistError as e:
        print(f"gl2spice: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(out)
    print(f"gl2spice: {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
