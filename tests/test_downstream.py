"""Tests of the Yosys and OpenSTA downstream checks."""

import re
from pathlib import Path

import pytest

from urma.downstream import (
    DownstreamError,
    check_library,
    map_and_prove,
    map_design,
    operating_point,
    prove,
    time_design,
)

CASES = Path(__file__).parent / "cases" / "downstream"
LIBRARY = CASES / "tl_cells.lib"
LIBRARY_CELLS = {"tl_buf_1", "tl_inv_1", "tl_nand2_1", "tl_a21oi_1"}


def edited_library(tmp_path: Path, name: str, old: str, new: str) -> Path:
    text = LIBRARY.read_text()
    assert old in text, f"edit target {old!r} not in the test library"
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def cut_cell(text: str, cell: str) -> str:
    start = text.index(f"  cell ({cell})")
    end = text.index("  cell (", start + 1)
    return text[:start] + text[end:]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("mapped")
    return map_and_prove(LIBRARY, workdir)


# Mapping and proof

def test_maps_onto_library_cells_only(mapped):
    print("cells:", mapped.cells)
    assert set(mapped.cells) <= LIBRARY_CELLS
    for cell in ("tl_a21oi_1", "tl_nand2_1", "tl_inv_1"):
        assert mapped.cells.get(cell, 0) > 0, f"{cell} not used"
    text = mapped.netlist.read_text()
    assert "$_" not in text
    assert (mapped.netlist.parent / "yosys_map.log").is_file()
    assert (mapped.netlist.parent / "yosys_prove.log").is_file()


def test_cell_counts_match_written_netlist(mapped):
    text = mapped.netlist.read_text()
    for cell, count in mapped.cells.items():
        assert len(re.findall(rf"^\s*{cell}\s", text, re.MULTILINE)) == count


def test_swapped_pins_fail_proof(mapped, tmp_path):
    text = mapped.netlist.read_text()
    instance = re.search(r"tl_a21oi_1 \S+ \((.*?)\);", text, re.DOTALL)
    assert instance, "no a21oi instance to edit"
    body = instance.group(1)
    first = re.search(r"\.A1\(([^)]*)\)", body).group(1)
    side = re.search(r"\.B1\(([^)]*)\)", body).group(1)
    assert first != side
    swapped = (body.replace(f".A1({first})", ".A1(@)")
               .replace(f".B1({side})", f".B1({first})")
               .replace(".A1(@)", f".A1({side})"))
    netlist = tmp_path / "swapped.v"
    netlist.write_text(text[:instance.start(1)] + swapped + text[instance.end(1):])
    print("swapped A1", first, "with B1", side)
    with pytest.raises(DownstreamError, match="proof did fail"):
        prove(LIBRARY, netlist, tmp_path)


def test_dropped_instance_fails_proof(mapped, tmp_path):
    text = mapped.netlist.read_text()
    instance = re.search(r"  tl_nand2_1 \S+ \(.*?\);\n", text, re.DOTALL)
    netlist = tmp_path / "dropped.v"
    netlist.write_text(text[:instance.start()] + text[instance.end():])
    with pytest.raises(DownstreamError, match="proof did fail"):
        prove(LIBRARY, netlist, tmp_path)


def test_renamed_output_fails_proof(mapped, tmp_path):
    text = mapped.netlist.read_text()
    assert "group_generate" in text
    netlist = tmp_path / "renamed.v"
    netlist.write_text(text.replace("group_generate", "group_gen"))
    with pytest.raises(DownstreamError, match="No matching port"):
        prove(LIBRARY, netlist, tmp_path)


def test_cell_without_function_fails_proof(mapped, tmp_path):
    library = edited_library(tmp_path, "no_function.lib", 'function : "!((A1&A2)|B1)";\n', "")
    with pytest.raises(DownstreamError, match="is not part of the design"):
        prove(library, mapped.netlist, tmp_path)


def test_missing_netlist_fails_proof(tmp_path):
    with pytest.raises(DownstreamError, match="not found"):
        prove(LIBRARY, tmp_path / "absent.v", tmp_path)


# Inputs that must not map

