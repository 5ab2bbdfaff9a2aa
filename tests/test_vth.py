"""Threshold extraction"""

import json
from pathlib import Path

import numpy as np
import pytest

from urma import kit
from urma.corners import corner
from urma.netlist import Device
from urma.spice import run_all
from urma.vth import (DRAIN_VOLTS, Geometry, Threshold, VthError, curve_job, expected, extract, geometries,
                      geometry_of, polarity, read_curve, read_thresholds, report, run_vth, threshold_of,
                      threshold_path, write_thresholds)

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = corner("tt_1p20V_27C")
HOT = corner("tt_1p20V_125C")
NFET = Geometry("sg13_lv_nmos", 0.74e-6, 0.13e-6, 1)
PFET = Geometry("sg13_lv_pmos", 1.12e-6, 0.13e-6, 1)
SWEEP = np.arange(0, 241) * 0.005


@pytest.fixture(scope="module")
def curves(tmp_path_factory):
    """The real sweeps of the inverter's nFET at both corners and of its pFET at 27 C."""
    work = tmp_path_factory.mktemp("vth")
    cases = [(NFET, TYPICAL), (NFET, HOT), (PFET, TYPICAL)]
    jobs = [curve_job(geometry, case, work, kit.kit_paths().spiceinit) for geometry, case in cases]
    run_all(jobs, len(jobs))
    return {(geometry, case.name): read_curve(job.result, geometry, case) for job, (geometry, case) in zip(jobs, cases)}


def device(name="XN0", model="sg13_lv_nmos", **params):
    sizes = {"w": "740.00n", "l": "130.00n", "ng": "1", **params}
    return Device(name, ("d", "g", "s", "b"), model, {key: value for key, value in sizes.items() if value is not None})


def flat(tmp_path, *lines):
    path = tmp_path / "flat.spice"
    path.write_text("\n".join([".subckt flat Y A VDD VSS", *lines, ".ends"]) + "\n")
    return path


def threshold(geometry=NFET, value=0.55, corner_name="tt_1p20V_27C"):
    return Threshold(corner_name, geometry, value, 0.46, 0.895)


# extraction on the real sweep

def test_extract_matches_a_hand_tangent_through_two_points_of_the_sweep(curves):
    curve = curves[(NFET, TYPICAL.name)]

    # read from this sweep: the points either side of its largest gm, at 0.895 V
    low, high = (0.89, 2.55428425229e-05), (0.90, 2.63568377713e-05)
    for gate, current in (low, high):
        index = int(np.argmin(abs(curve.gate - gate)))
        assert (curve.gate[index], curve.current[index]) == pytest.approx((gate, current), rel=1e-9)

    hand = low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1]) - 0.025
    found = extract(curve.gate, curve.current, DRAIN_VOLTS)
    print(f"0.74/0.13 nFET at 27 C: {found.vth:.5f} V extracted, {hand:.5f} V by hand from two points")
    assert low[0] < found.gate_at_max < high[0]
    assert found.vth == pytest.approx(hand, abs=1e-3)


def test_the_nfet_threshold_at_both_corners(curves):
    typical = extract(curves[(NFET, TYPICAL.name)].gate, curves[(NFET, TYPICAL.name)].current, DRAIN_VOLTS)
    hot = extract(curves[(NFET, HOT.name)].gate, curves[(NFET, HOT.name)].current, DRAIN_VOLTS)
    assert typical.vth == pytest.approx(0.551, abs=3e-3)
    assert hot.vth == pytest.approx(0.479, abs=3e-3)


def test_the_pfet_threshold_is_a_plausible_magnitude(curves):
    curve = curves[(PFET, TYPICAL.name)]
    assert np.all(np.diff(curve.gate) > 0) and curve.current[-1] > 0
    found = extract(curve.gate, curve.current, DRAIN_VOLTS)
    assert 0.3 < found.vth < 0.6
    assert 0.3 < curve.psp_vth < 0.6


# extraction on bad curves

def test_a_flat_curve_fails():
    with pytest.raises(VthError, match="does not change over the sweep"):
        extract(SWEEP, np.full(len(SWEEP), 1e-6), DRAIN_VOLTS)

    # rounding noise on a flat curve gives a tiny gm somewhere inside the sweep
    with pytest.raises(VthError, match="below the sweep"):
        extract(SWEEP, 1e-6 + 1e-15 * np.sin(np.arange(len(SWEEP)) ** 2), DRAIN_VOLTS)


def test_a_curve_whose_gm_rises_to_the_end_fails():
    with pytest.raises(VthError, match="largest at the last point"):
        extract(SWEEP, 1e-4 * SWEEP ** 3, DRAIN_VOLTS)


@pytest.mark.parametrize("gate, current, message", [
    (SWEEP, np.where(SWEEP == 0.5, np.nan, SWEEP ** 2), "not a finite number"),
    (SWEEP, SWEEP[:-1] ** 2, "241 gate voltages and 240 drain currents"),
    (SWEEP[::-1], SWEEP ** 2, "do not rise"),
    (SWEEP[:4], SWEEP[:4] ** 2, "fewer than 5"),
])
def test_a_garbled_curve_fails(gate, current, message):
    with pytest.raises(VthError, match=message):
        extract(gate, current, DRAIN_VOLTS)


