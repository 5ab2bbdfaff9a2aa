"""Input pairs on a shared stack and the skew deck check."""

import math
import string
from pathlib import Path

import pytest

from urma import netlist
from urma.cells import STUDIED
from urma.spice import DECKS, render
from urma.stacks import Pair, StackError, check_deck, find_pairs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stacks"
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted" / "sg13g2_a21oi_1.spice"
RAIL_NODES = {"VDD": "vdd", "VSS": "vss"}

A21OI = [
    Pair("sg13g2_a21oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2"),
    Pair("sg13g2_a21oi_1", "B1", "A1", "pmos", None, "B1", "A1", "XP2", "XP0"),
    Pair("sg13g2_a21oi_1", "B1", "A2", "pmos", None, "B1", "A2", "XP2", "XP1"),
]
N2_A21OI = [
    Pair("n2_a21oi_1", "A1", "A2", "nmos", "XNA", "A1", "A2", "XNA_N0", "XNA_N1"),
    Pair("n2_a21oi_1", "A1", "B1", "nmos", "XNO", "a12_n", "b1_n", "XNO_N0", "XNO_N1"),
    Pair("n2_a21oi_1", "A2", "B1", "nmos", "XNO", "a12_n", "b1_n", "XNO_N0", "XNO_N1"),
]


@pytest.fixture(scope="module")
def kit_spice():
    return netlist.find_kit_spice()


@pytest.fixture(scope="module")
def flat(tmp_path_factory, kit_spice):
    out = tmp_path_factory.mktemp("netlists")
    paths = netlist.build_netlists(list(STUDIED), CELLS, kit_spice, out)

    # Flatten the arrangements after the audit but without the logic check, because that check reads the
    # kit Liberty for several seconds and tests/test_netlist.py already runs it.
    kit = netlist.read_subckts(kit_spice)
    for name in STUDIED.values():
        local = netlist.read_subckts(CELLS / f"{name}.spice")
        netlist.audit(name, local, kit, allowed=netlist.ARRANGEMENT_CELLS)
        cell, _ = netlist.flatten(name, {**kit, **local})
        paths[name] = out / f"{name}.spice"
        netlist.write_flat(cell, paths[name], [f"cells/{name}.spice", kit_spice.name])
    return paths


def ports_of(path, cell):
    return netlist.read_subckts(path)[cell].ports


def pins(path, cell):
    ports = ports_of(path, cell)
    output = next(port for port in ports if port in ("Y", "X"))
    return [port for port in ports if port not in (output, "VDD", "VSS")], output


def pairs_of(path, cell, kit_spice, cells_dir=CELLS):
    inputs, output = pins(path, cell)
    return find_pairs(cell, path, inputs, output, cells_dir, kit_spice)


def skew_deck(path, cell, top, bottom):
    ports = ports_of(path, cell)
    inputs, output = pins(path, cell)
    template = (DECKS / "skew.sp").read_text()
    values = {name: "1" for name in string.Template(template).get_identifiers()}
    sides = [f"vside_{pin} {pin} 0 0" for pin in inputs if pin not in (top, bottom)]
    values.update(cell=cell, top=top, bottom=bottom, output=output, netlist=path.name,
                  ports=" ".join(RAIL_NODES.get(port, port) for port in ports),
                  side_sources="\n".join(sides) or "* no side inputs", skews="0")
    return render("skew.sp", values)


def replace_line(deck, start, new):
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1
    lines[found[0]:found[0] + 1] = new
    return "\n".join(lines) + "\n"


def show(cell, pairs):
    print(f"{cell}: {len(pairs)} pairs")
    for pair in pairs:
        where = pair.meeting or "chain"
        print(f"  {pair.top} over {pair.bottom} ({pair.kind}, {where}, nets {pair.top_net}/{pair.bottom_net}, "
              f"devices {pair.top_device}/{pair.bottom_device})")


# Pairs of the studied cells

def test_a21oi_pairs(flat, kit_spice):
    found = pairs_of(flat["sg13g2_a21oi_1"], "sg13g2_a21oi_1", kit_spice)
    show("sg13g2_a21oi_1", found)
    assert found == A21OI


def test_n2_a21oi_pairs_are_traced_to_the_meeting_nand2(flat, kit_spice):
    found = pairs_of(flat["n2_a21oi_1"], "n2_a21oi_1", kit_spice)
    show("n2_a21oi_1", found)
    assert found == N2_A21OI


