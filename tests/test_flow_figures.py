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
