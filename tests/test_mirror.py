"""Current mirror tests"""

import dataclasses

import klayout.db as db
import pytest

from bhilo import mirror, netlist
from bhilo.footprint import MACRO_MET3_CLEAR, BlockError, macro
from bhilo.layers import DRAWING
from bhilo.mirror import Branch, Mirror, arrange, check, from_netlist, interleave

from kitdrc import klayout_errors, magic_errors

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
CASES = "tests/cases"


def spec(counts, order="interdigitated", dummies=1, model=NFET, l=0.5, diode=True):
    branches = [Branch(f"X{index}", "IN" if index == 0 and diode else f"O{index}", "VSS", count)
                for index, count in enumerate(counts)]
    return Mirror(model, 1, l, 2, branches, "IN", "VSS", "X0" if diode else None, dummies, order)


def letters(row):
    return "".join("-" if branch is None else "AB"[branch] for branch in row)


def centroids(rows, branches):
    """Mean slot and mean row of each branch's units."""
    found = {}
    for y, row in enumerate(rows):
        for x, branch in enumerate(row):
            if branch is not None:
                found.setdefault(branch, []).append((x, y))
    return {branch: (sum(x for x, _ in found[branch]) / len(found[branch]),
                     sum(y for _, y in found[branch]) / len(found[branch])) for branch in range(branches)}


@pytest.mark.parametrize("counts, wanted", [((2, 2), "ABAB"), ((1, 1), "AB"), ((1, 4), "BBABB"),
                                            ((2, 4), "BABBAB"), ((3, 3), "ABABAB")])
def test_interdigitated(counts, wanted):
    rows = arrange(spec(counts, dummies=0))
    print(f"{counts}: {letters(rows[0])}")
    assert len(rows) == 1 and letters(rows[0]) == wanted


def test_interleave_spreads_each_branch():
    order = interleave([1, 8])
    print(f"1:8 in one row: {order}")
    assert order == [1, 1, 1, 1, 0, 1, 1, 1, 1]


@pytest.mark.parametrize("counts", [(2, 2), (2, 16), (2, 8), (4, 4), (2, 2, 2, 2), (2, 4, 6)])
def test_common_centroid(counts):
    rows = arrange(spec(counts, order="common-centroid", dummies=0))
    centre = ((len(rows[0]) - 1) / 2, 0.5)
    found = centroids(rows, len(counts))
    print(f"{counts}: {' / '.join(''.join('-' if b is None else str(b) for b in row) for row in rows)}, "
          f"centroids {found}")
    assert len(rows) == 2 and len(rows[0]) == len(rows[1])
    for branch, count in enumerate(counts):
        assert sum(row.count(branch) for row in rows) == count
        assert found[branch] == pytest.approx(centre)


def test_common_centroid_of_one_and_one():
    rows = arrange(spec((2, 2), order="common-centroid", dummies=0))
    print(f"2:2 in two rows: {letters(rows[0])} / {letters(rows[1])}")
    assert (letters(rows[0]), letters(rows[1])) == ("AB", "BA")


@pytest.mark.parametrize("order", ["interdigitated", "common-centroid"])
@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_at_both_ends_of_each_row(order, dummies):
    rows = arrange(spec((2, 4), order=order, dummies=dummies))
    print(f"{order}, {dummies} dummies: {[letters(row) for row in rows]}")
    for row in rows:
        assert row[:dummies] == [None] * dummies and row[-dummies:] == [None] * dummies
        assert None not in row[dummies:-dummies]


