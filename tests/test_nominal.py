"""Nominal characterisation tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from urma import arcs, kit
from urma.corners import corner
from urma.nominal import (ArcCase, CharacterisationError, Characteriser, Measure, PinTables, TIMING_KINDS,
                          bilinear, midpoint_limit, midpoints, point_key, slowest)

ROOT = Path(__file__).resolve().parent.parent

XS = [0.0, 1.0, 4.0]
YS = [0.0, 2.0, 3.0]
# every corner differs, so a swapped axis or interval shows
TABLE = np.array([
    [1.0, 3.0, 7.0],
    [2.0, 5.0, 11.0],
    [4.0, 13.0, 17.0],
])


def hand_bilinear(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f10 * u * (1 - v) + f01 * (1 - u) * v + f11 * u * v


# interpolation

def test_bilinear_on_grid_points():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert bilinear(XS, YS, TABLE, x, y) == pytest.approx(TABLE[i, j])


def test_bilinear_off_grid_in_both_axes():
    value = bilinear(XS, YS, TABLE, 0.25, 0.5)
    assert value == pytest.approx(hand_bilinear(0, 1, 0, 2, 1.0, 2.0, 3.0, 5.0, 0.25, 0.5))
    assert value == pytest.approx(1.0 * 0.75 * 0.75 + 2.0 * 0.25 * 0.75 + 3.0 * 0.75 * 0.25 + 5.0 * 0.25 * 0.25)


def test_bilinear_in_the_last_interval_of_both_axes():
    value = bilinear(XS, YS, TABLE, 3.0, 2.5)
    assert value == pytest.approx(hand_bilinear(1, 4, 2, 3, 5.0, 13.0, 11.0, 17.0, 3.0, 2.5))


def test_bilinear_at_the_far_corner_and_edges():
    assert bilinear(XS, YS, TABLE, 4.0, 3.0) == pytest.approx(17.0)
    assert bilinear(XS, YS, TABLE, 4.0, 2.5) == pytest.approx(15.0)
    assert bilinear(XS, YS, TABLE, 2.5, 3.0) == pytest.approx(14.0)


def test_bilinear_axes_are_not_swapped():
    assert bilinear(XS, YS, TABLE, 1.0, 0.0) == pytest.approx(2.0)
    assert bilinear(XS, YS, TABLE, 0.0, 2.0) == pytest.approx(3.0)


@pytest.mark.parametrize("x, y", [(-0.01, 1.0), (4.01, 1.0), (1.0, -0.01), (1.0, 3.01)])
def test_bilinear_refuses_points_outside(x, y):
    with pytest.raises(ValueError, match="outside"):
        bilinear(XS, YS, TABLE, x, y)


def test_bilinear_refuses_garbled_tables():
    with pytest.raises(ValueError, match="table is"):
        bilinear(XS, YS, TABLE[:2], 1.0, 1.0)
    with pytest.raises(ValueError, match="rise"):
        bilinear([0.0, 2.0, 1.0], YS, TABLE, 1.0, 1.0)
    with pytest.raises(ValueError, match="two values"):
        bilinear([0.0], [0.0], np.array([[1.0]]), 0.0, 0.0)


# limits

def test_midpoint_limit_is_half_of_five_percent():
    assert midpoint_limit(0.100, 1e-9) == pytest.approx(0.0025)


def test_midpoint_limit_floor_is_half_of_two_ps():
    assert midpoint_limit(0.010, 1e-9) == pytest.approx(0.001)
    assert midpoint_limit(-0.010, 1e-9) == pytest.approx(0.001)


def test_midpoint_limit_changes_over_at_forty_ps():
    assert midpoint_limit(0.040, 1e-9) == pytest.approx(0.001)
    assert midpoint_limit(0.041, 1e-9) == pytest.approx(0.001025)


# slowest side state

def test_slowest_takes_the_larger_value_in_both_orders():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [1.0, 6.0]])
    expected = np.array([[2.0, 5.0], [3.0, 6.0]])
    assert np.array_equal(slowest([first, second]), expected)
    assert np.array_equal(slowest([second, first]), expected)


def test_slowest_refuses_empty_or_mismatched():
    with pytest.raises(ValueError, match="no side state"):
        slowest([])
    with pytest.raises(ValueError, match="differ in shape"):
        slowest([np.zeros((2, 2)), np.zeros((2, 3))])


def test_midpoints_cover_every_interval():
    points = midpoints([0.0, 1.0, 3.0], [0.0, 2.0, 4.0])
    kinds = [kind for _, _, kind, _, _ in points]
    assert kinds.count("slew") == 6 and kinds.count("load") == 6 and kinds.count("centre") == 4
    assert (2.0, 3.0, "centre", 1, 1) in points


# refinement with a stand-in simulator

class Analytic(Characteriser):
    """Fills the store from formulas in place of ngspice."""

    def __init__(self, formulas):
        paths = kit.kit_paths()
        super().__init__(corner("tt_1p20V_27C"), kit.read_liberty_header(paths.liberty), paths.spiceinit,
                         Path("unused"), 1, progress=lambda text: None)
        self.formulas = formulas

    def case_key(self, case):
        # no netlist stands behind these cases, so the label stands in for the circuit
        return case.label

    def simulate(self, requests, label="simulation"):
        for case, points in requests.items():
            store = self.store.setdefault(case.label, {})
            formula = self.formulas[case.arc.state]
            for point in points:
                key = point_key(*point)
                if key in store:
                    continue
                delay = formula(*key)
                store[key] = Measure({"rise": delay, "fall": delay}, {"rise": delay, "fall": delay},
                                     {"rise": 0.0, "fall": 0.0}, {"rise": 0.003, "fall": 0.003},
                                     {"rise": 0.004, "fall": 0.004})
                self.points += 1


def nand_pin(characteriser, pin="A"):
    view = kit.CellView("x_nand2", ("A", "B"), "Y", "!(A*B)")
    cases = [ArcCase("x_nand2", view, arc, Path("unused")) for arc in arcs.arcs_of(view.function, view.inputs, "Y")[pin]]
    header = characteriser.header
    return PinTables("x_nand2", pin, cases,
                     {kind: (list(header.slew_index), list(header.load_index)) for kind in TIMING_KINDS})


def test_linear_tables_gain_no_points():
    characteriser = Analytic({(("B", True),): lambda slew, load: 0.02 + 0.3 * slew + 4.0 * load})
    pin = nand_pin(characteriser)
    characteriser.refine([pin])
    assert pin.added == {}
    assert all(error < 0.01 for error in pin.worst_midpoint.values())


def test_curved_tables_gain_points_where_they_bend():
    # a square root in the load bends hardest at the smallest loads
    characteriser = Analytic({(("B", True),): lambda slew, load: 0.01 + 0.1 * slew + 0.5 * math.sqrt(load + 0.005)})
    pin = nand_pin(characteriser)
    characteriser.refine([pin])
    slews, loads = pin.added["cell_rise"]
    assert slews == []
    assert loads and min(loads) < 0.0234
    assert pin.worst_midpoint["cell_rise"] <= 1.0
    for slew, load, *_ in midpoints(*pin.axes["cell_rise"]):
        table = pin.tables["cell_rise"][pin.cases[0].label]
        truth = 0.01 + 0.1 * slew + 0.5 * math.sqrt(point_key(slew, load)[1] + 0.005)
        assert abs(bilinear(*pin.axes["cell_rise"], table, slew, load) - truth) <= midpoint_limit(truth, 1e-9)


def test_slowest_group_is_refined_too():
    # each state is linear, but their maximum bends where they cross
    characteriser = Analytic({
        (("A", True),): lambda slew, load: 0.05 + 1.0 * load,
        (("A", False),): lambda slew, load: 0.02 + 0.1 * slew,
    })
    view = kit.CellView("x_xor2", ("A", "B"), "X", "(A^B)")
    cases = [ArcCase("x_xor2", view, arc, Path("unused")) for arc in arcs.arcs_of(view.function, view.inputs, "X")["B"]]
    header = characteriser.header
    pin = PinTables("x_xor2", "B", cases, {kind: (list(header.slew_index), list(header.load_index)) for kind in TIMING_KINDS})
    characteriser.refine([pin])
    assert pin.added, "the kink of the maximum needs points"
    for label, table in pin.tables["cell_rise"].items():
        assert table.shape == (len(pin.axes["cell_rise"][0]), len(pin.axes["cell_rise"][1]))


# conversion of one point's values

def converter():
    paths = kit.kit_paths()
    return Characteriser(corner("tt_1p20V_27C"), kit.read_liberty_header(paths.liberty), paths.spiceinit,
                         Path("unused"), 1, progress=lambda text: None)


def inverter_case():
    view = kit.CellView("sg13g2_inv_1", ("A",), "Y", "!(A)")
    return ArcCase("sg13g2_inv_1", view, arcs.arcs_of(view.function, view.inputs, "Y")["A"][0], Path("unused"))


def raw_values(**changes):
    values = {"d1_0": 20e-12, "s1_0": 10e-12, "d2_0": 25e-12, "s2_0": 12e-12,
              "q1_0": -1e-15, "q2_0": -10e-15, "i1_0": -1e-10, "i2_0": -2e-10,
              "c1_0": -2.16e-15, "c2_0": 1.8e-15, "w1_0": -4.2e-15, "w2_0": 3.6e-15,
              "v1_0": 0.0, "v2_0": 1.2}
    values.update({f"{name}_0": value for name, value in changes.items()})
    return values


def test_conversion_matches_hand_calculation():
    characteriser = converter()
    case = inverter_case()
    point = (0.0186, 0.001)
    timing = characteriser._timing(*point)
    measure = characteriser._convert(case, point, raw_values(), 0)

    # inverter: a rising input gives a falling output
    assert measure.delay == pytest.approx({"fall": 0.020, "rise": 0.025})
    assert measure.transition == pytest.approx({"fall": 0.010, "rise": 0.012})

    window = timing["tstop"] - timing["t1"]
    fall = (1e-15 * 1.2 - 1e-10 * 1.2 * window) / 1e-12
    rise = (10e-15 * 1.2 - 2e-10 * 1.2 * window - 1e-15 * 1.2 ** 2) / 1e-12
    assert measure.energy["fall"] == pytest.approx(fall)
    assert measure.energy["rise"] == pytest.approx(rise)

    # threshold charge over 0.6 VDD, whole-window charge over VDD
    assert measure.capacitance == pytest.approx({"rise": 0.003, "fall": 0.0025})
    assert measure.window_capacitance == pytest.approx({"rise": 0.0035, "fall": 0.003})


def test_input_charge_window_follows_the_slew_thresholds():
    from dataclasses import replace

    characteriser = converter()
    timing = characteriser._timing(0.0186, 0.001)

    # 18.6 ps from 20 to 80 % is a 31 ps ramp that starts at 50 ps
    assert timing["cin_from1"] == pytest.approx(56.2e-12)
    assert timing["cin_to1"] == pytest.approx(74.8e-12)
    assert timing["cin_from2"] == pytest.approx(56.2e-12)
    assert timing["cin_to2"] == pytest.approx(74.8e-12)

    # unequal thresholds: a falling input crosses 70 % first and 10 % last
    characteriser.header = replace(characteriser.header, slew_lower_threshold_pct_rise=10.0,
                                   slew_upper_threshold_pct_rise=70.0)
    timing = characteriser._timing(0.0186, 0.001)
    assert timing["cin_from1"] == pytest.approx(53.1e-12)
    assert timing["cin_to1"] == pytest.approx(71.7e-12)
    assert timing["cin_from2"] == pytest.approx(59.3e-12)
    assert timing["cin_to2"] == pytest.approx(77.9e-12)


def test_output_not_settled_just_past_one_percent_fails():
    characteriser = converter()
    case = inverter_case()
    characteriser._convert(case, (0.0186, 0.001), raw_values(v1=0.0119), 0)
    with pytest.raises(CharacterisationError, match="not within"):
        characteriser._convert(case, (0.0186, 0.001), raw_values(v1=0.0121), 0)
    with pytest.raises(CharacterisationError, match="not within"):
        characteriser._convert(case, (0.0186, 0.001), raw_values(v2=1.1879), 0)


def test_negative_transition_fails():
    with pytest.raises(CharacterisationError, match="not positive"):
        converter()._convert(inverter_case(), (0.0186, 0.001), raw_values(s2=-1e-12), 0)


def test_ramp_and_step_follow_the_slew():
    characteriser = converter()
    fast = characteriser._timing(0.0186, 0.001)
    slow = characteriser._timing(2.5074, 0.3)
    assert fast["slew"] == pytest.approx(18.6e-12)
    assert fast["tmax"] == pytest.approx(5e-12)
    assert slow["tmax"] >= 2.5074e-9 / 150
    assert slow["tstop"] - slow["t1"] > 2.5074e-9 / 0.6
    assert slow["tend"] > slow["tstop"] > slow["settle"] > slow["t1"]


def test_unequal_rise_and_fall_thresholds_are_refused():
    characteriser = converter()
    from dataclasses import replace
    characteriser.header = replace(characteriser.header, input_threshold_pct_fall=40.0)
    with pytest.raises(CharacterisationError, match="thresholds differ"):
        characteriser.check_thresholds()


# refinement decision at its limit

def bumped(extra_share):
    """A plane in slew and load, raised at one slew midpoint by a share of half the arc limit."""
    characteriser = Analytic({})
    slews = characteriser.header.slew_index
    bump_at = point_key((slews[2] + slews[3]) / 2, characteriser.header.load_index[3])

    def delay(slew, load):
        plane = 0.05 + 0.2 * slew + 3.0 * load
        if (slew, load) == bump_at:
            # the limit is 2.5 % of the bumped value itself, which lies above 40 ps here
            share = extra_share * 0.025
            bump = share * plane / (1 - share)
            assert bump / midpoint_limit(plane + bump, 1e-9) == pytest.approx(extra_share)
            return plane + bump
        return plane

    characteriser.formulas = {(("B", True),): delay}
    return characteriser, bump_at


def test_midpoint_just_inside_half_the_limit_adds_nothing():
    characteriser, _ = bumped(0.99)
    pin = nand_pin(characteriser)
    characteriser.refine([pin])
    assert pin.added == {}


def test_midpoint_just_past_half_the_limit_adds_its_slew():
    characteriser, bump_at = bumped(1.02)
    pin = nand_pin(characteriser)
    characteriser.refine([pin])
    slews, loads = pin.added["cell_rise"]
    assert slews == pytest.approx([bump_at[0]]) and loads == []


# leakage and capacitance checks

class FakeLeakage(Characteriser):
    def __init__(self, currents, levels, gates=None):
        paths = kit.kit_paths()
        super().__init__(corner("tt_1p20V_27C"), kit.read_liberty_header(paths.liberty), paths.spiceinit,
                         Path("unused"), 1, progress=lambda text: None)
        self.fake = {**{f"leak_{i}": value for i, value in enumerate(currents)},
                     **{f"out_{i}": value for i, value in enumerate(levels)},
                     **{f"gate_A_{i}": value for i, value in enumerate(gates or [0.0] * len(currents))}}

    def circuit(self, cell, path):
        return ("no netlist", ("y", "a", "vdd", "vss"))


def fake_leakage(monkeypatch, currents, levels, gates=None):
    import urma.nominal as nominal

    def run_all(jobs, workers):
        for job in jobs:
            job.result = dict(characteriser.fake)
        return jobs

    monkeypatch.setattr(nominal, "run_all", run_all)
    characteriser = FakeLeakage(currents, levels, gates)
    view = kit.CellView("x_inv", ("A",), "Y", "!A")
    return characteriser.leakage("x_inv", view, Path("unused.spice"))


def test_leakage_is_supply_current_times_vdd(monkeypatch):
    result = fake_leakage(monkeypatch, [50e-12, 40e-12], [1.2, 0.0])
    assert result[(("A", False),)] == pytest.approx(60.0)
    assert result[(("A", True),)] == pytest.approx(48.0)


def test_leakage_adds_the_gate_current_of_high_inputs_only(monkeypatch):
    # 50 pA of gate current at a low input delivers no power, 30 pA at 1.2 V delivers 36 pW
    result = fake_leakage(monkeypatch, [50e-12, 40e-12], [1.2, 0.0], gates=[50e-12, 30e-12])
    assert result[(("A", False),)] == pytest.approx(60.0)
    assert result[(("A", True),)] == pytest.approx(48.0 + 36.0)


def test_leakage_output_against_the_function_just_past_ten_percent_fails(monkeypatch):
    fake_leakage(monkeypatch, [50e-12, 40e-12], [1.081, 0.119])
    with pytest.raises(CharacterisationError, match="disagrees"):
        fake_leakage(monkeypatch, [50e-12, 40e-12], [1.079, 0.0])
    with pytest.raises(CharacterisationError, match="disagrees"):
        fake_leakage(monkeypatch, [50e-12, 40e-12], [1.2, 0.121])


def test_leakage_with_current_into_the_supply_fails(monkeypatch):
    with pytest.raises(CharacterisationError, match="supply current"):
        fake_leakage(monkeypatch, [50e-12, -1e-15], [1.2, 0.0])


def test_capacitance_outside_its_bounds_fails():
    characteriser = Analytic({(("B", True),): lambda slew, load: 0.1})
    pin = nand_pin(characteriser)
    characteriser.refine([pin])
    assert characteriser.capacitance(pin)["capacitance"] == pytest.approx(0.003)
    point = point_key(characteriser.header.slew_index[0], characteriser.header.load_index[0])
    characteriser.store[pin.cases[0].label][point].capacitance["fall"] = -1e-6
    with pytest.raises(CharacterisationError, match="implausible"):
        characteriser.capacitance(pin)

    # 1 pF is the upper bound in any unit
    characteriser.store[pin.cases[0].label][point].capacitance["fall"] = 0.999
    characteriser.capacitance(pin)
    characteriser.store[pin.cases[0].label][point].capacitance["fall"] = 1.001
    with pytest.raises(CharacterisationError, match="implausible"):
        characteriser.capacitance(pin)


def test_capacitance_takes_the_largest_side_state_in_either_order():
    characteriser = Analytic({(("A", False),): lambda slew, load: 0.1,
                              (("A", True),): lambda slew, load: 0.1})
    view = kit.CellView("x_xor2", ("A", "B"), "Y", "(A^B)")
    cases = [ArcCase("x_xor2", view, arc, Path("unused"))
             for arc in arcs.arcs_of(view.function, view.inputs, "Y")["B"]]
    header = characteriser.header
    pin = PinTables("x_xor2", "B", cases,
                    {kind: (list(header.slew_index), list(header.load_index)) for kind in TIMING_KINDS})
    characteriser.refine([pin])
    point = point_key(header.slew_index[0], header.load_index[0])
    first, second = (characteriser.store[case.label][point] for case in cases)
    for larger, smaller in ((first, second), (second, first)):
        larger.capacitance.update(rise=0.0031, fall=0.0024)
        smaller.capacitance.update(rise=0.0027, fall=0.0029)
        assert characteriser.capacitance(pin) == pytest.approx(
            {"rise_capacitance": 0.0031, "fall_capacitance": 0.0029, "capacitance": 0.003})


def test_arrangement_area_is_the_sum_of_its_kit_cells():
    from urma import netlist
    from urma.nominal import arrangement_area

    paths = kit.kit_paths()
    areas = kit.read_lef_areas(paths.lef, ["sg13g2_a21oi_1", "sg13g2_nand2_1", "sg13g2_inv_1"])
    subckts = netlist.read_subckts(paths.spice)
    cells = Path(__file__).resolve().parent.parent / "cells"
    # two NAND2 of 1.92 x 3.78 um and two inverters of 1.44 x 3.78 um
    assert arrangement_area("n2_a21oi_1", cells, subckts, areas) == pytest.approx(2 * 7.2576 + 2 * 5.4432)
    assert arrangement_area("sg13g2_a21oi_1", cells, subckts, areas) == pytest.approx(9.072)


# one simulation a distinct circuit, and longer windows for outputs that have not settled

class FakeDecks:
    """Stands in for ngspice: every point of a deck settles, unless unsettled() says otherwise."""

    def __init__(self, unsettled=lambda deck, index: False):
        self.decks = []
        self.unsettled = unsettled

    def __call__(self, jobs, workers, progress=None):
        import re

        for job in jobs:
            self.decks.append(job.deck)
            windows = re.findall(r"^tran \S+ (\S+) ", job.deck, flags=re.MULTILINE)[::2]
            job.result = {}
            for index, end in enumerate(windows):
                values = raw_values(v1=0.5) if self.unsettled(float(end), index) else raw_values()
                job.result.update({name.replace("_0", f"_{index}"): value for name, value in values.items()})
            job.cpu_seconds = 0.25
            if progress:
                progress(job)
        return jobs


def inverter_netlists(tmp_path):
    from urma import netlist

    paths = kit.kit_paths()
    written = netlist.build_netlists(["sg13g2_inv_1", "n2_inv_1"], ROOT / "cells", paths.spice, tmp_path)

    # the same inverter with its nFET one nanometre wider
    text = written["sg13g2_inv_1"].read_text().replace("sg13g2_inv_1", "x_wide_inv")
    nfet = next(line for line in text.splitlines() if "sg13_lv_nmos" in line)
    width = nfet.split("w=")[1].split()[0]
    assert width == "740.00n"
    wide = tmp_path / "x_wide_inv.spice"
    wide.write_text(text.replace(nfet, nfet.replace("w=740.00n", "w=741.00n")))
    return {**written, "x_wide_inv": wide}


def inverter_cases(netlists):
    cases = {}
    for cell, path in netlists.items():
        view = kit.CellView(cell, ("A",), "Y", "!A")
        cases[cell] = ArcCase(cell, view, arcs.arcs_of(view.function, view.inputs, "Y")["A"][0], path)
    return cases


def test_two_names_for_one_circuit_are_simulated_once(tmp_path, monkeypatch):
    import urma.nominal as nominal

    fake = FakeDecks()
    monkeypatch.setattr(nominal, "run_all", fake)
    cases = inverter_cases(inverter_netlists(tmp_path))
    characteriser = converter()
    points = [(0.0186, 0.001), (0.0966, 0.0234), (2.5074, 0.3)]
    characteriser.simulate({case: points for case in cases.values()})

    # the kit inverter and its copy share one deck, the wider inverter has its own
    assert len(fake.decks) == 2
    assert characteriser.points == 6
    assert {cell: {owner: len(found) for owner, found in owners.items()}
            for cell, owners in characteriser.reused.items()} == {"n2_inv_1": {"sg13g2_inv_1": 3}}
    keys = {cell: characteriser.case_key(case) for cell, case in cases.items()}
    assert keys["n2_inv_1"] == keys["sg13g2_inv_1"] != keys["x_wide_inv"]

    # a later round asks again and runs nothing
    characteriser.simulate({case: points for case in cases.values()})
    assert len(fake.decks) == 2
    assert characteriser.value(cases["n2_inv_1"], "cell_fall", points[1]) == \
        characteriser.value(cases["sg13g2_inv_1"], "cell_fall", points[1])
    assert "- n2_inv_1 reused 3 points in 1 arc cases of sg13g2_inv_1." in nominal.reuse_lines(characteriser)


def test_the_leakage_of_one_circuit_is_simulated_once(tmp_path, monkeypatch):
    import urma.nominal as nominal

    runs = []

    def fake(jobs, workers):
        for job in jobs:
            runs.append(job.name)
            job.result = {"leak_0": 50e-12, "leak_1": 40e-12, "out_0": 1.2, "out_1": 0.0, "gate_A_0": 0.0,
                          "gate_A_1": 0.0}
        return jobs

    monkeypatch.setattr(nominal, "run_all", fake)
    netlists = inverter_netlists(tmp_path)
    characteriser = converter()
    results = {cell: characteriser.leakage(cell, kit.CellView(cell, ("A",), "Y", "!A"), path)
               for cell, path in netlists.items()}
    assert runs == ["sg13g2_inv_1.leakage", "x_wide_inv.leakage"]
    assert results["n2_inv_1"] == results["sg13g2_inv_1"]
    assert characteriser.leakage_reused == {"n2_inv_1": "sg13g2_inv_1"}


def test_an_output_not_settled_runs_again_with_a_longer_window(tmp_path, monkeypatch):
    import urma.nominal as nominal

    characteriser = converter()
    first = characteriser._timing(0.0966, 0.0234)["tend"]

    # the second point settles only in a window twice as long
    fake = FakeDecks(lambda end, index: index == 1 and end < 1.5 * first)
    monkeypatch.setattr(nominal, "run_all", fake)
    case = inverter_cases(inverter_netlists(tmp_path))["sg13g2_inv_1"]
    characteriser.simulate({case: [(0.0186, 0.001), (0.0966, 0.0234)]})
    assert len(fake.decks) == 2
    assert characteriser.stretch == {(characteriser.case_key(case), point_key(0.0966, 0.0234)): 2}
    assert characteriser.points == 2
    assert f" {characteriser._timing(0.0966, 0.0234, 2)['tend']:.6e} 0 " in fake.decks[1]


def test_an_output_that_never_settles_fails_after_the_last_doubling(tmp_path, monkeypatch):
    import urma.nominal as nominal

    fake = FakeDecks(lambda end, index: True)
    monkeypatch.setattr(nominal, "run_all", fake)
    case = inverter_cases(inverter_netlists(tmp_path))["sg13g2_inv_1"]
    characteriser = converter()
    with pytest.raises(nominal.NotSettled, match="window stretched 8 times"):
        characteriser.simulate({case: [(0.0186, 0.001)]})
    assert len(fake.decks) == 1 + nominal.MAX_DOUBLINGS


def test_a_window_stretch_below_one_is_refused():
    from urma.nominal import edge_timing

    header = converter().header
    assert edge_timing(header, 0.0966, 0.0234, 2)["tstop"] - 50e-12 == pytest.approx(
        2 * (edge_timing(header, 0.0966, 0.0234)["tstop"] - 50e-12))
    with pytest.raises(ValueError, match="below 1"):
        edge_timing(header, 0.0966, 0.0234, 0)