@pytest.mark.parametrize("cell, expected", [
    ("sg13g2_xor2_1", Pair("sg13g2_xor2_1", "B", "A", "nmos", None, "B", "A", "XN3", "XN4")),
    ("n2_xor2_1", Pair("n2_xor2_1", "A", "B", "nmos", "XNM", "A", "B", "XNM_N0", "XNM_N1")),
])
def test_xor2_gives_only_the_output_stack(flat, kit_spice, cell, expected):
    found = pairs_of(flat[cell], cell, kit_spice)
    show(cell, found)
    assert found == [expected]


@pytest.mark.parametrize("cell", [*STUDIED, *STUDIED.values()])
def test_every_studied_cell_pairs_all_its_inputs(flat, kit_spice, cell):
    found = pairs_of(flat[cell], cell, kit_spice)
    show(cell, found)
    inputs, _ = pins(flat[cell], cell)
    assert found
    assert len({frozenset((pair.top, pair.bottom)) for pair in found}) == len(found) == math.comb(len(inputs), 2)

    # list the pairs in the order of the inputs
    order = [tuple(sorted((pair.top, pair.bottom), key=inputs.index)) for pair in found]
    assert order == sorted(order, key=lambda names: (inputs.index(names[0]), inputs.index(names[1])))


@pytest.mark.parametrize("cell", ["sg13g2_a21oi_1", "n2_a21oi_1", "sg13g2_o21ai_1", "n2_o21ai_1"])
def test_the_top_does_not_depend_on_the_input_order(flat, kit_spice, cell):
    inputs, output = pins(flat[cell], cell)
    forward = find_pairs(cell, flat[cell], inputs, output, CELLS, kit_spice)
    backward = find_pairs(cell, flat[cell], inputs[::-1], output, CELLS, kit_spice)
    assert set(forward) == set(backward)
    assert backward == forward[::-1]


def test_inputs_only_in_parallel_give_no_pair():
    assert find_pairs("case_parallel", CASES / "parallel.spice", ["A", "B"], "Y") == []


# Terminals told apart by net

def orders(pairs):
    return [(pair.top, pair.bottom, pair.kind, pair.meeting, pair.top_net, pair.bottom_net) for pair in pairs]


def test_the_extracted_a21oi_gives_the_pairs_of_the_kit_cell(kit_spice):
    inputs, output = ["A1", "A2", "B1"], "Y"
    kit_pairs = find_pairs("sg13g2_a21oi_1", kit_spice, inputs, output)
    extracted = find_pairs("sg13g2_a21oi_1", EXTRACTED, inputs, output)
    show("kit sg13g2_a21oi_1", kit_pairs)
    show("extracted sg13g2_a21oi_1", extracted)
    assert orders(extracted) == orders(kit_pairs) == orders(A21OI)
    assert [(pair.top_device, pair.bottom_device) for pair in extracted] == [("X1", "X2"), ("X3", "X4"),
                                                                              ("X3", "X5")]

    # check that X1 is written source first, so the pair above is told by net
    x1 = next(line.split() for line in EXTRACTED.read_text().splitlines() if line.startswith("X1 "))
    assert (x1[1], x1[2], x1[3]) == ("net1", "A1", "Y")
    assert find_pairs("sg13g2_a21oi_1", EXTRACTED, inputs[::-1], output) == extracted[::-1]


def test_top_devices_written_source_first_give_the_pairs_of_drain_first():
    inputs = ["A1", "A2", "B1"]
    drain_first = find_pairs("case_a21oi", CASES / "a21oi_drain_first.spice", inputs, "Y")
    source_first = find_pairs("case_a21oi", CASES / "a21oi_source_first.spice", inputs, "Y")
    show("drain first", drain_first)
    show("source first", source_first)
    assert source_first == drain_first
    assert orders(drain_first) == orders(A21OI)
    assert find_pairs("case_a21oi", CASES / "a21oi_source_first.spice", inputs[::-1], "Y") == source_first[::-1]


def test_a_stack_that_does_not_reach_the_output_pairs_none_of_its_inputs():
    found = find_pairs("case_a21oi", CASES / "a21oi_stack_off_output.spice", ["A1", "A2", "B1"], "Y")
    show("stack off the output", found)
    assert orders(found) == orders(A21OI[1:])


