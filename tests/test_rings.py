"""Ring geometry tests"""

import klayout.db as db
import pytest

from bhilo.layers import DRAWING, LABEL, PIN
from bhilo.rings import dnwell_ring, tap_ring

# rule values, in nm, written out apart from the module's own
MIN_WIDTH = 250  # licon 0.17 with 0.04 of tap each side
TAP_GAP = 630  # 0.125 implant overhang, psdm.1 0.38, own 0.125 enclosure
IMPLANT = 125  # psd.5a, nsd.5a
NWELL_HOLE = 340  # difftap.9
NWELL_OVER_NTAP = 180  # difftap.10
DNWELL_IN_NWELL = 400  # nwell.5
DNWELL_PAST_HOLE = 1030  # nwell.6
DNWELL_MIN = 3000  # dnwell.2

INNER_BOXES = [
    db.Box(0, 0, 2000, 1000),
    db.Box(-500, -500, 500, 500),
    db.Box(0, 0, 12000, 300),
]

TAP_LAYERS = ["tap", "psdm", "li1", "met1"]
DNWELL_LAYERS = ["tap", "nsdm", "li1", "met1", "nwell"]


# keep every layout alive while its cell is in use
LAYOUTS = []


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    LAYOUTS.append(layout)
    return layout.create_cell("ring")


def region(cell, purpose):
    layer = cell.layout().find_layer(*purpose)
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def texts(cell, purpose):
    layer = cell.layout().find_layer(*purpose)
    if layer is None:
        return []
    return [shape.text_string for shape in cell.shapes(layer).each() if shape.is_text()]


def inside(small, big):
    return big.contains(small.p1) and big.contains(small.p2)


def assert_loop(cell, name, inner):
    merged = region(cell, DRAWING[name])
    assert merged.count() == 1, f"{name} is in {merged.count()} pieces"
    polygon = next(iter(merged.each()))
    assert polygon.holes() == 1, f"{name} has {polygon.holes()} holes"
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    assert inside(inner, hole.bbox()), f"{name} hole does not hold the inner box"
    assert hole.is_box(), f"{name} hole is not a rectangle"
    return hole.bbox(), polygon.bbox()


# returned boxes and layers

@pytest.mark.parametrize("inner", INNER_BOXES, ids=str)
def test_tap_ring_box_and_layers(inner):
    cell = new_cell()
    outer = tap_ring(cell, inner)
    grow = TAP_GAP + MIN_WIDTH + IMPLANT
    assert outer == inner.enlarged(grow, grow)
    assert cell.bbox() == outer
    for name in TAP_LAYERS + ["licon", "mcon"]:
        assert not region(cell, DRAWING[name]).is_empty(), name
    for name in ["nsdm", "nwell", "dnwell", "diff", "poly"]:
        assert region(cell, DRAWING[name]).is_empty(), name
    assert texts(cell, LABEL["met1"]) == ["VSS"]
    assert texts(cell, PIN["met1"]) == ["VSS"]


@pytest.mark.parametrize("inner", INNER_BOXES, ids=str)
def test_dnwell_ring_box_and_layers(inner):
    cell = new_cell()
    outer = dnwell_ring(cell, inner)
    grow = NWELL_HOLE + DNWELL_PAST_HOLE + DNWELL_IN_NWELL
    assert outer == inner.enlarged(grow, grow)
    assert cell.bbox() == outer
    for name in DNWELL_LAYERS + ["dnwell", "licon", "mcon"]:
        assert not region(cell, DRAWING[name]).is_empty(), name
    for name in ["psdm", "diff", "poly"]:
        assert region(cell, DRAWING[name]).is_empty(), name
    assert region(cell, DRAWING["dnwell"]).bbox() == outer.enlarged(-DNWELL_IN_NWELL, -DNWELL_IN_NWELL)
    assert texts(cell, LABEL["met1"]) == ["VDD"]


