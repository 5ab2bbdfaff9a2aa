"""Release report: each complex cell's error against the kit's tables"""

from pathlib import Path

import pytest

from urma.release import ReleaseError, kit_errors, read_reference, read_timing, release_report, side_state_split

CASES = Path(__file__).resolve().parent / "cases" / "release"
CELLS = ["sg13g2_x_1", "sg13g2_y_1"]
SPLIT_CELLS = ["sg13g2_x_1", "sg13g2_y_1", "sg13g2_z_1", "sg13g2_w_1"]
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
PROJECT = CASES / "project.lib"
KIT = CASES / "kit.lib"


def test_errors_per_cell_and_table_match_a_hand_calculation():
    errors = kit_errors(read_reference(CASES / "reference.csv"), CELLS)

    # cell_rise of x: 10 % at 0 0, 5 % at 0 1 and 10 % at 1 0
    rise = errors["sg13g2_x_1"]["cell_rise"]
    assert (rise.entries, rise.median_pct, rise.largest_pct) == (3, pytest.approx(10.0), pytest.approx(10.0))
    assert errors["sg13g2_x_1"]["fall_transition"].median_pct == pytest.approx(10.0)
    assert errors["sg13g2_x_1"]["rise_transition"].median_pct == pytest.approx(5.0)

    # cell_fall of y: 20 % below the kit at 0 0 and 25 % above at 0 1
    fall = errors["sg13g2_y_1"]["cell_fall"]
    assert (fall.entries, fall.median_pct, fall.largest_pct) == (2, pytest.approx(22.5), pytest.approx(25.0))
    assert fall.largest_at == "B->Y at index 0 1"


def test_the_largest_error_is_found_in_either_order(tmp_path):
    rows = ["sg13g2_x_1,A->Y,combinational,cell_rise,0 0,130,100", "sg13g2_x_1,A->Y,combinational,cell_rise,0 1,105,100"]
    others = ["sg13g2_x_1,A->Y,combinational,cell_fall,0 0,50,50",
              "sg13g2_x_1,A->Y,combinational,rise_transition,0 0,40,40",
              "sg13g2_x_1,A->Y,combinational,fall_transition,0 0,40,40"]
    for order in (rows, rows[::-1]):
        path = tmp_path / "reference.csv"
        path.write_text("\n".join([HEADER, *order, *others]) + "\n")
        rise = kit_errors(read_reference(path), ["sg13g2_x_1"])["sg13g2_x_1"]["cell_rise"]
        assert rise.largest_pct == pytest.approx(30.0)
        assert rise.largest_at == "A->Y at index 0 0"


@pytest.mark.parametrize("text, message", [
    ("", "the first line is not"),
    ("cell,arc,timing_type,table,index,kit_ps,own_ps\nsg13g2_x_1,A->Y,c,cell_rise,0 0,1,1\n", "the first line is not"),
    (HEADER + "\n", "no entry"),
    (HEADER + "\nsg13g2_x_1,A->Y,combinational,cell_rise,0 0,110\n", "6 fields, not 7"),
    (HEADER + "\nsg13g2_x_1,A->Y,combinational,cell_rise,0 0,1l0,100\n", "is not a number"),
    (HEADER + "\nsg13g2_x_1,A->Y,combinational,cell_rise,0 0,110,0\n", "must be positive and finite"),
    (HEADER + "\nsg13g2_x_1,A->Y,combinational,cell_rise,0 0,nan,100\n", "must be positive and finite"),
    (HEADER + "\nsg13g2_x_1,A->Y,setup_rising,rise_constraint,0 0,110,100\n", "is not one of"),
])
def test_a_garbled_reference_table_fails(tmp_path, text, message):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ReleaseError, match=message):
        read_reference(path)


def test_a_missing_reference_table_fails(tmp_path):
    with pytest.raises(ReleaseError, match="cannot read"):
        read_reference(tmp_path / "none.csv")


def test_a_cell_or_table_kind_without_entries_fails():
    entries = read_reference(CASES / "reference.csv")
    with pytest.raises(ReleaseError, match="compared no table of sg13g2_z_1"):
        kit_errors(entries, [*CELLS, "sg13g2_z_1"])
    with pytest.raises(ReleaseError, match="sg13g2_y_1, which is not a complex cell"):
        kit_errors(entries, ["sg13g2_x_1"])
    without = [entry for entry in entries if not (entry.cell == "sg13g2_y_1" and entry.table == "cell_rise")]
    with pytest.raises(ReleaseError, match="no cell_rise table of sg13g2_y_1"):
        kit_errors(without, CELLS)


def buckets(csv: Path, project: Path = PROJECT) -> dict[tuple[str, str, str, str], str]:
    split = side_state_split(read_reference(csv), project, KIT)
    return {(item.entry.cell, item.entry.arc, item.entry.table, item.entry.index): item.bucket
            for item in split.placed}