@pytest.mark.parametrize("change, message", [
    (lambda s: s.branches[1].__setattr__("units", 0), "has no units"),
    (lambda s: s.__setattr__("order", "spiral"), "unknown unit order"),
    (lambda s: s.__setattr__("l", 0.3), "under 0.35"),
    (lambda s: s.__setattr__("model", "sky130_fd_pr__nfet_01v8"), "is not one of"),
    (lambda s: s.__setattr__("branches", s.branches[:1]), "at least two branches"),
    (lambda s: s.__setattr__("diode", "X1"), "not on the gate"),
    (lambda s: s.__setattr__("diode", "X9"), "not a branch"),
    (lambda s: s.__setattr__("dummies", -1), "not a count"),
    (lambda s: s.branches[1].__setattr__("drain", "IN"), "not the diode"),
    (lambda s: s.branches[1].__setattr__("units", 3) or s.__setattr__("order", "common-centroid"),
     "can't split evenly"),
])
def test_bad_spec_refused(change, message):
    bad = spec((2, 2))
    change(bad)
    print(f"a mirror that can't be drawn must fail: {message}")
    with pytest.raises(BlockError, match=message):
        check(bad)


def test_l_at_its_limit_passes():
    print("L = 0.35 um is the least the mirror takes")
    check(spec((2, 2), l=0.35))


def test_netlist_text():
    text = mirror.netlist(mirror.size("mirror_l"), "mirror_l", ["IN", "OUT", "VSS"])
    print(text)
    assert text == (".subckt mirror_l IN OUT VSS\n"
                    "XIN IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=4\n"
                    "XOUT OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=64 nf=32\n"
                    ".ends\n")


def test_netlist_of_own_sources():
    branches = [Branch("XD", "NB", "VSS", 1)] + [Branch(f"XO{k}", f"O{k}", f"S{k}", 1) for k in range(1, 6)]
    text = mirror.netlist(Mirror(NFET, 1.5, 0.5, 2, branches, "NB", "VSS", "XD"), "pump")
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt pump NB O1 O2 O3 O4 O5 S1 S2 S3 S4 S5 VSS"
    assert lines[2] == "XO1 O1 NB S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=2"
    assert " m=" not in text


def test_netlist_ports_must_be_the_nets():
    print("ports that are not the mirror's nets must fail")
    with pytest.raises(BlockError, match="are not the mirror's nets"):
        mirror.netlist(mirror.size("mirror_s"), "mirror_s", ["IN", "OUT"])


def test_sizes_ratios():
    ratios = {name: mirror.ratio(mirror.size(name)) for name in mirror.SIZES}
    print(f"ratios {ratios}")
    assert ratios == {"mirror_s": 1, "mirror_m": 4, "mirror_l": 8}
    kinds = {mirror.size(name).kind for name in mirror.SIZES}
    orders = {mirror.size(name).order for name in mirror.SIZES}
    assert kinds == {"n", "p"} and orders == set(mirror.ORDERS)


@pytest.fixture(scope="module")
def case():
    return netlist.read(f"{CASES}/mirrors.spice", "mirrors")


def entry(**changes):
    values = {"name": "MN", "devices": ["XMN0", "XMN1", "XMN2", "XMN3"], "diode": "XMN0",
              "order": "common-centroid", "fingers": 2, "dummies": 1}
    values.update(changes)
    return values


def test_from_netlist(case):
    found = from_netlist(case, entry())
    print(f"{found}")
    assert (found.model, found.w, found.l, found.fingers, found.gate, found.body) == (NFET, 1, 0.5, 2, "NB", "VSS")
    assert [(b.name, b.drain, b.source, b.units) for b in found.branches] == [
        ("XMN0", "NB", "VSS", 2), ("XMN1", "O1", "S1", 2), ("XMN2", "O2", "S2", 2), ("XMN3", "O3", "S3", 2)]


def changed(circuit, name, **values):
    devices = dict(circuit.devices)
    device = devices[name]
    nets = dict(device.nets, **values.pop("nets", {}))
    devices[name] = dataclasses.replace(device, nets=nets, **values)
    return dataclasses.replace(circuit, devices=devices)


