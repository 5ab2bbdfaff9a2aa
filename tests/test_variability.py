"""Threshold variability in the reference study's fixture"""

import math

import numpy as np
import pytest

from urma import arcs, fixture
from urma.compare import EDGES, ArcFigures
from urma.corners import corner
from urma.variability import (NEAR_SHARE, SEED_SAMPLES, SEEDS, CellCase, Plan, VariabilityError, VariabilityRun, draw,
                              make_plans, near_arcs, read_shifts, shift_sigmas, write_shifts)
from urma.variability_report import arc_label, plan_figures, problems, seed_agreements

PS = 1e-12
MV = 1e-3
UW = 1e-6
CELL = "sg13g2_x_1"
CORNER = corner("tt_1p20V_27C")
# the threshold that `urma vth` measured for the 0.74/0.13 nFET at 27 C
NFET_VTH = 0.5512
OFFSETS = (fixture.Offset("XP0", "sg13_lv_pmos", "p", "vgo_xp0"),
           fixture.Offset("XN0", "sg13_lv_nmos", "n", "vgo_xn0"),
           fixture.Offset("XN1", "sg13_lv_nmos", "n", "vgo_xn1"))
DEVICES = [offset.device for offset in OFFSETS]
THRESHOLDS = [0.4679, NFET_VTH, NFET_VTH]


def figures(pin, delay_rise, delay_fall, power=10.0, state=(("B", False),)):
    return ArcFigures(pin, state, "negative_unate", {"rise": delay_rise * PS, "fall": delay_fall * PS},
                      {"rise": 50 * PS, "fall": 40 * PS}, power * UW)


# shift sigmas

def test_each_sigma_is_one_percent_of_its_threshold():
    assert shift_sigmas(OFFSETS, THRESHOLDS) == pytest.approx([4.679 * MV, 5.512 * MV, 5.512 * MV], rel=1e-12)


@pytest.mark.parametrize("thresholds, message", [
    ([0.4679, NFET_VTH], "2 thresholds for 3 devices"),
    ([0.4679, 0.0, NFET_VTH], "not a positive number"),
    ([0.4679, -NFET_VTH, NFET_VTH], "not a positive number"),
    ([0.4679, math.nan, NFET_VTH], "not a positive number"),
    ([0.4679, math.inf, NFET_VTH], "not a positive number"),
])
def test_a_missing_or_garbled_threshold_fails(thresholds, message):
    with pytest.raises(VariabilityError, match=message):
        shift_sigmas(OFFSETS, thresholds)


# drawn shifts

def test_a_device_draws_one_percent_of_its_threshold_at_one_sigma():
    shifts = draw(CELL, CORNER.name, SEEDS[0], 100, shift_sigmas(OFFSETS, THRESHOLDS))
    drawn = float(np.std(shifts[:, DEVICES.index("XN0")], ddof=1))

    # 3 % of 0.5512 V at three sigma; the sample sigma of 100 draws has a standard error of 7 %
    print(f"XN0 drew a sigma of {drawn / MV:.4f} mV against 5.512 mV")
    assert shifts.shape == (100, 3)
    assert drawn == pytest.approx(5.512 * MV, rel=0.25)


def test_a_shorter_run_is_the_start_of_a_longer_one():
    sigmas = shift_sigmas(OFFSETS, THRESHOLDS)
    longer = draw(CELL, CORNER.name, SEEDS[0], 200, sigmas)
    assert np.array_equal(longer[:100], draw(CELL, CORNER.name, SEEDS[0], 100, sigmas))


def test_seeds_cells_and_corners_draw_their_own_streams():
    sigmas = shift_sigmas(OFFSETS, THRESHOLDS)
    first = draw(CELL, CORNER.name, SEEDS[0], 10, sigmas)
    assert np.array_equal(first, draw(CELL, CORNER.name, SEEDS[0], 10, sigmas))
    for other in (draw(CELL, CORNER.name, SEEDS[1], 10, sigmas), draw("n2_x_1", CORNER.name, SEEDS[0], 10, sigmas),
                  draw(CELL, "tt_1p20V_125C", SEEDS[0], 10, sigmas)):
        assert not np.any(np.isclose(first, other, rtol=1e-6, atol=0))


