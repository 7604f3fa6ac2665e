"""Block build tests"""

import klayout.db as db
import pytest

from bhilo import build, draw, magic, netlist
from bhilo.footprint import BlockError, macro
from bhilo.layers import DRAWING, LABEL, PIN
from bhilo.placement import Macro, read_hints, read_mirrors

from kitdrc import klayout_errors, magic_errors

CASES = "tests/cases"
RING3_PORTS = ["VDD", "VSS", "IBIAS", "VCTRL", "OUT"]
PLL_VCO = "build/xschem/pll_vco.spice"


def top_labels(path, cell):
    """The top cell of a GDS file and each of its labels as (metal, text)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    labels = [(metal, shape.text) for metal, (number, datatype) in LABEL.items()
              for shape in top.shapes(layout.layer(number, datatype)).each() if shape.is_text()]
    return layout, top, labels


def labelled_ports(path, cell):
    """Ports whose label sits on a pin shape and on drawn metal of its layer, in the top cell."""
    layout, top, labels = top_labels(path, cell)
    found = {}
    for metal, text in labels:
        pins = db.Region(top.shapes(layout.layer(*PIN[metal])))
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*DRAWING[metal])))
        point = text.trans.disp.to_p()
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not (probe & pins).is_empty() and not (probe & drawn).is_empty():
            found.setdefault(text.string, set()).add(metal)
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


@pytest.mark.parametrize("missing, message", [("netlist", "no netlist"), ("hints", "no row hint")])
def test_command_line_error(tmp_path, capsys, missing, message):
    print(f"a missing {missing} file fails the command")
    netlist_path = str(tmp_path / "none.spice") if missing == "netlist" else f"{CASES}/vco5.spice"
    hints = ["--hints", str(tmp_path / "none.py")] if missing == "hints" else []
    code = build.main(["vco5", netlist_path, str(tmp_path / "out.gds"), "--build-dir", str(tmp_path)] + hints)
    assert code == 1
    assert message in capsys.readouterr().err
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
    with pytest.raises(BlockError, match="bodies are on several nets"):
        build.build("ring3", tmp_path / "bad.spice", tmp_path / "out.gds", build_dir=tmp_path)


@pytest.mark.parametrize("hints, message", [
    ([["XMH", "XMP1", "XMP2", "XMP3"], ["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3"]], "missing \\['XMS3'\\]"),
    ([["XMH", "XMP1", "XMP2", "XMP3"], ["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3", "XMX"]],
     "unknown \\['XMX'\\]"),
    ([["XMH", "XMP1", "XMP2", "XMP3", "XMB"], ["XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3"]], "mixes"),
])
def test_bad_hints(tmp_path, hints, message):
    print(f"a row hint that is wrong must fail: {message}")
    with pytest.raises(BlockError, match=message):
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
    with pytest.raises(BlockError, match="resistor body"):
        build.build("ring3r", tmp_path / "bad.spice", tmp_path / "out.gds", build_dir=tmp_path)


def test_command_line_hints(tmp_path, capsys):
    print("running python -m bhilo.build with the vco5 row hint file")
    code = build.main(["vco5", f"{CASES}/vco5.spice", str(tmp_path / "out.gds"), "--build-dir", str(tmp_path),
                       "--hints", f"{CASES}/vco5.py", "--no-rings"])
    output = capsys.readouterr().out
    assert code == 0
    assert "row n:XMB XMV XNS3" in output


def test_vco_sized_block_in_pairs(tmp_path):
    print("building vco5 without a row hint, 27 devices, which splits into interleaved row pairs")
    summary = build.build("vco5", f"{CASES}/vco5.spice", tmp_path / "vco5.gds", build_dir=tmp_path)
    kinds = [row[0] for row in summary["rows"]]
    assert kinds == ["n", "p"] * (len(kinds) // 2) and len(kinds) >= 4
    found = labelled_ports(tmp_path / "vco5.gds", "vco5")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 2500


def test_supplies_off_the_rails(tmp_path):
    print("building supplies, with VDD and VSS on gates, drains and the other row kind")
    build.build("supplies", f"{CASES}/supplies.spice", tmp_path / "supplies.gds", build_dir=tmp_path)
    found = labelled_ports(tmp_path / "supplies.gds", "supplies")
    assert {"VDD", "VSS", "A", "Y"} <= set(found)


def build_with_hint(name, tmp_path, log=print):
    """Build a builder case with the row hint beside its netlist."""
    print(f"building {name} with the row hint {CASES}/{name}.py")
    return build.build(name, f"{CASES}/{name}.spice", tmp_path / f"{name}.gds", build_dir=tmp_path,
                       hints=read_hints(f"{CASES}/{name}.py"), log=log)


def test_vco5_hint_pairs_the_ring(tmp_path):
    messages = []
    summary = build_with_hint("vco5", tmp_path, log=messages.append)
    placement, routing = summary["layout"].placement, summary["layout"].routing
    assert [row[0] for row in summary["rows"]] == ["n", "p"]
    assert summary["area_um2"] < 2500
    assert any("bounding box" in message and "summed device area" in message for message in messages)
    print(f"pairs {placement.pairs}, met4 columns {sorted(routing.jumpers)}")
    assert placement.pairs == {f"XN{stage}": f"XP{stage}" for stage in range(1, 6)} | {"XNO1": "XPO1",
                                                                                       "XNO2": "XPO2"}
    assert not {"N1", "N2", "N3", "N4", "N5"} & set(routing.jumpers)


def test_vco_odd_hint_keeps_ring_nodes_in_one_row(tmp_path):
    print("vco_odd pairs its nf=2 pfets over nf=1 nfets")
    summary = build_with_hint("vco_odd", tmp_path)
    placement, routing = summary["layout"].placement, summary["layout"].routing
    found = labelled_ports(tmp_path / "vco_odd.gds", "vco_odd")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 2500
    stages = {f"XMN{side}{stage}": f"XMP{side}{stage}" for side in "ab" for stage in (1, 2, 3)}
    assert stages.items() <= placement.pairs.items()
    ring = {f"r{side}{stage}" for side in "ab" for stage in (1, 2, 3)}
    print(f"met4 columns {sorted(routing.jumpers)}")
    assert not {"ra1", "rb1", "ra2", "rb2"} & set(routing.jumpers)
    for net in sorted(ring):
        tracks = [track for channel in routing.channels for track in channel.tracks if track.net == net]
        print(f"{net}: {len(tracks)} tracks, kinds {[track.kind for track in tracks]}")
        assert all(track.kind == "g" for track in tracks)


@pytest.mark.parametrize("name, area_limit", [("vco_odd", 2500), ("vco_wide", 2000)])
def test_vco_without_hint(tmp_path, name, area_limit):
    print(f"building {name} without a row hint")
    summary = build.build(name, f"{CASES}/{name}.spice", tmp_path / f"{name}.gds", build_dir=tmp_path)
    found = labelled_ports(tmp_path / f"{name}.gds", name)
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < area_limit


def test_vco_wide_hint_pairs_every_ring_inverter(tmp_path):
    summary = build_with_hint("vco_wide", tmp_path)
    placement = summary["layout"].placement
    found = labelled_ports(tmp_path / "vco_wide.gds", "vco_wide")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    assert summary["area_um2"] < 1500
    wanted = {f"XM{kind}N{side}{stage}": f"XM{kind}P{side}{stage}"
              for kind in ("", "F", "K") for side in "AB" for stage in (1, 2, 3)}
    print(f"{len(placement.pairs)} pairs")
    assert wanted.items() <= placement.pairs.items()


@pytest.fixture(scope="module")
def pll_vco(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pll_vco")
    print(f"building pll_vco from {PLL_VCO} and bhilo/cells/pll_vco.py")
    summary = build.build("pll_vco", PLL_VCO, folder / "pll_vco.gds", build_dir=folder)
    return folder, summary


def test_pll_vco_core_holds_the_ring(pll_vco):
    folder, summary = pll_vco
    placement = summary["layout"].placement
    found = labelled_ports(folder / "pll_vco.gds", "pll_vco")
    assert {"VDD", "VSS", "IBIAS", "VCTRL", "CLK"} <= set(found)
    # the VCO's share of the area budget, in the Tile design document, section Area budget
    assert summary["area_um2"] < 2500
    placed = {part.name for row in placement.rows for part, _, _ in row.placed}
    nodes = {f"r{side}{stage}" for side in "ab" for stage in (1, 2, 3)}
    ring = {name for name, device in netlist.read(PLL_VCO, "pll_vco").devices.items() if device.nets.get("d") in nodes}
    print(f"rows {summary['rows']}, {len(ring)} ring devices")
    assert "CORE" in placed and len(ring) == 36
    assert not placed & ring


def test_pll_vco_core_rails_reach_the_spines(pll_vco):
    folder, summary = pll_vco
    laid = summary["layout"]
    (channel, fp, x), = [(channel, fp, x) for channel in laid.routing.channels
                         for part, fp, x in channel.row.placed if part.name == "CORE"]
    points = []
    for rail in fp.rails:
        box = channel.to_global(rail.box.moved(x, 0))
        spine = laid.artwork.spines[rail.terminal]
        print(f"{rail.terminal} rail at y = {box.center().y} against its spine at x = {spine.center().x}")
        points += [("met1", box.center().x, box.center().y), ("met2", spine.center().x, spine.center().y)]
    vdd_rail, vdd_spine, vss_rail, vss_spine = probe_nets(folder / "pll_vco.gds", "pll_vco", points)
    assert vdd_rail == vdd_spine and vss_rail == vss_spine and vdd_rail != vss_rail


def label_points(path, cell):
    """Each label of the top cell with its layer and position."""
    _, _, labels = top_labels(path, cell)
    return {text.string: (metal, text.trans.disp.x, text.trans.disp.y) for metal, text in labels}


def probe_nets(path, cell, points):
    """Net number of each (metal, x, y) in the flattened block, joined through li1 to met4 and their cuts."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {name: extractor.make_layer(layout.layer(*DRAWING[name]), name)
              for name in ("li1", "met1", "met2", "met3", "met4")}
    for metal in metals.values():
        extractor.connect(metal)
    for cut, lower, upper in (("mcon", "li1", "met1"), ("via1", "met1", "met2"), ("via2", "met2", "met3"),
                              ("via3", "met3", "met4")):
        layer = extractor.make_layer(layout.layer(*DRAWING[cut]), cut)
        extractor.connect(layer)
        extractor.connect(metals[lower], layer)
        extractor.connect(layer, metals[upper])
    extractor.extract_netlist()
    found = []
    for metal, x, y in points:
        net = extractor.probe_net(metals[metal], db.DPoint(x * 0.001, y * 0.001))
        assert net is not None, f"no {metal} at {x}, {y}"
        found.append(net.cluster_id)
    return found