def kit_like_flat(tmp_path, kit_path):
    kit = netlist.read_subckts(kit_path)
    cell, _ = netlist.flatten("n2_a21oi_1", {**kit, **netlist.read_subckts(CELLS / "n2_a21oi_1.spice")})
    path = tmp_path / kit_path.stem / "n2_a21oi_1.spice"
    path.parent.mkdir()
    netlist.write_flat(cell, path, ["cells/n2_a21oi_1.spice", kit_path.name])
    return path


def test_a_source_first_top_nfet_at_the_nand2_gives_the_top_of_drain_first(tmp_path, kit_spice):
    inputs = ["A1", "A2", "B1"]
    source_kit = CASES / "kit_nand2_source_first.spice"
    drain_first = find_pairs("n2_a21oi_1", kit_like_flat(tmp_path, kit_spice), inputs, "Y", CELLS, kit_spice)
    source_flat = kit_like_flat(tmp_path, source_kit)
    source_first = find_pairs("n2_a21oi_1", source_flat, inputs, "Y", CELLS, source_kit)
    show("n2_a21oi_1 on the kit", drain_first)
    show("n2_a21oi_1 on a NAND2 with XN0 source first", source_first)
    assert source_first == drain_first == N2_A21OI
    assert find_pairs("n2_a21oi_1", source_flat, inputs[::-1], "Y", CELLS, source_kit) == source_first[::-1]


@pytest.mark.parametrize("name, count, at_xna, at_xno", [
    ("kit_nand2_both_on_output.spice", 2, "XNA_N0 on a12_n and VSS, XNA_N1 on a12_n and VSS",
     "XNO_N1 on y_n and VSS, XNO_N0 on y_n and VSS"),
    ("kit_nand2_neither_on_output.spice", 0, "XNA_N0 on NA_net2 and NA_net1, XNA_N1 on NA_net1 and VSS",
     "XNO_N1 on NO_net1 and VSS, XNO_N0 on NO_net2 and NO_net1"),
])
def test_a_nand2_with_both_or_neither_nfet_on_its_output_fails(tmp_path, name, count, at_xna, at_xno):
    flat_path = kit_like_flat(tmp_path, CASES / name)

    # the first pair tried meets at XNA in the given order of the inputs, and at XNO in the other
    for inputs, path, output, diffusions in ((["A1", "A2", "B1"], "XNA", "a12_n", at_xna),
                                             (["B1", "A2", "A1"], "XNO", "y_n", at_xno)):
        with pytest.raises(StackError) as caught:
            find_pairs("n2_a21oi_1", flat_path, inputs, "Y", CELLS, CASES / name)
        print(caught.value)
        assert str(caught.value) == (f"n2_a21oi_1: {count} of the two nFETs of {path} have a diffusion on its "
                                     f"output {output}, not exactly one ({diffusions})")


# Netlists whose order is not one

@pytest.mark.parametrize("name, cell, message", [
    ("both_types.spice", "case_both_types", "A and B share both an nmos and a pmos stack"),
    ("both_orders.spice", "case_both_orders", "A and B sit in the nmos stack in both orders"),
])
def test_a_complex_cell_without_one_order_fails(name, cell, message):
    with pytest.raises(StackError, match=message):
        find_pairs(cell, CASES / name, ["A", "B"], "Y")


def test_two_meeting_nand2_gates_fail(tmp_path, kit_spice):
    kit = netlist.read_subckts(kit_spice)
    cell, _ = netlist.flatten("n2_twice", {**kit, **netlist.read_subckts(CASES / "n2_twice.spice")})
    netlist.write_flat(cell, tmp_path / "n2_twice.spice", ["n2_twice.spice"])
    with pytest.raises(StackError, match=r"A and B meet at more than one NAND2 \(XNP, XNQ\)"):
        find_pairs("n2_twice", tmp_path / "n2_twice.spice", ["A", "B"], "Y", CASES, kit_spice)


# Missing and garbled inputs