@pytest.mark.parametrize("count", [0, -1])
def test_no_samples_fail(count):
    with pytest.raises(VariabilityError, match=f"{count} samples"):
        draw(CELL, CORNER.name, SEEDS[0], count, shift_sigmas(OFFSETS, THRESHOLDS))


# shift files

@pytest.fixture
def shifts_file(tmp_path):
    shifts = draw(CELL, CORNER.name, SEEDS[0], 5, shift_sigmas(OFFSETS, THRESHOLDS))
    return write_shifts(tmp_path / "shifts.csv", OFFSETS, shifts, "urma test"), shifts


def test_shifts_round_trip(shifts_file):
    path, shifts = shifts_file
    assert path.read_text().splitlines()[:2] == ["# threshold shifts in V, drawn by urma test; generated file",
                                                 "sample,XP0,XN0,XN1"]
    assert read_shifts(path, DEVICES) == pytest.approx(shifts, rel=1e-9)


@pytest.mark.parametrize("devices", [["XP0", "XN0"], ["XP0", "XN0", "XN1", "XN2"], ["XN0", "XP0", "XN1"]])
def test_shifts_of_other_devices_fail(shifts_file, devices):
    with pytest.raises(VariabilityError, match="the header is not sample and the devices"):
        read_shifts(shifts_file[0], devices)


def edited(path, line, text):
    lines = path.read_text().splitlines()
    if text is None:
        del lines[line]
    else:
        lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("line, text, message", [
    (3, "1,1.0e-03,2.0x-03,3.0e-03", "row 3 is not sample 1 with 3 shifts"),
    (3, "1,1.0e-03,2.0e-03", "row 3 is not sample 1 with 3 shifts"),
    (3, "1,1.0e-03,2.0e-03,3.0e-03,4.0e-03", "row 3 is not sample 1 with 3 shifts"),
    (3, None, "row 3 is not sample 1"),
    (3, "one,1.0e-03,2.0e-03,3.0e-03", "row 3 is not sample 1"),
])
def test_a_garbled_or_skipped_sample_fails(shifts_file, line, text, message):
    with pytest.raises(VariabilityError, match=message):
        read_shifts(edited(shifts_file[0], line, text), DEVICES)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_a_shift_that_is_not_a_number_fails(shifts_file, value):
    with pytest.raises(VariabilityError, match="row 3"):
        read_shifts(edited(shifts_file[0], 3, f"1,1.0e-03,{value},3.0e-03"), DEVICES)


def test_a_missing_empty_or_headed_only_shifts_file_fails(tmp_path):
    with pytest.raises(VariabilityError, match="cannot read the shifts"):
        read_shifts(tmp_path / "none.csv", DEVICES)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(VariabilityError, match="the header is not"):
        read_shifts(tmp_path / "empty.csv", DEVICES)
    (tmp_path / "header.csv").write_text("# threshold shifts\nsample,XP0,XN0,XN1\n")
    with pytest.raises(VariabilityError, match="no sample"):
        read_shifts(tmp_path / "header.csv", DEVICES)


# arcs near the worst

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_an_arc_just_inside_the_share_of_the_worst_is_kept_and_just_past_is_not(edge):
    inside, outside = ((1 - NEAR_SHARE) * 100 + 0.01, (1 - NEAR_SHARE) * 100 - 0.01)
    for larger, kept in ((inside, True), (outside, False)):
        near = figures("B", larger, 60.0) if edge == "rise" else figures("B", 60.0, larger)
        worst = figures("A", 80.0, 100.0)
        assert near_arcs([worst, near]) == ((0, 1) if kept else (0,))
        assert near_arcs([near, worst]) == ((0, 1) if kept else (1,))


def test_the_worst_arc_is_kept_first_or_last():
    arcs_in = [figures("A", 100.0, 90.0), figures("B", 60.0, 50.0), figures("C", 70.0, 120.0)]
    assert near_arcs(arcs_in) == (2,)
    assert near_arcs(arcs_in[::-1]) == (0,)


def test_no_nominal_arcs_have_no_near_arcs():
    with pytest.raises(VariabilityError, match="no nominal arcs"):
        near_arcs([])


