"""Error table and histograms per arc class"""

import json
import math
import shutil
from pathlib import Path

import pytest

from urma.histograms import HistogramError, Senses, error_classes, table_lines, write_histograms
from urma.release import ReleaseError, read_timing, release_report

CASES = Path(__file__).resolve().parent / "cases" / "histograms"
LIBRARIES = CASES / "lib"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
PNG = b"\x89PNG\r\n\x1a\n"

# by hand from the items of signoff/report.json and the rows of its reference CSV at tt_1p20V_27C
ROWS = [
    "| tt_1p20V_125C | ngspice | cell_rise | negative_unate | 1 | 20.00 | 20.00 | 20.00 | +20.00 |",
    "| tt_1p20V_27C | ngspice | cell_rise | positive_unate | 3 | 4.00 | 8.80 | 10.00 | +10.00 |",
    "| tt_1p20V_27C | ngspice | cell_rise | non_unate | 2 | 5.00 | 5.00 | 5.00 | +5.00 |",
    "| tt_1p20V_27C | ngspice | cell_fall | positive_unate | 1 | 1.00 | 1.00 | 1.00 | -1.00 |",
    "| tt_1p20V_27C | ngspice | fall_transition | negative_unate | 1 | 3.00 | 3.00 | 3.00 | +3.00 |",
    "| tt_1p20V_27C | kit | cell_fall | negative_unate | 3 | 10.00 | 18.00 | 20.00 | -20.00 |",
    "| tt_1p20V_27C | kit | rise_transition | negative_unate | 1 | 50.00 | 50.00 | 50.00 | +50.00 |",
]


@pytest.fixture
def signoff(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASES / "signoff", folder)
    return folder


def report(folder: Path) -> dict:
    return json.loads((folder / "report.json").read_text())


def save(folder: Path, data: dict) -> None:
    (folder / "report.json").write_text(json.dumps(data))


def run(signoff: Path, libraries: Path = LIBRARIES) -> list[str]:
    return table_lines(error_classes(signoff, libraries))


def test_the_table_matches_a_hand_calculation(signoff):
    print("writing the error table of the test report")

    # the reference CSV at tt_1p20V_125C is garbled, and sign-off did not compare that corner
    lines = run(signoff)
    print("\n".join(lines))
    assert lines[0].startswith("The error of a table entry is 100 * (ours - reference) / reference")
    assert lines[lines.index("|---|---|---|---|---|---|---|---|---|") + 1:] == ROWS


def test_the_table_of_one_corner_holds_its_rows_and_a_corner_without_errors_fails(signoff):
    found = error_classes(signoff, LIBRARIES)
    assert table_lines(found, ["tt_1p20V_125C"])[-1:] == ROWS[:1]
    with pytest.raises(HistogramError, match="no error of sign-off's at nocorner"):
        table_lines(found, ["tt_1p20V_27C", "nocorner"])


def test_the_table_does_not_depend_on_the_order_of_rows_or_items(signoff):
    data = report(signoff)
    data["checks"]["arcs"]["items"].reverse()
    save(signoff, data)
    table = signoff / "models" / "reference.tt_1p20V_27C.csv"
    rows = table.read_text().splitlines()
    table.write_text("\n".join([rows[0], *rows[:0:-1]]) + "\n")

    lines = run(signoff)
    assert lines[-len(ROWS):] == ROWS


def test_a_when_group_and_a_group_without_when_give_their_own_sense():
    senses = Senses(LIBRARIES)
    assert senses.sense("tt_1p20V_27C", "sg13g2_x_1", "A-Y@!B") == "positive_unate"
    assert senses.sense("tt_1p20V_27C", "sg13g2_x_1", "A-Y@B") == "negative_unate"
    assert senses.sense("tt_1p20V_27C", "sg13g2_x_1", "A-Y") == "non_unate"
    assert senses.sense("tt_1p20V_27C", "n2_b_1", "A-X") == "positive_unate"

    # a when is matched by its truth table, not by its spelling
    assert senses.sense("tt_1p20V_27C", "sg13g2_x_1", "A-Y@!(B)") == "positive_unate"


@pytest.mark.parametrize("cell, arc, message", [
    ("sg13g2_y_1", "B-Y@A", "0 timing groups of B when A"),
    ("sg13g2_y_1", "C-Y", "0 timing groups of C without when"),
    ("sg13g2_y_1", "A-Y@C", "pin C has no value"),
    ("sg13g2_y_1", "A-X", "ends on X, not on Y"),
    ("sg13g2_q_1", "A-Y", "no library at tt_1p20V_27C holds sg13g2_q_1"),
])
def test_an_arc_that_no_library_holds_fails(cell, arc, message):
    with pytest.raises(HistogramError, match=message):
        Senses(LIBRARIES).sense("tt_1p20V_27C", cell, arc)


def test_a_missing_library_fails(tmp_path, signoff):
    libraries = tmp_path / "lib"
    shutil.copytree(LIBRARIES, libraries)
    (libraries / "tt_1p20V_125C" / "urma_nand2_tt_1p20V_125C.lib").unlink()
    with pytest.raises(HistogramError, match="cannot read"):
        run(signoff, libraries)


@pytest.mark.parametrize("old, new, message", [
    ("timing_sense : non_unate;", "timing_sense : binate;", "timing_sense 'binate' is not one of"),
    ("        timing_sense : non_unate;\n", "", "0 timing_sense attributes"),
])
def test_a_missing_or_garbled_timing_sense_fails(tmp_path, old, new, message):
    path = tmp_path / "urma_complex_tt_1p20V_27C.lib"
    text = (LIBRARIES / "tt_1p20V_27C" / path.name).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReleaseError, match=message):
        read_timing(path, ["sg13g2_x_1"])


