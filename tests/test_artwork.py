"""Block artwork tests"""

import klayout.db as db
import pytest

from bhilo import artwork, draw


@pytest.mark.parametrize("gap, filled", [(120, True), (130, True), (140, False), (200, False)])
def test_close_notches_between_near_pads(gap, filled):
    print(f"two met2 pads {gap} nm apart on a 140 nm riser")
    layout = db.Layout()
    top = layout.create_cell("notch")
    draw.rect(top, "met2", db.Box(0, 0, 260, 320))
    draw.rect(top, "met2", db.Box(-10, 320 + gap, 270, 690 + gap))
    draw.rect(top, "met2", db.Box(60, 160, 200, 2000))
    artwork.close_notches(top)
    metal = db.Region(top.shapes(draw.layer(layout, "met2"))).merged()
    notches = metal.notch_check(140, False, db.Metrics.Projection)
    assert notches.is_empty()
    added = len(list(top.shapes(draw.layer(layout, "met2")).each())) - 3
    assert (added > 0) == filled