def test_a_point_missing_or_left_over_in_the_deck_fails():
    values = {name: 0.0 for name in expected(TYPICAL)}
    values["points"] = 241
    read_curve(values, NFET, TYPICAL)
    del values["drain_7"]
    with pytest.raises(VthError, match="no drain_7"):
        read_curve(values, NFET, TYPICAL)
    values.update(drain_7=0.0, points=242)
    with pytest.raises(VthError, match="242 points, not 241"):
        read_curve(values, NFET, TYPICAL)


# geometries

def test_geometries_are_counted_once(tmp_path):
    path = flat(tmp_path, "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1",
                "XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1",
                "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1")
    assert geometries([path]) == [NFET, PFET]
    assert NFET.label == "sg13_lv_nmos 0.74/0.13 ng=1"
    assert (polarity(NFET.model), polarity(PFET.model)) == ("n", "p")


def test_a_device_of_another_model_fails(tmp_path):
    with pytest.raises(VthError, match="XN0: model nokit_nmos"):
        geometry_of(device(model="nokit_nmos"))
    with pytest.raises(VthError, match="XN0 places nokit_nmos"):
        geometries([flat(tmp_path, "XN0 Y A VSS VSS nokit_nmos w=740.00n l=130.00n ng=1")])


@pytest.mark.parametrize("params, message", [
    ({"w": None}, "XN0 has no w"),
    ({"l": "short"}, "l=short is not a number"),
    ({"ng": "1.5"}, "ng 1.5 is not a whole number"),
    ({"w": "-1u"}, "w -1e-06 is not a positive number"),
])
def test_a_device_with_a_missing_or_garbled_size_fails(params, message):
    with pytest.raises(VthError, match=message):
        geometry_of(device(**params))


def test_a_netlist_with_no_transistor_fails(tmp_path):
    with pytest.raises(VthError, match="no transistor"):
        geometries([flat(tmp_path)])


# threshold files

def test_thresholds_round_trip(tmp_path):
    written = [threshold(NFET, 0.5512), threshold(PFET, 0.4679), threshold(NFET, 0.4795, HOT.name)]
    paths = write_thresholds(written, tmp_path, "urma test")
    assert paths == [threshold_path(tmp_path, TYPICAL.name), threshold_path(tmp_path, HOT.name)]
    assert json.loads(paths[0].read_text())["generator"] == "urma test"
    assert read_thresholds(tmp_path, TYPICAL.name) == {NFET: written[0], PFET: written[1]}
    assert read_thresholds(tmp_path, HOT.name) == {NFET: written[2]}


def test_a_missing_or_garbled_threshold_file_fails(tmp_path):
    with pytest.raises(VthError, match="cannot read .*run urma vth first"):
        read_thresholds(tmp_path, TYPICAL.name)
    path = threshold_path(tmp_path, TYPICAL.name)
    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "tt_1p20V_27C", "thresholds": [')
    with pytest.raises(VthError, match="is not JSON"):
        read_thresholds(tmp_path, TYPICAL.name)


def test_a_threshold_without_a_field_fails(tmp_path):
    path = write_thresholds([threshold()], tmp_path, "urma test")[0]
    data = json.loads(path.read_text())
    del data["thresholds"][0]["psp_vth"]
    path.write_text(json.dumps(data))
    with pytest.raises(VthError, match="a threshold has no psp_vth"):
        read_thresholds(tmp_path, TYPICAL.name)


def test_a_device_without_a_threshold_fails_naming_it():
    found = {NFET: threshold()}
    assert threshold_of(found, device()) == found[NFET]
    with pytest.raises(VthError, match="XP3: no threshold of sg13_lv_pmos 1.12/0.13 ng=1"):
        threshold_of(found, device("XP3", "sg13_lv_pmos", w="1.12u"))


# report and run

def test_the_report_gives_the_psp_vth_beside_the_threshold():
    text = report([threshold(NFET, 0.5512), threshold(PFET, 0.4679)], "urma test")
    assert "| Geometry (um) | Threshold (V) | PSP vth (V), for information |" in text
    assert "| sg13_lv_nmos 0.74/0.13 ng=1 | 0.5512 | 0.4600 | 0.895 |" in text
    assert "5 mV steps" in text and "50 mV" in text


def test_a_run_of_the_inverter(tmp_path):
    lines = []
    found = run_vth(["sg13g2_inv_1"], [TYPICAL], tmp_path, 2, ROOT, progress=lines.append)
    assert [item.geometry for item in found] == [NFET, PFET]
    assert found[0].vth == pytest.approx(0.551, abs=3e-3)
    assert (tmp_path / "vth" / "netlists" / "sg13g2_inv_1.spice").is_file()
    assert "2 of 2 decks" in lines[-2] and lines[-2].endswith("done")
