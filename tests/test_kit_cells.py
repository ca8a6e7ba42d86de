"""Short tests of tools/kit_cells.py, which copies the used kit cells out of the kit's models."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import kit_cells  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "kit_cells_case.v")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


def case():
    with open(CASE) as f:
        text = f.read()
    return text, text  # the case holds both the cells and the primitives


def test_one_cell_and_only_its_primitive():
    cells, udps = case()
    out = kit_cells.extract(cells, udps, ["cell_a"])
    assert "module cell_a" in out and "module cell_b" not in out
    assert "primitive p_latch" in out
    assert "p_unused" not in out and "p_inv" not in out
    assert out.count("`endcelldefine") == 1 and out.count("endprimitive") == 1


def test_named_primitive_instance_is_found():
    cells, udps = case()
    out = kit_cells.extract(cells, udps, ["cell_b"])
    assert "primitive p_inv" in out and "p_latch" not in out


def test_missing_cell_fails():
    cells, udps = case()
    with pytest.raises(LookupError):
        kit_cells.extract(cells, udps, ["cell_c"])


def test_compiles_without_the_library_warnings(tmp_path):
    # the kit cells that rtl/sar_cal.sv instantiates (its clock gates), as make sar takes them:
    # two modules, no "sorry" line from Icarus
    out = tmp_path / "kit_cells.v"
    rc = kit_cells.main(["kit_cells.py", str(out), os.path.join(KIT, "sg13g2_stdcell.v"),
                         os.path.join(KIT, "sg13g2_udp.v"), "sg13g2_and2_1", "sg13g2_nor2_1"])
    assert rc == 0
    text = out.read_text()
    assert text.count("\nmodule ") == 2
    assert "module sg13g2_and2_1" in text and "module sg13g2_nor2_1" in text
    assert shutil.which("iverilog"), "iverilog is a tool the project needs"
    run = subprocess.run(["iverilog", "-g2012", "-s", "sar_cal", "-o", str(tmp_path / "sar.vvp"),
                          os.path.join(ROOT, "rtl", "sar_cal.sv"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sorry" not in run.stdout + run.stderr


def test_kit_cell_brings_its_primitive(tmp_path):
    # a kit cell built on a user-defined primitive (the clock gate with its latch) comes with it
    out = tmp_path / "kit_cells.v"
    rc = kit_cells.main(["kit_cells.py", str(out), os.path.join(KIT, "sg13g2_stdcell.v"),
                         os.path.join(KIT, "sg13g2_udp.v"), "sg13g2_lgcp_1"])
    assert rc == 0
    text = out.read_text()
    assert text.count("\nmodule ") == 1 and "primitive ihp_latch" in text
