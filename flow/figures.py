"""Figures of the SAR's OpenROAD flow: routing violations, and setup and hold slack at the slow
and the fast corner, each corner alone in OpenSTA (flow/sta_corner.tcl) with the SDC's 5 % derate.

    python3 flow/figures.py WORK_HOME

prints
    route_violations = N
    setup_slack_ns = X   hold_slack_ns = Y   (slow, then fast; one line each)
and exits non-zero when a report is missing or can't be read: nothing is read as zero.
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
# Kit clock-gate instances of rtl/sar_cal.sv that the routed netlist must hold.
ICG_CELL = "sg13g2_lgcp_1"
ICG_COUNT = 2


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


def icg_instances(netlist_text):
    return len(re.findall(r"^\s*" + ICG_CELL + r"\s+\S+\s*\(", netlist_text, re.M))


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

    n_icg = icg_instances(read(os.path.join(results, "6_final.v")))
    if n_icg != ICG_COUNT:
        raise FigureError(f"routed netlist holds {n_icg} {ICG_CELL}, the RTL {ICG_COUNT}")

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
        lines += [f"# {corner} corner ({os.path.basename(log)})",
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
