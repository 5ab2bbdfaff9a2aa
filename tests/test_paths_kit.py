"""The kit's own library on timed paths of one-pin nets: the chains, the sums and the report"""

from pathlib import Path

import pytest

from urma import paths, paths_kit
from urma.derate_paths import Circuit, Result
from urma.paths import Case, Figures, PathError, PathRun

EDGES = ["rise", "fall"]


def kit_case(error_pct: float, chain: str = paths.TWO_STAGE, load: float = 0.001, edge: str = "rise") -> Case:
    spice = [0.02, 0.05]
    return Case("kit", "typ_1p20V_25C", chain, 0.0186, load, edge,
                Figures([0.02, 0.05 * (1 + error_pct / 100)], [0.03, 0.03], list(EDGES)),
                Figures(spice, [0.03, 0.03], list(EDGES)), paths.ONE_PIN_LIMIT_PCT)


def kit_run(plain, extracted) -> PathRun:
    return PathRun("typ_1p20V_25C", {paths_kit.PLAIN: plain, paths_kit.EXTRACTED: extracted}, [], 12, 4.0, 3.0,
                   chains={name: paths_kit.kit_chains() for name in (paths_kit.PLAIN, paths_kit.EXTRACTED)})


def derate_result(check: str, error_pct: float, load: float = 0.001, first: float = 0.02) -> Result:
    circuit = Circuit(1, "sg13g2_a21oi_1", "sg13g2_inv_1", "case", ("A1", "A2"), (("B1", False),), "fall", "rise",
                      check, load)
    spice = 0.05
    times = {(mode, delay): (first, spice * (1 + error_pct / 100)) for mode in ("none", "cell", "instance")
             for delay in ("min", "max")}
    return Result(circuit, "typ_1p20V_25C", 0.0186, Figures([first, spice], [0.03, 0.03], ["rise", "fall"]), times,
                  {})


def derate_run(plain, extracted, unswept=("sg13g2_xor2_1",)) -> paths_kit.KitDerateRun:
    return paths_kit.KitDerateRun({paths_kit.PLAIN: plain, paths_kit.EXTRACTED: extracted}, list(unswept), 8, 300.0,
                                  70.0)


def every_check(late: float, single: float, early: float, load: float = 0.001) -> list[Result]:
    return [derate_result("late", late, load), derate_result("single", single, load),
            derate_result("early", early, load)]


# the chains

def test_the_kit_is_timed_on_the_gate_chains_of_one_pin_nets_at_25_c():
    chains = paths_kit.kit_chains()
    assert [chain.name for chain in chains] == [paths.FOUR_STAGE, paths.TWO_STAGE, paths.SLOW_INPUT]
    assert all(chain.one_pin and chain.limit == paths.ONE_PIN_LIMIT_PCT for chain in chains)
    assert paths_kit.kit_cells(chains) == ["sg13g2_a21oi_1", "sg13g2_inv_1", "sg13g2_nand2_1"]
    corner = paths_kit.KIT_CORNER
    assert (corner.temp, corner.vdd, corner.models) == (25.0, 1.2, "mos_tt")
    assert corner.kit_liberty == "sg13g2_stdcell_typ_1p20V_25C"


def test_a_missing_extracted_netlist_stops_the_run(tmp_path):
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sg13g2_inv_1.spice").write_text("* only one of three\n")
    with pytest.raises(PathError, match="no extracted netlist of sg13g2_a21oi_1, sg13g2_nand2_1 .*signoff extract"):
        paths_kit.run_kit_paths(tmp_path, Path(__file__).resolve().parent.parent, 1)


# sums

@pytest.mark.parametrize("errors", [(10.01, -3.0, 16.0), (16.0, -3.0, 10.01), (-3.0, 16.0, 10.01)])
def test_the_summary_counts_each_bound_and_picks_each_side_in_any_order(errors):
    plain = [kit_case(error) for error in errors]
    extracted = [kit_case(9.99), kit_case(-15.7, paths.SLOW_INPUT, 0.0234, "fall"), kit_case(20.01)]
    plain_row, extracted_row = paths_kit.summary_rows(kit_run(plain, extracted))
    print(plain_row, extracted_row, sep="\n")
    assert plain_row == ("| the kit's plain netlists | 3 | 2 | 0 | +16.00 % (two-stage chain, 18.6 ps input rise, "
                         "1 fF) | -3.00 % (two-stage chain, 18.6 ps input rise, 1 fF) |")
    assert extracted_row.startswith("| the kit's extracted layouts | 3 | 2 | 1 | +20.01 % ")
    assert extracted_row.endswith("| -15.70 % (slow-input chain, 18.6 ps input fall, 23.4 fF) |")


