"""Arc deck against a second simulation"""

from pathlib import Path

import pytest

from urma import arcs, kit, netlist
from urma.corners import corner
from urma.nominal import ArcCase, Characteriser, PinTables, point_key
from urma.spice import Job, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "nominal"


def a21oi_a1_case(tmp_path):
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    view = kit.read_cell_views(paths.liberty, paths.spice, ["sg13g2_a21oi_1"])["sg13g2_a21oi_1"]
    netlists = netlist.build_netlists(["sg13g2_a21oi_1"], ROOT / "cells", paths.spice, tmp_path / "netlists")
    arc = arcs.arcs_of(view.function, view.inputs, view.output)["A1"][0]
    return paths, header, ArcCase("sg13g2_a21oi_1", view, arc, netlists["sg13g2_a21oi_1"])


def test_arc_deck_agrees_with_a_single_edge_from_its_operating_point(tmp_path):
    paths, header, case = a21oi_a1_case(tmp_path)

    # the project's deck, as the characterisation runs it
    characteriser = Characteriser(corner("tt_1p20V_27C"), header, paths.spiceinit, tmp_path / "work", 1,
                                  progress=lambda text: None)
    # a point ahead of it in the same deck, so that this one runs after the ramp and load are altered
    point = (0.174, 0.0122)
    characteriser.simulate({case: [(0.0966, 0.0648), point]})
    measure = characteriser.store[characteriser.case_key(case)][point_key(*point)]

    # a plain deck with one falling edge on A1
    second = run(Job("second", (CASES / "single_edge.sp").read_text(), tmp_path / "second",
                     ["delay", "slew", "supply", "leak", "input", "edge"], paths.spiceinit))
    delay = second.result["delay"] * 1e12
    slew = second.result["slew"] * 1e12
    print(f"Y rise delay {measure.delay['rise'] * 1e3:.2f} ps in the arc deck, {delay:.2f} ps alone")
    print(f"Y rise slew {measure.transition['rise'] * 1e3:.2f} ps in the arc deck, {slew:.2f} ps alone")

    # a preceding edge in the same transient moved this delay by 3.8 ps
    assert measure.delay["rise"] * 1e3 == pytest.approx(delay, abs=0.5)
    assert measure.transition["rise"] * 1e3 == pytest.approx(slew, abs=0.5)

    # energy of the rising output: supply energy less leakage and the load's C times VDD squared
    energy = (-second.result["supply"] * 1.2 + second.result["leak"] * 1.2 * 2.9e-9 - 12.2e-15 * 1.2 ** 2) / 1e-12
    print(f"rise energy {measure.energy['rise'] * 1e3:.4f} fJ in the arc deck, {energy * 1e3:.4f} fJ alone")
    assert measure.energy["rise"] == pytest.approx(energy, rel=0.02)

    # pin charge between the input's 80 and 20 % points over 0.72 V, and over the whole window
    capacitance = second.result["edge"] / 0.72 / 1e-12
    window = second.result["input"] / 1.2 / 1e-12
    print(f"fall capacitance {measure.capacitance['fall'] * 1e3:.4f} fF in the arc deck, {capacitance * 1e3:.4f} fF alone")
    print(f"whole-window fall capacitance {measure.window_capacitance['fall'] * 1e3:.4f} fF in the arc deck, "
          f"{window * 1e3:.4f} fF alone")
    assert measure.capacitance["fall"] == pytest.approx(capacitance, rel=0.01)
    assert measure.window_capacitance["fall"] == pytest.approx(window, rel=0.01)


def test_threshold_charge_of_the_arc_deck_against_a_hand_figure(tmp_path):
    paths, header, case = a21oi_a1_case(tmp_path)
    pin = PinTables("sg13g2_a21oi_1", "A1", [case], {})

    # the first grid point, where the report gives the charge figures
    characteriser = Characteriser(corner("tt_1p20V_27C"), header, paths.spiceinit, tmp_path / "work", 1,
                                  progress=lambda text: None)
    characteriser.simulate({case: [(header.slew_index[0], header.load_index[0])]})
    charge = characteriser.capacitance(pin)["rise_capacitance"] * 1e3

    # a plain deck with a finer step, charge over 0.6 VDD by hand
    second = run(Job("charge", (CASES / "pin_charge.sp").read_text(), tmp_path / "charge", ["edge", "input"],
                     paths.spiceinit))
    by_hand = -second.result["edge"] / 0.72 / 1e-15
    window = -second.result["input"] / 1.2 / 1e-15
    print(f"A1 rise threshold charge {charge:.4f} fF in the arc deck, {by_hand:.4f} fF by hand, "
          f"{window:.4f} fF whole window")
    assert charge == pytest.approx(by_hand, rel=0.01)

    # the whole-window charge, which the libraries carried before, is far larger here
    assert window > 1.2 * by_hand


def test_xor_arcs_of_both_senses_agree_with_plain_single_edges(tmp_path):
    paths = kit.kit_paths()
    header = kit.read_liberty_header(paths.liberty)
    view = kit.read_cell_views(paths.liberty, paths.spice, ["sg13g2_xor2_1"])["sg13g2_xor2_1"]
    netlists = netlist.build_netlists(["sg13g2_xor2_1"], ROOT / "cells", paths.spice, tmp_path / "netlists")
    cases = {arc.state: ArcCase("sg13g2_xor2_1", view, arc, netlists["sg13g2_xor2_1"])
             for arc in arcs.arcs_of(view.function, view.inputs, view.output)["A"]}
    low, high = cases[(("B", False),)], cases[(("B", True),)]
    assert (low.arc.sense, high.arc.sense) == ("positive_unate", "negative_unate")

    # the arc decks, each with a point ahead of the one compared
    characteriser = Characteriser(corner("tt_1p20V_27C"), header, paths.spiceinit, tmp_path / "work", 2,
                                  progress=lambda text: None)
    point = (0.174, 0.0234)
    characteriser.simulate({low: [(0.0966, 0.0648), point], high: [(0.0966, 0.0648), point]})

    # four plain copies of the cell, one edge each
    second = run(Job("xor", (CASES / "xor_edges.sp").read_text(), tmp_path / "xor",
                     [f"{kind}_{state}_{edge}" for kind in ("delay", "slew") for state in ("lo", "hi")
                      for edge in ("rise", "fall")], paths.spiceinit))
    for state, case in (("lo", low), ("hi", high)):
        measure = characteriser.store[characteriser.case_key(case)][point_key(*point)]
        for edge in ("rise", "fall"):
            delay = second.result[f"delay_{state}_{edge}"] * 1e12
            slew = second.result[f"slew_{state}_{edge}"] * 1e12
            print(f"B {state}, X {edge}: delay {measure.delay[edge] * 1e3:.2f} ps in the arc deck, {delay:.2f} ps "
                  f"alone; slew {measure.transition[edge] * 1e3:.2f} ps, {slew:.2f} ps alone")
            assert measure.delay[edge] * 1e3 == pytest.approx(delay, abs=0.5)
            assert measure.transition[edge] * 1e3 == pytest.approx(slew, abs=0.5)
