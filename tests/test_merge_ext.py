"""Short tests of the finger merge: sums on the right side, parallel only, ports in order, errors."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_ext  # noqa: E402

SCHEMATIC = """* two ports
.subckt amp_core vdd dp pbias
X1 dp pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=3
.ends amp_core
"""

# three fingers of one device, the middle one written the other way round, one finger of another
# length, a floating piece and Magic's remark on it
MAGIC = """* NGSPICE file created from amp_core_flat.ext - technology: ihp-sg13g2
.subckt amp_core_flat
X0 dp pbias vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u
X1 vdd pbias dp vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u
X2 dp pbias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=1u
X3 dp pbias vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
C0 dp vdd 10f
C1 dp dp 3f
C2 a_1_2# vdd 0.5f $ **FLOATING
C3 dp pbias 0
.ends
"""


def merged():
    ports = merge_ext.ports_of(SCHEMATIC, "amp_core")
    return merge_ext.merge(MAGIC, "amp_core", ports)


def test_fingers_merge_with_their_areas_on_each_side():
    text, (fingers, devices, farads) = merged()
    assert (fingers, devices) == (4, 2)
    assert farads == pytest.approx(10.5e-15)
    first = next(line for line in text.splitlines() if "l=1u" in line)
    words = dict(w.split("=") for w in first.split() if "=" in w)
    assert first.split()[1:5] == ["dp", "pbias", "vdd", "vdd"]
    assert (words["w"], words["ng"]) == ("6u", "3")
    # dp is the drain of X0 and X2 and the source of X1
    assert merge_ext.number(words["ad"]) == pytest.approx((0.68 + 0.38 + 0.38) * 1e-12)
    assert merge_ext.number(words["as"]) == pytest.approx((0.38 + 0.38 + 0.68) * 1e-12)
    assert merge_ext.number(words["pd"]) == pytest.approx((4.68 + 2.38 + 2.38) * 1e-6)


def test_ports_in_the_schematic_order_and_a_path_for_floating_metal():
    text, _ = merged()
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_core vdd dp pbias"
    assert "Rfloat0 a_1_2 vss 1e15" in lines
    assert not any(line.startswith("Cw") and " 0f" in line for line in lines)
    assert not any(line.startswith("Cw") and line.split()[1] == line.split()[2] for line in lines)


def test_missing_port_and_odd_cards_are_errors():
    with pytest.raises(ValueError, match="ports not in the extraction"):
        merge_ext.merge(MAGIC, "amp_core", ["vdd", "dp", "pcm"])
    with pytest.raises(ValueError, match="unexpected card"):
        merge_ext.merge(MAGIC.replace("C0 dp vdd 10f", "L0 dp vdd 1n"), "amp_core", ["vdd"])
    with pytest.raises(ValueError, match="no .subckt"):
        merge_ext.ports_of(SCHEMATIC.replace("amp_core", "other"), "amp_core")