def test_a_side_with_no_case_says_none_and_an_empty_run_fails():
    row, _ = paths_kit.summary_rows(kit_run([kit_case(4.0)], [kit_case(-4.0)]))
    assert row.endswith("| +4.00 % (two-stage chain, 18.6 ps input rise, 1 fF) | none |")
    with pytest.raises(PathError, match="no case"):
        paths_kit.summary_rows(kit_run([], [kit_case(1.0)]))


@pytest.mark.parametrize("swap", [False, True])
def test_the_derate_rows_count_and_pick_each_kind_in_either_order(swap):
    plain = every_check(-44.0, 39.9, 159.9) + every_check(12.0, -26.7, -6.0, 0.01)
    extracted = every_check(5.0, 5.0, 5.0)
    if swap:
        plain.reverse()
    rows = paths_kit.derate_rows(derate_run(plain, extracted))
    print("\n".join(rows))
    late, single, early = rows[:3]
    assert late.startswith("| the kit's plain netlists | late | 2 | 2 | 1 | +12.00 % (")
    assert late.endswith("18.6 ps, 10 fF) | -44.00 % (sg13g2_a21oi_1 A1 and A2 fall with !B1 at typ_1p20V_25C, "
                         "18.6 ps, 1 fF) |")
    assert single.startswith("| the kit's plain netlists | single | 2 | 2 | 2 | +39.90 % (")
    assert single.endswith("18.6 ps, 1 fF) | -26.70 % (sg13g2_a21oi_1 A1 and A2 fall with !B1 at typ_1p20V_25C, "
                           "18.6 ps, 10 fF) |")
    assert early.startswith("| the kit's plain netlists | early | 2 | 1 | 1 | +159.90 % (")
    assert early.endswith("18.6 ps, 1 fF) | -6.00 % (sg13g2_a21oi_1 A1 and A2 fall with !B1 at typ_1p20V_25C, "
                          "18.6 ps, 10 fF) |")
    assert rows[3].startswith("| the kit's extracted layouts | late | 1 | 0 | 0 | +5.00 % (") and rows[3].endswith(
        "| none |")


def test_the_derate_rows_leave_unreachable_early_paths_aside_and_fail_on_a_kind_with_none():
    unreachable = derate_result("early", 80.0, first=-0.01)
    rows = paths_kit.derate_rows(derate_run(every_check(1.0, 1.0, 3.0) + [unreachable], every_check(1.0, 1.0, 1.0)))
    assert rows[2].startswith("| the kit's plain netlists | early | 1 | 0 | 0 | +3.00 % (")
    with pytest.raises(PathError, match="no early circuit"):
        paths_kit.derate_rows(derate_run(every_check(1.0, 1.0, 1.0)[:2], every_check(1.0, 1.0, 1.0)))


def test_the_error_is_on_the_path_that_the_check_compares():
    result = derate_result("early", 0.0)
    result.sta[("none", "min")] = (0.02, 0.045)
    result.sta[("none", "max")] = (0.02, 0.06)
    assert paths_kit.derate_error(result) == pytest.approx(-10.0)
    result = derate_result("late", 0.0)
    result.sta[("none", "max")] = (0.02, 0.06)
    assert paths_kit.derate_error(result) == pytest.approx(20.0)


# the report

def test_the_report_says_where_the_kit_ships_its_library_and_needs_both_netlists():
    run = kit_run([kit_case(10.27), kit_case(-15.74, paths.SLOW_INPUT)], [kit_case(16.15), kit_case(-10.52)])
    text = paths_kit.report(run, derate_run(every_check(1.0, 1.0, 1.0), every_check(1.0, 1.0, 1.0)),
                            "`urma paths-kit` at commit abc")
    print(text)
    assert "The kit ships its typical library at 25 C alone (sg13g2_stdcell_typ_1p20V_25C)" in text
    assert "| slow-input | sg13g2_nand2_1 (A), sg13g2_inv_1 (A) | 1263, 2507.4 | 1, 10, 23.4 |" in text
    assert "| the kit's extracted layouts | two-stage | 18.6 | rise | 1 | 58.08 | 50.00 | +16.15 |" in text
    assert "Cells with no pair swept for skew: sg13g2_xor2_1." in text
    assert "12 + 8" not in text and "20 ngspice decks, 304 CPU seconds" in text
    with pytest.raises(PathError, match="not"):
        paths_kit.report(PathRun("typ_1p20V_25C", {paths_kit.PLAIN: run.cases[paths_kit.PLAIN]}, [], 1, 1.0, 1.0,
                                 chains=run.chains), derate_run([], []), "x")