# plans

ARC_A = arcs.Arc("A", "Y", "negative_unate", (("B", False),))
ARC_B = arcs.Arc("B", "Y", "negative_unate", (("A", False),))


def case_of(cell, corner_name, nominal):
    return CellCase(cell, corner(corner_name), None, (), np.array([]), np.array([]),
                    [ARC_A] * len(nominal), nominal)


def test_the_main_run_takes_every_arc_or_the_near_ones_and_the_seeds_the_near_ones():
    # the worst arc's larger edge is 100 ps; 95.5 ps lies within 5 % of it and 94 ps not
    nominal = [figures("A", 60.0, 94.0), figures("B", 100.0, 80.0), figures("C", 95.5, 70.0)]
    cases = {(CELL, "tt_1p20V_27C"): case_of(CELL, "tt_1p20V_27C", nominal),
             ("n2_x_1", "tt_1p20V_27C"): case_of("n2_x_1", "tt_1p20V_27C", nominal)}
    every = make_plans(cases, 100, True, [CELL])
    assert every == [Plan("100 samples", CELL, "tt_1p20V_27C", SEEDS[0], 100, (0, 1, 2)),
                     Plan("seed 1", CELL, "tt_1p20V_27C", SEEDS[0], SEED_SAMPLES, (1, 2)),
                     Plan("seed 2", CELL, "tt_1p20V_27C", SEEDS[1], SEED_SAMPLES, (1, 2)),
                     Plan("100 samples", "n2_x_1", "tt_1p20V_27C", SEEDS[0], 100, (0, 1, 2))]
    near = make_plans(cases, 1000, False, [])
    assert near == [Plan("1000 samples", CELL, "tt_1p20V_27C", SEEDS[0], 1000, (1, 2)),
                    Plan("1000 samples", "n2_x_1", "tt_1p20V_27C", SEEDS[0], 1000, (1, 2))]


def test_a_seeded_cell_gets_both_seeds_at_every_corner():
    nominal = [figures("A", 100.0, 90.0)]
    cases = {(CELL, name): case_of(CELL, name, nominal) for name in ("tt_1p20V_27C", "tt_1p20V_125C")}
    plans = make_plans(cases, 100, True, [CELL])
    assert [(plan.name, plan.corner, plan.seed) for plan in plans] == [
        ("100 samples", "tt_1p20V_27C", SEEDS[0]), ("seed 1", "tt_1p20V_27C", SEEDS[0]),
        ("seed 2", "tt_1p20V_27C", SEEDS[1]), ("100 samples", "tt_1p20V_125C", SEEDS[0]),
        ("seed 1", "tt_1p20V_125C", SEEDS[0]), ("seed 2", "tt_1p20V_125C", SEEDS[1])]


# the study's figures

# delay slopes in ps/mV on XP0, XN0 and XN1 by pin and output edge, and the power's in uW/mV
BASES = {"A": {"rise": 100.0, "fall": 90.0}, "B": {"rise": 95.0, "fall": 120.0}}
SLOPES = {"A": {"rise": (0.3, 0.05, 0.0), "fall": (0.0, 0.1, 0.05)},
          "B": {"rise": (0.0, 0.1, 0.2), "fall": (0.0, 0.2, 0.1)}}
POWER_SLOPES = (0.0, 0.02, 0.01)


def sample_figures(pin, shift, scale):
    """One sample's figures of an arc, linear in the shifts, with the delays' slopes scaled."""
    arc = ARC_A if pin == "A" else ARC_B
    delay = {edge: (BASES[pin][edge] + scale * shift @ np.array(SLOPES[pin][edge]) / MV) * PS for edge in EDGES}
    power = (10.0 + shift @ np.array(POWER_SLOPES) / MV) * UW
    return ArcFigures(pin, arc.state, arc.sense, delay, {"rise": 50 * PS, "fall": 40 * PS}, power)


