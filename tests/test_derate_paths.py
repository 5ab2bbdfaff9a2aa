"""Paths through cells whose inputs switch together: circuits, the gate and OpenSTA's reading of the derates"""

from pathlib import Path

import pytest

from urma import derate, derate_paths, paths
from urma.derate_paths import Circuit, DeratePathError, PathCase, Result

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "tests" / "cases" / "paths" / "path_cells.lib"
INPUTS = {"sg13g2_a21oi_1": ("A1", "A2", "B1")}
SERIES = PathCase("sg13g2_a21oi_1", "sg13g2_a21oi_1.A1_A2.fall.B1lo", "A1", "A2", True, "fall", "series",
                  (("B1", False),))
PARALLEL = PathCase("sg13g2_a21oi_1", "sg13g2_a21oi_1.A1_A2.rise.B1lo", "A1", "A2", False, "rise", "parallel",
                    (("B1", False),))


# circuits

def test_each_case_gives_a_joint_circuit_and_one_for_each_pin_alone():
    found = derate_paths.circuits_of([SERIES, PARALLEL], INPUTS, "sg13g2_inv_1")
    assert [(item.index, item.pins, item.sides, item.held, item.edge, item.first_edge, item.check)
            for item in found] == [
        (1, ("A1", "A2"), (("B1", False),), (), "rise", "fall", "late"),
        # on a series edge the other input has already switched
        (2, ("A1",), (("B1", False),), (("A2", True),), "rise", "fall", "single"),
        (3, ("A2",), (("B1", False),), (("A1", True),), "rise", "fall", "single"),
        (4, ("A1", "A2"), (("B1", False),), (), "fall", "rise", "early"),
        # on a parallel edge it has not switched yet
        (5, ("A1",), (("B1", False),), (("A2", True),), "fall", "rise", "single"),
        (6, ("A2",), (("B1", False),), (("A1", True),), "fall", "rise", "single"),
    ]


def test_a_case_that_is_neither_series_nor_parallel_fails():
    broken = PathCase(*[*SERIES.__dict__.values()][:6], "both", SERIES.side)
    with pytest.raises(DeratePathError, match="neither series nor parallel"):
        derate_paths.circuits_of([broken], INPUTS, "sg13g2_inv_1")


def test_a_case_whose_pins_do_not_cover_the_cell_fails():
    with pytest.raises(DeratePathError, match="do not match"):
        derate_paths.circuits_of([SERIES], {"sg13g2_a21oi_1": ("A1", "A2", "B1", "C1")}, "sg13g2_inv_1")


# the gate

def result(check, error_pct, first=0.05, delay=None):
    circuit = Circuit(1, "sg13g2_a21oi_1", "sg13g2_inv_1", "case", ("A1", "A2"), (("B1", False),), "fall", "rise",
                      check)
    spice = 0.2
    sta = spice * (1 + error_pct / 100)
    times = {(mode, which): (first, sta) for mode in derate_paths.MODES for which in derate_paths.DELAYS}
    factors = {(edge, kind): 1.0 for edge in ("rise", "fall") for kind in ("early", "late")}
    return Result(circuit, "tt_1p20V_27C", 0.0186, paths.Figures([first, spice], [0.03, 0.03], ["rise", "fall"]),
                  times, factors)


@pytest.mark.parametrize("check, error, passes", [
    ("early", 9.99, True), ("early", 10.01, False), ("early", -9.99, True), ("early", -10.01, False),
    ("late", 9.99, True), ("late", 10.01, False), ("late", -9.99, True), ("late", -10.01, False),
    # a single-input path may be slow, never more than 10 % fast
    ("single", -9.99, True), ("single", -10.01, False), ("single", 25.0, True),
])
def test_the_path_check_just_under_and_just_over_ten_percent(check, error, passes):
    found = result(check, error)
    print(f"{check} path error {found.error_pct('instance', found.delay):+.3f} %")
    assert (found.verdict("instance") is None) is passes


def test_an_early_path_with_a_negative_first_stage_is_listed_and_not_gated():
    found = result("early", 40.0, first=-0.02)
    assert found.unreachable and found.verdict("instance") is None
    assert not result("late", 40.0, first=-0.02).unreachable