def test_net_name_goes_on_the_strap():
    cell = new_cell()
    tap_ring(cell, INNER_BOXES[0], net="AVSS")
    metal = region(cell, DRAWING["met1"])
    layer = cell.layout().find_layer(*LABEL["met1"])
    for shape in cell.shapes(layer).each():
        point = db.Point(shape.text.x, shape.text.y)
        assert (db.Region(db.Box(point, point).enlarged(1, 1)) - metal).is_empty()
    assert texts(cell, LABEL["met1"]) == ["AVSS"]


def test_unlabelled_ring_has_no_label_or_pin():
    cell = new_cell()
    tap_ring(cell, INNER_BOXES[0], label=False)
    dnwell_ring(cell, INNER_BOXES[0].enlarged(2000, 2000), label=False)
    assert texts(cell, LABEL["met1"]) == []
    assert region(cell, PIN["met1"]).is_empty()


def test_inner_box_off_grid_is_widened():
    cell = new_cell()
    outer = tap_ring(cell, db.Box(1, 2, 1003, 998))
    grow = TAP_GAP + MIN_WIDTH + IMPLANT
    assert outer == db.Box(0, 0, 1005, 1000).enlarged(grow, grow)


# closed loops and spacings

@pytest.mark.parametrize("width", [MIN_WIDTH, 600, 1200])
@pytest.mark.parametrize("inner", INNER_BOXES, ids=str)
def test_tap_ring_layers_are_closed_loops(inner, width):
    cell = new_cell()
    tap_ring(cell, inner, width=width)
    for name in TAP_LAYERS:
        hole, _ = assert_loop(cell, name, inner)
        gap = min(inner.left - hole.left, inner.bottom - hole.bottom,
                  hole.right - inner.right, hole.top - inner.top)
        assert gap >= (TAP_GAP - IMPLANT if name == "psdm" else TAP_GAP)


@pytest.mark.parametrize("width", [MIN_WIDTH, 600, 1200])
@pytest.mark.parametrize("inner", INNER_BOXES, ids=str)
def test_dnwell_ring_layers_are_closed_loops(inner, width):
    cell = new_cell()
    dnwell_ring(cell, inner, width=width)
    holes = {name: assert_loop(cell, name, inner) for name in DNWELL_LAYERS}
    nwell_hole, nwell_outer = holes["nwell"]
    tap_hole, tap_outer = holes["tap"]
    assert nwell_hole == inner.enlarged(NWELL_HOLE, NWELL_HOLE)
    assert inside(nwell_hole, tap_hole.enlarged(-NWELL_OVER_NTAP, -NWELL_OVER_NTAP))
    assert inside(tap_outer, nwell_outer.enlarged(-NWELL_OVER_NTAP, -NWELL_OVER_NTAP))
    dnwell = region(cell, DRAWING["dnwell"]).bbox()
    assert dnwell.enlarged(DNWELL_IN_NWELL, DNWELL_IN_NWELL) == nwell_outer
    assert inside(nwell_hole, dnwell.enlarged(-DNWELL_PAST_HOLE, -DNWELL_PAST_HOLE))


def test_dnwell_ring_widens_for_a_wide_tap():
    # the tap, not the deep n-well overlap, then sets the n-well's outer edge
    inner = INNER_BOXES[0]
    narrow = dnwell_ring(new_cell(), inner, width=MIN_WIDTH)
    wide = dnwell_ring(new_cell(), inner, width=1200)
    assert wide == inner.enlarged(TAP_GAP + 1200 + NWELL_OVER_NTAP,
                                  TAP_GAP + 1200 + NWELL_OVER_NTAP)
    assert wide.width() > narrow.width()


@pytest.mark.parametrize("inner", [db.Box(0, 0, 5, 5), db.Box(0, 0, 5, 4000), db.Box(0, 0, 4000, 5)], ids=str)
def test_small_inner_box_keeps_dnwell_minimum(inner):
    cell = new_cell()
    dnwell_ring(cell, inner)
    dnwell = region(cell, DRAWING["dnwell"]).bbox()
    assert min(dnwell.width(), dnwell.height()) >= DNWELL_MIN
    for name in DNWELL_LAYERS:
        assert_loop(cell, name, inner)


