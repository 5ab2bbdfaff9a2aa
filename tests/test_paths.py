"""Timed-path check tests"""

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from urma import paths, paths_report, paths_spice, paths_sta
from urma.corners import corner
from urma.downstream import DownstreamError
from urma.kit import CellView
from urma.paths import Case, Figures, PathError, PathRun
from urma.spice import SpiceError, parse_values

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "path_cells.lib"
CELLS = paths.Cells("tp_a21oi_1", "tp_nand2_1", "tp_inv_1", "tp_buf_1")
CHAIN = paths.four_stage(CELLS)
STAGES = CHAIN.stages
FAN = paths.fan_out(CELLS, 0.001, (0.001, 0.0234), (0.0186,))
PINS = [f"stage{index}/Y" for index in range(1, 5)]
FAN_PINS = [f"stage{index}/Y" for index in range(1, 6)]
FUNCTIONS = {"tp_a21oi_1": "!((A1&A2)|B1)", "tp_inv_1": "!A", "tp_nand2_1": "!(A&B)", "tp_buf_1": "A"}
EDGES = ["fall", "rise", "fall", "rise"]
FAN_EDGES = ["fall", "rise", "fall", "rise", "fall"]
LEVELS = paths.Levels(50, 50, 20, 80, 1.0)


def case(sta_arrival, spice_arrival, sta_slew=(0.05,) * 4, spice_slew=(0.05,) * 4, edge="rise") -> Case:
    return Case("test", "tt_1p20V_27C", paths.FOUR_STAGE, 0.0186, paths.LOAD_PF, edge,
                Figures(list(sta_arrival), list(sta_slew), list(EDGES)),
                Figures(list(spice_arrival), list(spice_slew), list(EDGES)))


def path_case(error_pct: float) -> Case:
    spice = [0.04, 0.08, 0.12, 0.2]
    return case(spice[:3] + [0.2 * (1 + error_pct / 100)], spice)


def fan_case(error_pct: float, load: float = 0.0234, edge: str = "rise") -> Case:
    spice = [0.09, 0.19, 0.31, 0.41, 0.5]
    sta = spice[:4] + [0.5 * (1 + error_pct / 100)]
    return Case("test", "tt_1p20V_27C", paths.FAN_OUT, 0.0186, load, edge,
                Figures(sta, [0.08] * 5, list(FAN_EDGES)), Figures(spice, [0.1] * 5, list(FAN_EDGES)))


def spice_values(index: int = 0, drop: str | None = None) -> dict[str, float]:
    values = {}
    for stage, edge in enumerate(EDGES, 1):
        values[f"a{stage}_{index}"] = stage * 40e-12
        values[f"s{stage}_{index}"] = 30e-12
        values[f"v{stage}_{index}"] = 1.2 if edge == "rise" else 0.0
    values.pop(drop, None)
    return values


# gate