def study(order=("A", "B"), scales=(1.0, 1.0), stray=False):
    """A run of one gate with two arcs: the main run of 100 samples and two seeds, every arc in each."""
    sigmas = shift_sigmas(OFFSETS, THRESHOLDS)
    case = CellCase(CELL, CORNER, None, OFFSETS, np.array(THRESHOLDS), sigmas,
                    [ARC_A if pin == "A" else ARC_B for pin in order],
                    [sample_figures(pin, np.zeros(3), 1.0) for pin in order])
    shifts, measured = {}, {}
    for seed, scale in zip(SEEDS, scales):
        drawn = draw(CELL, CORNER.name, seed, SEED_SAMPLES, sigmas)
        if stray and seed == SEEDS[1]:
            # XP0's shifts at twice the sigma that the case records
            drawn[:, 0] *= 2
        shifts[(CELL, CORNER.name, seed)] = drawn
        for sample, shift in enumerate(drawn):
            measured[(CELL, CORNER.name, seed, sample)] = {index: sample_figures(pin, shift, scale)
                                                           for index, pin in enumerate(order)}
    plans = [Plan("100 samples", CELL, CORNER.name, SEEDS[0], 100, (0, 1)),
             Plan("seed 1", CELL, CORNER.name, SEEDS[0], SEED_SAMPLES, (0, 1)),
             Plan("seed 2", CELL, CORNER.name, SEEDS[1], SEED_SAMPLES, (0, 1))]
    return VariabilityRun({(CELL, CORNER.name): case}, plans, shifts, measured)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_worst_arc_is_the_largest_mean_in_either_order(order):
    run = study(order)
    case = run.cases[(CELL, CORNER.name)]
    found = [plan_figures(run, plan) for plan in run.plans]
    for item in found:
        assert item.worst == (order.index("B"), "fall")
        assert arc_label(case, item.worst) == "B (!A), output fall"

        # B's fall moves with XN0 and XN1 only, 0.2^2 against 0.1^2
        assert item.shares == pytest.approx([0.0, 0.8, 0.2], abs=1e-9)
    worst, _, first, second = seed_agreements(found)[(CELL, CORNER.name)]
    assert worst == (order.index("B"), "fall")
    assert first.mean == pytest.approx(120 * PS, rel=0.01) and second.mean == pytest.approx(120 * PS, rel=0.01)
    assert problems(run, found) == []


def test_the_largest_delay_of_each_sample_and_the_power_are_spread_over_the_samples():
    run = study()
    item = plan_figures(run, run.plans[0])
    assert np.array_equal(item.largest_values, item.worst_values)
    assert item.largest.sigma == pytest.approx(item.delays[(1, "fall")].sigma, rel=1e-12)

    # the power moves 0.02 uW/mV with XN0 and 0.01 with XN1, averaged over two arcs that move alike
    expected = math.hypot(0.02 * 5.512, 0.01 * 5.512) * UW
    assert item.power.sigma == pytest.approx(expected, rel=1e-6)
    assert item.power.mean == pytest.approx(10 * UW, abs=4 * expected / math.sqrt(100))


@pytest.mark.parametrize("scales", [(1.0, 1.16), (1.16, 1.0)])
def test_seeds_that_differ_past_the_share_give_a_problem_naming_the_arc(scales):
    run = study(scales=scales)
    found = problems(run, [plan_figures(run, plan) for plan in run.plans])
    print("\n".join(found))
    assert len(found) == 1
    assert found[0].startswith(f"{CELL} at tt_1p20V_27C: the two seeds' sigmas of B (!A), output fall differ by "
                               f"16.0 % (")


@pytest.mark.parametrize("scales", [(1.0, 1.14), (1.14, 1.0)])
def test_seeds_that_differ_within_the_share_give_no_problem(scales):
    run = study(scales=scales)
    assert problems(run, [plan_figures(run, plan) for plan in run.plans]) == []


def test_a_plain_sigma_that_strays_gives_a_problem_naming_its_figure():
    run = study(stray=True)
    found = problems(run, [plan_figures(run, plan) for plan in run.plans])
    print("\n".join(found))

    # only A's rise moves with XP0; its plain sigma lies near twice the reported one
    assert len(found) == 1
    assert found[0].startswith(f"{CELL} at tt_1p20V_27C, seed 2, A (!B), output rise delay: plain sigma ")
    assert "more than 3" in found[0]


