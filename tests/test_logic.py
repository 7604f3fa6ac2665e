"""Tests of the two-row logic cell and the divide-by-2/3 cell"""

import dataclasses

import pytest

from bhilo import div23, draw, logic
from bhilo.logic import NFET, PFET, Device, LogicError
from kitdrc import kit_errors

WIDEST = {"p": 3.0, "n": 1.0}


def inverter_pair():
    return [Device("MN", NFET, "Y", "A", "VSS", 1.0, 0.15), Device("MP", PFET, "Y", "A", "VDD", 2.0, 0.35),
            Device("MN2", NFET, "Z", "Y", "VSS", 0.5, 0.15), Device("MP2", PFET, "Z", "Y", "VDD", 1.0, 0.35)]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("div23")
    results = {}
    for name, (latch, drive) in div23.SIZES.items():
        print(f"drawing {name}: {latch} latches at drive {drive:g}")
        result, text = div23.draw_cell(name, latch, drive)
        result.layout.write(str(folder / f"{name}.gds"))
        results[name] = (result, text)
    return folder, results


@pytest.mark.parametrize("name", list(div23.SIZES))
def test_rows_draw_the_circuit(drawn, name):
    _, results = drawn
    result, text = results[name]
    latch, drive = div23.SIZES[name]
    parts = logic.normalise(div23.devices(latch, drive), div23.widest_of(latch))
    print(f"{name}: {len(parts)} devices, {sum(item.kind == 'g' for row in result.rows.values() for item in row)} fingers")
    assert logic.extracted(result.rows).keys() == logic.intended(parts).keys()
    assert text.count("\nX") == len(parts) and text.startswith(f".subckt {name} " + " ".join(div23.PORTS))


@pytest.mark.parametrize("name", list(div23.SIZES))
def test_drawn_size_passes_kit_drc(drawn, name):
    folder, _ = drawn
    assert kit_errors(folder / f"{name}.gds", name, folder) == ({}, 0)


def test_tracks_of_one_row_never_overlap(drawn):
    _, results = drawn
    result, _ = results["div23_m"]
    found = logic.terminals(result.rows)
    spans = {}
    for net, index in result.tracks.items():
        xs = [item.x for item in found[net]]
        spans.setdefault(index, []).append(logic.track_span(min(xs), max(xs)))
    print(f"div23_m: {len(spans)} track rows for {len(result.tracks)} nets")
    for row in spans.values():
        row.sort()
        for (_, stop), (start, _) in zip(row, row[1:]):
            assert start - stop >= logic.TRACK_GAP


def test_ports_are_labelled_on_their_tracks(drawn):
    _, results = drawn
    result, _ = results["div23_l"]
    layout = result.cell.layout()
    labels = {text.string for text in result.cell.shapes(draw.layer(layout, "met1", "label")).each()
              for text in [text.text]}
    print(f"div23_l labels: {sorted(labels)}")
    assert labels == set(div23.PORTS)


def test_normalise_rounds_to_whole_fingers():
    (device,) = logic.normalise([Device("M", PFET, "A", "B", "VDD", 6.5625, 0.35)], WIDEST)
    print(f"6.5625 um in fingers of at most 3 um gives {device.w} um")
    assert device.w == pytest.approx(6.54)


def test_each_finger_is_at_most_the_widest():
    found = logic.fingers([Device("M", NFET, "A", "B", "VSS", 2.01, 0.15)], WIDEST)
    assert [width for _, width, _ in found] == [670, 670, 670]
    found = logic.fingers([Device("M", NFET, "A", "B", "VSS", 1.0, 0.15)], WIDEST)
    assert [width for _, width, _ in found] == [1000]


@pytest.mark.parametrize("change, message", [
    (dict(model="sky130_fd_pr__nfet_01v8"), "not an lvt MOSFET"),
    (dict(w=0.41), "under 0.42 um"),
])
def test_bad_device_refused(change, message):
    parts = inverter_pair()
    parts[0] = dataclasses.replace(parts[0], **change)
    with pytest.raises(LogicError, match=message):
        logic.draw_cell(draw.new_layout(), "bad", parts, ["A", "Z", "VDD", "VSS"], WIDEST)


def test_rows_that_miss_a_device_refused():
    parts = inverter_pair()
    rows = logic.arrange(parts, WIDEST, seeds=[0])
    with pytest.raises(LogicError, match="do not draw the circuit"):
        logic.check_rows(rows, parts + [Device("MX", NFET, "Z", "A", "VSS", 1.0, 0.15)])


def test_port_without_terminal_refused():
    with pytest.raises(LogicError, match="port Q has no terminal"):
        logic.draw_cell(draw.new_layout(), "bad", inverter_pair(), ["A", "Z", "Q", "VDD", "VSS"], WIDEST)


def test_unknown_latch_refused():
    with pytest.raises(LogicError, match="no latch style"):
        div23.devices("dynamic", 1.0)


@pytest.mark.parametrize("contacts", [[], [1000], [1000, 1200, 5000], [400, 9000, 9100]])
def test_rail_mcons(contacts):
    print(f"rail mcons for supply contacts at {contacts} nm on a rail from 385 to 10000 nm")
    rows = {"p": [logic.Item("c", "VDD", x) for x in contacts], "n": [logic.Item("c", "VSS", 3000)]}
    centres = logic.rail_mcons(rows, "VDD", 385, 10000)
    pitch = logic.LICON + logic.MCON_SPACE
    assert centres[0] == 385 and centres[-1] == 10000
    assert all(pitch <= second - first <= logic.TAP_LICON_PITCH for first, second in zip(centres, centres[1:]))
    kept = [x for x in contacts if all(abs(x - other) >= pitch for other in contacts if other < x)]
    assert all(x in centres for x in kept if 385 + pitch <= x <= 10000 - pitch)
    assert 3000 not in centres or 3000 in contacts
