"""Timed-path check tests"""

from pathlib import Path

import pytest

from urma import paths
from urma.corners import corner
from urma.downstream import DownstreamError
from urma.paths import Case, Figures, PathError, PathRun
from urma.spice import SpiceError, parse_values

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "path_cells.lib"
STAGES = paths.chain("tp_a21oi_1", "tp_inv_1", "tp_nand2_1")
PINS = [f"stage{index}/Y" for index in range(1, 5)]
FUNCTIONS = {"tp_a21oi_1": "!((A1&A2)|B1)", "tp_inv_1": "!A", "tp_nand2_1": "!(A&B)"}
EDGES = ["fall", "rise", "fall", "rise"]
LEVELS = paths.Levels(50, 50, 20, 80, 1.0)


def case(sta_arrival, spice_arrival, sta_slew=(0.05,) * 4, spice_slew=(0.05,) * 4, edge="rise") -> Case:
    return Case("test", "tt_1p20V_27C", 0.0186, edge,
                Figures(list(sta_arrival), list(sta_slew), list(EDGES)),
                Figures(list(spice_arrival), list(spice_slew), list(EDGES)))


def path_case(error_pct: float) -> Case:
    spice = [0.04, 0.08, 0.12, 0.2]
    return case(spice[:3] + [0.2 * (1 + error_pct / 100)], spice)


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


def test_worst_path_in_either_order():
    small, large = path_case(3.0), path_case(-7.5)
    for order in ([small, large], [large, small]):
        assert paths.worst_path(order) is large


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


def test_no_case_fails_the_gate():
    with pytest.raises(PathError, match="no case"):
        paths.gate([])


def test_failing_run_is_reported_and_not_passed():
    run = PathRun("tt_1p20V_27C", {"test": [path_case(4.0), path_case(10.5)]}, [], 1, 1.0, 1.0,
                  stages={"test": STAGES})
    text = paths.report(run, "`urma paths` at commit abc")
    print(run.failures())
    assert not paths.passed(run)
    assert "| tt_1p20V_27C | test | +10.50 | 18.6 ps, input rise | FAIL |" in text
    assert paths.passed(PathRun("tt_1p20V_27C", {"test": [path_case(9.9)]}, [], 1, 1.0, 1.0))


# OpenSTA output

def sta_text() -> str:
    return (CASES / "sta_output.txt").read_text()


def test_tcl_output_is_read():
    run = paths.parse_sta(sta_text(), PINS, ["0.0186"])
    figures = run.figures[("0.0186", "fall")]
    assert figures.arrival == [0.07308, 0.120925, 0.17605, 0.263793]
    assert figures.edges == ["rise", "fall", "rise", "fall"]
    assert len(run.arcs) == 5


@pytest.mark.parametrize("old, new", [
    ("arrival=0.160761", "arrival=0.16x761"),
    ("arrival=0.160761 transition=0.049629", "arrival=0.160761"),
    ("transition=0.114963", "transition=nan"),
    ("input=fall index=2", "input=fell index=2"),
    ("delay=0.047845", "delay="),
])
def test_garbled_tcl_line_fails(old, new):
    text = sta_text()
    assert old in text
    with pytest.raises(PathError, match="does not parse"):
        paths.parse_sta(text.replace(old, new, 1), PINS, ["0.0186"])


def test_missing_opensta_figure_fails():
    lines = [line for line in sta_text().splitlines() if "input=fall index=3" not in line]
    with pytest.raises(PathError, match="no figure for stage 3"):
        paths.parse_sta("\n".join(lines), PINS, ["0.0186"])


def test_missing_slew_case_fails():
    with pytest.raises(PathError, match="no figure for stage 1 at slew 1.263"):
        paths.parse_sta(sta_text(), PINS, ["0.0186", "1.263"])


def test_missing_end_line_fails():
    with pytest.raises(PathError, match="no end line"):
        paths.parse_sta(sta_text().replace("PATH end\n", ""), PINS, ["0.0186"])


def test_stage_printed_twice_fails():
    line = next(line for line in sta_text().splitlines() if "index=2 pin=stage2/Y" in line)
    with pytest.raises(PathError, match="twice"):
        paths.parse_sta(sta_text().replace(line, line + "\n" + line), PINS, ["0.0186"])


# ngspice figures

def test_ngspice_figures_are_read():
    figures = paths.measured(spice_values(), 0, EDGES, 1.2, LEVELS, 1e-9)
    assert figures.arrival == pytest.approx([0.04, 0.08, 0.12, 0.16])
    assert figures.transition == pytest.approx([0.03] * 4)


def test_missing_ngspice_figure_fails():
    with pytest.raises(PathError, match="no s2_0"):
        paths.measured(spice_values(drop="s2_0"), 0, EDGES, 1.2, LEVELS, 1e-9)
    text = "\n".join(f"{name} = {value}" for name, value in spice_values(drop="a4_0").items())
    with pytest.raises(SpiceError, match="missing"):
        parse_values(text, paths.deck_names(4)[:12])


def test_unsettled_stage_fails():
    values = spice_values()
    values["v3_0"] = 0.05
    with pytest.raises(PathError, match="stage 3 ends at"):
        paths.measured(values, 0, EDGES, 1.2, LEVELS, 1e-9)