def test_a_gate_with_seed_1_only_fails():
    run = study()
    found = [plan_figures(run, plan) for plan in run.plans[:2]]
    with pytest.raises(VariabilityError, match=f"{CELL} at tt_1p20V_27C has one seed, not two"):
        seed_agreements(found)
    with pytest.raises(VariabilityError, match="has one seed, not two"):
        problems(run, found)


def test_a_gate_with_seed_2_only_fails():
    run = study()
    found = [plan_figures(run, plan) for plan in (run.plans[0], run.plans[2])]
    with pytest.raises(VariabilityError, match="has one seed, not two"):
        seed_agreements(found)


def test_a_sample_that_was_not_measured_or_lacks_an_arc_fails():
    run = study()
    plan = run.plans[0]
    assert len(run.arc_figures(plan)) == 100
    del run.figures[(CELL, CORNER.name, SEEDS[0], 42)][1]
    with pytest.raises(VariabilityError, match="100 samples: sample 42 of sg13g2_x_1 at tt_1p20V_27C was not"):
        run.arc_figures(plan)
    del run.figures[(CELL, CORNER.name, SEEDS[0], 42)]
    with pytest.raises(VariabilityError, match="sample 42 of"):
        run.arc_figures(plan)

    # a plan of arc 0 only still finds what it needs
    assert len(run.arc_figures(Plan("one arc", CELL, CORNER.name, SEEDS[0], 42, (0,)))) == 42


# gate-offset sources

INVERTER = """* sg13g2_inv_1, flattened by urma.netlist; generated file, do not edit
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
C0 Y VSS 1.5f
.ends
"""


def inverter(tmp_path, text=INVERTER):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(text)
    return fixture.Gate("sg13g2_inv_1", path, ("Y", "A", "VDD", "VSS"), ("A",), "Y")


def test_every_transistor_gets_a_source_between_its_gate_net_and_its_own_gate(tmp_path):
    gate, offsets = fixture.offset_gate(inverter(tmp_path), tmp_path / "offsets")
    assert gate.netlist == tmp_path / "offsets" / "sg13g2_inv_1.offsets.spice"
    assert (gate.cell, gate.ports, gate.inputs, gate.output) == ("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), ("A",),
                                                                 "Y")
    assert gate.netlist.read_text().splitlines()[1:] == [
        ".subckt sg13g2_inv_1 Y A VDD VSS",
        "vgo_xn0 A gi_xn0 dc 0",
        "XN0 Y gi_xn0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13",
        "vgo_xp0 A gi_xp0 dc 0",
        "XP0 Y gi_xp0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1",
        "C0 Y VSS 1.5e-15",
        ".ends"]
    assert [(item.device, item.model, item.polarity, item.source) for item in offsets] == [
        ("XN0", "sg13_lv_nmos", "n", "vgo_xn0"), ("XP0", "sg13_lv_pmos", "p", "vgo_xp0")]
    assert offsets[0].element.params["w"] == "740.00n"


def test_a_shift_lowers_an_nfet_gate_and_raises_a_pfet_gate():
    nfet, pfet = OFFSETS[1], OFFSETS[0]

    # the source gives V(outer) - V(inner), so a positive value lowers the internal gate
    assert nfet.volts(0.005) == 0.005 and pfet.volts(0.005) == -0.005
    assert nfet.alter(0.005) == "alter @v.xgate.vgo_xn0[dc] = 5.000000000e-03"
    assert pfet.alter(0.005) == "alter @v.xgate.vgo_xp0[dc] = -5.000000000e-03"


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("C0 Y VSS 1.5f", "XI0 Y A VDD VSS sg13g2_inv_2"), "is not flat: XI0"),
    (INVERTER.replace("C0 Y VSS 1.5f", "C0 gi_xn0 VSS 1.5f"), "the net gi_xn0 or the source vgo_xn0 is taken"),
    (INVERTER.replace("Y A VSS VSS", "Y A GI_XP0 VSS"), "the net gi_xp0 or the source vgo_xp0 is taken"),
    (INVERTER.replace(".subckt sg13g2_inv_1", ".subckt sg13g2_inv_2").replace(".ends", ".ends sg13g2_inv_2"),
     "holds no subcircuit sg13g2_inv_1"),
    ("\n".join(line for line in INVERTER.splitlines() if not line.startswith("XN0") and not line.startswith("XP0")),
     "holds no transistor"),
])
def test_a_gate_that_cannot_take_the_sources_fails(tmp_path, text, message):
    with pytest.raises(fixture.FixtureError, match=message):
        fixture.offset_gate(inverter(tmp_path, text), tmp_path / "offsets")
    assert not (tmp_path / "offsets").exists()