def test_macro_placed_and_reached(tmp_path):
    print("building ring3 with a drawn macro whose pins A (met1) and B (met2) join VCTRL and OUT")
    layout = draw.new_layout()
    cell = layout.create_cell("plate")
    draw.rect(cell, "met1", (0, 600, 400, 900))
    draw.rect(cell, "met2", (1400, 600, 1800, 900))
    draw.rect(cell, "met1", (700, 100, 1100, 400))
    draw.rect(cell, "prbndry", (0, 0, 2000, 1000))
    pins = {"A": ("met1", db.Box(0, 600, 400, 900)), "B": ("met2", db.Box(1400, 600, 1800, 900))}
    part = Macro("XPLATE", "n", {"A": "VCTRL", "B": "OUT"}, macro(cell, pins))
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "ring3.gds", build_dir=tmp_path,
                          macros=[part])
    laid = summary["layout"]
    assert "XPLATE" in " ".join(row for row in summary["rows"] if row.startswith("n:"))

    # find the macro's pins and inner plate in the block
    (channel, fp, x), = [(channel, fp, x) for channel in laid.routing.channels
                         for placed, fp, x in channel.row.placed if placed.name == "XPLATE"]
    trans = channel.trans() * db.Trans(x, 0) * fp.shift
    centres = {name: trans * box.center() for name, (_, box) in pins.items()}
    inner = trans * db.Point(900, 250)
    labels = label_points(tmp_path / "ring3.gds", "ring3")
    print(f"macro at x = {x} in row {channel.index}, pins at {centres}, labels {labels}")
    nets = probe_nets(tmp_path / "ring3.gds", "ring3", [
        ("met1", centres["A"].x, centres["A"].y), ("met2", centres["B"].x, centres["B"].y),
        ("met1", inner.x, inner.y), labels["VCTRL"], labels["OUT"], labels["IBIAS"]])
    pin_a, pin_b, plate, vctrl, out, ibias = nets
    assert pin_a == vctrl and pin_b == out
    assert len({pin_a, pin_b, ibias}) == 3
    assert plate not in (vctrl, out, ibias)