@pytest.mark.parametrize("text, message", [
    ("cell,arc,timing_type,table,index,own_ps\nsg13g2_y_1,A-Y,combinational,cell_rise,0 0,110\n",
     "the first line is not"),
    (HEADER + "\nsg13g2_y_1,A-Y,combinational,cell_rise,0 0,11O,100\n", "is not a number"),
])
def test_a_garbled_reference_table_fails(signoff, text, message):
    (signoff / "models" / "reference.tt_1p20V_27C.csv").write_text(text)
    with pytest.raises(HistogramError, match=message):
        run(signoff)


def test_a_missing_reference_table_of_a_compared_corner_fails(signoff):
    (signoff / "models" / "reference.tt_1p20V_27C.csv").unlink()
    with pytest.raises(HistogramError, match="cannot read sign-off's reference table"):
        run(signoff)


@pytest.mark.parametrize("change, message", [
    ({"name": "sg13g2_x_1/tt_1p20V_27C/delay/A-Y@!B"}, "is not CELL/CORNER/delay"),
    ({"name": "sg13g2_x_1/tt_1p20V_27C/delay/AY/rise"}, "is not CELL/CORNER/delay"),
    ({"name": "sg13g2_x_1/tt_1p20V_27C/delay/A-Y/rise/beside"}, "is not CELL/CORNER/delay"),
    ({"name": "sg13g2_x_1/tt_1p20V_27C/setup/A-Y/rise"}, "kind 'setup' is not one of"),
    ({"name": "sg13g2_x_1/tt_1p20V_27C"}, "is not CELL/CORNER/KIND"),
    ({"name": "sg13g2_x_1/tt_1p20V_27C/leakage/mean"}, "a leakage item with a table_ps"),
    ({"table_ps": "110"}, "table_ps '110' is not a positive number"),
    ({"ngspice_ps": [100]}, "is not two positive numbers"),
    ({"ngspice_ps": [0, 100]}, "is not two positive numbers"),
    ({"ngspice_ps": [100, math.nan]}, "is not two positive numbers"),
    ({"ngspice_ps": [100, True]}, "is not two positive numbers"),
    ({"ngspice_ps": [110, 100]}, "is not \\[least, largest\\]"),
])
def test_a_garbled_arcs_item_fails(signoff, change, message):
    data = report(signoff)
    items = data["checks"]["arcs"]["items"]
    items[1] = {**items[1], **change}
    save(signoff, data)
    with pytest.raises(HistogramError, match=message):
        run(signoff)


@pytest.mark.parametrize("section", ["arcs", "reference"])
def test_a_missing_section_fails(signoff, section):
    data = report(signoff)
    del data["checks"][section]
    save(signoff, data)
    with pytest.raises(HistogramError, match=f"no checks/{section} section"):
        run(signoff)


def test_a_missing_report_or_one_without_delays_fails(signoff):
    data = report(signoff)
    data["checks"]["arcs"]["items"] = [item for item in data["checks"]["arcs"]["items"] if "table_ps" not in item]
    save(signoff, data)
    with pytest.raises(HistogramError, match="holds no delay or slew item"):
        run(signoff)
    (signoff / "report.json").unlink()
    with pytest.raises(HistogramError, match="cannot read sign-off's report"):
        run(signoff)


def test_one_png_is_written_per_class_and_an_earlier_one_is_removed(signoff, tmp_path):
    folder = tmp_path / "histograms"
    folder.mkdir()
    earlier = folder / "tt_1p20V_27C_kit_cell_rise_non_unate.png"
    earlier.write_bytes(PNG)
    other = folder / "notes.txt"
    other.write_text("kept")

    print("drawing the histograms of the test report")
    lines, paths = write_histograms(signoff, LIBRARIES, folder)
    assert lines == run(signoff)
    assert len(paths) == len(ROWS)
    assert sorted(path.name for path in folder.iterdir()) == sorted([other.name, *(path.name for path in paths)])
    assert folder / "tt_1p20V_125C_ngspice_cell_rise_negative_unate.png" in paths
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(PNG) and 1000 < len(data) < 100_000


def test_the_release_report_takes_the_class_table_as_a_section():
    lines = ["The error of a table entry is defined here.", "", "| Corner |", "|---|"]
    nominal = "# Nominal characterisation at tt_1p20V_125C\n\nGenerated by a test.\n"
    text = release_report("tt_1p20V_125C", False, nominal, None, [], "`urma test`", class_lines=lines)
    assert "\n## Error per arc class\n\nThe error of a table entry is defined here.\n\n| Corner |\n" in text
    assert text.index("## Error per arc class") < text.index("## Nominal characterisation")
    assert "Error per arc class" not in release_report("tt_1p20V_125C", False, nominal, None, [], "`urma test`")


def test_a_png_that_cannot_be_written_names_its_file_and_leaves_no_partial_file(signoff, tmp_path, monkeypatch):
    import errno

    from matplotlib.figure import Figure

    # a full disk, after part of the file was written
    def full(self, partial, **options):
        Path(partial).write_bytes(PNG)
        raise OSError(errno.ENOSPC, "No space left on device", str(partial))

    monkeypatch.setattr(Figure, "savefig", full)
    folder = tmp_path / "histograms"
    with pytest.raises(OSError) as failed:
        write_histograms(signoff, LIBRARIES, folder)
    print(failed.value)
    assert failed.value.filename.startswith(str(folder)) and failed.value.filename.endswith(".png")
    assert ".partial" not in str(failed.value)
    assert list(folder.iterdir()) == []