def test_garbled_library_raises(tmp_path):
    library = edited_library(tmp_path, "garbled.lib", "    }\n  }\n\n  cell (tl_nand2_1)",
                             "    }\n\n  cell (tl_nand2_1)")
    with pytest.raises(DownstreamError, match="ERROR"):
        map_and_prove(library, tmp_path)


def test_missing_library_raises(tmp_path):
    with pytest.raises(DownstreamError, match="not found"):
        map_and_prove(tmp_path / "absent.lib", tmp_path)
    with pytest.raises(DownstreamError, match="not found"):
        check_library(tmp_path / "absent.lib", tmp_path)


def test_library_without_inverter_raises(tmp_path):
    library = tmp_path / "no_inverter.lib"
    library.write_text(cut_cell(LIBRARY.read_text(), "tl_inv_1"))
    with pytest.raises(DownstreamError, match="ABC"):
        map_and_prove(library, tmp_path)


def test_yosys_warning_raises(tmp_path):
    with pytest.raises(DownstreamError, match="Warning: Wire undriven_output"):
        map_and_prove(LIBRARY, tmp_path, CASES / "undriven_output.v", "undriven_output")


def test_design_with_flop_raises(tmp_path):
    with pytest.raises(DownstreamError, match="selection is not empty"):
        map_and_prove(LIBRARY, tmp_path, CASES / "with_flop.v", "with_flop")


def test_cell_outside_library_raises(tmp_path):
    with pytest.raises(DownstreamError, match="urma_library_cell"):
        map_and_prove(LIBRARY, tmp_path, CASES / "foreign_cell.v", "foreign_cell")


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DownstreamError, match="yosys is not on PATH"):
        map_and_prove(LIBRARY, tmp_path)
    with pytest.raises(DownstreamError, match="sta is not on PATH"):
        time_design(LIBRARY, CASES / "one_inverter.v", tmp_path, "one_inverter")


def test_missing_design_raises(tmp_path):
    with pytest.raises(DownstreamError, match="not found"):
        map_and_prove(LIBRARY, tmp_path, tmp_path / "absent.v", "absent")


# The user's home

@pytest.mark.parametrize("library, state_home", [("tl_cells.lib", False), ("tl_cells.lib", True),
                                                 ("garbled.lib", False)])
def test_yosys_writes_nothing_into_home(tmp_path, monkeypatch, library, state_home):
    # Yosys writes its history on every run, a failed one too, to XDG_STATE_HOME or else into HOME
    home, state = tmp_path / "home", tmp_path / "state"
    home.mkdir()
    state.mkdir()
    monkeypatch.setenv("HOME", str(home))
    if state_home:
        monkeypatch.setenv("XDG_STATE_HOME", str(state))
    else:
        monkeypatch.delenv("XDG_STATE_HOME", raising=False)
    if library == "garbled.lib":
        path = edited_library(tmp_path, library, "    }\n  }\n\n  cell (tl_nand2_1)", "    }\n\n  cell (tl_nand2_1)")
        with pytest.raises(DownstreamError, match="ERROR"):
            map_design(path, tmp_path / "run")
    else:
        map_design(CASES / library, tmp_path / "run")
    assert not list(home.iterdir()) and not list(state.iterdir())
    assert (tmp_path / "run" / "yosys_home" / ".local" / "state" / "yosys" / "history").is_file()


# Operating point

def test_operating_point_is_grid_middle():
    assert operating_point(LIBRARY) == (0.02, 0.001)


def test_operating_point_takes_table_index_over_template(tmp_path):
    library = edited_library(tmp_path, "override.lib", "        cell_rise (delay_2x2) {\n",
                             '        cell_rise (delay_2x2) {\n          index_1 ("0.05, 0.6");\n')
    slew, load = operating_point(library)
    print("slew", slew, "load", load)
    assert slew == pytest.approx(0.05)
    assert load == pytest.approx(0.001)


def test_operating_point_converts_units(tmp_path):
    library = edited_library(tmp_path, "units.lib", 'time_unit : "1ns"', 'time_unit : "100ps"')
    library.write_text(library.read_text().replace("capacitive_load_unit (1, pf)",
                                                   "capacitive_load_unit (1, ff)"))
    slew, load = operating_point(library)
    assert slew == pytest.approx(0.002)
    assert load == pytest.approx(1e-6)