@pytest.mark.parametrize("edit, message", [
    (dict(model=PFET), "has model"),
    (dict(l=1.0), "has L"),
    (dict(w=8.0), "has finger width"),
    (dict(nets={"g": "EN"}), "has gate"),
    (dict(nets={"b": "VDD"}), "has body"),
    (dict(model="sky130_fd_pr__nfet_01v8"), "is a sky130_fd_pr__nfet_01v8"),
    (dict(nf=3, w=3.0), "not whole units"),
])
def test_from_netlist_refused(case, edit, message):
    print(f"mirror devices that differ must fail: {message}")
    with pytest.raises(BlockError, match=message):
        from_netlist(changed(case, "XMN2", **edit), entry())


def test_from_netlist_unknown_device(case):
    print("a mirror device missing from the netlist must fail")
    with pytest.raises(BlockError, match="XMN9 not in mirrors"):
        from_netlist(case, entry(devices=["XMN0", "XMN9"]))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    results = {}
    for name in mirror.SIZES:
        print(f"drawing {name}")
        spec_ = mirror.size(name)
        result = mirror.draw_mirror(spec_, name, folder / name, ports=mirror.PORTS[name])
        mirror.label(result, spec_)
        result.layout.write(str(folder / f"{name}.gds"))
        results[name] = result
    return folder, results


@pytest.mark.parametrize("name", list(mirror.SIZES))
def test_drawn_size_is_a_macro(drawn, name):
    folder, results = drawn
    result = results[name]
    footprint = macro(result.cell, result.pins, result.rails)
    layout = result.cell.layout()
    top = result.cell.bbox().top
    metal3 = db.Region(result.cell.begin_shapes_rec(layout.layer(*DRAWING["met3"])))
    print(f"{name}: pins {sorted(result.pins)}, met3 top {metal3.bbox().top}, cell top {top}")
    assert sorted(result.pins) == ["IN", "OUT"]
    assert metal3.bbox().top <= top - MACRO_MET3_CLEAR
    for layer, box in result.pins.values():
        assert layer == "met2" and box.top == top
    (rail,) = footprint.rails
    assert rail.box.left == 0 and rail.box.right == footprint.width


@pytest.mark.parametrize("name", list(mirror.SIZES))
def test_drawn_size_passes_kit_drc(drawn, name):
    folder, _ = drawn
    errors = klayout_errors(folder / f"{name}.gds", name, folder)
    count = magic_errors(folder / f"{name}.gds", name, folder)
    print(f"{name}: KLayout {errors}, Magic {count}")
    assert errors == {} and count == 0


def test_every_slot_holds_one_unit(drawn):
    _, results = drawn
    result = results["mirror_l"]
    layout = result.cell.layout()
    units = [inst for inst in result.cell.each_inst()]
    print(f"mirror_l: {len(units)} unit instances in rows {[len(row) for row in result.rows]}")
    assert len(units) == sum(len(row) for row in result.rows) == 22
    assert all(layout.cell(inst.cell_index).name.startswith("nfet_01v8_lvt_w2_l1_nf2") for inst in units)


def test_wide_dummies_pass_kit_drc(tmp_path):
    print("a pfet mirror with 10 um fingers, whose dummy plates would be wide metal, must pass the kit's DRC")
    spec_ = mirror.Mirror(model="sky130_fd_pr__pfet_01v8_lvt", w=10, l=2, fingers=2,
                          branches=[mirror.Branch("XD", "BP", "VDD", 2), mirror.Branch("XA", "A", "VDD", 4),
                                    mirror.Branch("XB", "B", "VDD", 2)],
                          gate="BP", body="VDD", diode="XD", dummies=1, order="common-centroid")
    result = mirror.draw_mirror(spec_, "mirror_wide", tmp_path / "wide", ports=["BP", "A", "B", "VDD"])
    mirror.label(result, spec_)
    result.layout.write(str(tmp_path / "mirror_wide.gds"))
    errors = klayout_errors(tmp_path / "mirror_wide.gds", "mirror_wide", tmp_path)
    count = magic_errors(tmp_path / "mirror_wide.gds", "mirror_wide", tmp_path)
    print(f"mirror_wide: KLayout {errors}, Magic {count}")
    assert errors == {} and count == 0
