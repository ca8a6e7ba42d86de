"""Short tests of the core's capacitance figures: a known answer, both orders, garbled netlists."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import core_caps  # noqa: E402

NETLIST = """* amp_core, extracted by Magic
.subckt amp_core vdd vss inp inn outp outn dp dn fbp fbn nbias pbias nref
X0 vdd pbias dp vdd sg13_lv_pmos w=2u l=1u
Cw0 dp vdd 100e-15
Cw1 dn vdd 99f
Cw2 dn vss 1e-15
Cw3 dp outp 2e-15
Cw4 dn outn 1.5e-15
Cw5 outp vdd 300e-15
Cw6 outn vdd 0.3p
+
Cw7 dp dn 1e-15
.ends amp_core
"""


def test_known_answer():
    f = core_caps.figures(NETLIST)
    assert f["cdp_ff"] == pytest.approx(103.0)          # 100 + 2 (to outp) + 1 (to dn)
    assert f["cdn_ff"] == pytest.approx(102.5)          # 99 + 1 + 1.5 + 1
    assert f["cdpdn_pct"] == pytest.approx(0.5 / 102.75 * 100)
    assert f["coutp_ff"] == pytest.approx(302.0)
    assert f["coutn_ff"] == pytest.approx(301.5)
    assert f["cdp_outp_ff"] == pytest.approx(2.0)
    assert f["cdn_outn_ff"] == pytest.approx(1.5)


def test_difference_is_the_same_in_both_orders():
    swapped = NETLIST.replace(" dp ", " tmp ").replace(" dn ", " dp ").replace(" tmp ", " dn ")
    a, b = core_caps.figures(NETLIST), core_caps.figures(swapped)
    assert a["cdp_ff"] == pytest.approx(b["cdn_ff"]) and a["cdn_ff"] == pytest.approx(b["cdp_ff"])
    assert a["cdpdn_pct"] == pytest.approx(b["cdpdn_pct"])
    assert core_caps.rel_pct(1.0, 2.0) == pytest.approx(core_caps.rel_pct(2.0, 1.0))
    # a factor of two is 66.7 %, not 50 or 100
    assert core_caps.rel_pct(1.0, 2.0) == pytest.approx(200.0 / 3)


@pytest.mark.parametrize("bad", [
    NETLIST.replace(".subckt amp_core", ".subckt other"),          # no such cell
    NETLIST.replace("Cw1 dn vdd 99f", "Cw1 dn vdd 9x9"),              # not a number
    NETLIST.replace("Cw6 outn vdd 0.3p", "Cw6 outn vdd"),           # short card
    "\n".join(l for l in NETLIST.splitlines() if not (l.startswith("Cw") and " dn " in l)),  # none on dn
])
def test_garbled_netlists_fail(bad):
    with pytest.raises(ValueError):
        core_caps.figures(bad)


def test_command_prints_figures_and_fails_without_netlist(tmp_path):
    path = tmp_path / "amp_core.spice"
    path.write_text(NETLIST)
    script = os.path.join(ROOT, "tools", "core_caps.py")
    done = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "cdp_ff = 103\n" in done.stdout and "cdpdn_pct = 0.4866" in done.stdout
    gone = subprocess.run([sys.executable, script, str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert gone.returncode != 0 and gone.stdout == ""