def test_operating_point_rejects_unknown_unit(tmp_path):
    library = edited_library(tmp_path, "fortnight.lib", 'time_unit : "1ns"',
                             'time_unit : "1fortnight"')
    with pytest.raises(DownstreamError, match="unknown time unit"):
        operating_point(library)


def test_operating_point_rejects_unknown_template(tmp_path):
    library = edited_library(tmp_path, "renamed_template.lib", "lu_table_template (delay_2x2)",
                             "lu_table_template (delay_other)")
    with pytest.raises(DownstreamError, match="unknown template delay_2x2"):
        operating_point(library)


def test_operating_point_rejects_library_without_tables(tmp_path):
    text = LIBRARY.read_text()
    start = text.index("      timing () {")
    end = text.index("    }\n  }\n", start)
    library = tmp_path / "no_tables.lib"
    library.write_text(text[:start] + text[end:text.index("  cell (tl_inv_1)")] + "}\n")
    with pytest.raises(DownstreamError, match="no slew and load index"):
        operating_point(library)


# Timing

def test_times_mapped_design(mapped, tmp_path):
    worst = time_design(LIBRARY, mapped.netlist, tmp_path)
    print("worst delay", worst, "ns")
    assert 0.1 < worst < 2.0
    assert (tmp_path / "sta.log").is_file()


def test_single_inverter_matches_table(tmp_path):
    # Rising output at the first grid point of tl_inv_1 cell_rise
    worst = time_design(LIBRARY, CASES / "one_inverter.v", tmp_path, "one_inverter")
    assert worst == pytest.approx(0.0373, abs=1e-6)


def test_single_inverter_in_other_units(tmp_path):
    library = edited_library(tmp_path, "units.lib", 'time_unit : "1ns"', 'time_unit : "100ps"')
    library.write_text(library.read_text().replace("capacitive_load_unit (1, pf)",
                                                   "capacitive_load_unit (1, ff)"))
    worst = time_design(library, CASES / "one_inverter.v", tmp_path, "one_inverter")
    assert worst == pytest.approx(0.00373, abs=1e-6)


@pytest.mark.parametrize("netlist", ["two_paths_buffer_first.v", "two_paths_inverter_first.v"])
def test_worst_of_two_paths_in_either_order(netlist, tmp_path):
    worst = time_design(LIBRARY, CASES / netlist, tmp_path, "two_paths")
    assert worst == pytest.approx(0.0633, abs=1e-6)


def test_zero_delay_path_raises(tmp_path):
    with pytest.raises(DownstreamError, match="worst path delay is 0"):
        time_design(LIBRARY, CASES / "wire_through.v", tmp_path, "wire_through")


def test_no_path_raises(tmp_path):
    with pytest.raises(DownstreamError, match="no path"):
        time_design(LIBRARY, CASES / "constant_output.v", tmp_path, "constant_output")


def test_sta_warning_raises(mapped, tmp_path):
    library = edited_library(tmp_path, "bad_related_pin.lib",
                             'related_pin : "B";\n        timing_sense',
                             'related_pin : "Z";\n        timing_sense')
    with pytest.raises(DownstreamError, match="Warning .*port Z not found"):
        time_design(library, mapped.netlist, tmp_path)


def test_garbled_netlist_raises(mapped, tmp_path):
    netlist = tmp_path / "garbled.v"
    netlist.write_text(mapped.netlist.read_text().replace(");", ")", 1))
    with pytest.raises(DownstreamError, match="syntax error"):
        time_design(LIBRARY, netlist, tmp_path)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(DownstreamError, match="not found"):
        time_design(LIBRARY, tmp_path / "absent.v", tmp_path)


# Whole check

def test_check_library_summary(tmp_path):
    summary = check_library(LIBRARY, tmp_path)
    print(summary)
    assert set(summary["cells"]) <= LIBRARY_CELLS
    assert summary["worst_delay_ns"] > 0.0
    assert Path(summary["netlist"]).is_file()