def test_a_transistor_of_another_kit_fails_naming_it(tmp_path):
    # the netlist reader takes a model outside the kit for a subcircuit, so the gate is not flat
    with pytest.raises(fixture.FixtureError, match="XN0"):
        fixture.offset_gate(inverter(tmp_path, INVERTER.replace("sg13_lv_nmos", "nokit_nmos")), tmp_path / "offsets")


# the sigma-as-variance fault

def test_the_variance_fault_fails_the_check_of_the_drawn_shifts(tmp_path):
    import shutil
    import subprocess
    import sys
    from pathlib import Path

    from urma.vth import Geometry, Threshold, write_thresholds

    root = Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "sigma_as_variance.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")

    # the thresholds of the kit's two geometries in sg13g2_a21oi_1, typed in
    build = tmp_path / "build"
    write_thresholds([Threshold("tt_1p20V_27C", Geometry("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1), 0.5512, 0.4588, 0.895),
                      Threshold("tt_1p20V_27C", Geometry("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1), 0.4679, 0.4329, 0.75)],
                     build, "typed in a test")

    said = {}
    for name, planted in (("clean", False), ("patched", True)):
        copy = tmp_path / name
        shutil.copytree(root / "urma", copy / "urma", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(root / "cells", copy / "cells")
        if planted:
            result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
            assert result.returncode == 0, result.stdout + result.stderr
        said[name] = subprocess.run([sys.executable, "-m", "urma.variability", "--check", "--cells", "sg13g2_a21oi_1",
                                     "--build", str(build)], cwd=copy, capture_output=True, text=True)
        print(name, said[name].returncode, said[name].stdout, said[name].stderr)
    assert said["clean"].returncode == 0
    assert "shift draws of sg13g2_a21oi_1: PASSED" in said["clean"].stdout
    assert said["patched"].returncode == 1
    assert "shift draws of sg13g2_a21oi_1: FAILED (XN0 drew a sigma of 0.03" in said["patched"].stdout


# the device that moves a delay most

def test_the_device_with_the_largest_share_is_named_in_either_order():
    from urma.variability_report import top_device

    assert top_device(OFFSETS, [0.2, 0.7, 0.1]) == ("XN0", 0.7)
    assert top_device(OFFSETS[::-1], [0.1, 0.7, 0.2]) == ("XN0", 0.7)
    assert top_device(OFFSETS, [0.7, 0.2, 0.1]) == ("XP0", 0.7)
    with pytest.raises(VariabilityError, match="2 shares for 3 devices"):
        top_device(OFFSETS, [0.5, 0.5])


# report and histograms

def test_the_report_and_the_histograms_of_a_run(tmp_path):
    from urma.variability_report import report, write_histograms

    run = study()
    found = [plan_figures(run, plan) for plan in run.plans]
    pictures = write_histograms(run, found, tmp_path)
    assert sorted(path.name for path in pictures) == [f"{CELL}.tt_1p20V_27C.largest.png",
                                                      f"{CELL}.tt_1p20V_27C.worst.png"]
    for path in pictures:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    text = report(run, found, "a test", pictures)
    for heading in ("## tt_1p20V_27C", "## Pairs beside the reference study", "## Two seeds", "## Arcs measured",
                    "## Checks", "## Every arc", "## Shifts", "## Histograms"):
        assert heading in text
    assert "Every plain sigma lies within 3 of its standard errors" in text

    # a seed that strays is named in the report as well as on the terminal
    strayed = study(scales=(1.0, 1.2))
    text = report(strayed, [plan_figures(strayed, plan) for plan in strayed.plans], "a test", [])
    assert "- FAILED: " in text and "differ by" in text
    assert "ASAP7" in text and "Table 6.6" in text
    assert f"| {CELL} | tt_1p20V_27C | B (!A), output fall |" in text
