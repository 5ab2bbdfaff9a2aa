"""The reference study's fixture"""

from pathlib import Path

import pytest

from urma import fixture
from urma.corners import corner

GATE = fixture.Gate("sg13g2_x_1", Path("x.spice"), ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), "Y")
BENCH = fixture.Bench({"sg13g2_x_1": GATE}, {"sg13g2_x_1": "!(A&B)"}, Path("inv.spice"), ("Y", "A", "VDD", "VSS"),
                      Path(".spiceinit"))


def test_toggling_and_held_sources_have_the_same_points():
    toggling = fixture.waveform(None, 3, 1.2)
    held = fixture.waveform(True, 3, 1.2)
    assert [time for time, _ in toggling] == [time for time, _ in held]
    assert {value for _, value in held} == {1.2}

    # 500 MHz: the source rises a quarter period in and falls at three quarters
    flat = [number for point in toggling[1:5] for number in point]
    assert flat == pytest.approx([0.5e-9, 0.0, 0.55e-9, 1.2, 1.5e-9, 1.2, 1.55e-9, 0.0])


def test_every_input_gets_two_inverters_and_the_output_four():
    text = fixture.deck(BENCH, GATE, corner("tt_1p20V_27C"), "a test", "* control", 2)
    assert "xdrive1_a drive1_a src_a vdd_fixture 0 sg13g2_inv_1" in text
    assert "xdrive2_a a drive1_a vdd_fixture 0 sg13g2_inv_1" in text
    assert "xgate y a b vdd_gate 0 sg13g2_x_1" in text
    assert sum(line.startswith("xload") and " y vdd_fixture " in line for line in text.splitlines()) == 4


def test_only_the_gate_is_on_its_own_supply():
    text = fixture.deck(BENCH, GATE, corner("tt_1p20V_27C"), "a test", "* control", 2)
    users = [line for line in text.splitlines() if " vdd_gate " in f" {line} " and not line.startswith("vdd_gate")]
    assert users == ["xgate y a b vdd_gate 0 sg13g2_x_1"]


def test_ports_that_are_not_the_pins_fail():
    with pytest.raises(fixture.FixtureError, match="do not match"):
        fixture.Gate("sg13g2_x_1", Path("x.spice"), ("Y", "A", "VDD", "VSS"), ("A", "B"), "Y")


def test_a_held_input_without_a_level_fails():
    with pytest.raises(fixture.FixtureError, match="no level for input B"):
        fixture.set_sources(GATE, "A", {}, 3, 1.2)


def test_a_driver_with_other_ports_fails():
    bench = fixture.Bench(BENCH.gates, BENCH.functions, BENCH.driver, ("Z", "A", "VDD", "VSS"), BENCH.spiceinit)
    with pytest.raises(fixture.FixtureError, match="not A, Y, VDD and VSS"):
        fixture.deck(bench, GATE, corner("tt_1p20V_27C"), "a test", "* control", 2)
