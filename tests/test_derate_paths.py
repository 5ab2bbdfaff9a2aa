"""Paths through cells whose inputs switch together: circuits, the gate and OpenSTA's reading of the derates"""

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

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
# the paths' own end load and the least of the kit's grid, in pF
LOADS = (paths.LOAD_PF, 0.001)


# circuits

def test_each_case_gives_a_joint_circuit_and_one_for_each_pin_alone():
    found = derate_paths.circuits_of([SERIES, PARALLEL], INPUTS, "sg13g2_inv_1", (paths.LOAD_PF,))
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
        derate_paths.circuits_of([broken], INPUTS, "sg13g2_inv_1", LOADS)


def test_a_case_whose_pins_do_not_cover_the_cell_fails():
    with pytest.raises(DeratePathError, match="do not match"):
        derate_paths.circuits_of([SERIES], {"sg13g2_a21oi_1": ("A1", "A2", "B1", "C1")}, "sg13g2_inv_1", LOADS)


# the gate

def result(check, error_pct, first=0.05, delay=None):
    circuit = Circuit(1, "sg13g2_a21oi_1", "sg13g2_inv_1", "case", ("A1", "A2"), (("B1", False),), "fall", "rise",
                      check, paths.LOAD_PF)
    spice = 0.2
    sta = spice * (1 + error_pct / 100)
    times = {(mode, which): (first, sta) for mode in derate_paths.MODES for which in derate_paths.DELAYS}
    factors = {(edge, kind): 1.0 for edge in ("rise", "fall") for kind in ("early", "late")}
    return Result(circuit, "tt_1p20V_27C", 0.0186, paths.Figures([first, spice], [0.03, 0.03], ["rise", "fall"]),
                  times, factors)


@pytest.mark.parametrize("check, error, passes", [
    ("early", 19.99, True), ("early", 20.01, False), ("early", -19.99, True), ("early", -20.01, False),
    ("late", 19.99, True), ("late", 20.01, False), ("late", -19.99, True), ("late", -20.01, False),
    # a single-input path may be slow, never more than the bound fast
    ("single", -19.99, True), ("single", -20.01, False), ("single", 35.0, True),
])
def test_the_path_check_just_under_and_just_over_the_bound_of_one_pin_nets(check, error, passes):
    # every net of a circuit drives one input pin, so the check takes that class's bound
    assert derate_paths.PATH_LIMIT_PCT == paths.ONE_PIN_LIMIT_PCT == 20.0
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

def circuits(loads=(paths.LOAD_PF,)):
    return derate_paths.circuits_of([SERIES], INPUTS, "sg13g2_inv_1", loads)


def sta_text(drop=None, extra=None, loads=(paths.LOAD_PF,), outs=None):
    lines = []
    for circuit in circuits(loads):
        out = (outs or {}).get(circuit.load, 0.06)
        for mode in derate_paths.MODES:
            for delay in derate_paths.DELAYS:
                lines.append(f"MIS path slew=0.0186 mode={mode} index={circuit.index} load={circuit.load:.6f} "
                             f"delay={delay} first=fall 0.040000 out=rise {out:.6f}")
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
    sta_text(drop="MIS path slew=0.0186 mode=instance index=2 load=0.010000 delay=max first=fall 0.040000 "
                  "out=rise 0.060000"),
    sta_text(drop="MIS factor slew=0.0186 instance=c3_first edge=rise kind=late value=1.000000"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=1 load=0.010000 delay=min first=fall 0.04x out=rise 0.06"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=1 load=0.010000 delay=min first=fall 0.040000 "
                   "out=rise 0.060000"),
    sta_text(extra="MIS path slew=0.0186 mode=cell index=9 load=0.010000 delay=min first=fall 0.040000 "
                   "out=rise 0.060000"),
    sta_text().replace("index=1 load=0.010000 delay=min first=fall", "index=1 load=0.010000 delay=min first=rise"),
    sta_text().replace("MIS end", ""),
    "",
])
def test_a_missing_or_garbled_report_fails(text):
    with pytest.raises(DeratePathError):
        derate_paths.parse_sta(text, circuits(), ["0.0186"])


# end loads

def test_end_loads_are_the_paths_load_and_the_least_load_of_the_grid():
    for header in (SimpleNamespace(cap_scale=1e-12, load_index=(0.001, 0.0234, 0.3)),
                   SimpleNamespace(cap_scale=1e-15, load_index=(1.0, 23.4, 300.0))):
        assert derate_paths.end_loads(header) == pytest.approx(LOADS)


def test_each_end_load_gives_every_circuit_again_and_the_first_load_keeps_its_numbers():
    alone = derate_paths.circuits_of([SERIES, PARALLEL], INPUTS, "sg13g2_inv_1", (paths.LOAD_PF,))
    both = derate_paths.circuits_of([SERIES, PARALLEL], INPUTS, "sg13g2_inv_1", LOADS)
    assert both[:6] == alone
    assert [(item.index, item.load) for item in both[6:]] == [(index, 0.001) for index in range(7, 13)]
    assert [replace(item, index=0, load=0) for item in both[6:]] == [replace(item, index=0, load=0)
                                                                      for item in alone]
    assert both[6].text.endswith("into 1 fF") and both[0].text.endswith("into 10 fF")


def spice_values(circuits, arrivals):
    """Measures of one transient per circuit: the first stage at 40 ps, the path output at its load's arrival."""
    values = {}
    for circuit in circuits:
        for stage, edge in enumerate(circuit.output_edges, 1):
            values[f"a{stage}_{circuit.index}"] = (0.04 if stage == 1 else arrivals[circuit.load]) * paths.NS
            values[f"s{stage}_{circuit.index}"] = 0.03 * paths.NS
            values[f"v{stage}_{circuit.index}"] = 1.2 if edge == "rise" else 0.0
    return values