def test_macro_rail_joined_to_the_row_rail(tmp_path):
    print("a pfet macro whose VDD rail runs 0.2 um above its row's VDD rail gets the gap filled")
    layout = draw.new_layout()
    cell = layout.create_cell("railed")
    draw.rect(cell, "met1", (0, 0, 3000, 700))
    draw.rect(cell, "met2", (1300, 1600, 1700, 2000))
    draw.rect(cell, "prbndry", (0, 0, 3000, 2000))
    pins = {"A": ("met2", db.Box(1300, 1600, 1700, 2000))}
    part = Macro("XRAIL", "p", {"A": "VCTRL"}, macro(cell, pins, {"VDD": ("met1", db.Box(0, 0, 3000, 700))}))
    hints = [["XMB", "XMN1", "XMS1", "XMN2", "XMS2", "XMN3", "XMS3"], ["XMP3", "XMP2", "XMP1", "XMH", "XRAIL"]]
    summary = build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "ring3.gds", build_dir=tmp_path,
                          hints=hints, macros=[part], rings=False)
    (channel, fp, x), = [(channel, fp, x) for channel in summary["layout"].routing.channels
                         for placed, fp, x in channel.row.placed if placed.name == "XRAIL"]
    frame = channel.trans() * db.Trans(x, 0) * fp.shift
    rail, gap, row_rail = (frame * db.Point(1500, y) for y in (350, -100, -500))
    print(f"macro rail at {rail}, gap at {gap}, row rail at {row_rail}")
    nets = probe_nets(tmp_path / "ring3.gds", "ring3", [("met1", p.x, p.y) for p in (rail, gap, row_rail)])
    assert len(set(nets)) == 1


