"""Block builder tests"""

import klayout.db as db
import pytest

from bhilo import block, build, draw, magic, netlist
from bhilo.layers import DRAWING, LABEL, PIN

CASES = "tests/cases"
RING3_PORTS = ["VDD", "VSS", "IBIAS", "VCTRL", "OUT"]


def labelled_ports(path, cell):
    """Ports whose label sits on a pin shape and on drawn metal of its layer, in the top cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    found = {}
    for metal, (number, datatype) in LABEL.items():
        labels = top.shapes(layout.layer(number, datatype))
        pins = db.Region(top.shapes(layout.layer(*PIN[metal])))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*DRAWING[metal])))
        for shape in labels.each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp.to_p()
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (probe & pins).is_empty() and not (probe & drawn).is_empty():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


@pytest.fixture(scope="module")
def ring3(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring3")
    print("building ring3 with its rings")
    summary = build.build("ring3", f"{CASES}/ring3.spice", folder / "ring3.gds", build_dir=folder / "build")
    return folder, summary


def test_ring3_gds(ring3):
    folder, summary = ring3
    assert (folder / "ring3.gds").stat().st_size > 0
    assert (folder / "build" / "ring3" / "devices" / "devices.tcl").is_file()
    assert summary["rings"] is True
    assert summary["area_um2"] == pytest.approx(summary["width_um"] * summary["height_um"])
    assert summary["area_um2"] > summary["device_area_um2"] > 0
    layout = db.Layout()
    layout.read(str(folder / "ring3.gds"))
    assert layout.top_cell().name == "ring3"
    assert len(list(layout.top_cell().each_inst())) == 11


def test_ring3_ports_labelled(ring3):
    folder, _ = ring3
    found = labelled_ports(folder / "ring3.gds", "ring3")
    print(f"labels found: {found}")
    for port in RING3_PORTS:
        assert port in found, f"port {port} has no label on metal"


def test_ring3_signal_ports_reach_the_edge(ring3):
    folder, _ = ring3
    layout = db.Layout()
    layout.read(str(folder / "ring3.gds"))
    top = layout.top_cell()
    bbox = top.bbox()
    pins = [s.box for s in top.shapes(layout.layer(*PIN["met3"])).each()]
    assert len(pins) == 3
    for pin in pins:
        assert pin.left == bbox.left or pin.right == bbox.right


def test_without_rings(tmp_path):
    print("building ring3 without rings")
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "ring3.gds", build_dir=tmp_path / "build",
                          rings=False)
    assert summary["rings"] is False
    found = labelled_ports(tmp_path / "ring3.gds", "ring3")
    assert set(RING3_PORTS) <= set(found)
    assert found["VDD"] == {"met2"} and found["VSS"] == {"met2"}


def test_command_line(tmp_path, capsys):
    print("running python -m bhilo.build")
    code = build.main(["ring3", f"{CASES}/ring3.spice", str(tmp_path / "out.gds"),
                       "--build-dir", str(tmp_path / "build"), "--no-rings"])
    output = capsys.readouterr().out
    assert code == 0
    assert "bounding box" in output and "summed device area" in output
    assert (tmp_path / "out.gds").is_file()


def test_command_line_error(tmp_path, capsys):
    print("a missing netlist fails the command")
    code = build.main(["ring3", str(tmp_path / "none.spice"), str(tmp_path / "out.gds")])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_wrong_kit(tmp_path):
    print("building for an unknown kit (nokit) must fail")
    with pytest.raises(magic.MagicError, match="unknown kit"):
        build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path, kit="nokit")


def test_wrong_model(tmp_path):
    print("a netlist with a nokit model must fail")
    source = open(f"{CASES}/ring3.spice").read().replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet", 1)
    (tmp_path / "bad.spice").write_text(source)
    with pytest.raises(netlist.NetlistError, match="not of the sky130 kit"):
        build.build("ring3", tmp_path / "bad.spice", tmp_path / "out.gds", build_dir=tmp_path)


def test_missing_subcircuit(tmp_path):
    print("a cell name missing from the netlist must fail")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        build.build("other", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path)


def test_body_on_wrong_net(tmp_path):
    print("nfet bodies on two nets must fail")
    source = open(f"{CASES}/ring3.spice").read().replace("XMB IBIAS IBIAS VSS VSS", "XMB IBIAS IBIAS VSS OUT")
    (tmp_path / "bad.spice").write_text(source)
    with pytest.raises(block.BlockError, match="bodies are on several nets"):
        build.build("ring3", tmp_path / "bad.spice", tmp_path / "out.gds", build_dir=tmp_path)


@pytest.mark.parametrize("hints, message", [
    ([["XMH", "XMP1", "XMP2", "XMP3"], ["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3"]], "missing \\['XMS3'\\]"),
    ([["XMH", "XMP1", "XMP2", "XMP3"], ["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3", "XMX"]],
     "unknown \\['XMX'\\]"),
    ([["XMH", "XMP1", "XMP2", "XMP3", "XMB"], ["XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3"]], "mixes"),
])
def test_bad_hints(tmp_path, hints, message):
    print(f"a row hint that is wrong must fail: {message}")
    with pytest.raises(block.BlockError, match=message):
        build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path, hints=hints,
                    rings=False)


def test_hints_set_the_rows(tmp_path):
    print("a row hint fixes the rows, bottom to top, and their order")
    hints = [["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3"], ["XMP3", "XMP2", "XMP1", "XMH"]]
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path, hints=hints,
                          rings=False)
    assert summary["rows"] == ["n:XMB XMN1 XMS1 XMN2 XMS2 XMN3 XMS3", "p:XMP3 XMP2 XMP1 XMH"]
    print("pfets below nfets is a legal hint too")
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path,
                          hints=list(reversed(hints)), rings=False)
    assert summary["rows"] == ["p:XMP3 XMP2 XMP1 XMH", "n:XMB XMN1 XMS1 XMN2 XMS2 XMN3 XMS3"]


def pin(limit, kind):
    return block.Pin("A", kind, 0, 0, 0, limit, "XM1")


@pytest.mark.parametrize("limits", [(1000, 2000), (2000, 1000)])
def test_track_limits_both_orders(limits):
    print(f"a track obeys the tightest of its pins, pins in order {limits}")
    gate = block.Track("A", "g", 0, [pin(limit, "g") for limit in limits])
    assert not gate.fits(1999) and gate.fits(2000)
    drain = block.Track("A", "sd", 0, [pin(limit, "sd") for limit in limits])
    assert drain.fits(1000) and not drain.fits(1001)


def test_track_minimum_length():
    print("a track of one pin still meets met3's minimum area")
    track = block.Track("A", "g", 0, [pin(0, "g")])
    left, right = track.span()
    assert (right - left) * block.TRACK >= 240000


def test_measure_refuses_a_cell_without_diffusion():
    print("a device cell with no diffusion must fail")
    layout = draw.new_layout()
    cell = layout.create_cell("empty")
    draw.rect(cell, "met1", (0, 0, 500, 500))
    with pytest.raises(block.BlockError, match="no diffusion"):
        block.measure(cell)


def test_resistors(tmp_path):
    print("building ring3r, with one resistor on the ground rail and one between signals")
    summary = build.build("ring3r", f"{CASES}/ring3r.spice", tmp_path / "ring3r.gds", build_dir=tmp_path)
    found = labelled_ports(tmp_path / "ring3r.gds", "ring3r")
    assert set(RING3_PORTS) <= set(found)
    rows = " ".join(summary["rows"])
    assert "XR1" in rows and "XR2" in rows
    assert all(row.startswith("n:") for row in summary["rows"] if "XR" in row)


def test_resistor_body_off_ground(tmp_path):
    print("a resistor body on the supply must fail")
    source = open(f"{CASES}/ring3r.spice").read().replace("XR1 NR VSS VSS", "XR1 NR VSS VDD")
    (tmp_path / "bad.spice").write_text(source)
    with pytest.raises(block.BlockError, match="resistor body"):
        build.build("ring3r", tmp_path / "bad.spice", tmp_path / "out.gds", build_dir=tmp_path)


def test_vco_sized_block_in_pairs(tmp_path, monkeypatch):
    print("building vco5 without its row hint, 27 devices, which splits into interleaved row pairs")
    monkeypatch.setattr(block, "load_hints", lambda cell: None)
    summary = build.build("vco5", f"{CASES}/vco5.spice", tmp_path / "vco5.gds", build_dir=tmp_path)
    kinds = [row[0] for row in summary["rows"]]
    assert kinds == ["n", "p"] * (len(kinds) // 2) and len(kinds) >= 4
    found = labelled_ports(tmp_path / "vco5.gds", "vco5")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 2500


def test_rings_required_but_missing(tmp_path, monkeypatch):
    print("rings asked for while bhilo.rings can't be imported must fail")
    monkeypatch.setitem(__import__("sys").modules, "bhilo.rings", None)
    with pytest.raises(block.BlockError, match="rings.py is not there"):
        build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path, rings=True)
    messages = []
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "out.gds", build_dir=tmp_path,
                          log=messages.append)
    assert summary["rings"] is False
    assert any("without rings" in message for message in messages)


def test_supplies_off_the_rails(tmp_path):
    print("building supplies, with VDD and VSS on gates, drains and the other row kind")
    build.build("supplies", f"{CASES}/supplies.spice", tmp_path / "supplies.gds", build_dir=tmp_path)
    found = labelled_ports(tmp_path / "supplies.gds", "supplies")
    assert {"VDD", "VSS", "A", "Y"} <= set(found)


def build_keeping_builder(name, tmp_path, monkeypatch, log=print):
    """Build a test case and return its summary with the builder that placed it."""
    builders = []
    run = block.Builder.run

    def keep(self, top, rings=None):
        builders.append(self)
        return run(self, top, rings)

    monkeypatch.setattr(block.Builder, "run", keep)
    summary = build.build(name, f"{CASES}/{name}.spice", tmp_path / f"{name}.gds", build_dir=tmp_path, log=log)
    return summary, builders[0]


def test_vco5_hint_pairs_the_ring(tmp_path, monkeypatch):
    print("building vco5 from bhilo/cells/vco5.py, with each ring stage an aligned pair")
    messages = []
    summary, builder = build_keeping_builder("vco5", tmp_path, monkeypatch, log=messages.append)
    assert [row[0] for row in summary["rows"]] == ["n", "p"]
    assert summary["area_um2"] < 2500
    assert any("bounding box" in message and "summed device area" in message for message in messages)
    print(f"pairs {builder.pairs}, met4 columns {sorted(builder.jumpers)}")
    assert builder.pairs == {f"XN{stage}": f"XP{stage}" for stage in range(1, 6)} | {"XNO1": "XPO1", "XNO2": "XPO2"}
    assert not {"N1", "N2", "N3", "N4", "N5"} & set(builder.jumpers)


def footprint(columns, gate_x=465):
    pads = [db.Box(gate_x - 155, 1205, gate_x + 155, 1435)]
    return block.Footprint(None, db.Trans(), 930, 1000, columns, pads, db.Box(0, 0, 930, 1500), None)


def device(name, kind, drain, gate):
    return netlist.Device(name, "model", kind, {"d": drain, "g": gate, "s": "VSS" if kind == "n" else "VDD",
                                                "b": "VSS" if kind == "n" else "VDD"}, 1.0, 0.35, 1)


@pytest.mark.parametrize("gates", [("A", "A"), ("A", "B")])
def test_pairs_need_the_same_gate(gates):
    print(f"an nfet and pfet with gates {gates} pair only on equal nets")
    columns = [db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000)]
    devices = {"XN": device("XN", "n", "Y", gates[0]), "XP": device("XP", "p", "Y", gates[1])}
    circuit = netlist.Block("cell", ["VDD", "VSS"], devices)
    builder = block.Builder(circuit, {"XN": footprint(columns), "XP": footprint(columns)},
                            hints=[["XN"], ["XP"]], log=lambda message: None)
    builder.assign_rows()
    builder.order()
    assert builder.pairs == ({"XN": "XP"} if gates[0] == gates[1] else {})


def test_no_pair_when_the_drain_is_off_the_riser():
    print("a drain column that the riser misses gives no pair")
    columns = [db.Box(30, 0, 260, 1000), db.Box(1670, 0, 1900, 1000)]
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    circuit = netlist.Block("cell", ["VDD", "VSS"], devices)
    builder = block.Builder(circuit, {"XN": footprint(columns), "XP": footprint(columns)},
                            hints=[["XN"], ["XP"]], log=lambda message: None)
    builder.assign_rows()
    builder.order()
    assert builder.pairs == {}


def test_vco_odd_hint_keeps_ring_nodes_in_one_row(tmp_path, monkeypatch):
    print("building vco_odd from bhilo/cells/vco_odd.py, with nf=2 pfets paired over nf=1 nfets")
    summary, builder = build_keeping_builder("vco_odd", tmp_path, monkeypatch)
    found = labelled_ports(tmp_path / "vco_odd.gds", "vco_odd")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 2500
    stages = {f"XMN{side}{stage}": f"XMP{side}{stage}" for side in "ab" for stage in (1, 2, 3)}
    assert stages.items() <= builder.pairs.items()
    ring = {f"r{side}{stage}" for side in "ab" for stage in (1, 2, 3)}
    print(f"met4 columns {sorted(builder.jumpers)}")
    assert not {"ra1", "rb1", "ra2", "rb2"} & set(builder.jumpers)
    for net in sorted(ring):
        tracks = [track for row in builder.rows for track in row.tracks if track.net == net]
        print(f"{net}: {len(tracks)} tracks, kinds {[track.kind for track in tracks]}")
        assert all(track.kind == "g" for track in tracks)


@pytest.mark.parametrize("name, area_limit", [("vco_odd", 2500), ("vco_wide", 2000)])
def test_vco_without_hint(tmp_path, monkeypatch, name, area_limit):
    print(f"building {name} without its row hint")
    monkeypatch.setattr(block, "load_hints", lambda cell: None)
    summary = build.build(name, f"{CASES}/{name}.spice", tmp_path / f"{name}.gds", build_dir=tmp_path)
    found = labelled_ports(tmp_path / f"{name}.gds", name)
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < area_limit


@pytest.mark.parametrize("upper_columns, paired", [
    ([db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000), db.Box(1310, 0, 1540, 1000)], True),
    ([db.Box(30, 0, 260, 1000), db.Box(1310, 0, 1540, 1000)], False),
])
def test_pair_with_other_finger_count(upper_columns, paired):
    print(f"an nf=1 nfet under a pfet with columns {[(b.left, b.right) for b in upper_columns]}")
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    circuit = netlist.Block("cell", ["VDD", "VSS"], devices)
    upper = footprint(upper_columns)
    upper.pads = [db.Box(310, 1205, 620, 1435), db.Box(950, 1205, 1260, 1435)]
    builder = block.Builder(circuit, {"XN": footprint(upper_columns[:1] + [db.Box(670, 0, 900, 1000)]),
                                      "XP": upper}, hints=[["XN"], ["XP"]], log=lambda message: None)
    builder.assign_rows()
    builder.order()
    assert builder.pairs == ({"XN": "XP"} if paired else {})


TWO_FINGERS = [db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000), db.Box(1310, 0, 1540, 1000)]
TWO_PADS = [db.Box(310, 1205, 620, 1435), db.Box(950, 1205, 1260, 1435)]


@pytest.mark.parametrize("drain, riser", [
    (db.Box(670, 0, 900, 1000), 735),
    (db.Box(735, 0, 900, 1000), 735),
    (db.Box(740, 0, 900, 1000), None),
])
def test_riser_left_of_an_even_finger_gate(drain, riser):
    print(f"nf=2 device with its drain column at {drain.left}..{drain.right}, gate at 1105")
    fp = footprint([TWO_FINGERS[0], drain, TWO_FINGERS[2]])
    fp.pads = list(TWO_PADS)
    assert fp.riser == riser


def test_riser_right_of_a_single_gate():
    print("nf=1 device keeps its riser right of the gate")
    assert footprint([db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000)]).riser == 835


def test_riser_missing_on_a_resistor():
    fp = footprint([db.Box(30, 0, 260, 1000), db.Box(670, 0, 900, 1000)])
    fp.kind = "res"
    assert fp.riser is None


def test_two_finger_inverters_pair():
    print("nf=2 nfet under an nf=2 pfet pairs on the left riser")
    devices = {"XN": device("XN", "n", "Y", "A"), "XP": device("XP", "p", "Y", "A")}
    circuit = netlist.Block("cell", ["VDD", "VSS"], devices)
    footprints = {}
    for name in devices:
        footprints[name] = footprint(list(TWO_FINGERS))
        footprints[name].pads = list(TWO_PADS)
    builder = block.Builder(circuit, footprints, hints=[["XN"], ["XP"]], log=lambda message: None)
    builder.assign_rows()
    builder.order()
    assert builder.pairs == {"XN": "XP"}


@pytest.mark.parametrize("gap, filled", [(120, True), (130, True), (140, False), (200, False)])
def test_close_notches_between_near_pads(gap, filled):
    print(f"two met2 pads {gap} nm apart on a 140 nm riser")
    layout = db.Layout()
    top = layout.create_cell("notch")
    draw.rect(top, "met2", db.Box(0, 0, 260, 320))
    draw.rect(top, "met2", db.Box(-10, 320 + gap, 270, 690 + gap))
    draw.rect(top, "met2", db.Box(60, 160, 200, 2000))
    builder = type("Drawn", (), {"top": top})()
    block.Builder.close_notches(builder)
    metal = db.Region(top.shapes(draw.layer(layout, "met2"))).merged()
    notches = metal.notch_check(140, False, db.Metrics.Projection)
    assert notches.is_empty()
    added = len(list(top.shapes(draw.layer(layout, "met2")).each())) - 3
    assert (added > 0) == filled


def test_vco_wide_hint_pairs_every_ring_inverter(tmp_path, monkeypatch):
    print("building vco_wide from bhilo/cells/vco_wide.py, every ring device in an inverter pair")
    summary, builder = build_keeping_builder("vco_wide", tmp_path, monkeypatch)
    found = labelled_ports(tmp_path / "vco_wide.gds", "vco_wide")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 1500
    wanted = {f"XM{kind}N{side}{stage}": f"XM{kind}P{side}{stage}"
              for kind in ("", "F", "K") for side in "AB" for stage in (1, 2, 3)}
    print(f"{len(builder.pairs)} pairs")
    assert wanted.items() <= builder.pairs.items()



@pytest.fixture(scope="module")
def pll_vco(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pll_vco")
    print("building pll_vco from bhilo/cells/pll_vco.py")
    with pytest.MonkeyPatch.context() as monkeypatch:
        summary, builder = build_keeping_builder("pll_vco", folder, monkeypatch)
    return folder, summary, builder


def test_pll_vco_hint_pairs_every_ring_inverter(pll_vco):
    folder, summary, builder = pll_vco
    found = labelled_ports(folder / "pll_vco.gds", "pll_vco")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert [row[0] for row in summary["rows"]] == ["n", "n", "p", "p"]
    assert summary["area_um2"] < 1300
    wanted = {f"XM{kind}N{side}{stage}": f"XM{kind}P{side}{stage}"
              for kind in ("", "F", "K") for side in "AB" for stage in (1, 2, 3)}
    print(f"{len(builder.pairs)} pairs")
    assert wanted.items() <= builder.pairs.items()


def test_pll_vco_gate_straps_are_narrow(pll_vco):
    folder, _, builder = pll_vco
    layout = db.Layout()
    layout.read(str(folder / "pll_vco.gds"))
    top = layout.cell("pll_vco")
    met1 = [shape.box for shape in top.shapes(layout.layer(*DRAWING["met1"])).each() if shape.is_box()]
    where = {device.name: (fp, x) for row in builder.rows for device, fp, x in row.placed}
    for name in builder.pairs:
        fp, x = where[name]
        centre = x + fp.gate.x
        straps = [b for b in met1 if b.left == centre - block.STRAP // 2 and b.right == centre + block.STRAP // 2
                  and b.height() > block.BAR_HEIGHT]
        print(f"{name}: {len(straps)} strap {block.STRAP} nm wide at x = {centre}")
        assert len(straps) == 1
