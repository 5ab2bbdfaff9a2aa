"""Logic of each arrangement against its kit cell, over every input vector"""

import subprocess
import sys
from pathlib import Path

import pytest

from urma import kit as kitviews
from urma.cells import COUNTERPART
from urma.logic import LogicError
from urma.netlist import NetlistError, build_netlists, check_logic, find_kit_spice, read_subckts

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "logic"


def check(path, name):
    paths = kitviews.kit_paths()
    return check_logic(name, read_subckts(path), read_subckts(paths.spice), paths.spice, paths.liberty)


@pytest.mark.parametrize("name", sorted(COUNTERPART))
def test_each_arrangement_computes_its_kit_cells_function(name):
    paths = kitviews.kit_paths()
    target = kitviews.read_cell_views(paths.liberty, paths.spice, [COUNTERPART[name]])[COUNTERPART[name]]
    assert check(CELLS / f"{name}.spice", name) == 2 ** len(target.inputs)


def test_one_literal_off_fails_and_names_the_vectors():
    # NAND(NAND(!A1, !A2), A1) is !A1, which differs from !((A1 | A2) & B1) where A1 is low with A2 and B1
    # high, and where A1 is high with B1 low: 3 of 8 vectors
    with pytest.raises(LogicError, match=r"n2_o21ai_1 is not .* of sg13g2_o21ai_1 in 3 of 8 input vectors") as error:
        check(CASES / "o21ai_b1_from_a1.spice", "n2_o21ai_1")
    assert "!A1&A2&B1: Y=1, sg13g2_o21ai_1 gives 0" in str(error.value)


@pytest.mark.parametrize("case, name, message", [
    ("a21oi_2_one_inverter_from_b1.spice", "n2_a21oi_2", "XIY1 and XIY0 drive Y to opposite levels"),
    ("xor_undriven.spice", "n2_xor2_1", "XNA, XNB, XNX wait on nets that no gate drives, or on a loop"),
    ("xor_loop.spice", "n2_xor2_1", "wait on nets that no gate drives, or on a loop"),
    ("inv_supplies_swapped.spice", "n2_inv_1", "XIY connects its VDD to VSS, not to VDD"),
    ("inv_drives_its_input.spice", "n2_buf_1", "XIX drives the input A"),
])
def test_an_arrangement_that_cannot_be_evaluated_fails(case, name, message):
    with pytest.raises(LogicError, match=message):
        check(CASES / case, name)


def test_ports_in_another_order_than_the_kit_cells_fail():
    with pytest.raises(NetlistError, match="n2_nand2_1 has the ports A B Y VDD VSS, and sg13g2_nand2_1 Y A B VDD VSS"):
        check(CASES / "nand2_ports_swapped.spice", "n2_nand2_1")


def test_building_the_netlists_refuses_an_arrangement_one_literal_off(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "n2_o21ai_1.spice").write_text((CASES / "o21ai_b1_from_a1.spice").read_text())
    with pytest.raises(LogicError, match="3 of 8 input vectors"):
        build_netlists(["n2_o21ai_1"], cells, find_kit_spice(), tmp_path / "out")
    assert not (tmp_path / "out" / "n2_o21ai_1.spice").exists()


def test_the_audit_command_fails_on_an_arrangement_one_literal_off(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for source in CELLS.glob("n2_*.spice"):
        (cells / source.name).write_text(source.read_text())
    (cells / "n2_o21ai_1.spice").write_text((CASES / "o21ai_b1_from_a1.spice").read_text())
    done = subprocess.run([sys.executable, "-m", "urma.netlist", "--check", "--cells", str(cells)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "netlist audit: n2_o21ai_1 FAILED" in done.stdout
    assert "netlist audit: n2_xor2_1 clean, 16 transistors in 4 kit cells, the logic of its kit cell in all 4 " \
           "input vectors" in done.stdout
    assert "netlist audit: 1 of 9 arrangements FAILED" in done.stdout