def test_both_loads_are_read_and_compared_each_as_a_case_of_its_own():
    found = circuits(LOADS)
    times = derate_paths.parse_sta(sta_text(loads=LOADS, outs={paths.LOAD_PF: 0.06, 0.001: 0.031}), found,
                                   ["0.0186"])
    assert len(times.arrivals) == 6 * 3 * 2 and len(times.factors) == 6 * 4
    levels = paths.Levels(50, 50, 20, 80, 1.0)
    results = derate_paths.results_of(found, "tt_1p20V_27C", [0.0186],
                                      {0.0186: spice_values(found, {paths.LOAD_PF: 0.06, 0.001: 0.025})}, times,
                                      1.2, levels)
    for item in results:
        print(f"{item.text()}: {item.error_pct('instance', item.delay):+.2f} %")
    assert [(item.circuit.load, round(item.error_pct("instance", item.delay), 6)) for item in results] == [
        *[(paths.LOAD_PF, 0.0)] * 3, *[(0.001, 24.0)] * 3]

    # the late circuit misses at 1 fF alone, and its reason names the load
    missed = derate_paths.misses(results, "instance")
    assert [(item.circuit.index, item.circuit.check) for item, _ in missed] == [(4, "late")]
    assert missed[0][0].text() == "sg13g2_a21oi_1 A1 and A2 rise with !B1 at tt_1p20V_27C, 18.6 ps, 1 fF"


def test_a_case_missing_one_loads_opensta_line_fails():
    text = sta_text(loads=LOADS, drop="MIS path slew=0.0186 mode=instance index=4 load=0.001000 delay=max "
                                      "first=fall 0.040000 out=rise 0.060000")
    with pytest.raises(DeratePathError, match="no max path of circuit 4 .*into 1 fF"):
        derate_paths.parse_sta(text, circuits(LOADS), ["0.0186"])


@pytest.mark.parametrize("garbled, match", [
    ("load=0.00x100", "does not parse"),
    ("load=", "does not parse"),
    # the 10 fF load on a 1 fF circuit, as a port loaded with another circuit's load prints it
    ("load=0.010000", "load 0.010000 pF, expected 0.001 pF"),
    ("load=0.000000", "load 0.000000 pF, expected 0.001 pF"),
])
def test_a_garbled_or_wrong_load_fails(garbled, match):
    text = sta_text(loads=LOADS).replace("index=5 load=0.001000 delay=min", f"index=5 {garbled} delay=min")
    with pytest.raises(DeratePathError, match=match):
        derate_paths.parse_sta(text, circuits(LOADS), ["0.0186"])


def test_a_deck_takes_the_circuits_of_one_end_load(tmp_path):
    from urma.corners import corner

    netlists = {}
    for cell, ports in (("sg13g2_a21oi_1", "A1 A2 B1 Y VDD VSS"), ("sg13g2_inv_1", "A Y VDD VSS")):
        netlists[cell] = tmp_path / f"{cell}.spice"
        netlists[cell].write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    found = circuits(LOADS)
    outputs = {"sg13g2_a21oi_1": "Y"}
    levels = paths.Levels(50, 50, 20, 80, 1.0)
    decks = {load: derate_paths.spice_deck("test", [item for item in found if item.load == load], netlists, outputs,
                                           ("A", "Y"), corner("tt_1p20V_27C"), levels, 18.6e-12)
             for load in LOADS}
    assert [line for line in decks[0.001].splitlines() if line.startswith("cload")] == [
        f"cload_{index} out_{index} 0 1.000000e-15" for index in (4, 5, 6)]
    assert [line for line in decks[paths.LOAD_PF].splitlines() if line.startswith("cload")] == [
        f"cload_{index} out_{index} 0 1.000000e-14" for index in (1, 2, 3)]
    assert "end load 1 fF" in decks[0.001].splitlines()[0]
    with pytest.raises(DeratePathError, match="one end load"):
        derate_paths.spice_deck("test", found, netlists, outputs, ("A", "Y"), corner("tt_1p20V_27C"), levels,
                                18.6e-12)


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


def unfactored_text(**options) -> str:
    """mis_path.tcl's output for derate tables that hold no cell: paths, and no factor lines."""
    return "\n".join(line for line in sta_text(**options).splitlines() if not line.startswith("MIS factor"))


def test_a_timing_with_no_derate_tables_is_read_without_factors():
    found = circuits()
    times = derate_paths.parse_sta(unfactored_text(), found, ["0.0186"], factored=False)
    assert len(times.arrivals) == 3 * 3 * 2 and times.factors == {}
    levels = paths.Levels(50, 50, 20, 80, 1.0)
    results = derate_paths.results_of(found, "tt_1p20V_27C", [0.0186], {0.0186: spice_values(found, {
        paths.LOAD_PF: 0.05})}, times, 1.2, levels, factored=False)
    assert [round(item.error_pct("none", item.delay), 6) for item in results] == [20.0] * 3
    assert all(item.factors == {} for item in results)

    # the tables must hold the cells when the factors are required, and none when they are not
    with pytest.raises(DeratePathError, match="factor of circuit"):
        derate_paths.parse_sta(unfactored_text(), found, ["0.0186"])
    with pytest.raises(DeratePathError, match="should hold none"):
        derate_paths.parse_sta(sta_text(), found, ["0.0186"], factored=False)
    # a path line missing is still a failure
    with pytest.raises(DeratePathError, match="no max path of circuit 2"):
        derate_paths.parse_sta(unfactored_text(drop="MIS path slew=0.0186 mode=none index=2 load=0.010000 "
                                                     "delay=max first=fall 0.040000 out=rise 0.060000"),
                               found, ["0.0186"], factored=False)