@pytest.mark.parametrize("cell, inputs, output, message", [
    ("sg13g2_a21oi_1", ["A1", "A3"], "Y", "input A3 is not a port"),
    ("sg13g2_a21oi_1", ["A1", "A2"], "Z", "output Z is not a port"),
    ("sg13g2_a21oi_1", ["A1", "a1"], "Y", "an input is given twice"),
    ("sg13g2_a21oi_1", ["A1", "VDD"], "Y", "VDD is given as an input"),
    ("sg13g2_a21oi_1", ["A2", "B1"], "A1", "no transistor channel reaches the output A1"),
    ("sg13g2_a21oi_2", ["A1", "A2"], "Y", "does not define sg13g2_a21oi_2"),
])
def test_wrong_pins_or_cell_fail(flat, kit_spice, cell, inputs, output, message):
    with pytest.raises(StackError, match=message):
        find_pairs(cell, flat["sg13g2_a21oi_1"], inputs, output, CELLS, kit_spice)


def test_missing_or_garbled_netlists_fail(flat, tmp_path, kit_spice):
    with pytest.raises(StackError, match="cannot read"):
        find_pairs("sg13g2_a21oi_1", tmp_path / "absent.spice", ["A1", "A2"], "Y")
    with pytest.raises(StackError, match="case_garbled has no .ends"):
        find_pairs("case_garbled", CASES / "garbled.spice", ["A", "B"], "Y")
    with pytest.raises(StackError, match="n2_a21oi_1: cannot read"):
        find_pairs("n2_a21oi_1", flat["n2_a21oi_1"], ["A1", "A2", "B1"], "Y", tmp_path, kit_spice)
    with pytest.raises(StackError, match="n2_a21oi_1: cannot read"):
        find_pairs("n2_a21oi_1", flat["n2_a21oi_1"], ["A1", "A2", "B1"], "Y", CELLS, tmp_path / "absent.spice")
    with pytest.raises(StackError, match="is not flat"):
        find_pairs("n2_a21oi_1", CELLS / "n2_a21oi_1.spice", ["A1", "A2", "B1"], "Y", CELLS, kit_spice)


# The skew deck

@pytest.mark.parametrize("cell", ["sg13g2_a21oi_1", "n2_a21oi_1", "sg13g2_xor2_1", "n2_xor2_1",
                                  "sg13g2_a221oi_1", "n2_a221oi_1"])
def test_every_pair_deck_passes_and_its_swap_fails(flat, kit_spice, cell):
    for pair in pairs_of(flat[cell], cell, kit_spice):
        check_deck(skew_deck(flat[cell], cell, pair.top, pair.bottom), pair, flat[cell], CELLS, kit_spice)
        swapped = skew_deck(flat[cell], cell, pair.bottom, pair.top)
        with pytest.raises(StackError) as caught:
            check_deck(swapped, pair, flat[cell], CELLS, kit_spice)
        assert str(caught.value) == (f"stack order: {cell} drives {pair.bottom} as the top of the {pair.kind} "
                                     f"stack, the netlist puts {pair.top} there")
        print(f"{cell}: {pair.top} over {pair.bottom} passes, swapped refused")


def test_a_deck_that_follows_a_wrong_pair_fails(flat, kit_spice):
    wrong = Pair("sg13g2_a21oi_1", "A2", "A1", "nmos", None, "A2", "A1", "XN2", "XN1")
    deck = skew_deck(flat["sg13g2_a21oi_1"], "sg13g2_a21oi_1", "A2", "A1")
    with pytest.raises(StackError, match="^stack order: sg13g2_a21oi_1 drives A2 as the top of the nmos stack, "
                                         "the netlist puts A1 there$"):
        check_deck(deck, wrong, flat["sg13g2_a21oi_1"])


def test_a_deck_of_other_pins_fails(flat):
    deck = skew_deck(flat["sg13g2_a21oi_1"], "sg13g2_a21oi_1", "B1", "A1")
    with pytest.raises(StackError, match="the ramps drive B1 and A1, the pair is A1 over A2"):
        check_deck(deck, A21OI[0], flat["sg13g2_a21oi_1"])


def test_the_extracted_a21oi_deck_passes_and_its_swap_fails():
    cell = "sg13g2_a21oi_1"
    for pair in find_pairs(cell, EXTRACTED, ["A1", "A2", "B1"], "Y"):
        check_deck(skew_deck(EXTRACTED, cell, pair.top, pair.bottom), pair, EXTRACTED)
        with pytest.raises(StackError) as caught:
            check_deck(skew_deck(EXTRACTED, cell, pair.bottom, pair.top), pair, EXTRACTED)
        assert str(caught.value) == (f"stack order: {cell} drives {pair.bottom} as the top of the {pair.kind} "
                                     f"stack, the netlist puts {pair.top} there")
        print(f"extracted {cell}: {pair.top} over {pair.bottom} ({pair.top_device}) passes, swapped refused")

    # the kit cell's pair names other devices, so it does not pass for the extracted netlist
    with pytest.raises(StackError, match="the pair of sg13g2_a21oi_1 does not match the flat netlist"):
        check_deck(skew_deck(EXTRACTED, cell, "A1", "A2"), A21OI[0], EXTRACTED)


