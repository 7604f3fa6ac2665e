"""Footprint tests"""

import klayout.db as db
import pytest

from bhilo import draw
from bhilo.footprint import BlockError, macro, measure
from fakes import TWO_FINGERS, TWO_PADS, footprint

# keep every layout alive while its cell is in use
LAYOUTS = []


def test_measure_refuses_a_cell_without_diffusion():
    print("a device cell with no diffusion must fail")
    layout = draw.new_layout()
    cell = layout.create_cell("empty")
    draw.rect(cell, "met1", (0, 0, 500, 500))
    with pytest.raises(BlockError, match="no diffusion"):
        measure(cell)


def two_finger_cell(columns=TWO_FINGERS):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    cell = layout.create_cell("device")
    draw.rect(cell, "diff", (0, 0, 1570, 1000))
    for column in columns:
        draw.rect(cell, "met1", column)
    for pad in TWO_PADS:
        draw.rect(cell, "met1", pad)
    return cell


def test_measure_names_every_pin():
    print("a two-finger device gives source, drain, source and two gate pads")
    fp = measure(two_finger_cell(), fingers=2)
    assert [pin.terminal for pin in fp.pins] == ["s", "d", "s", "g", "g"]
    assert fp.columns == TWO_FINGERS and fp.pads == TWO_PADS


@pytest.mark.parametrize("fingers", [1, 3])
def test_measure_refuses_another_finger_count(fingers):
    print(f"a two-finger drawing read as {fingers} fingers must fail")
    with pytest.raises(BlockError, match=f"for {fingers} fingers"):
        measure(two_finger_cell(), fingers=fingers)


@pytest.mark.parametrize("drain, riser", [
    (db.Box(670, 0, 900, 1000), 735),
    (db.Box(735, 0, 900, 1000), 735),
    (db.Box(740, 0, 900, 1000), None),
])
def test_riser_left_of_an_even_finger_gate(drain, riser):
    print(f"nf=2 device with its drain column at {drain.left}..{drain.right}, gate at 1105")
    fp = footprint([TWO_FINGERS[0], drain, TWO_FINGERS[2]], TWO_PADS)
    assert fp.riser == riser


def test_riser_right_of_a_single_gate():
    print("nf=1 device keeps its riser right of the gate")
    assert footprint([db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000)]).riser == 835


def test_riser_missing_on_a_resistor():
    print("a resistor has no riser")
    assert footprint([db.Box(30, 0, 260, 1000)], kind="res").riser is None


def macro_cell(layers=("met1",), top=1100):
    layout = draw.new_layout()
    LAYOUTS.append(layout)
    cell = layout.create_cell("plate")
    draw.rect(cell, "met1", (100, 100, 2100, top))
    for name in layers[1:]:
        draw.rect(cell, name, (200, 200, 600, 600))
    return cell


def test_macro_pins_in_the_row_frame():
    print("a macro's pins keep their names and move with it to the row frame")
    fp = macro(macro_cell(), {"A": ("met1", db.Box(100, 700, 500, 1100)), "B": ("met2", db.Box(1600, 800, 2000, 1100))})
    assert fp.kind == "macro" and fp.width == 2000 and fp.height == 1000
    assert [(pin.terminal, pin.layer, pin.box) for pin in fp.pins] == [
        ("A", "met1", db.Box(0, 600, 400, 1000)), ("B", "met2", db.Box(1500, 700, 1900, 1000))]
    assert fp.columns == [] and fp.pads == [] and fp.riser is None and fp.top == 1000


@pytest.mark.parametrize("pins, layers, message", [
    ({}, ("met1",), "no pins"),
    ({"A": ("met3", db.Box(100, 700, 500, 1100))}, ("met1",), "is on met3"),
    ({"A": ("met1", db.Box(100, 700, 500, 1200))}, ("met1",), "outside the cell"),
    ({"A": ("met1", db.Box(100, 700, 500, 1100))}, ("met1", "met3"), "metal 3 within"),
    ({"A": ("met1", db.Box(100, 700, 500, 1100))}, ("met1", "met4"), "draws on met4"),
])
def test_macro_refused(pins, layers, message):
    print(f"a macro that the channel can't reach must fail: {message}")
    with pytest.raises(BlockError, match=message):
        macro(macro_cell(layers), pins)


@pytest.mark.parametrize("top, fits", [(1600, True), (1599, False)])
def test_macro_keeps_metal3_low(top, fits):
    print(f"metal 3 ending 600 nm up, macro top at {top}: {'its own' if fits else 'too near the channel'}")
    cell = macro_cell(("met1", "met3"), top=top)
    pins = {"A": ("met1", db.Box(100, 1200, 500, top))}
    if fits:
        assert macro(cell, pins).height == top - 100
    else:
        with pytest.raises(BlockError, match="metal 3 within"):
            macro(cell, pins)


def test_macro_rails_in_the_row_frame():
    print("a macro's supply rails move with it to the row frame")
    fp = macro(macro_cell(), {"A": ("met1", db.Box(100, 700, 500, 1100))}, {"VSS": ("met1", db.Box(100, 100, 2100, 400))})
    assert [(rail.terminal, rail.layer, rail.box) for rail in fp.rails] == [("VSS", "met1", db.Box(0, 0, 2000, 300))]


@pytest.mark.parametrize("rails, message", [
    ({"VSS": ("met2", db.Box(100, 100, 2100, 400))}, "not on met1"),
    ({"VSS": ("met1", db.Box(100, 100, 2000, 400))}, "edge to edge"),
    ({"VSS": ("met1", db.Box(100, 100, 2100, 1200))}, "outside the cell"),
])
def test_macro_rail_refused(rails, message):
    print(f"a rail that the block can't carry to its spine must fail: {message}")
    with pytest.raises(BlockError, match=message):
        macro(macro_cell(), {"A": ("met1", db.Box(100, 700, 500, 1100))}, rails)