def test_the_side_state_split_matches_a_hand_calculation():
    print("splitting the test entries of four cells by side state")
    found = buckets(CASES / "split.csv")

    # x: the kit's A group without when copies B, and the kit has no group of B in state !A
    assert found["sg13g2_x_1", "A-Y@B", "cell_rise", "0 0"] == "same"
    assert found["sg13g2_x_1", "A-Y@!B", "cell_rise", "0 0"] == "same"
    assert found["sg13g2_x_1", "B-Y@A", "cell_rise", "1 1"] == "same"
    assert found["sg13g2_x_1", "B-Y@!A", "cell_rise", "1 1"] == "other"

    # y: one side state sensitises A, so the kit's only group holds it
    assert {bucket for key, bucket in found.items() if key[0] == "sg13g2_y_1"} == {"same"}


def test_the_kit_state_follows_the_table_it_copies_in_either_order():
    found = buckets(CASES / "split.csv")

    # ours without when is !B at 0 0 and B at 0 1, and the kit's copies B in x and !B in z
    assert found["sg13g2_x_1", "A-Y", "cell_rise", "0 0"] == "other"
    assert found["sg13g2_x_1", "A-Y", "cell_rise", "0 1"] == "same"
    assert found["sg13g2_z_1", "A-Y", "cell_rise", "0 0"] == "same"
    assert found["sg13g2_z_1", "A-Y", "cell_rise", "0 1"] == "other"

    # z takes its fall tables from B, so our !B at 0 0 is the other state there
    assert found["sg13g2_z_1", "A-Y", "cell_fall", "0 0"] == "other"


def test_a_tie_between_our_states_counts_as_the_kit_state():
    found = buckets(CASES / "split.csv")

    # w pin B: A and !A are equal at 0 0, !A is slower at 1 0, and the kit's copies A
    assert found["sg13g2_w_1", "B-Y", "cell_rise", "0 0"] == "same"
    assert found["sg13g2_w_1", "B-Y", "cell_rise", "1 0"] == "other"


def test_a_kit_group_that_copies_no_state_is_unknown():
    found = buckets(CASES / "split.csv")
    assert found["sg13g2_w_1", "A-Y", "cell_rise", "0 0"] == "unknown"
    assert found["sg13g2_w_1", "A-Y@B", "cell_rise", "0 0"] == "same"


@pytest.mark.parametrize("row, message", [
    ("sg13g2_x_1,C-Y@B,combinational,cell_rise,0 0,100,80", "has no input pin C"),
    ("sg13g2_x_1,A-Y@C,combinational,cell_rise,0 0,100,80", "is not a side state"),
    ("sg13g2_y_1,A-Y@!B,combinational,cell_rise,0 0,50,40", "has no timing group of A in state !B"),
    ("sg13g2_x_1,A-X@B,combinational,cell_rise,0 0,100,80", "not on the output pin"),
    ("sg13g2_x_1,A,combinational,cell_rise,0 0,100,80", "is not PIN-OUTPUT"),
    ("sg13g2_x_1,A-Y@B,combinational,cell_rise,2 0,100,80", "outside the 2 by 2 table"),
    ("sg13g2_x_1,A-Y@B,combinational,cell_rise,0,100,80", "is not two whole numbers"),
    ("sg13g2_x_1,A-Y@B,combinational,cell_rise,0 0,101,80", "sign-off gives 101.0 ps"),
    ("sg13g2_q_1,A-Y@B,combinational,cell_rise,0 0,100,80", "no cell sg13g2_q_1"),
])
def test_an_entry_that_the_libraries_do_not_hold_fails(tmp_path, row, message):
    path = tmp_path / "reference.csv"
    path.write_text(f"{HEADER}\n{row}\n")
    with pytest.raises(ReleaseError, match=message):
        buckets(path)


def test_a_missing_or_garbled_library_fails(tmp_path):
    entries = read_reference(CASES / "split.csv")
    with pytest.raises(ReleaseError, match="cannot read"):
        side_state_split(entries, tmp_path / "none.lib", KIT)
    with pytest.raises(ReleaseError, match="cannot read"):
        side_state_split(entries, PROJECT, tmp_path / "none.lib")
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(PROJECT.read_text()[:2000])
    with pytest.raises(ReleaseError, match="cannot parse"):
        side_state_split(entries, truncated, KIT)

    # ours without when at x pin A 0 0 raised above both of its states
    text = PROJECT.read_text()
    group = text.index('related_pin : "A";\n        timing_sense : non_unate;')
    start = text.index('values ("0.12, 0.3"', group)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:start] + 'values ("0.125, 0.3"' + text[start + len('values ("0.12, 0.3"'):])
    path = tmp_path / "reference.csv"
    path.write_text(f"{HEADER}\nsg13g2_x_1,A-Y,combinational,cell_rise,0 0,125,80\n")
    with pytest.raises(ReleaseError, match="equals none of its when groups"):
        buckets(path, garbled)