def test_a_deck_for_a_stack_that_does_not_reach_the_output_fails():
    path = CASES / "a21oi_stack_off_output.spice"
    pair = Pair("case_a21oi", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2")
    check_deck(skew_deck(CASES / "a21oi_drain_first.spice", "case_a21oi", "A1", "A2"), pair,
               CASES / "a21oi_drain_first.spice")
    with pytest.raises(StackError, match="^stack order: case_a21oi has no stack that A1 and A2 share$"):
        check_deck(skew_deck(path, "case_a21oi", "A1", "A2"), pair, path)


RAMP = "pwl(0 0 1n 0 2n 1.2)"


@pytest.mark.parametrize("start, new, message", [
    ("v_top ", [], "0 v_top lines, not exactly one"),
    ("v_bottom ", [], "0 v_bottom lines, not exactly one"),
    ("xdut ", [], "0 xdut lines, not exactly one"),
    ("v_top ", [f"v_top A1 0 {RAMP}", f"v_top A1 0 {RAMP}"], "2 v_top lines, not exactly one"),
    ("xdut ", ["xdut Y A1 A2 B1 vdd vss sg13g2_a21oi_1", "xdut Y A1 A2 B1 vdd vss sg13g2_a21oi_1"],
     "2 xdut lines, not exactly one"),
    ("xdut ", ["xdut Y A1 A2 B1 vdd vss"], "xdut places vss, not sg13g2_a21oi_1"),
    ("xdut ", ["xdut Y A1 A2 B1 vdd sg13g2_a21oi_1"], "xdut connects 5 nodes to the 6 ports"),
    ("xdut ", ["xdut Y A1 A2 B1 vdd vss sg13g2_a21oi_1 m=2"], "garbled xdut line"),
    ("xdut ", ["xdut"], "garbled xdut line"),
    ("v_top ", [f"v_top A3 0 {RAMP}"], "v_top drives A3, which is no port of xdut"),
    ("v_top ", [f"v_top vdd 0 {RAMP}"], "v_top drives the rail VDD"),
    ("v_bottom ", [f"v_bottom vss 0 {RAMP}"], "v_bottom drives the rail VSS"),
    ("v_bottom ", [f"v_bottom 0 0 {RAMP}"], "v_bottom drives ground"),
    ("v_top ", [f"v_top Y 0 {RAMP}"], "v_top drives the output Y"),
    ("v_top ", [f"v_top A2 0 {RAMP}"], "v_top and v_bottom both drive A2"),
    ("v_top ", [f"v_top A1 A2 {RAMP}"], "v_top is not a PWL source from a node to ground"),
    ("v_top ", ["v_top A1 0 0"], "v_top is not a PWL source"),
    ("v_top ", ["v_top A1"], "v_top is not a PWL source"),
    ("vside_B1 ", ["vside_B1 A1 0 0"], "vside_B1 also drives a node of v_top or v_bottom"),
])
def test_a_garbled_deck_fails(flat, start, new, message):
    deck = skew_deck(flat["sg13g2_a21oi_1"], "sg13g2_a21oi_1", "A1", "A2")
    check_deck(deck, A21OI[0], flat["sg13g2_a21oi_1"])
    with pytest.raises(StackError, match=message):
        check_deck(replace_line(deck, start, new), A21OI[0], flat["sg13g2_a21oi_1"])


def test_a_deck_that_ties_two_pins_to_one_node_fails(flat):
    deck = skew_deck(flat["sg13g2_a21oi_1"], "sg13g2_a21oi_1", "A1", "A2")
    deck = replace_line(deck, "xdut ", ["xdut Y A1 A2 A1 vdd vss sg13g2_a21oi_1"])
    deck = replace_line(deck, "vside_B1 ", [])
    with pytest.raises(StackError, match="v_top drives A1 and B1 together"):
        check_deck(deck, A21OI[0], flat["sg13g2_a21oi_1"])