def test_dnwell_minimum_sets_in_just_under_its_inner_size():
    # a 260 nm inner box gives exactly the 3 um deep n-well, 255 nm must be widened
    sizes = []
    for height in (260, 255):
        cell = new_cell()
        dnwell_ring(cell, db.Box(0, 0, 4000, height))
        sizes.append(region(cell, DRAWING["dnwell"]).bbox().height())
    assert sizes[0] == DNWELL_MIN
    assert sizes[1] >= DNWELL_MIN


# contacts

@pytest.mark.parametrize("ring", [tap_ring, dnwell_ring])
@pytest.mark.parametrize("width", [MIN_WIDTH, 600])
def test_contacts_keep_their_rules(ring, width):
    cell = new_cell()
    ring(cell, db.Box(0, 0, 3000, 2000), width=width)
    tap = region(cell, DRAWING["tap"])
    li1 = region(cell, DRAWING["li1"])
    met1 = region(cell, DRAWING["met1"])
    licon = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*DRAWING["licon"])))
    mcon = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(*DRAWING["mcon"])))
    assert licon.count() > 4 and mcon.count() > 4
    assert licon.merged().count() == licon.count()
    assert all(box.width() == 170 and box.height() == 170 for box in (p.bbox() for p in licon.each()))
    assert licon.space_check(170).is_empty()
    assert mcon.space_check(190).is_empty()
    assert (licon - tap).is_empty() and (mcon - li1).is_empty() and (mcon - met1).is_empty()
    assert tap.enclosing_check(licon, 40).is_empty()
    assert met1.enclosing_check(mcon, 30).is_empty()


def test_wider_ring_has_more_contact_rows():
    counts = []
    for width in (MIN_WIDTH, 600):
        cell = new_cell()
        tap_ring(cell, db.Box(0, 0, 3000, 2000), width=width)
        counts.append(region(cell, DRAWING["licon"]).count())
    assert counts[1] == 2 * counts[0]


# refused inputs

@pytest.mark.parametrize("ring", [tap_ring, dnwell_ring])
@pytest.mark.parametrize("inner", [db.Box(), db.Box(0, 0, 0, 0), db.Box(0, 0, 1000, 0), db.Box(0, 0, 0, 1000)], ids=str)
def test_degenerate_inner_box_fails(ring, inner):
    with pytest.raises(ValueError):
        ring(new_cell(), inner)


@pytest.mark.parametrize("ring", [tap_ring, dnwell_ring])
def test_width_just_under_minimum_fails(ring):
    with pytest.raises(ValueError, match="under the minimum"):
        ring(new_cell(), INNER_BOXES[0], width=MIN_WIDTH - 5)
    ring(new_cell(), INNER_BOXES[0], width=MIN_WIDTH)


@pytest.mark.parametrize("ring", [tap_ring, dnwell_ring])
@pytest.mark.parametrize("width", [252, 0.3, "250", None])
def test_garbled_width_fails(ring, width):
    with pytest.raises(ValueError):
        ring(new_cell(), INNER_BOXES[0], width=width)


@pytest.mark.parametrize("ring", [tap_ring, dnwell_ring])
def test_garbled_inputs_fail(ring):
    with pytest.raises(TypeError):
        ring(new_cell(), (0, 0, 1000, 1000))
    with pytest.raises(TypeError):
        ring(None, INNER_BOXES[0])
    with pytest.raises(ValueError):
        ring(new_cell(), INNER_BOXES[0], net="")
    with pytest.raises(ValueError):
        ring(new_cell(), INNER_BOXES[0], net=None)


def test_wrong_database_unit_fails():
    layout = db.Layout()
    layout.dbu = 0.005
    LAYOUTS.append(layout)
    with pytest.raises(ValueError, match="layout unit"):
        tap_ring(layout.create_cell("ring"), INNER_BOXES[0])
