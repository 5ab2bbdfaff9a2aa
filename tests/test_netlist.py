"""Netlist reader, flattener and audit."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urma.netlist import (ARRANGEMENT_CELLS, AuditError, Capacitor, Device, Instance, NetlistError, Subckt, audit,
                          build_netlists, circuit_key, find_kit_spice, flatten, parse_value, read_subckts, write_flat)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
CELLS = ROOT / "cells"
PATCH = ROOT / "tests" / "faults" / "n2_stack_length.patch"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted" / "sg13g2_a21oi_1.spice"
ARRANGEMENTS = {"n2_a21oi_1": 12, "n2_a21oi_2": 14, "n2_o21ai_1": 12, "n2_a22oi_1": 14, "n2_a221oi_1": 22,
                "n2_xor2_1": 16, "n2_buf_1": 4, "n2_inv_1": 2, "n2_nand2_1": 4}
VDD = 1.2


@pytest.fixture(scope="module")
def kit():
    return read_subckts(find_kit_spice())


def merged(kit, local):
    return {**kit, **local}


def audit_case(kit, name, top="case_top", allowed=ARRANGEMENT_CELLS):
    return audit(top, read_subckts(CASES / name), kit, allowed=allowed)


# Reading

def test_kit_parses(kit):
    assert len(kit) >= 80
    cell = kit["sg13g2_a21oi_1"]
    assert cell.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert len(cell.devices) == 6 and cell.instances == []
    xn1 = next(d for d in cell.devices if d.name == "XN1")
    assert xn1.nodes == ("Y", "A1", "net1", "VSS")
    assert xn1.model == "sg13_lv_nmos"
    assert list(xn1.params) == ["w", "l", "ng", "ad", "as", "pd", "ps", "m"]
    assert xn1.params["l"] == "130.00n"


def test_kit_antenna_is_an_instance(kit):
    cells = [c for c in kit.values() if c.instances]
    assert cells, "expected the antenna cell's diode instances"
    for cell in cells:
        assert all(isinstance(i, Instance) for i in cell.instances)


def test_syntax_features():
    cells = read_subckts(CASES / "syntax.spice")
    assert list(cells) == ["Case_Syntax"]
    cell = cells["Case_Syntax"]
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    xn0, xp0 = cell.devices
    assert xn0 == Device("XN0", ("Y", "A", "VSS", "VSS"), "sg13_lv_nmos",
                         {"w": "740.00n", "l": "130.00n", "ng": "1", "m": "1"})
    assert xp0.model == "SG13_LV_PMOS"
    assert cell.instances == [Instance("XU1", ("Y", "A", "VDD", "VSS"), "Sg13g2_Inv_1")]


def test_text_and_path_agree():
    text = (CASES / "flat_helper.spice").read_text()
    assert read_subckts(text) == read_subckts(CASES / "flat_helper.spice")
    assert read_subckts(str(CASES / "flat_helper.spice")) == read_subckts(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_subckts(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, message", [
    ("garbled_unterminated.spice", "case_top has no .ends"),
    ("garbled_no_target.spice", "XNY has no target"),
    ("garbled_duplicate.spice", "CASE_TOP defined again"),
    ("garbled_element.spice", "only X and C lines"),
    ("garbled_three_nodes.spice", "3 nodes"),
])
def test_garbled_spice_fails_to_read(name, message):
    with pytest.raises(NetlistError, match=message):
        read_subckts(CASES / name)


@pytest.mark.parametrize("text, message", [
    (".ends\n", ".ends without .subckt"),
    ("+ Y A\n", "nothing to continue"),
    (".subckt a Y\n.subckt b Y\n.ends\n.ends\n", "inside a"),
    (".subckt a Y A\n.ends b\n", "closes a"),
    (".subckt a Y y\n.ends\n", "port twice"),
    (".subckt a Y A\nXU1 Y A inv\nXU1 A Y inv\n.ends\n", "twice in a"),
    (".subckt a Y A\nXU1 Y A inv\nXU2 y A inv\n.ends\n", "spells one net"),
    (".subckt a Y A\nXN0 Y A 0 0 sg13_lv_nmos w=1u l=1u 0\n.ends\n", "after the parameters"),
    (".subckt a Y A\nXN0 Y A 0 0 sg13_lv_nmos w= \n.ends\n", "garbled parameter"),
    (".subckt a Y A params: n=1\n.ends\n", "parameters"),
    (".include other.spice\n", "outside a subcircuit"),
])
def test_garbled_text_fails_to_read(text, message):
    with pytest.raises(NetlistError, match=message):
        read_subckts(text)


# Flattening

@pytest.mark.parametrize("name, top, line, message", [
    ("garbled_port_count.spice", "case_top", 3, "connects 4 nodes to the 5 ports"),
    ("garbled_unknown_subckt.spice", "case_top", 3, "case_missing_nand2, names no subckt"),
    ("garbled_recursion.spice", "case_top", 9, "calls case_ping inside itself"),
    ("garbled_net_collision.spice", "case_top", None, "NY_net1 would join"),
    ("garbled_instance_params.spice", "case_top", 3, "passes parameters"),
    ("flat_helper.spice", "case_absent", None, "unknown subckt case_absent"),
])
def test_bad_hierarchy_fails_to_flatten(kit, name, top, line, message):
    local = read_subckts(CASES / name)
    with pytest.raises(NetlistError, match=message) as caught:
        flatten(top, merged(kit, local))
    with pytest.raises(NetlistError, match=message):
        audit(top, local, kit)

    # an error of one instance line names its file and line
    if line is not None:
        assert str(caught.value).startswith(f"{CASES / name}:{line}: ")


@pytest.mark.parametrize("name, says", [
    ("garbled_swapped_subckt.spice", "the last word of the line, a12_n, names no subckt defined in the file or the "
     "kit (it is a net of n2_a21oi_1, so a word may be missing or swapped): XNO y_n sg13g2_nand2_1 b1_n VDD VSS a12_n"),
    ("garbled_dropped_subckt.spice", "the last word of the line, VSS, names no subckt defined in the file or the "
     "kit (it is a net of n2_a21oi_1, so a word may be missing or swapped): XNO y_n a12_n b1_n VDD VSS"),
])
def test_a_net_where_the_subckt_belongs_is_named_by_file_and_line(kit, name, says):
    with pytest.raises(NetlistError) as caught:
        audit("n2_a21oi_1", read_subckts(CASES / name), kit, allowed=ARRANGEMENT_CELLS)
    assert str(caught.value) == f"{CASES / name}:5: {says}"


def test_a_continued_instance_line_is_named_by_its_first_line(kit):
    text = ".subckt case_top Y A VDD VSS\n* the inverter\nXIY Y A\n+ VDD VSS sg13g2_inv_7 $ no such kit cell\n.ends\n"
    with pytest.raises(NetlistError) as caught:
        flatten("case_top", merged(kit, read_subckts(text)))
    assert str(caught.value) == ("<text>:3: the last word of the line, sg13g2_inv_7, names no subckt defined in the "
                                 "file or the kit: XIY Y A VDD VSS sg13g2_inv_7")


def test_an_instance_made_in_code_still_names_its_place():
    with pytest.raises(NetlistError, match="^top: X1 calls unknown subckt sub$"):
        flatten("top", {"top": Subckt("top", ("A",), [], [Instance("X1", ("A",), "sub")])})


def test_a21oi_flat_names(kit):
    flat, devices = flatten("n2_a21oi_1", merged(kit, read_subckts(CELLS / "n2_a21oi_1.spice")))
    assert flat.ports == ("Y", "A1", "A2", "B1", "VDD", "VSS")
    assert flat.instances == []
    assert len(devices) == 12 and len(flat.devices) == 12
    nodes = {d.device.name: d.device.nodes for d in devices}
    assert nodes["XNA_N0"] == ("a12_n", "A1", "NA_net1", "VSS")
    assert nodes["XNA_N1"] == ("NA_net1", "A2", "VSS", "VSS")
    assert nodes["XNO_N0"] == ("y_n", "a12_n", "NO_net1", "VSS")
    assert nodes["XIB_P0"] == ("b1_n", "B1", "VDD", "VDD")
    assert nodes["XIY_N0"] == ("Y", "y_n", "VSS", "VSS")
    origin = next(d for d in devices if d.device.name == "XNA_N0")
    assert (origin.cell, origin.master, origin.path) == ("sg13g2_nand2_1", "XN0", ("XNA",))
    inner = {n for d in devices for n in d.device.nodes} - set(flat.ports)
    assert inner == {"a12_n", "b1_n", "y_n", "NA_net1", "NO_net1"}


def test_nested_flat_names(kit):
    local = read_subckts(CASES / "flat_helper.spice")
    _, devices = flatten("case_and2", merged(kit, local))
    byname = {d.device.name: d for d in devices}
    assert sorted(byname) == ["XH1_IY_N0", "XH1_IY_P0", "XH1_NY_N0", "XH1_NY_N1", "XH1_NY_P0", "XH1_NY_P1"]
    assert byname["XH1_NY_N0"].device.nodes == ("H1_mid", "A", "H1_NY_net1", "VSS")
    assert byname["XH1_NY_N0"].path == ("XH1", "XNY")
    assert byname["XH1_IY_P0"].device.nodes == ("Y", "H1_mid", "VDD", "VDD")

    # a helper without transistors passes the audit
    assert len(audit("case_and2", local, kit, allowed=ARRANGEMENT_CELLS)) == 6


def test_kit_cell_flattens_to_itself(kit):
    flat, devices = flatten("sg13g2_a21oi_1", kit)
    assert flat.devices == kit["sg13g2_a21oi_1"].devices
    assert {d.path for d in devices} == {()}


# Audit

@pytest.mark.parametrize("name, expected", sorted(ARRANGEMENTS.items()))
def test_arrangement_audits_clean(kit, name, expected):
    devices = audit(name, read_subckts(CELLS / f"{name}.spice"), kit, allowed=ARRANGEMENT_CELLS)
    assert len(devices) == expected
    assert {d.cell for d in devices} <= set(ARRANGEMENT_CELLS)


def test_every_cells_file_audits_clean(kit):
    sources = sorted(CELLS.glob("n2_*.spice"))
    assert {s.stem for s in sources} >= set(ARRANGEMENTS)
    for source in sources:
        audit(source.stem, read_subckts(source), kit, allowed=ARRANGEMENT_CELLS)


@pytest.mark.parametrize("name, count, expected", [
    ("audit_same_copy.spice", 1, ["local subckt sg13g2_nand2_1 redefines the kit cell sg13g2_nand2_1"]),
    ("audit_same_units.spice", 1, ["redefines the kit cell"]),
    ("audit_l_131n.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): l=131.00n, kit l=130.00n"]),
    ("audit_w_741n.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): w=741.00n, kit w=740.00n"]),
    ("audit_ng_2.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): ng=2, kit ng=1"]),
    ("audit_m_2.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): m=2, kit m=1"]),
    ("audit_model.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): model sg13_lv_pmos, kit sg13_lv_nmos"]),
    ("audit_drain_source.spice", 2,
     ["XNY_N0 (sg13g2_nand2_1 XN0): connected d=NY_net1 g=A s=Y b=VSS, kit d=Y g=A s=NY_net1 b=VSS"]),
    ("audit_gate.spice", 2, ["XNY_N0 (sg13g2_nand2_1 XN0): connected d=Y g=B s=NY_net1 b=VSS, kit d=Y g=A"]),
    ("audit_port_order.spice", 5, ["XNY_P1 (sg13g2_nand2_1 XP1): connected d=Y g=A s=VDD b=VDD",
                                   "XNY_P0", "XNY_N1", "XNY_N0"]),
    ("audit_missing_device.spice", 2, ["XNY: kit device XN1 of sg13g2_nand2_1 is missing"]),
    ("audit_extra_device.spice", 2, ["XNY_N2: sg13g2_nand2_1 has no device XN2"]),
    ("audit_non_kit_leaf.spice", 2, ["XNY: leaf cell case_nand2 is not a kit cell",
                                     "local subckt case_nand2 holds transistors (XP1, XP0, XN1, XN0)"]),
    ("audit_unused_copy.spice", 1, ["local subckt case_nand2 holds transistors"]),
    ("audit_not_allowed.spice", 1, ["XC: sg13g2_a21oi_1 is not one of the cells allowed here"]),
])
def test_audit_finds_each_difference(kit, name, count, expected):
    with pytest.raises(AuditError) as caught:
        audit_case(kit, name)
    message = str(caught.value)
    print(message)
    assert f"{count} problem(s)" in message
    for text in expected:
        assert text in message


def test_audit_allows_any_kit_cell_without_a_list(kit):
    assert len(audit_case(kit, "audit_not_allowed.spice", allowed=None)) == 6


def test_audit_sees_redefinition_in_other_case(kit):
    local = read_subckts(CASES / "audit_l_131n.spice")
    renamed = {n.upper(): Subckt(c.name.upper(), c.ports, c.devices, c.instances) for n, c in local.items()}
    with pytest.raises(AuditError, match="l=131.00n, kit l=130.00n"):
        audit("CASE_TOP", renamed, kit)


@pytest.mark.parametrize("text, value", [
    ("130.00n", 130e-9), ("0.13u", 130e-9), ("2.16e-06", 2.16e-6), ("1.12u", 1.12e-6),
    ("1meg", 1e6), ("1m", 1e-3), ("5f", 5e-15), ("-3.5", -3.5), ("1e3k", 1e6),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "abc", "1.2.3", "u1"])
def test_parse_value_refuses_garbage(text):
    assert parse_value(text) is None


# Writing

def test_build_writes_flat_files(kit, tmp_path):
    written = build_netlists(["n2_a21oi_1", "sg13g2_a21oi_1"], CELLS, find_kit_spice(), tmp_path / "out")
    assert set(written) == {"n2_a21oi_1", "sg13g2_a21oi_1"}

    text = written["n2_a21oi_1"].read_text()
    lines = text.splitlines()
    assert lines[0] == "* n2_a21oi_1, flattened by urma.netlist; generated file, do not edit"
    assert lines[1] == "* sources: cells/n2_a21oi_1.spice, sg13g2_stdcell.spice"
    assert [ln.split()[0].lower() for ln in lines if ln.startswith(".")] == [".subckt", ".ends"]
    assert str(tmp_path) not in text and os.environ["PDK_ROOT"] not in text

    # read back
    again = read_subckts(written["n2_a21oi_1"])["n2_a21oi_1"]
    flat, _ = flatten("n2_a21oi_1", merged(kit, read_subckts(CELLS / "n2_a21oi_1.spice")))
    assert again == flat and len(again.devices) == 12
    for device in again.devices:
        assert list(device.params) == ["w", "l", "ng", "ad", "as", "pd", "ps", "m"]

    kit_text = written["sg13g2_a21oi_1"].read_text().splitlines()
    assert kit_text[1] == "* sources: sg13g2_stdcell.spice"
    assert read_subckts(written["sg13g2_a21oi_1"])["sg13g2_a21oi_1"] == kit["sg13g2_a21oi_1"]


@pytest.mark.parametrize("name, message", [
    ("n2_absent_1", "cannot read"),
    ("sg13g2_absent_1", "has no cell sg13g2_absent_1"),
    ("case_top", "neither an arrangement"),
])
def test_build_refuses_unknown_names(tmp_path, name, message):
    with pytest.raises(NetlistError, match=message):
        build_netlists([name], CELLS, find_kit_spice(), tmp_path)
    assert not (tmp_path / f"{name}.spice").exists()


def test_a_garbled_arrangement_leaves_no_netlist_of_any_cell(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    shutil.copy(CASES / "garbled_swapped_subckt.spice", cells / "n2_a21oi_1.spice")
    with pytest.raises(NetlistError, match=f"^{re.escape(str(cells / 'n2_a21oi_1.spice'))}:5: the last word"):
        build_netlists(["sg13g2_inv_1", "sg13g2_a21oi_1", "n2_inv_1", "n2_a21oi_1"], cells, find_kit_spice(),
                       tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_build_refuses_file_without_its_cell(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CELLS / "n2_inv_1.spice", cells / "n2_other_1.spice")
    with pytest.raises(NetlistError, match="does not define n2_other_1"):
        build_netlists(["n2_other_1"], cells, find_kit_spice(), tmp_path / "out")


def test_write_flat_refuses_absolute_source(kit, tmp_path):
    with pytest.raises(ValueError, match="relative"):
        write_flat(kit["sg13g2_inv_1"], tmp_path / "inv.spice", [str(tmp_path / "x.spice")])
    assert not (tmp_path / "inv.spice").exists()


def test_write_flat_refuses_hierarchy(tmp_path):
    cell = read_subckts(CASES / "flat_helper.spice")["case_and2"]
    with pytest.raises(NetlistError, match="not flat"):
        write_flat(cell, tmp_path / "and2.spice", ["cells/case.spice"])


def test_kit_lookup(tmp_path, monkeypatch):
    assert find_kit_spice().name == "sg13g2_stdcell.spice"
    with pytest.raises(NetlistError, match="kit nokit"):
        find_kit_spice("nokit")
    with pytest.raises(NetlistError, match="kit ihp-sg13g2"):
        find_kit_spice(pdk_root=tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError, match="^PDK_ROOT is not set$"):
        find_kit_spice()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(NetlistError, match="^PDK_ROOT is set but empty$"):
        find_kit_spice()


# Planted stack-length fault

def patched_copy(tmp_path):
    assert shutil.which("patch"), "the patch command is needed"
    shutil.copytree(CELLS, tmp_path / "cells")
    shutil.copytree(ROOT / "urma", tmp_path / "urma", ignore=shutil.ignore_patterns("__pycache__"))
    clean = tmp_path / "clean"
    clean.mkdir()
    shutil.copytree(tmp_path / "cells", clean / "cells")
    shutil.copytree(tmp_path / "urma", clean / "urma")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path, clean


def test_fault_patch_says_what_it_is():
    head = PATCH.read_text().splitlines()[0]
    assert "deliberate test bug" in head.lower()


def test_stack_length_fault_fails_the_audit(tmp_path):
    patched, _ = patched_copy(tmp_path)
    local = read_subckts(patched / "cells" / "n2_a21oi_1.spice")
    assert any(d.params.get("l") == "260.00n" for c in local.values() for d in c.devices)

    out = tmp_path / "out"
    with pytest.raises(AuditError) as caught:
        build_netlists(["n2_a21oi_1"], patched / "cells", find_kit_spice(), out)
    print(caught.value)
    assert "n2_nand2_long is not a kit cell" in str(caught.value)
    assert not (out / "n2_a21oi_1.spice").exists()


def test_check_command_on_clean_and_patched_copies(tmp_path):
    patched, clean = patched_copy(tmp_path)
    command = [sys.executable, "-m", "urma.netlist", "--check"]

    result = subprocess.run(command, cwd=clean, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "netlist audit: n2_a21oi_1 clean, 12 transistors in 4 kit cells" in result.stdout
    assert "arrangements clean" in result.stdout

    result = subprocess.run(command, cwd=patched, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "netlist audit: n2_a21oi_1 FAILED" in result.stdout


def test_check_command_without_arrangements_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "urma.netlist", "--check", "--cells", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no arrangements" in result.stdout


# ngspice

DECK = """\
* n2_a21oi_1 and sg13g2_a21oi_1, A1 pulsed with A2 high
.lib cornerMOSlv.lib mos_tt
.include n2_a21oi_1.spice
.include sg13g2_a21oi_1.spice
vdd vdd 0 {vdd}
vss vss 0 0
va1 a1 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
va2 a2 0 {vdd}
vb1 b1 0 0
xarr y_arr a1 a2 b1 vdd vss n2_a21oi_1
xkit y_kit a1 a2 b1 vdd vss sg13g2_a21oi_1
carr y_arr 0 5f
ckit y_kit 0 5f
.control
tran 5p 6n
meas tran arr_b0_a1lo find v(y_arr) at=0.9n
meas tran arr_b0_a1hi find v(y_arr) at=2.9n
meas tran arr_b0_a1lo2 find v(y_arr) at=4.9n
meas tran kit_b0_a1lo find v(y_kit) at=0.9n
meas tran kit_b0_a1hi find v(y_kit) at=2.9n
alter vb1 dc={vdd}
tran 5p 6n
meas tran arr_b1_a1lo find v(y_arr) at=0.9n
meas tran arr_b1_a1hi find v(y_arr) at=2.9n
.endc
.end
"""


def test_flat_a21oi_simulates_its_function(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed"
    build_netlists(["n2_a21oi_1", "sg13g2_a21oi_1"], CELLS, find_kit_spice(), tmp_path)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    (tmp_path / "deck.sp").write_text(DECK.format(vdd=VDD))

    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    values = {m.group(1): float(m.group(2))
              for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.e]+)", output, re.MULTILINE)}
    print(values)

    # Y = !((A1 & A2) | B1), settled within 10 % of a rail
    expected = {"arr_b0_a1lo": 1, "arr_b0_a1hi": 0, "arr_b0_a1lo2": 1,
                "kit_b0_a1lo": 1, "kit_b0_a1hi": 0, "arr_b1_a1lo": 0, "arr_b1_a1hi": 0}
    for name, level in expected.items():
        assert name in values, f"{name} missing from the ngspice output"
        assert abs(values[name] - level * VDD) <= 0.1 * VDD, f"{name} = {values[name]} V"


# circuit keys: points are shared between cells only when their flat circuits are the same

def flat_of(path, name):
    return read_subckts(path)[name]


def test_two_names_for_one_circuit_share_a_key(kit, tmp_path):
    written = build_netlists(["n2_inv_1", "sg13g2_inv_1", "n2_nand2_1", "sg13g2_nand2_1"], CELLS, find_kit_spice(),
                             tmp_path)
    keys = {name: circuit_key(flat_of(path, name)) for name, path in written.items()}
    assert keys["n2_inv_1"] == keys["sg13g2_inv_1"]
    assert keys["n2_nand2_1"] == keys["sg13g2_nand2_1"]
    assert keys["n2_inv_1"] != keys["n2_nand2_1"]


def test_the_key_ignores_line_order_and_the_names_of_devices_and_inner_nets(kit):
    nand = kit["sg13g2_nand2_1"]
    renamed = Subckt("other_name", nand.ports, [
        Device(f"M{index}", tuple("inner" if node == "net1" else node for node in device.nodes), device.model,
               dict(reversed(list(device.params.items()))))
        for index, device in enumerate(reversed(nand.devices))], [])
    assert circuit_key(renamed) == circuit_key(nand)


def test_one_width_changed_makes_another_circuit(kit):
    nand = kit["sg13g2_nand2_1"]
    first = nand.devices[0]
    wider = Device(first.name, first.nodes, first.model, {**first.params, "w": "741.00n"})
    changed = Subckt(nand.name, nand.ports, [wider, *nand.devices[1:]], [])
    assert first.params["w"] != "741.00n"
    assert circuit_key(changed) != circuit_key(nand)


def test_two_ports_swapped_make_another_circuit(kit):
    nand = kit["sg13g2_nand2_1"]
    ports = list(nand.ports)
    a, b = ports.index("A"), ports.index("B")
    ports[a], ports[b] = ports[b], ports[a]
    swapped = Subckt(nand.name, tuple(ports), nand.devices, [])
    assert circuit_key(swapped) != circuit_key(nand)


def test_the_same_devices_wired_otherwise_make_another_circuit(kit):
    # the stack of the NAND with its two gates exchanged is the same function but not the same circuit
    nand = kit["sg13g2_nand2_1"]
    exchanged = Subckt(nand.name, nand.ports, [
        Device(device.name, tuple({"A": "B", "B": "A"}.get(node, node) for node in device.nodes), device.model,
               device.params) for device in nand.devices], [])
    assert circuit_key(exchanged) != circuit_key(nand)


def test_every_cell_of_the_project_has_its_own_circuit_but_the_two_copied_kit_cells(tmp_path):
    from urma.cells import LIBRARIES

    names = [cell for cells in LIBRARIES.values() for cell in cells]
    written = build_netlists(names, CELLS, find_kit_spice(), tmp_path)
    keys = {name: circuit_key(flat_of(path, name)) for name, path in written.items()}
    shared = {tuple(sorted(name for name in keys if keys[name] == key)) for key in keys.values()}
    assert {group for group in shared if len(group) > 1} == {("n2_inv_1", "sg13g2_inv_1"),
                                                             ("n2_nand2_1", "sg13g2_nand2_1")}


def test_a_circuit_key_needs_a_flat_circuit_with_devices(kit):
    with pytest.raises(NetlistError, match="not flat"):
        circuit_key(Subckt("top", ("A",), [], [Instance("X1", ("A",), "sub")]))
    with pytest.raises(NetlistError, match="no device"):
        circuit_key(Subckt("top", ("A",), [], []))


# capacitors of extracted netlists

HELPER_WITH_CAPACITOR = """\
.subckt case_top Y A VDD VSS
XH1 Y A VDD VSS case_helper
.ends
.subckt case_helper Y A VDD VSS
XI1 mid A VDD VSS sg13g2_inv_1
XI2 Y mid VDD VSS sg13g2_inv_1
Cw0 mid VSS 1.5f
.ends
"""


def test_capacitor_lines_are_read():
    cell = read_subckts(".subckt case_top Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
                        "Cw0 A Y 1.231e-16\nc1 Y VSS 5f\n.ends\n")["case_top"]
    assert [(c.name, c.nodes) for c in cell.capacitors] == [("Cw0", ("A", "Y")), ("c1", ("Y", "VSS"))]
    assert [c.farads for c in cell.capacitors] == pytest.approx([1.231e-16, 5e-15], rel=1e-12)
    assert [d.name for d in cell.devices] == ["XN0"] and cell.instances == []


def test_the_extracted_fixture_is_read_with_its_capacitors():
    cell = read_subckts(EXTRACTED)["sg13g2_a21oi_1"]
    print(f"{len(cell.devices)} transistors, {len(cell.capacitors)} capacitors, "
          f"{sum(c.farads for c in cell.capacitors) * 1e15:.4f} fF in all")
    assert len(cell.devices) == 6 and len(cell.capacitors) == 23
    assert cell.capacitors[0] == Capacitor("Cw0", ("A1", "A2"), 1.231e-16)
    assert cell.capacitors[-1] == Capacitor("Cw22", ("Y", "net2"), 1.5622e-16)


@pytest.mark.parametrize("line, message", [
    ("Cw0 A1 A2 1.2.3e-16", "capacitor Cw0 has the value '1.2.3e-16', which is no number"),
    ("Cw0 A1 A2 femto", "capacitor Cw0 has the value 'femto', which is no number"),
    ("Cw0 A1 A2 Y 1.231e-16", "capacitor Cw0 needs two nodes and a value, not 'A1 A2 Y 1.231e-16'"),
    ("Cw0 A1 1.231e-16", "capacitor Cw0 needs two nodes and a value, not 'A1 1.231e-16'"),
    ("Cw0 A1 A2 c=1.231e-16", "which is no number"),
])
def test_a_garbled_capacitor_fails_with_its_file_and_line(tmp_path, line, message):
    path = tmp_path / "case.spice"
    path.write_text(f"* one capacitor line\n.subckt case_top Y A1 A2 VDD VSS\n{line}\n.ends\n")
    with pytest.raises(NetlistError) as caught:
        read_subckts(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}:3: ")
    assert message in str(caught.value)


@pytest.mark.parametrize("text, message", [
    (".subckt a Y A\nCw0 y A 1f\n.ends\n", "spells one net as Y and y"),
    (".subckt a Y A\nXU1 Y A inv\nCw0 a Y 1f\n.ends\n", "spells one net as A and a"),
    (".subckt a Y A\nCw0 Y A 1f\nCW0 A Y 2f\n.ends\n", "CW0 appears twice in a"),
])
def test_capacitors_share_the_checks_of_the_other_elements(text, message):
    with pytest.raises(NetlistError, match=message):
        read_subckts(text)


def test_flatten_and_write_flat_keep_the_capacitors(kit, tmp_path):
    flat, devices = flatten("case_top", merged(kit, read_subckts(HELPER_WITH_CAPACITOR)))
    print(flat.capacitors)
    [capacitor] = flat.capacitors
    assert (capacitor.name, capacitor.nodes) == ("CH1_w0", ("H1_mid", "VSS"))
    assert capacitor.farads == pytest.approx(1.5e-15, rel=1e-12)
    assert len(devices) == 4
    assert "H1_mid" in {n for d in flat.devices for n in d.nodes}

    # write it, read it back and find the same circuit
    write_flat(flat, tmp_path / "case_top.spice", ["case_top.spice"])
    lines = (tmp_path / "case_top.spice").read_text().splitlines()
    assert "CH1_w0 H1_mid VSS 1.5e-15" in lines
    again = read_subckts(tmp_path / "case_top.spice")["case_top"]
    assert again.devices == flat.devices
    assert circuit_key(again) == circuit_key(flat)

    # a flat cell comes through whole, and reads back alike
    extracted = read_subckts(EXTRACTED)["sg13g2_a21oi_1"]
    again, _ = flatten("sg13g2_a21oi_1", {"sg13g2_a21oi_1": extracted})
    assert again == extracted
    write_flat(again, tmp_path / "sg13g2_a21oi_1.spice", ["sg13g2_a21oi_1.spice"])
    assert read_subckts(tmp_path / "sg13g2_a21oi_1.spice")["sg13g2_a21oi_1"] == extracted


def test_two_capacitors_that_flatten_to_one_name_fail(kit):
    text = HELPER_WITH_CAPACITOR.replace("XH1 Y A VDD VSS case_helper\n",
                                         "XH1 Y A VDD VSS case_helper\nCH1_w0 A VSS 1f\n")
    with pytest.raises(NetlistError, match="flat element CH1_w0 of case_top comes from both case_top and XH1"):
        flatten("case_top", merged(kit, read_subckts(text)))


def test_the_key_counts_the_capacitors():
    extracted = read_subckts(EXTRACTED)["sg13g2_a21oi_1"]
    key = circuit_key(extracted)

    def changed(capacitors):
        return Subckt(extracted.name, extracted.ports, extracted.devices, [], capacitors)

    # another order of the lines, and both ends of each capacitor swapped, give the same circuit
    reordered = Subckt("other_name", extracted.ports, extracted.devices[::-1], [], [
        Capacitor(f"C{index}", capacitor.nodes[::-1], capacitor.farads)
        for index, capacitor in enumerate(extracted.capacitors[::-1])])
    assert circuit_key(reordered) == key

    # a capacitor left out, added or changed in value makes another circuit
    first = extracted.capacitors[0]
    others = {
        "no capacitors": changed([]),
        "Cw0 left out": changed(extracted.capacitors[1:]),
        "Cw0 twice": changed([*extracted.capacitors, Capacitor("Cw23", first.nodes, first.farads)]),
        "Cw0 at 1.232e-16": changed([Capacitor(first.name, first.nodes, 1.232e-16), *extracted.capacitors[1:]]),
        "Cw0 on A1 and B1": changed([Capacitor(first.name, ("A1", "B1"), first.farads), *extracted.capacitors[1:]]),
    }
    for name, other in others.items():
        print(f"{name}: {circuit_key(other)} against {key}")
        assert circuit_key(other) != key


def test_the_key_places_a_capacitor_by_its_nets(kit):
    nand = kit["sg13g2_nand2_1"]

    def loaded(first, second, name="C1"):
        return Subckt(nand.name, nand.ports, nand.devices, [], [Capacitor(name, (first, second), 1e-15)])

    keys = {where: circuit_key(loaded(*where)) for where in (("net1", "VSS"), ("Y", "VSS"), ("spare", "VSS"))}
    print(keys)
    assert len({*keys.values(), circuit_key(nand)}) == 4
    assert circuit_key(loaded("VSS", "net1", "C9")) == keys[("net1", "VSS")]


TWIN_STACKS = """\
.subckt case_twins Y A B VSS
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XN2 Y A n2 VSS sg13_lv_nmos w=740.00n l=130.00n
XN3 n2 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
{capacitors}
.ends
"""


def test_the_key_of_twin_stacks_does_not_depend_on_which_twin_holds_a_capacitor():
    def key(capacitors):
        return circuit_key(read_subckts(TWIN_STACKS.format(capacitors=capacitors))["case_twins"])

    # the twins n1 and n2 are told apart only by their capacitors
    one = key("C1 n1 VSS 1f\nC2 n2 VSS 2f")
    other = key("C1 n1 VSS 2f\nC2 n2 VSS 1f")
    print(f"1 fF on n1 and 2 fF on n2: {one}, the other way round: {other}")
    assert one == other
    assert key("C1 n1 VSS 1f") == key("C1 n2 VSS 1f") != key("C1 n1 VSS 2f")
    assert key("C1 n1 n2 1f") != key("C1 n1 VSS 1f")


@pytest.mark.parametrize("holder, text", [
    ("case_helper", HELPER_WITH_CAPACITOR),
    ("case_top", HELPER_WITH_CAPACITOR.replace("Cw0 mid VSS 1.5f\n", "").replace(
        "XH1 Y A VDD VSS case_helper\n", "XH1 Y A VDD VSS case_helper\nCw0 A VSS 1.5f\n")),
])
def test_the_audit_refuses_a_capacitor_in_an_arrangement(kit, holder, text):
    with pytest.raises(AuditError) as caught:
        audit("case_top", read_subckts(text), kit, allowed=ARRANGEMENT_CELLS)
    message = str(caught.value)
    print(message)
    assert "1 problem(s)" in message
    assert f"local subckt {holder} holds capacitors (Cw0); an arrangement places kit cells" in message

    # the same arrangement without the capacitor is clean
    clean = read_subckts(HELPER_WITH_CAPACITOR.replace("Cw0 mid VSS 1.5f\n", ""))
    assert len(audit("case_top", clean, kit, allowed=ARRANGEMENT_CELLS)) == 4