def test_edges_that_disagree_fail():
    spice = [0.04, 0.08, 0.12, 0.2]
    bad = case(spice, spice)
    bad.sta.edges = ["rise", "fall", "rise", "fall"]
    with pytest.raises(PathError, match="edges"):
        paths.check_case(bad, 4)


# chain and deck

def test_stage_edges_follow_the_functions():
    assert paths.stage_edges(STAGES, FUNCTIONS, "rise") == EDGES
    assert paths.stage_edges(STAGES, FUNCTIONS, "fall") == ["rise", "fall", "rise", "fall"]
    blocked = (paths.Stage("tp_nand2_1", "A", (("B", False),)),)
    with pytest.raises(PathError, match="does not switch"):
        paths.stage_edges(blocked, FUNCTIONS, "rise")


def test_deck_takes_the_port_order_from_the_netlist():
    netlists = {stage.cell: CASES / "chain_ports.spice" for stage in STAGES}
    edges = {direction: paths.stage_edges(STAGES, FUNCTIONS, direction) for direction in ("rise", "fall")}
    deck = paths.path_deck("test", STAGES, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges)
    lines = deck.splitlines()
    print("\n".join(line for line in lines if line.startswith("x")))
    assert lines[0].startswith("* URMA path deck")
    assert "set num_threads=1" in lines
    assert "xstage1 vss vss n1 vdd vdd in tp_a21oi_1" in lines
    assert "xstage3 vss n2 n3 vss vdd vss tp_a21oi_1" in lines
    assert "xstage4 out vdd n3 vss vdd tp_nand2_1" in lines
    assert deck.count(".include") == 1
    assert deck.count("\ntran ") == 2


def test_netlist_without_the_cell_fails():
    netlists = {stage.cell: CASES / "chain_ports.spice" for stage in STAGES}
    netlists["tp_inv_1"] = CASES / "no_inverter.spice"
    edges = {direction: paths.stage_edges(STAGES, FUNCTIONS, direction) for direction in ("rise", "fall")}
    with pytest.raises(PathError, match="no_inverter.spice defines no .subckt tp_inv_1"):
        paths.path_deck("test", STAGES, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges)

    # a file that is not SPICE at all
    netlists["tp_inv_1"] = LIBRARY
    with pytest.raises(PathError, match="flat netlist of tp_inv_1"):
        paths.path_deck("test", STAGES, netlists, corner("tt_1p20V_27C"), LEVELS, 18.6e-12, edges)


def test_step_follows_the_arc_rule():
    fast = paths.window(18.6e-12, 0.6, 4, 10e-15)
    slow = paths.window(1.263e-9, 0.6, 4, 10e-15)
    assert fast.tmax == pytest.approx((1.5 * 31e-12 + 4 * 600e-12) / 400)
    assert slow.tmax == pytest.approx((1.5 * 2.105e-9 + 4 * 600e-12) / 400)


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
    cases = paths.write_verilog(STAGES, workdir / "path.v")
    return {variant: paths.time_chain(LIBRARY, workdir / "path.v", variant, cases[variant], STAGES, [0.1], workdir)
            for variant in paths.VARIANTS}


def test_opensta_stage_delay_matches_the_table(timed):
    figures = timed[paths.CONSTANTS].figures[("0.1", "rise")]

    # A1 fall of tp_a21oi_1 at 0.1 ns into the inverter's 3 fF, from the table's plane
    expected = 0.025 * 1.5 + 0.25 * 0.1 + 4.0 * 1.5 * 0.003
    print(f"stage 1 delay {figures.arrival[0]:.6f} ns, table {expected:.6f} ns")
    assert figures.arrival[0] == pytest.approx(expected, abs=2e-6)
    assert figures.edges == EDGES


def test_constants_take_the_delay_and_slew_from_different_groups(timed):
    spice = timed[paths.CONSTANTS].figures[("0.1", "rise")]
    use = paths.group_use("test", paths.CONSTANTS, 0.1, "rise", timed[paths.CONSTANTS], spice, STAGES)
    print(use)
    assert use.delay_groups == ["B1 (!A1&!A2)"]
    assert "B1 (no when)" in use.transition_groups
    assert "B1 (!A1&!A2)" not in use.transition_groups
    assert use.own_transition < use.transition


def test_case_analysis_takes_the_delay_from_the_side_state(timed):
    spice = timed[paths.CASE_ANALYSIS].figures[("0.1", "fall")]
    use = paths.group_use("test", paths.CASE_ANALYSIS, 0.1, "fall", timed[paths.CASE_ANALYSIS], spice, STAGES)
    print(use)
    assert use.delay_groups == ["B1 (!A1&!A2)"]


def test_opensta_warning_fails(tmp_path):
    cases = paths.write_verilog(STAGES, tmp_path / "path.v")
    netlist = tmp_path / "path.v"
    netlist.write_text(netlist.read_text().replace("tp_inv_1 stage2", "tp_buf_1 stage2"))
    with pytest.raises(DownstreamError):
        paths.time_chain(LIBRARY, netlist, paths.CONSTANTS, cases[paths.CONSTANTS], STAGES, [0.1], tmp_path)


def test_missing_library_fails(tmp_path):
    cases = paths.write_verilog(STAGES, tmp_path / "path.v")
    with pytest.raises(PathError, match="not found"):
        paths.time_chain(tmp_path / "absent.lib", tmp_path / "path.v", paths.CONSTANTS, cases[paths.CONSTANTS],
                         STAGES, [0.1], tmp_path)