@pytest.mark.parametrize("error, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_gate_at_the_limit(error, passes):
    cases = [path_case(2.0), path_case(error)]
    print(f"worst path error {paths.worst_path(cases).path_error_pct:+.3f} %")
    assert paths.gate(cases) is passes


@pytest.mark.parametrize("error, passes", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_gate_at_the_limit_in_the_fanout_chain(error, passes):
    cases = [path_case(2.0), fan_case(1.0, 0.001), fan_case(error)]
    worst = paths.worst_path(cases)
    print(f"worst path error {worst.path_error_pct:+.3f} % in the {worst.chain} chain")
    assert worst.chain == paths.FAN_OUT
    assert paths.gate(cases) is passes
    run = PathRun("tt_1p20V_27C", {"test": cases}, [], 1, 1.0, 1.0)
    assert paths.passed(run) is passes


def test_worst_path_in_either_order():
    small, large = path_case(3.0), path_case(-7.5)
    for order in ([small, large], [large, small]):
        assert paths.worst_path(order) is large


@pytest.mark.parametrize("four_stage, fan_out", [(6.0, -12.0), (12.0, -6.0), (-11.0, 10.5)])
def test_gate_over_both_chains_in_either_order(four_stage, fan_out):
    present, fanned = path_case(four_stage), fan_case(fan_out)
    larger = present if abs(four_stage) > abs(fan_out) else fanned
    for order in ([present, fanned], [fanned, present]):
        run = PathRun("tt_1p20V_27C", {"test": order}, [], 1, 1.0, 1.0)
        print(run.failures())
        assert paths.worst_path(order) is larger
        assert not paths.gate(order) and not run.passed
        assert [worst for _, _, worst in run.worst_by_chain() if worst is larger]
        assert any(failure.startswith(f"test {larger.chain} chain") for failure in run.failures())


def test_worst_stage_over_stages_and_cases_in_either_order():
    spice = [0.04, 0.08, 0.12, 0.2]

    # stage 2 of the second case is 25 % slow, stage 3 of the first 12.5 % fast
    first = case([0.04, 0.08, 0.115, 0.2], spice)
    second = case([0.04, 0.09, 0.13, 0.21], spice)
    for order in ([first, second], [second, first]):
        worst_case, worst = paths.worst_stage(order, "delay")
        print(f"worst stage delay error {worst.delay_pct:+.2f} % at stage {worst.stage}")
        assert worst_case is second and worst.stage == 2
        assert worst.delay_pct == pytest.approx(25.0)

    # slews: stage 4 of one case against stage 1 of the other
    left = case(spice, spice, sta_slew=(0.05, 0.05, 0.05, 0.06))
    right = case(spice, spice, sta_slew=(0.035, 0.05, 0.05, 0.05))
    for order in ([left, right], [right, left]):
        worst_case, worst = paths.worst_stage(order, "slew")
        assert worst_case is right and worst.stage == 1
        assert worst.slew_pct == pytest.approx(-30.0)


# the class of one-pin nets

def test_only_a_chain_without_fanout_takes_the_bound_of_one_pin_nets():
    header = SimpleNamespace(cap_scale=1e-12, load_index=(0.001, 0.0234), time_scale=1e-9,
                             slew_index=(0.0186, 1.263, 2.5074))
    limits = {chain.name: (chain.one_pin, chain.limit) for chain in paths.library_chains(CELLS, header)}
    assert limits == {paths.FOUR_STAGE: (True, 20.0), paths.TWO_STAGE: (True, 20.0),
                      paths.SLOW_INPUT: (True, 20.0), paths.FAN_OUT: (False, 10.0)}
    assert paths.ONE_PIN_LIMIT_PCT <= 2 * paths.PATH_LIMIT_PCT


def one_pin_case(error_pct: float) -> Case:
    return replace(path_case(error_pct), limit=paths.ONE_PIN_LIMIT_PCT)


@pytest.mark.parametrize("error, passes", [(19.99, True), (20.01, False), (-19.99, True), (-20.01, False)])
def test_gate_at_the_bound_of_one_pin_nets(error, passes):
    cases = [one_pin_case(2.0), one_pin_case(error)]
    assert paths.gate(cases) is passes
    run = PathRun("tt_1p20V_27C", {"test": cases}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    assert run.passed is passes
    assert [item.cell for item in paths.left_out(run)] == ([] if passes else ["tp_nand2_1"])


@pytest.mark.parametrize("one_pin, fanned, passes", [(15.0, 9.0, True), (15.0, 10.01, False), (20.5, 3.0, False),
                                                      (9.0, -10.5, False)])
def test_each_chain_is_held_to_its_own_bound_in_either_order(one_pin, fanned, passes):
    # a one-pin case past 10 % passes within its class while a fan-out case past 10 % fails, whichever is larger
    present, fan = one_pin_case(one_pin), fan_case(fanned)
    for order in ([present, fan], [fan, present]):
        run = PathRun("tt_1p20V_27C", {"test": order}, [], 1, 1.0, 1.0, chains={"test": (CHAIN, FAN)})
        print(run.failures())
        assert paths.gate(order) is passes and run.passed is passes
        failing = [case.chain for case in order if not case.passed]
        assert sorted(failure.split(" chain")[0].split()[-1] for failure in run.failures()) == sorted(failing)


def test_a_chain_without_slews_is_refused(tmp_path):
    chain = replace(paths.two_stage(paths.KIT_CELLS, (0.001,)), slews=())
    with pytest.raises(PathError, match="no input slew"):
        paths.time_chains(corner("tt_1p20V_27C"), {"test": (chain,)}, {"test": LIBRARY}, {"test": tmp_path},
                          tmp_path, 1)


def test_no_case_fails_the_gate():
    with pytest.raises(PathError, match="no case"):
        paths.gate([])


def test_failing_run_is_reported_and_not_passed():
    run = PathRun("tt_1p20V_27C", {"test": [one_pin_case(4.0), one_pin_case(20.5)]}, [], 1, 1.0, 1.0,
                  chains={"test": (CHAIN,)})
    text = paths_report.report(run, "`urma paths` at commit abc")
    print(run.failures())
    assert not paths.passed(run)
    assert ("| tt_1p20V_27C | test | four-stage | +20.50 | 18.6 ps, input rise, 10 fF | 20 | FAIL, tp_nand2_1 left "
            "out |" in text)
    assert "- tp_nand2_1 (paths:tp_nand2_1/tt_1p20V_27C): left out of the test library at tt_1p20V_27C" in text
    assert paths.passed(PathRun("tt_1p20V_27C", {"test": [path_case(9.9)]}, [], 1, 1.0, 1.0))


def test_report_gives_each_chain_its_rows():
    cases = [path_case(4.0), fan_case(-12.5), fan_case(3.0, 0.001, "fall")]
    run = PathRun("tt_1p20V_27C", {"test": cases}, [], 2, 1.0, 1.0, chains={"test": (CHAIN, FAN)})
    text = paths_report.report(run, "`urma paths` at commit abc")
    print(text)
    assert "| tt_1p20V_27C | test | four-stage | +4.00 | 18.6 ps, input rise, 10 fF | 10 | pass |" in text
    assert ("| tt_1p20V_27C | test | fan-out | -12.50 | 18.6 ps, input rise, 23.4 fF | 10 | FAIL, tp_a21oi_1 left "
            "out |" in text)
    assert "| tt_1p20V_27C | test | fan-out | 18.6 | fall | 1 | 515.00 | 500.00 | +15.00 | +3.00 |" in text
    assert ("| test | fan-out | tp_a21oi_1 (A2), tp_nand2_1 (A), tp_a21oi_1 (A1), tp_inv_1 (A), tp_a21oi_1 (B1) | "
            "tp_buf_1 | 3 tp_inv_1, each into 1 fF | 18.6 | 1, 23.4 | 10 |") in text
    assert "| tt_1p20V_27C | test | fan-out | 18.6 | rise | 23.4 | 5 | tp_a21oi_1 | fall |" in text

    # a chain the run does not describe
    with pytest.raises(PathError, match="no fan-out chain"):
        paths_report.report(replace(run, chains={"test": (CHAIN,)}), "`urma paths` at commit abc")


# cells left out

def stage_case(delays_ps, spice_ps=(40.0, 40.0, 40.0, 80.0)) -> Case:
    """A four-stage case whose stages OpenSTA times with these delays, against ngspice's."""
    def arrivals(values):
        total, found = 0.0, []
        for value in values:
            total += value / 1e3
            found.append(total)
        return found

    return case(arrivals(delays_ps), arrivals(spice_ps))


@pytest.mark.parametrize("first, second", [(5.0, 8.0), (8.0, 5.0)])
def test_the_stage_with_the_largest_delay_error_on_the_path_side_carries_it(first, second):
    slow = stage_case((40.0 + first, 40.0, 40.0 + second, 80.0))
    assert paths.carrying_stage(slow).stage == (1 if first > second else 3)

    # on a fast path the most negative stage carries the error, not a slow one of larger size
    fast = stage_case((40.0 - first, 40.0 + 9.0, 40.0 - second, 80.0 - 20.0))
    assert fast.path_error_pct < 0
    assert paths.carrying_stage(fast).stage == 4


@pytest.mark.parametrize("error, cells", [(9.99, []), (10.01, ["tp_nand2_1"]), (-9.99, []),
                                          (-10.01, ["tp_nand2_1"])])
def test_a_case_just_past_the_limit_leaves_out_the_cell_of_its_stage(error, cells):
    run = PathRun("tt_1p20V_27C", {"test": [path_case(2.0), path_case(error)]}, [], 1, 1.0, 1.0,
                  chains={"test": (CHAIN,)})
    found = paths.left_out(run)
    assert [item.cell for item in found] == cells
    for item in found:
        assert item.key == "paths:tp_nand2_1/tt_1p20V_27C"
        assert f"whose path is {error:+.2f} % against ngspice, past 10 %" in item.reason()
        assert "(stage 4: delay " in item.reason()


def test_a_cell_left_out_names_every_case_it_carries_worst_first():
    cases = [path_case(10.5), path_case(12.0), path_case(11.0)]
    run = PathRun("tt_1p20V_27C", {"test": cases}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    (item,) = paths.left_out(run)
    assert [case.path_error_pct for case, _ in item.cases] == pytest.approx([12.0, 11.0, 10.5])
    assert item.reason().endswith("; 2 more cases past their bound")


def test_a_miss_without_its_chain_fails():
    run = PathRun("tt_1p20V_27C", {"test": [path_case(10.5)]}, [], 1, 1.0, 1.0)
    with pytest.raises(PathError, match="no chain to find the stage"):
        paths.left_out(run)


def test_the_pending_list_must_hold_each_cell_left_out_and_no_other():
    missing = PathRun("tt_1p20V_27C", {"test": [path_case(10.5)]}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    holding = PathRun("tt_1p20V_27C", {"test": [path_case(9.5)]}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    key = "paths:tp_nand2_1/tt_1p20V_27C"
    problems, listed = paths.verdict([missing], {})
    assert len(problems) == 1 and problems[0].startswith(f"{key} is left out and not on the pending list")
    assert paths.verdict([missing], {key: "+10.50 %"}) == ([], [f"{key} left out, listed as pending "
                                                                  f"({paths.left_out(missing)[0].reason()})"])
    problems, _ = paths.verdict([holding], {key: "+10.50 %"})
    assert problems == [f"{key} is on the pending list but no case of this run leaves that cell out"]

    # a row of a corner that the run did not time waits for a run that does, and a garbled row fails
    other = "paths:tp_nand2_1/tt_1p20V_125C"
    assert paths.verdict([holding], {other: "+10.2 %"}) == ([], [f"{other} not checked here, since this run did "
                                                                  "not time tt_1p20V_125C"])
    problems, _ = paths.verdict([holding], {"paths:tp_nand2_1": "no corner"})
    assert problems == ["paths:tp_nand2_1 is on the pending list but names no cell and corner"]


def test_rows_of_a_cell_left_out_cover_each_configuration_that_lists_it():
    run = PathRun("tt_1p20V_27C", {"test": [path_case(10.5)]}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    rows = paths.left_out_rows(paths.left_out(run), {"urma": {"tp_nand2_1"}, "other": {"tp_inv_1"}})
    assert [row.split()[0] for row in rows] == ["urma:liberty:tp_nand2_1/tt_1p20V_27C/present",
                                                "paths:tp_nand2_1/tt_1p20V_27C"]
    assert "(see paths:tp_nand2_1/tt_1p20V_27C)" in rows[0]


def cell_names(path: Path) -> list[str]:
    from urma.liberty import read_library

    return [str(group.args[0]).strip('"') for group in read_library(path).get_groups("cell")]


def test_a_cell_left_out_is_written_out_of_its_library_and_the_next_run_times_the_copy(tmp_path):
    written, copy = tmp_path / "lib" / "urma_test.lib", tmp_path / "paths" / "characterised" / "urma_test.lib"
    written.parent.mkdir()
    written.write_text(LIBRARY.read_text())
    cells = cell_names(written)
    assert "tp_nand2_1" in cells

    paths.keep_characterised(written, copy)
    assert copy.read_text() == LIBRARY.read_text()
    run = PathRun("tt_1p20V_27C", {"test": [path_case(10.5)]}, [], 1, 1.0, 1.0, chains={"test": (CHAIN,)})
    paths.leave_out(written, copy, paths.left_out(run), "`urma paths` at commit abc")
    assert cell_names(written) == [cell for cell in cells if cell != "tp_nand2_1"]
    text = written.read_text()
    assert ("/* tp_nand2_1 left out by `urma paths` at tt_1p20V_27C (see paths:tp_nand2_1/tt_1p20V_27C); written by "
            "`urma paths` at commit abc */") in text

    # a later run keeps the copy and the library as they are, and writes the library again from the copy
    paths.keep_characterised(written, copy)
    assert written.read_text() == text and copy.read_text() == LIBRARY.read_text()
    paths.leave_out(written, copy, paths.left_out(run), "`urma paths` at commit abc")
    assert written.read_text() == text
    paths.leave_out(written, copy, [], "`urma paths` at commit abc")
    assert written.read_text() == LIBRARY.read_text()

    # a library with cells left out and no copy cannot be timed
    written.write_text(text)
    copy.unlink()
    with pytest.raises(PathError, match="no copy as characterised"):
        paths.keep_characterised(written, copy)
    with pytest.raises(PathError, match="cannot read"):
        paths.keep_characterised(tmp_path / "nothing.lib", copy)
    with pytest.raises(PathError, match="cannot read"):
        paths.leave_out(written, copy, [], "`urma paths` at commit abc")


def test_leaving_out_a_cell_that_is_not_there_or_a_garbled_group_fails():
    from urma.liberty import LibertyError, without_cells

    text = LIBRARY.read_text()
    with pytest.raises(LibertyError, match="cell tp_nokit_1 is found 0 times"):
        without_cells(text, ["tp_nokit_1"], "a note")
    start = text.index("cell (tp_nand2_1)")
    with pytest.raises(LibertyError, match="does not close"):
        without_cells(text[:start] + "cell (tp_nand2_1) {\n", ["tp_nand2_1"], "a note")
    with pytest.raises(LibertyError, match="may not close its comment"):
        without_cells(text, ["tp_nand2_1"], "a note */ library (x) {")


# chains

def test_fanout_loads_come_from_the_load_grid():
    header = SimpleNamespace(cap_scale=1e-12, load_index=(0.001, 0.0234, 0.039), time_scale=1e-9,
                             slew_index=(0.0186, 0.3294, 1.263, 2.5074))
    present, fanned, single, slow = paths.library_chains(CELLS, header)
    assert present.stages == CHAIN.stages and present.loads == (paths.LOAD_PF,) and present.driver is None
    # every chain but the slow-input one from the grid's fastest and second slowest slews
    for chain in (present, fanned, single):
        assert chain.slews == pytest.approx((0.0186, 1.263))
    # the slow-input chain from the grid's two slowest slews, into the least load, 10 fF and the grid's second
    assert slow.name == paths.SLOW_INPUT and slow.slews == pytest.approx((1.263, 2.5074))
    assert slow.loads == pytest.approx((0.001, paths.LOAD_PF, 0.0234))
    assert [(stage.cell, stage.pin, dict(stage.sides)) for stage in slow.stages] == [
        ("tp_nand2_1", "A", {"B": True}), ("tp_inv_1", "A", {})]
    assert fanned.loads == pytest.approx((0.001, 0.0234))
    assert fanned.fanout_load == pytest.approx(0.001)
    assert (fanned.fanout, fanned.fanout_cell.cell, fanned.driver.cell) == (3, "tp_inv_1", "tp_buf_1")
    assert fanned.variants == (paths.CONSTANTS,) and present.variants == paths.VARIANTS
    assert fanned.transients == [(0.001, "rise"), (0.001, "fall"), (0.0234, "rise"), (0.0234, "fall")]
    # the two-stage chain ends in the grid's least load and in the four-stage chain's load
    assert single.name == paths.TWO_STAGE and single.loads == pytest.approx((0.001, paths.LOAD_PF))
    assert (single.driver, single.fanout, single.variants) == (None, 0, (paths.CONSTANTS,))
    assert [(stage.cell, stage.pin, dict(stage.sides)) for stage in single.stages] == [
        ("tp_a21oi_1", "B1", {"A1": False, "A2": True}), ("tp_inv_1", "A", {})]


def test_chain_edges_check_the_driver_against_the_kit():
    views = {name: CellView(name, inputs, output, function) for name, inputs, output, function in [
        ("sg13g2_a21oi_1", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)"),
        ("sg13g2_nand2_1", ("A", "B"), "Y", "!(A&B)"),
        ("sg13g2_inv_1", ("A",), "Y", "!A"),
        ("sg13g2_buf_1", ("A",), "X", "A"),
    ]}
    fanned = paths.fan_out(paths.KIT_CELLS, 0.001, (0.001, 0.0234))
    edges = paths.chain_edges(fanned, views)
    assert edges == {"rise": FAN_EDGES, "fall": ["rise", "fall", "rise", "fall", "rise"]}
    with pytest.raises(PathError, match="inverts"):
        paths.chain_edges(replace(fanned, driver=paths.Stage("sg13g2_inv_1", "A")), views)
    # the a21oi output rises through its series pull-up when B1 falls
    single = paths.two_stage(paths.KIT_CELLS, (0.001, 0.01))
    assert paths.chain_edges(single, views) == {"rise": ["fall", "rise"], "fall": ["rise", "fall"]}
    with pytest.raises(PathError, match="do not match the kit"):
        paths.chain_edges(replace(fanned, driver=paths.Stage("sg13g2_buf_1", "A")), views)


# OpenSTA output

def sta_text(name: str = "sta_output.txt") -> str:
    return (CASES / name).read_text()


def parse_fan(text: str, loads=("0.001", "0.0234")) -> paths_sta.StaRun:
    return paths_sta.parse_sta(text, "stage1/A2", FAN_PINS, ["0.1"], list(loads))


def test_tcl_output_is_read():
    run = paths_sta.parse_sta(sta_text(), "stage1/A1", PINS, ["0.0186"], ["0.01"])
    figures = run.figures[("0.0186", "0.01", "fall")]
    assert figures.arrival == [0.07308, 0.120925, 0.17605, 0.263793]
    assert figures.edges == ["rise", "fall", "rise", "fall"]
    assert len(run.arcs) == 5


def test_fanout_tcl_output_is_timed_from_the_port():
    run = parse_fan(sta_text("sta_fanout.txt"))
    assert set(run.figures) == {("0.1", load, edge) for load in ("0.001", "0.0234") for edge in ("rise", "fall")}
    light, heavy = run.figures[("0.1", "0.001", "rise")], run.figures[("0.1", "0.0234", "rise")]
    print(f"port at {run.ports[('0.1', '0.001', 'rise')]:.6f} ns, path {light.arrival[-1]:.6f} ns")
    assert run.ports[("0.1", "0.001", "rise")] == pytest.approx(0.0066)
    assert light.arrival[0] == pytest.approx(0.129625 - 0.0066)
    assert light.arrival[-1] == pytest.approx(0.590035 - 0.0066)
    assert heavy.arrival[-1] == pytest.approx(0.679635 - 0.0066)
    assert light.delay(0) == pytest.approx(0.123025)
    assert light.edges == FAN_EDGES


def test_missing_port_figure_fails():
    text = sta_text("sta_fanout.txt")
    line = "PATH port slew=0.1 load=0.0234 input=fall pin=stage1/A2 edge=fall arrival=0.006600\n"
    assert line in text
    with pytest.raises(PathError, match="no port figure at slew 0.1, load 0.0234, input fall"):
        parse_fan(text.replace(line, ""))


@pytest.mark.parametrize("old, new, says", [
    ("pin=stage1/A2 edge=rise", "pin=stage1/A1 edge=rise", "port figure at stage1/A1"),
    ("input=fall pin=stage1/A2 edge=fall", "input=fall pin=stage1/A2 edge=rise", "port figure at stage1/A2 rise"),
    ("pin=stage1/A2 edge=rise arrival=0.006600", "pin=stage1/A2 edge=rise arrival=", "does not parse"),
])
def test_wrong_port_figure_fails(old, new, says):
    text = sta_text("sta_fanout.txt")
    assert old in text
    with pytest.raises(PathError, match=says):
        parse_fan(text.replace(old, new, 1))


def test_missing_end_load_case_fails():
    text = sta_text("sta_fanout.txt")

    # the stages of one end load and edge
    lines = [line for line in text.splitlines() if not line.startswith("PATH stage slew=0.1 load=0.0234 input=fall")]
    with pytest.raises(PathError, match="no figure for stage 1 at slew 0.1, load 0.0234, input fall"):
        parse_fan("\n".join(lines))

    # an end load that OpenSTA was never given
    with pytest.raises(PathError, match="no port figure at slew 0.1, load 0.039"):
        parse_fan(text, ("0.001", "0.0234", "0.039"))

    # an end load that was not asked for
    with pytest.raises(PathError, match="not asked for"):
        parse_fan(text, ("0.001",))

    # the arcs of one end load
    lines = [line for line in text.splitlines() if not line.startswith("PATH arc slew=0.1 load=0.001 index=4")]
    with pytest.raises(PathError, match="no arc of stage 4 at slew 0.1, load 0.001"):
        parse_fan("\n".join(lines))


@pytest.mark.parametrize("old, new", [
    ("arrival=0.160761", "arrival=0.16x761"),
    ("arrival=0.160761 transition=0.049629", "arrival=0.160761"),
    ("transition=0.114963", "transition=nan"),
    ("input=fall index=2", "input=fell index=2"),
    ("delay=0.047845", "delay="),
    ("load=0.01 input=rise index=3", "input=rise index=3"),
])
def test_garbled_tcl_line_fails(old, new):
    text = sta_text()
    assert old in text
    with pytest.raises(PathError, match="does not parse"):
        paths_sta.parse_sta(text.replace(old, new, 1), "stage1/A1", PINS, ["0.0186"], ["0.01"])


def test_missing_opensta_figure_fails():
    lines = [line for line in sta_text().splitlines() if "input=fall index=3" not in line]
    with pytest.raises(PathError, match="no figure for stage 3"):
        paths_sta.parse_sta("\n".join(lines), "stage1/A1", PINS, ["0.0186"], ["0.01"])


def test_missing_slew_case_fails():
    with pytest.raises(PathError, match="no port figure at slew 1.263"):
        paths_sta.parse_sta(sta_text(), "stage1/A1", PINS, ["0.0186", "1.263"], ["0.01"])


def test_missing_end_line_fails():
    with pytest.raises(PathError, match="no end line"):
        paths_sta.parse_sta(sta_text().replace("PATH end\n", ""), "stage1/A1", PINS, ["0.0186"], ["0.01"])


def test_stage_printed_twice_fails():
    line = next(line for line in sta_text().splitlines() if "index=2 pin=stage2/Y" in line)
    with pytest.raises(PathError, match="twice"):
        paths_sta.parse_sta(sta_text().replace(line, line + "\n" + line), "stage1/A1", PINS, ["0.0186"], ["0.01"])


# ngspice figures

def test_ngspice_figures_are_read():
    figures = paths_spice.measured(spice_values(), 0, EDGES, 1.2, LEVELS, 1e-9)
    assert figures.arrival == pytest.approx([0.04, 0.08, 0.12, 0.16])
    assert figures.transition == pytest.approx([0.03] * 4)


def test_missing_ngspice_figure_fails():
    with pytest.raises(PathError, match="no s2_0"):
        paths_spice.measured(spice_values(drop="s2_0"), 0, EDGES, 1.2, LEVELS, 1e-9)
    text = "\n".join(f"{name} = {value}" for name, value in spice_values(drop="a4_0").items())
    with pytest.raises(SpiceError, match="missing"):
        parse_values(text, paths_spice.deck_names(CHAIN)[:12])


def test_fanout_deck_names_cover_every_end_load_and_edge():
    names = paths_spice.deck_names(FAN)
    assert len(names) == 4 * 5 * 3 and names[-1] == "v5_3"
    assert len(paths_spice.deck_names(CHAIN)) == 2 * 4 * 3


def test_unsettled_stage_fails():
    values = spice_values()
    values["v3_0"] = 0.05
    with pytest.raises(PathError, match="stage 3 ends at"):
        paths_spice.measured(values, 0, EDGES, 1.2, LEVELS, 1e-9)


def test_edges_that_disagree_fail():
    spice = [0.04, 0.08, 0.12, 0.2]
    bad = case(spice, spice)
    bad.sta.edges = ["rise", "fall", "rise", "fall"]
    with pytest.raises(PathError, match="edges"):
        paths.check_case(bad, 4)


# chain and deck

def edges_of(chain: paths.Chain) -> dict[str, list[str]]:
    return {direction: paths.stage_edges(chain.stages, FUNCTIONS, direction) for direction in ("rise", "fall")}


def test_stage_edges_follow_the_functions():
    assert paths.stage_edges(STAGES, FUNCTIONS, "rise") == EDGES
    assert paths.stage_edges(STAGES, FUNCTIONS, "fall") == ["rise", "fall", "rise", "fall"]
    assert paths.stage_edges(FAN.stages, FUNCTIONS, "rise") == FAN_EDGES
    blocked = (paths.Stage("tp_nand2_1", "A", (("B", False),)),)
    with pytest.raises(PathError, match="does not switch"):
        paths.stage_edges(blocked, FUNCTIONS, "rise")


def test_deck_takes_the_port_order_from_the_netlist():
    netlists = {stage.cell: CASES / "chain_ports.spice" for stage in STAGES}
    deck = paths_spice.path_deck("test", CHAIN, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges_of(CHAIN))
    lines = deck.splitlines()
    print("\n".join(line for line in lines if line.startswith("x")))
    assert lines[0].startswith("* URMA path deck")
    assert "set num_threads=1" in lines
    assert "vin_path in 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')" in lines
    assert "xstage1 vss vss n1 vdd vdd in tp_a21oi_1" in lines
    assert "xstage3 vss n2 n3 vss vdd vss tp_a21oi_1" in lines
    assert "xstage4 out vdd n3 vss vdd tp_nand2_1" in lines
    assert "cload out 0 'cend'" in lines
    assert deck.count(".include") == 1
    assert deck.count("\ntran ") == 2
    assert deck.count("alterparam cend=1.000000e-14\n") == 2


def test_fanout_deck_drives_the_port_through_the_buffer():
    netlists = {stage.cell: CASES / "chain_ports.spice" for stage in FAN.cells}
    deck = paths_spice.path_deck("test", FAN, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges_of(FAN))
    lines = deck.splitlines()
    print("\n".join(line for line in lines if line[:1] in ("x", "c", "v")))

    # ramp into the buffer, whose output is the port
    assert "vin_path ramp 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')" in lines
    assert "xdriver vdd in vss ramp tp_buf_1" in lines
    assert "xstage1 vss vss n1 in vdd vdd tp_a21oi_1" in lines
    assert "xstage5 vss n4 out vss vdd vss tp_a21oi_1" in lines

    # three inverters on each inner net, each into 1 fF
    for stage in range(1, 5):
        for number in range(1, 4):
            assert f"xfanout{stage}_{number} n{stage} vdd vss f{stage}_{number} tp_inv_1" in lines
            assert f"cfanout{stage}_{number} f{stage}_{number} 0 1.000000e-15" in lines
    assert sum(line.startswith("xfanout") for line in lines) == 12
    assert not any(line.startswith("xfanout") and " out " in line for line in lines)

    # one transient an end load and edge, timed from the port
    blocks = deck.split("* case ")[1:]
    assert len(blocks) == 4
    for index, (load, edge) in enumerate([("1.000000e-15", "rise"), ("1.000000e-15", "fall"),
                                          ("2.340000e-14", "rise"), ("2.340000e-14", "fall")]):
        assert blocks[index].startswith(f"{index}: path input {edge}")
        assert re.search(rf"alterparam cend={load}\nreset\ntran ", blocks[index])
        assert f"meas tran m_a1_{index} trig v(in) val=0.6 {edge}=1" in blocks[index]
        assert f"m_a5_{index}" in blocks[index]


def test_netlist_without_the_cell_fails():
    netlists = {stage.cell: CASES / "chain_ports.spice" for stage in STAGES}
    netlists["tp_inv_1"] = CASES / "no_inverter.spice"
    with pytest.raises(PathError, match="no_inverter.spice defines no .subckt tp_inv_1"):
        paths_spice.path_deck("test", CHAIN, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges_of(CHAIN))

    # a file that is not SPICE at all
    netlists["tp_inv_1"] = LIBRARY
    with pytest.raises(PathError, match="flat netlist of tp_inv_1"):
        paths_spice.path_deck("test", CHAIN, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges_of(CHAIN))


def test_step_follows_the_arc_rule():
    fast = paths_spice.window(18.6e-12, 0.6, 4, 10e-15)
    slow = paths_spice.window(1.263e-9, 0.6, 4, 10e-15)
    assert fast.tmax == pytest.approx((1.5 * 31e-12 + 4 * 600e-12) / 400)
    assert slow.tmax == pytest.approx((1.5 * 2.105e-9 + 4 * 600e-12) / 400)


# Verilog

def test_fanout_verilog_loads_each_inner_net_with_three_inverters(tmp_path):
    cases = paths_sta.write_verilog(FAN, tmp_path / "path.v")
    text = (tmp_path / "path.v").read_text()
    print(text)
    assert cases == {paths.CONSTANTS: []}
    assert text.count("module ") == 1 and "module path_constants (in, out);" in text
    assert "tp_buf_1" not in text
    assert "  tp_a21oi_1 stage1 (.Y(n1), .A2(in), .A1(1'b1), .B1(1'b0));" in text
    assert "  tp_a21oi_1 stage5 (.Y(out), .B1(n4), .A1(1'b0), .A2(1'b0));" in text
    for stage in range(1, 5):
        inverters = re.findall(rf"tp_inv_1 fanout{stage}_\d \(\.Y\((\w+)\), \.A\(n{stage}\)\);", text)
        assert inverters == [f"f{stage}_{number}" for number in range(1, 4)]
    assert len(re.findall(r"\.A\(out\)", text)) == 0
    assert text.count("tp_inv_1 ") == 13


# Liberty header

def test_levels_are_read_from_the_header():
    assert paths.read_levels(LIBRARY) == LEVELS


def test_header_without_a_threshold_fails(tmp_path):
    library = tmp_path / "no_threshold.lib"
    library.write_text(LIBRARY.read_text().replace("  input_threshold_pct_fall : 50;\n", ""))
    with pytest.raises(PathError, match="input_threshold_pct_fall is given 0 times"):
        paths.read_levels(library)


def test_header_with_a_garbled_derate_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text(LIBRARY.read_text().replace("slew_derate_from_library : 1;", "slew_derate_from_library : 1x;"))
    with pytest.raises(PathError, match="not a number"):
        paths.read_levels(library)


# OpenSTA on the made-up library

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("timed")
    cases = paths_sta.write_verilog(CHAIN, workdir / "path.v")
    return {variant: paths_sta.time_chain(LIBRARY, workdir / "path.v", CHAIN, variant, cases[variant], [0.1],
                                          workdir)
            for variant in paths.VARIANTS}


@pytest.fixture(scope="module")
def fanned(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("fanned")
    cases = paths_sta.write_verilog(FAN, workdir / "path.v")
    return paths_sta.time_chain(LIBRARY, workdir / "path.v", FAN, paths.CONSTANTS, cases[paths.CONSTANTS], [0.1],
                                workdir)


def test_opensta_stage_delay_matches_the_table(timed):
    figures = timed[paths.CONSTANTS].figures[("0.1", "0.01", "rise")]

    # A1 fall of tp_a21oi_1 at 0.1 ns into the inverter's 3 fF, from the table's plane
    expected = 0.025 * 1.5 + 0.25 * 0.1 + 4.0 * 1.5 * 0.003
    print(f"stage 1 delay {figures.arrival[0]:.6f} ns, table {expected:.6f} ns")
    assert figures.arrival[0] == pytest.approx(expected, abs=2e-6)
    assert figures.edges == EDGES
    assert timed[paths.CONSTANTS].ports[("0.1", "0.01", "rise")] == 0.0


def test_opensta_times_the_fanout_chain_from_the_port(fanned):
    port = fanned.ports[("0.1", "0.001", "rise")]
    light, heavy = fanned.figures[("0.1", "0.001", "rise")], fanned.figures[("0.1", "0.0234", "rise")]

    # set_driving_cell gives the port net the load's share of the buffer delay, 2 ns/pF into A2's 3.3 fF
    print(f"port {port:.6f} ns, stage 1 {light.arrival[0]:.6f} ns from the port")
    assert port == pytest.approx(2.0 * 0.0033, abs=2e-6)

    # A2 fall of tp_a21oi_1 at the buffer's slew, into the next stage and three inverters
    buffer_slew = 0.01 + 0.05 * 0.1 + 3.0 * 0.0033
    expected = 0.0489 + 0.25 * (buffer_slew - 0.01) + 6.4 * (4 * 0.003 - 0.001)
    assert light.arrival[0] == pytest.approx(expected, abs=2e-6)

    # only the last stage sees the end load, through the B1 fall plane of 4 ns/pF
    assert heavy.arrival[3] == pytest.approx(light.arrival[3], abs=1e-9)
    assert heavy.delay(4) - light.delay(4) == pytest.approx(4.0 * (0.0234 - 0.001), abs=2e-6)
    assert light.edges == FAN_EDGES


def test_constants_take_the_delay_and_slew_from_different_groups(timed):
    spice = timed[paths.CONSTANTS].figures[("0.1", "0.01", "rise")]
    use = paths_sta.group_use("test", paths.CONSTANTS, 0.1, paths.LOAD_PF, "rise", timed[paths.CONSTANTS], spice,
                              CHAIN)
    print(use)
    assert use.delay_groups == ["B1 (!A1&!A2)"]
    assert "B1 (no when)" in use.transition_groups
    assert "B1 (!A1&!A2)" not in use.transition_groups
    assert use.own_transition < use.transition


def test_case_analysis_takes_the_delay_from_the_side_state(timed):
    spice = timed[paths.CASE_ANALYSIS].figures[("0.1", "0.01", "fall")]
    use = paths_sta.group_use("test", paths.CASE_ANALYSIS, 0.1, paths.LOAD_PF, "fall", timed[paths.CASE_ANALYSIS],
                              spice, CHAIN)
    print(use)
    assert use.delay_groups == ["B1 (!A1&!A2)"]


def test_fanout_chain_has_no_case_analysis(tmp_path):
    cases = paths_sta.write_verilog(FAN, tmp_path / "path.v")
    with pytest.raises(PathError, match="not timed with its side inputs by case analysis"):
        paths_sta.time_chain(LIBRARY, tmp_path / "path.v", FAN, paths.CASE_ANALYSIS, cases[paths.CONSTANTS], [0.1],
                             tmp_path)


def test_opensta_warning_fails(tmp_path):
    cases = paths_sta.write_verilog(CHAIN, tmp_path / "path.v")
    netlist = tmp_path / "path.v"
    netlist.write_text(netlist.read_text().replace("tp_inv_1 stage2", "tp_nosuch_1 stage2"))
    with pytest.raises(DownstreamError):
        paths_sta.time_chain(LIBRARY, netlist, CHAIN, paths.CONSTANTS, cases[paths.CONSTANTS], [0.1], tmp_path)


def test_missing_library_fails(tmp_path):
    cases = paths_sta.write_verilog(CHAIN, tmp_path / "path.v")
    with pytest.raises(PathError, match="not found"):
        paths_sta.time_chain(tmp_path / "absent.lib", tmp_path / "path.v", CHAIN, paths.CONSTANTS,
                             cases[paths.CONSTANTS], [0.1], tmp_path)


# a second simulation

def test_the_path_deck_agrees_with_a_plain_single_edge(tmp_path):
    from urma import kit, netlist
    from urma.spice import Job, run

    files = kit.kit_paths()
    chain = paths.slow_input(paths.KIT_CELLS, (0.001,), (1.263,))
    netlists = netlist.build_netlists(["sg13g2_nand2_1", "sg13g2_inv_1"], CASES.parent.parent.parent / "cells",
                                      files.spice, tmp_path / "netlists")
    views = kit.read_cell_views(files.liberty, files.spice, ["sg13g2_nand2_1", "sg13g2_inv_1"])
    edges = paths.chain_edges(chain, views)
    assert edges == {"rise": ["fall", "rise"], "fall": ["rise", "fall"]}

    # the project's deck of both edges, and a plain deck with the falling one alone
    levels = paths.read_levels(files.liberty)
    deck = paths_spice.path_deck("kit", chain, netlists, corner("tt_1p20V_27C"), levels, 1.263e-9, edges)
    found = run(Job("path", deck, tmp_path / "path", paths_spice.deck_names(chain), files.spiceinit))
    figures = paths_spice.measured(found.result, 1, edges["fall"], 1.2, levels, 1e-12)
    second = run(Job("second", (CASES / "slow_input_edge.sp").read_text(), tmp_path / "second", ["first", "path"],
                     files.spiceinit))
    first, whole = second.result["first"] * 1e12, second.result["path"] * 1e12
    print(f"stage 1 {figures.arrival[0]:.2f} ps in the path deck, {first:.2f} ps alone; "
          f"path {figures.arrival[1]:.2f} ps in the path deck, {whole:.2f} ps alone")
    assert figures.arrival[0] == pytest.approx(first, abs=0.5)
    assert figures.arrival[1] == pytest.approx(whole, abs=0.5)
