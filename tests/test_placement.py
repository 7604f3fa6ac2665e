"""Row placement tests"""

import klayout.db as db
import pytest

from bhilo import netlist
from bhilo.footprint import BlockError
from bhilo.placement import place, product_hints, read_hints
from fakes import ONE_FINGER, TWO_FINGERS, TWO_PADS, device, footprint


def pairs_of(devices, footprints):
    circuit = netlist.Block("cell", ["VDD", "VSS"], devices)
    return place(circuit, footprints, hints=[["XN"], ["XP"]]).pairs


@pytest.mark.parametrize("gates", [("A", "A"), ("A", "B")])
def test_pairs_need_the_same_gate(gates):
    print(f"an nfet and pfet with gates {gates} pair only on equal nets")
    devices = {"XN": device("XN", "n", "Y", gates[0]), "XP": device("XP", "p", "Y", gates[1])}
    pairs = pairs_of(devices, {"XN": footprint(ONE_FINGER), "XP": footprint(ONE_FINGER)})
    assert pairs == ({"XN": "XP"} if gates[0] == gates[1] else {})


def test_no_pair_when_the_drain_is_off_the_riser():
    print("a drain column that the riser misses gives no pair")
    columns = [db.Box(30, 0, 260, 1000), db.Box(1670, 0, 1900, 1000)]
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    assert pairs_of(devices, {"XN": footprint(columns), "XP": footprint(columns)}) == {}


@pytest.mark.parametrize("upper_columns, paired", [
    (TWO_FINGERS, True),
    ([TWO_FINGERS[0], TWO_FINGERS[2]], False),
])
def test_pair_with_other_finger_count(upper_columns, paired):
    print(f"an nf=1 nfet under a pfet with columns {[(b.left, b.right) for b in upper_columns]}")
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    pairs = pairs_of(devices, {"XN": footprint(ONE_FINGER), "XP": footprint(upper_columns, TWO_PADS)})
    assert pairs == ({"XN": "XP"} if paired else {})


def test_two_finger_inverters_pair():
    print("nf=2 nfet under an nf=2 pfet pairs on the left riser")
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    footprints = {name: footprint(TWO_FINGERS, TWO_PADS) for name in devices}
    assert pairs_of(devices, footprints) == {"XN": "XP"}


def test_hint_file(tmp_path):
    print("a row hint file gives its ROWS")
    path = tmp_path / "cell.py"
    path.write_text('ROWS = [["XN"], ["XP"]]\n')
    assert read_hints(path) == [["XN"], ["XP"]]


@pytest.mark.parametrize("text, message", [(None, "no row hint"), ("ORDER = []\n", "has no ROWS")])
def test_bad_hint_file(tmp_path, text, message):
    print(f"a row hint file that is missing or has no ROWS must fail: {message}")
    path = tmp_path / "cell.py"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BlockError, match=message):
        read_hints(path)


def test_product_hints():
    print("only product cells have hints in the library")
    assert product_hints("pll_vco")[0][0] == "XMB"
    assert product_hints("vco5") is None