def test_macro_named_like_a_device(tmp_path):
    print("a macro with a device's instance name must fail")
    layout = draw.new_layout()
    cell = layout.create_cell("plate")
    draw.rect(cell, "met1", (0, 0, 400, 400))
    part = Macro("XMB", "n", {"A": "VCTRL"}, macro(cell, {"A": ("met1", db.Box(0, 0, 400, 400))}))
    with pytest.raises(BlockError, match="has the name of a device"):
        build.build("ring3", f"{CASES}/ring3.spice", tmp_path / "ring3.gds", build_dir=tmp_path, macros=[part])


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirrors")
    print(f"building mirrors with the row hint and mirrors of {CASES}/mirrors.py")
    summary = build.build("mirrors", f"{CASES}/mirrors.spice", folder / "mirrors.gds", build_dir=folder,
                          hints=read_hints(f"{CASES}/mirrors.py"), mirrors=read_mirrors(f"{CASES}/mirrors.py"))
    return folder, summary


def test_mirrors_placed_as_macros(mirrors):
    folder, summary = mirrors
    print(f"rows {summary['rows']}")
    assert summary["rows"] == ["n:MN XS1 XS2 XS3", "p:XPA XPB MP"]
    rows = summary["layout"].placement.rows
    assert [row.mirror for row in rows] == [False, True]
    kinds = {part.name: (part.kind, fp.kind) for row in rows for part, fp, _ in row.placed if hasattr(part, "footprint")}
    assert kinds == {"MN": ("n", "macro"), "MP": ("p", "macro")}
    found = labelled_ports(folder / "mirrors.gds", "mirrors")
    assert {"VDD", "VSS", "NB", "EN", "ENB", "PG", "O1", "O2", "O3", "OA", "OB"} <= set(found)


