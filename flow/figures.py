"""Figures of the SAR's OpenROAD flow: routing violations, and setup and hold slack at the slow
and the fast corner, each corner alone in OpenSTA (flow/sta_corner.tcl) with the SDC's 5 % derate.

    python3 flow/figures.py WORK_HOME

prints
    route_violations = N
    setup_slack_ns = X   hold_slack_ns = Y   (slow, then fast; one line each)
with a comment line before each corner's pair giving the clock gates' own setup and hold
slacks (within those worst slacks). It first checks that the routed netlist keeps the clock
pin on the clock gate's input alone, and exits non-zero when that fails or a report is
missing or can't be read: nothing is read as zero.
"""
import os
import re
import subprocess
import sys

DESIGN = "sar_cal"
PLATFORM = "ihp-sg13g2"
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
# The flow's corners (flow/config.mk): slow ss 1.08 V 125 C, fast ff 1.32 V -40 C.
CORNERS = [("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"),
           ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib")]
# rtl/sar_cal.sv's clock pin: the routed netlist must keep clk on one cell's input only, the
# clock gate's B (the kit's and2, any drive), so that nothing else toggles after done.
CLK_NET = "clk"
CLK_GATE = ("u_clk_gate", "B", re.compile(r"^sg13g2_and2_\d+$"))
# The clock gates' enable pins, each with a setup (max) and a hold (min) check in the SDC.
GATE_PINS = ("u_clk_gate/A", "u_cmp_gate/B")


class FigureError(Exception):
    """A report that is missing or can't be read."""


def drc_report_count(text):
    """Violations in the detailed router's report (5_route_drc.rpt): one 'violation type:' line
    each, followed by its srcs/bbox lines. Any other line is an unread report."""
    count = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif s.startswith(("srcs:", "bbox =", "comment:", "congestion information:")):
            if count == 0:
                raise FigureError(f"DRC report: '{s}' before any violation")
        else:
            raise FigureError(f"DRC report: unread line '{s}'")
    return count


_DRT_FINAL = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def drt_log_count(text):
    """Violations that the detailed router's log gives last (the end of its last iteration)."""
    found = [int(m.group(1)) for m in map(_DRT_FINAL.match, text.splitlines()) if m]
    if not found:
        raise FigureError("route log: no 'Number of violations' line")
    if "Design has unrouted nets" in text:
        raise FigureError("route log: unrouted nets")
    return found[-1]


def route_violations(report_text, log_text):
    """The two counts must agree: the report is what is counted, the log confirms it is whole."""
    n_rpt = drc_report_count(report_text)
    n_log = drt_log_count(log_text)
    if n_rpt != n_log:
        raise FigureError(f"route: report holds {n_rpt} violations, the log says {n_log}")
    return n_rpt


_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def sta_slacks(text):
    """(setup, hold) worst slack in ns from flow/sta_corner.tcl's output."""
    if "sta_corner complete" not in text:
        raise FigureError("STA: the script did not complete")
    vals = {}
    for line in text.splitlines():
        m = _WORST.match(line.strip())
        if not m:
            continue
        if m.group(1) in vals:
            raise FigureError(f"STA: two 'worst slack {m.group(1)}' lines")
        try:
            v = float(m.group(2))
        except ValueError:
            raise FigureError(f"STA: unread slack '{m.group(2)}'") from None
        if v != v or abs(v) == float("inf") or abs(v) > 1e6:
            raise FigureError(f"STA: no constrained path ({m.group(2)})")
        vals[m.group(1)] = v
    if set(vals) != {"max", "min"}:
        raise FigureError("STA: setup or hold slack missing")
    return vals["max"], vals["min"]


_INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.M | re.S)
_PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def net_loads(netlist_text, net):
    """(cell, instance, pin) of every instance pin on NET in a flat gate-level netlist; an
    assign that reads NET is an unread netlist (its loads could not be counted)."""
    if re.search(r"^\s*assign\b[^;]*=[^;]*\b" + re.escape(net) + r"\b", netlist_text, re.M):
        raise FigureError(f"netlist: an assign reads {net}")
    loads = []
    for m in _INSTANCE.finditer(netlist_text):
        cell, inst, body = m.groups()
        if cell in ("module", "input", "output", "wire", "inout", "assign"):
            continue
        for pin, conn in _PIN.findall(body):
            if conn == net:
                loads.append((cell, inst, pin))
    return loads


