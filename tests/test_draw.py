"""Drawing helper tests"""

import klayout.db as db
import pytest

from bhilo import draw
from bhilo.layers import DRAWING, LABEL, PIN


@pytest.fixture
def cell():
    layout = draw.new_layout()
    top = layout.create_cell("top")
    yield top


def boxes(cell, name):
    number, datatype = DRAWING[name]
    index = cell.layout().layer(number, datatype)
    return [shape.box for shape in cell.shapes(index).each()]


def merged(cell, name):
    number, datatype = DRAWING[name]
    return db.Region(cell.shapes(cell.layout().layer(number, datatype))).merged()


def enclosure(outer, inner):
    return (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


def test_single_via_stack_meets_enclosures(cell):
    print("stacking met1 to met3 at a point")
    draw.via_at(cell, "met1", "met3", 0, 0, along="y")
    (via1,) = boxes(cell, "via1")
    (via2,) = boxes(cell, "via2")
    assert via1.width() == 150 and via2.width() == 200
    met1 = merged(cell, "met1").bbox()
    met2 = merged(cell, "met2").bbox()
    met3 = merged(cell, "met3").bbox()
    assert min(enclosure(met1, via1)) >= 55 and enclosure(met1, via1)[1] >= 85
    assert min(enclosure(met2, via1)) >= 55
    assert min(enclosure(met2, via2)) >= 40 and enclosure(met2, via2)[1] >= 85
    assert min(enclosure(met3, via2)) >= 65
    # the inner pad meets met2's minimum area
    assert met2.width() * met2.height() >= 67600


def test_wide_via_is_an_array(cell):
    print("an array of via1 across a wide wire")
    draw.via(cell, "met1", "met2", draw.box(0, 0, 1000, 500))
    cuts = boxes(cell, "via1")
    assert len(cuts) == 6
    for first in cuts:
        for second in cuts:
            if first != second:
                gap = max(second.left - first.right, first.left - second.right,
                          second.bottom - first.top, first.bottom - second.top)
                assert gap >= 170


def test_cut_array_limit(cell):
    print("a box exactly one cut wide holds one, one nm less holds none")
    extent = draw.cut_array(cell, "via2", draw.box(0, 0, 200, 200))
    assert extent.width() == 200
    with pytest.raises(ValueError, match="no via2 fits"):
        draw.cut_array(cell, "via2", draw.box(0, 0, 199, 200))


def test_via_both_orders(cell):
    print("a via must go up the stack")
    draw.via_at(cell, "li1", "met5", 0, 0)
    assert len(boxes(cell, "via4")) == 1 and len(boxes(cell, "mcon")) >= 1
    with pytest.raises(ValueError, match="goes nowhere"):
        draw.via_at(cell, "met3", "met1", 0, 0)


def test_bad_layer_names(cell):
    print("unknown layers and purposes must fail")
    with pytest.raises(KeyError):
        draw.rect(cell, "met9", (0, 0, 10, 10))
    with pytest.raises(KeyError):
        draw.rect(cell, "met1", (0, 0, 10, 10), purpose="fill")
    with pytest.raises(KeyError):
        draw.via_at(cell, "poly", "met1", 0, 0)
    with pytest.raises(KeyError):
        draw.pin(cell, "poly", draw.box(0, 0, 10, 10), "A")


def test_empty_rectangle(cell):
    print("an empty rectangle must fail")
    with pytest.raises(ValueError, match="empty"):
        draw.rect(cell, "met1", (0, 0, 0, 100))


def test_wire(cell):
    print("a bent wire and a diagonal one")
    draw.wire(cell, "met2", [(0, 0), (1000, 0), (1000, 2000)], 140)
    assert merged(cell, "met2").count() == 1
    with pytest.raises(ValueError, match="not Manhattan"):
        draw.wire(cell, "met2", [(0, 0), (100, 100)], 140)
    with pytest.raises(ValueError, match="under the minimum"):
        draw.wire(cell, "met3", [(0, 0), (1000, 0)], 290)
    draw.wire(cell, "met3", [(0, 0), (1000, 0)], 300)


def test_pin_label_on_metal(cell):
    print("a pin is metal, a pin shape and a label over it")
    shape = draw.box(0, 0, 600, 340)
    draw.pin(cell, "met3", shape, "VCTRL")
    layout = cell.layout()
    texts = [s.text for s in cell.shapes(layout.layer(*LABEL["met3"])).each() if s.is_text()]
    assert [t.string for t in texts] == ["VCTRL"]
    pins = [s.box for s in cell.shapes(layout.layer(*PIN["met3"])).each()]
    assert pins == [shape] and shape.contains(texts[0].trans.disp.to_p())
    assert boxes(cell, "met3") == [shape]
    with pytest.raises(ValueError, match="net name"):
        draw.pin(cell, "met3", shape, "")


def test_grow_to_rules_both_directions():
    print("a small pad grows to the minimum area along either axis")
    for along in ("x", "y"):
        pad = draw.grow_to_rules(draw.box(0, 0, 330, 330), "met3", along)
        assert pad.width() * pad.height() >= 240000
        longer = pad.width() if along == "x" else pad.height()
        shorter = pad.height() if along == "x" else pad.width()
        assert longer > shorter == 330