def test_mirror_pins_reach_their_nets(mirrors):
    folder, summary = mirrors
    laid = summary["layout"]
    labels = label_points(folder / "mirrors.gds", "mirrors")
    points, wanted = [], []
    for channel in laid.routing.channels:
        for part, fp, x in channel.row.placed:
            if part.name not in ("MN", "MP"):
                continue
            trans = channel.trans() * db.Trans(x, 0)
            for pin in fp.pins:
                centre = trans * pin.box.center()
                points.append(("met2", centre.x, centre.y))
                wanted.append(pin.terminal)
    nets = probe_nets(folder / "mirrors.gds", "mirrors", points + [labels[net] for net in wanted if net in labels])
    pins, ports = nets[:len(wanted)], iter(nets[len(wanted):])
    by_net = {}
    for net, found in zip(wanted, pins):
        print(f"pin {net}: net {found}")
        by_net.setdefault(net, set()).add(found)
        if net in labels:
            assert found == next(ports), f"pin {net} is not joined to its port"
    assert all(len(found) == 1 for found in by_net.values())
    assert len({next(iter(found)) for found in by_net.values()}) == len(by_net)
    assert set(by_net) == {"NB", "O1", "O2", "O3", "S1", "S2", "S3", "PG", "OA", "OB", "SA", "SB"}


def test_mirrors_pass_kit_drc(mirrors):
    folder, _ = mirrors
    errors = klayout_errors(folder / "mirrors.gds", "mirrors", folder)
    count = magic_errors(folder / "mirrors.gds", "mirrors", folder)
    print(f"mirrors: KLayout {errors}, Magic {count}")
    assert errors == {} and count == 0


@pytest.mark.parametrize("rows, message", [
    ([["XS1", "MN", "XS2", "XS3"], ["XPA", "XPB", "MP"]], "put MN at the left end"),
    ([["MN", "XS1", "XS2", "XS3"], ["XPA", "MP", "XPB"]], "put MP at the right end"),
])
def test_mirror_rail_crossing_refused(tmp_path, rows, message):
    print(f"a mirror whose body rail would cross a device must fail: {message}")
    with pytest.raises(BlockError, match=message):
        build.build("mirrors", f"{CASES}/mirrors.spice", tmp_path / "mirrors.gds", build_dir=tmp_path, hints=rows,
                    mirrors=read_mirrors(f"{CASES}/mirrors.py"))


def test_mirror_of_mixed_gates_refused(tmp_path):
    print("a mirror whose devices have two gates must fail")
    source = open(f"{CASES}/mirrors.spice").read().replace("XMPB OB PG SB", "XMPB OB ENB SB")
    (tmp_path / "bad.spice").write_text(source)
    with pytest.raises(BlockError, match="mirror MP: XMPB has gate ENB, XMPA has PG"):
        build.build("mirrors", tmp_path / "bad.spice", tmp_path / "mirrors.gds", build_dir=tmp_path,
                    hints=read_hints(f"{CASES}/mirrors.py"), mirrors=read_mirrors(f"{CASES}/mirrors.py"))


def test_command_line_reads_mirrors(tmp_path, capsys):
    print("running python -m bhilo.build with the mirrors hint file, which also lists the mirrors")
    code = build.main(["mirrors", f"{CASES}/mirrors.spice", str(tmp_path / "out.gds"), "--build-dir", str(tmp_path),
                       "--hints", f"{CASES}/mirrors.py", "--no-rings"])
    output = capsys.readouterr().out
    assert code == 0
    assert "mirror MN: nfet" in output and "row p:XPA XPB MP" in output