def check_clock_pin(netlist_text):
    """The clock pin drives exactly one pin: the clock gate's clock input."""
    loads = net_loads(netlist_text, CLK_NET)
    inst, pin, cell_re = CLK_GATE
    if len(loads) != 1 or loads[0][1:] != (inst, pin) or not cell_re.match(loads[0][0]):
        got = ", ".join(f"{c} {i}/{p}" for c, i, p in loads) or "nothing"
        raise FigureError(f"netlist: {CLK_NET} drives {got}, not {inst}/{pin} alone")
    return loads[0]


_GATE = re.compile(r"^gate check (\S+) (max|min) (\S+)\s*$")


def gate_slacks(text):
    """{(pin, 'max'|'min'): slack} of the clock gates' checks from flow/sta_corner.tcl's output;
    every gate pin needs both, each a number."""
    vals = {}
    for line in text.splitlines():
        m = _GATE.match(line.strip())
        if not m:
            continue
        pin, mm, v = m.groups()
        if (pin, mm) in vals:
            raise FigureError(f"STA: two 'gate check {pin} {mm}' lines")
        if v == "missing":
            raise FigureError(f"STA: no {'setup' if mm == 'max' else 'hold'} check at {pin}")
        try:
            vals[(pin, mm)] = float(v)
        except ValueError:
            raise FigureError(f"STA: unread gate slack '{v}'") from None
    for pin in GATE_PINS:
        for mm in ("max", "min"):
            if (pin, mm) not in vals:
                raise FigureError(f"STA: gate check {pin} {mm} missing")
    return vals


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FigureError(f"missing {path}: {e.strerror}") from None


def main(work):
    sub = os.path.join(PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", sub)
    reports = os.path.join(work, "reports", sub)
    logs = os.path.join(work, "logs", sub)
    here = os.path.dirname(os.path.abspath(__file__))

    check_clock_pin(read(os.path.join(results, "6_final.v")))

    lines = [f"route_violations = {route_violations(read(os.path.join(reports, '5_route_drc.rpt')), read(os.path.join(logs, '5_2_route.log')))}"]
    for corner, lib in CORNERS:
        env = dict(os.environ, FLOW_LIB=os.path.join(KIT_LIB, lib), FLOW_RESULTS=results,
                   FLOW_SDC=os.path.join(here, "sar_cal.sdc"))
        log = os.path.join(work, f"sta_{corner}.log")
        try:
            p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                                os.path.join(here, "sta_corner.tcl")],
                               env=env, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise FigureError(f"STA {corner}: {e}") from None
        with open(log, "w") as f:
            f.write(p.stdout + p.stderr)
        if p.returncode != 0:
            raise FigureError(f"STA {corner}: exit {p.returncode}, see {log}")
        if re.search(r"^(Error|\[ERROR)", p.stdout + p.stderr, re.M):
            raise FigureError(f"STA {corner}: error, see {log}")
        setup, hold = sta_slacks(p.stdout)
        gates = gate_slacks(p.stdout)
        lines += [f"# {corner} corner ({os.path.basename(log)}); clock gates' checks (ns): "
                  + ", ".join(f"{pin} setup {gates[(pin, 'max')]:.3f} hold {gates[(pin, 'min')]:.3f}"
                              for pin in GATE_PINS),
                  f"setup_slack_ns = {setup:.3f}", f"hold_slack_ns = {hold:.3f}"]
    # Printed only once every figure is read.
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_HOME")
    try:
        main(sys.argv[1])
    except FigureError as e:
        sys.exit(f"flow figures: {e}")