NOMINAL = "# Nominal characterisation at tt_1p20V_27C\n\nGenerated by a test.\n\n## Cells left out\n\nNone.\n"


def make_report(corner="tt_1p20V_27C", kit_tables=True, nominal=NOMINAL, reference=CASES / "split.csv",
                project=PROJECT, kit=KIT):
    return release_report(corner, kit_tables, nominal, reference, SPLIT_CELLS, "`urma test`", project, kit)


def test_the_release_report_holds_the_kit_error_and_the_nominal_report_a_level_down():
    text = make_report()
    print(text)
    assert text.startswith("# Release run at tt_1p20V_27C\n\nGenerated by `urma test`.\n")

    # x: 25, 20, 50, 20, 25, 23.44, 22.22, 20 and 18.18 %
    assert "| sg13g2_x_1 | 9 | 22.22 | 50.0 |" in text
    assert "| sg13g2_x_1 | cell_rise | 6 | 24.22 | 50.0 | A-Y at index 0 0 |" in text
    assert "31 table entries of the complex cells were compared" in text
    assert "\n## Nominal characterisation at tt_1p20V_27C\n" in text
    assert "\n### Cells left out\n" in text


def test_the_release_report_splits_each_cell_by_side_state():
    text = make_report()

    # x: 25, 20, 20, 25, 22.22, 20 and 18.18 % in the same state, 50 and 23.44 % in the other
    assert ("| Cell | Same state: entries | median (%) | largest (%) | Other state: entries | median (%) "
            "| largest (%) | Kit state unknown: entries | median (%) | largest (%) |") in text
    assert "| sg13g2_x_1 | 7 | 20.00 | 25.0 | 2 | 36.72 | 50.0 | 0 | - | - |" in text
    assert "| sg13g2_y_1 | 5 | 16.67 | 25.0 | 0 | - | - | 0 | - | - |" in text
    assert "| sg13g2_z_1 | 7 | 20.00 | 25.0 | 3 | 40.00 | 50.0 | 0 | - | - |" in text
    assert "| sg13g2_w_1 | 5 | 22.22 | 25.0 | 1 | 22.00 | 22.0 | 1 | 33.33 | 33.3 |" in text
    assert "the entry counts as the same state if either of them is the kit's" in text

    # the kit's state of every pin with two
    assert "| sg13g2_x_1 | A | B |" in text
    assert "| sg13g2_z_1 | A | !B (cell_rise, rise_transition), B (cell_fall, fall_transition) |" in text
    assert "| sg13g2_w_1 | A | kit state unknown |" in text
    assert "| sg13g2_y_1 | A |" not in text


def test_the_unknown_bucket_is_left_out_where_the_kit_state_of_every_entry_is_known(tmp_path):
    path = tmp_path / "reference.csv"
    rows = [line for line in (CASES / "split.csv").read_text().splitlines() if "sg13g2_w_1" not in line]
    path.write_text("\n".join(rows) + "\n")
    text = release_report("tt_1p20V_27C", True, NOMINAL, path, SPLIT_CELLS[:3], "`urma test`", PROJECT, KIT)
    assert "| sg13g2_x_1 | 7 | 20.00 | 25.0 | 2 | 36.72 | 50.0 |\n" in text
    assert "Kit state unknown" not in text


def test_a_corner_without_kit_tables_says_so_and_one_with_them_needs_the_table():
    text = make_report("tt_1p20V_125C", False, reference=None, project=None, kit=None)
    assert "The kit ships no tables at tt_1p20V_125C" in text
    with pytest.raises(ReleaseError, match="no reference CSV"):
        make_report(reference=None)
    for missing in ({"project": None}, {"kit": None}):
        with pytest.raises(ReleaseError, match="our library or the kit's was not given"):
            make_report(**missing)
    with pytest.raises(ReleaseError, match="does not start with its title"):
        make_report("tt_1p20V_125C", False, "no title\n", None)


@pytest.mark.parametrize("unit, scale", [("1ns", 1000.0), ("1ps", 1.0), ("10ps", 10.0)])
def test_the_time_unit_is_read_as_the_kit_reader_reads_it(tmp_path, unit, scale):
    path = tmp_path / "project.lib"
    path.write_text((CASES / "project.lib").read_text().replace('time_unit : "1ns";', f'time_unit : "{unit}";'))
    assert read_timing(path, ["sg13g2_x_1"])[0] == pytest.approx(scale)


@pytest.mark.parametrize("unit", ["1 parsec", "0ns", "ns", ""])
def test_a_garbled_time_unit_fails(tmp_path, unit):
    path = tmp_path / "project.lib"
    path.write_text((CASES / "project.lib").read_text().replace('time_unit : "1ns";', f'time_unit : "{unit}";'))
    with pytest.raises(ReleaseError, match="time_unit"):
        read_timing(path, ["sg13g2_x_1"])
