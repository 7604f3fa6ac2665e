"""Channel routing tests"""

import pytest

from bhilo.channel import TRACK, Pin, Track


def pin(limit, kind):
    return Pin("A", kind, 0, 0, 0, limit, "XM1")


@pytest.mark.parametrize("limits", [(1000, 2000), (2000, 1000)])
def test_track_limits_both_orders(limits):
    print(f"a track obeys the tightest of its pins, pins in order {limits}")
    gate = Track("A", "g", 0, [pin(limit, "g") for limit in limits])
    assert not gate.fits(1999) and gate.fits(2000)
    drain = Track("A", "sd", 0, [pin(limit, "sd") for limit in limits])
    assert drain.fits(1000) and not drain.fits(1001)


def test_track_minimum_length():
    print("a track of one pin still meets met3's minimum area")
    track = Track("A", "g", 0, [pin(0, "g")])
    left, right = track.span()
    assert (right - left) * TRACK >= 240000