def test_the_worst_path_in_either_order_leaves_unreachable_paths_aside():
    small, large, unreachable = result("late", 3.0), result("late", -7.5), result("early", 60.0, first=-0.01)
    for order in ([small, large, unreachable], [unreachable, large, small]):
        assert derate_paths.worst(order, "instance") is large
    with pytest.raises(DeratePathError):
        derate_paths.worst([unreachable], "instance")


# OpenSTA's output

def circuits():
    return derate_paths.circuits_of([SERIES], INPUTS, "sg13g2_inv_1")


def sta_text(drop=None, extra=None):
    lines = []
    for circuit in circuits():
        for mode in derate_paths.MODES:
            for delay in derate_paths.DELAYS:
                lines.append(f"MIS path slew=0.0186 mode={mode} index={circuit.index} delay={delay} first=fall "
                             f"0.040000 out=rise 0.060000")
        for edge in ("rise", "fall"):
            for kind in ("early", "late"):
                lines.append(f"MIS factor slew=0.0186 instance=c{circuit.index}_first edge={edge} kind={kind} "
                             f"value=1.000000")
    lines = [line for line in lines if line != drop]
    if extra:
        lines.append(extra)
    return "\n".join(["OpenSTA 3.1.0", *lines, "MIS end", ""])


def test_every_line_of_a_whole_report_is_read():
    times = derate_paths.parse_sta(sta_text(), circuits(), ["0.0186"])
    assert len(times.arrivals) == 3 * 3 * 2 and len(times.factors) == 3 * 4


@pytest.mark.parametrize("text", [
    sta_text(drop="MIS path slew=0.0186 mode=instance index=2 delay=max first=fall 0.040000 out=rise 0.060000"),
    sta_text(drop="MIS factor slew=0.0186 instance=c3_first edge=rise kind=late value=1.000000"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=1 delay=min first=fall 0.04x out=rise 0.06"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=1 delay=min first=fall 0.040000 out=rise 0.060000"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=9 delay=min first=fall 0.040000 out=rise 0.060000"),
    sta_text().replace("index=1 delay=min first=fall", "index=1 delay=min first=rise"),
    sta_text().replace("MIS end", ""),
    "",
])
def test_a_missing_or_garbled_report_fails(text):
    with pytest.raises(DeratePathError):
        derate_paths.parse_sta(text, circuits(), ["0.0186"])


# R14: OpenSTA selects a cell-delay derate by the input edge of the arc

def test_unequal_rise_and_fall_factors_move_exactly_their_own_output_edges(tmp_path):
    from urma.downstream import STA_BAD_LINE, run_tool

    factors = {("rise", "early"): 0.5, ("fall", "early"): 0.8, ("rise", "late"): 1.25, ("fall", "late"): 1.6}
    written = [derate.Factor("tp_inv_1", edge, kind, derate.Ratio("tp_inv_1", "A", edge, kind, "tp_inv_1.test",
                                                                   0.0186, 0.001, value, 0.0), value)
               for (edge, kind), value in factors.items()]
    sdc = tmp_path / "derates.sdc"
    sdc.write_text(derate.sdc_text("path_test", written, "a test"))
    text = run_tool("sta", ["sta", "-no_init", "-exit", str(ROOT / "tests" / "cases" / "derate" / "edges.tcl")],
                    {"URMA_LIBERTY": str(LIBRARY), "URMA_NETLIST": str(ROOT / "tests" / "cases" / "derate" /
                                                                          "one_inverter.v"), "URMA_SDC": str(sdc)},
                    tmp_path, "sta.log", STA_BAD_LINE)
    arrivals = {}
    for line in text.splitlines():
        if line.startswith("EDGE"):
            fields = dict(item.split("=") for item in line.split()[2:])
            arrivals[(line.split()[1], fields["input"], fields["out"], fields["delay"])] = float(fields["arrival"])
    assert len(arrivals) == 8
    for (edge, kind), value in factors.items():
        out = "fall" if edge == "rise" else "rise"
        delay = "min" if kind == "early" else "max"
        plain, derated = arrivals[("plain", edge, out, delay)], arrivals[("derated", edge, out, delay)]
        print(f"input {edge}, output {out}, {kind}: {plain:.6f} ns, derated {derated:.6f} ns, factor {value}")
        assert derated == pytest.approx(value * plain, rel=1e-5)
