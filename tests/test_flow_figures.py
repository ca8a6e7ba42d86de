"""Short tests of the flow's figure reader (flow/figures.py): known reports give their numbers;
garbled, disagreeing or missing reports fail. The cases in tests/cases/flow/ are this project's
flow output: the detailed router's report and log of sar_cal stopped after its second iteration
(2 violations) and run to the end (0), and OpenSTA's output at the slow corner."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_route_known_counts():
    assert figures.route_violations(case("route_drc_2.rpt"), case("route_2.log")) == 2
    assert figures.route_violations(case("route_drc_0.rpt"), case("route_0.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(FigureError):
        figures.route_violations(case("route_drc_0.rpt"), case("route_2.log"))


def test_route_log_without_count_fails():
    log = "\n".join(l for l in case("route_0.log").splitlines() if "DRT-0199" not in l)
    with pytest.raises(FigureError):
        figures.route_violations("", log)


def test_route_garbled_report_fails():
    garbled = case("route_drc_2.rpt").replace("violation type:", "violation tpye:", 1)
    with pytest.raises(FigureError):
        figures.drc_report_count(garbled)


def test_sta_known_slacks():
    assert figures.sta_slacks(case("sta_slow.log")) == (9.838, 0.332)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack min 0.332", ""),               # hold missing
    lambda t: t.replace("worst slack max 9.838", "worst slack max INF"),  # nothing timed
    lambda t: t.replace("9.838\nworst", "9.8x8\nworst"),            # garbled number
    lambda t: t.replace("sta_corner complete", ""),                 # script stopped early
    lambda t: t + "worst slack max 1.0\n",                          # two values
    lambda t: "",                                                   # empty output
])
def test_sta_unread_fails(edit):
    with pytest.raises(FigureError):
        figures.sta_slacks(edit(case("sta_slow.log")))


def test_missing_flow_output_fails(tmp_path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "= " not in p.stdout


def test_clock_pin_on_the_gate_alone():
    assert figures.check_clock_pin(case("clk_pin.v")) == ("sg13g2_and2_1", "u_clk_gate", "B")
    # a stronger gate of the same kind is the same structure
    assert figures.check_clock_pin(case("clk_pin.v").replace("sg13g2_and2_1", "sg13g2_and2_2"))


@pytest.mark.parametrize("edit", [
    # a buffer inserted between the pin and the gate (it would toggle after done)
    lambda t: t.replace(".B(clk),", ".B(clk_buf),").replace(
        "endmodule", " sg13g2_buf_1 input1 (.A(clk),\n    .X(clk_buf));\nendmodule"),
    # a second load on the pin
    lambda t: t.replace(".CLK(clknet_0_gclk)", ".CLK(clk)"),
    # the pin on the gate's enable input
    lambda t: t.replace(".A(en),\n    .B(clk),", ".A(clk),\n    .B(en),"),
    # the pin into another kind of cell
    lambda t: t.replace("sg13g2_and2_1 u_clk_gate", "sg13g2_nand2_1 u_clk_gate"),
    # an assign reads the pin
    lambda t: t.replace("endmodule", " assign clk_copy = clk;\nendmodule"),
    # nothing on the pin
    lambda t: t.replace(".B(clk),", ".B(en),"),
])
def test_clock_pin_other_structures_fail(edit):
    with pytest.raises(FigureError):
        figures.check_clock_pin(edit(case("clk_pin.v")))


GATES = ("gate check u_clk_gate/A max 19.564\ngate check u_clk_gate/A min 0.378\n"
         "gate check u_cmp_gate/B max 19.659\ngate check u_cmp_gate/B min 0.227\n")


def test_gate_slacks_known():
    g = figures.gate_slacks("worst slack max 9.0\n" + GATES)
    assert g[("u_clk_gate/A", "max")] == 19.564 and g[("u_clk_gate/A", "min")] == 0.378
    assert g[("u_cmp_gate/B", "max")] == 19.659 and g[("u_cmp_gate/B", "min")] == 0.227


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("gate check u_cmp_gate/B min 0.227\n", ""),          # hold missing
    lambda t: t.replace("u_clk_gate/A max 19.564", "u_clk_gate/A max missing"),  # no check
    lambda t: t.replace("0.378", "0.3x8"),                                   # garbled
    lambda t: t + "gate check u_clk_gate/A min 0.5\n",                       # two values
    lambda t: "",
])
def test_gate_slacks_unread_fail(edit):
    with pytest.raises(FigureError):
        figures.gate_slacks(edit(GATES))
