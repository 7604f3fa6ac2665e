"""Ring core generator tests"""

import copy

import klayout.db as db
import pytest

from bhilo import netlist
from bhilo.footprint import BlockError
from bhilo.placement import product_core
from bhilo.ring import assign_slots, drain_patch, order_slots, plan

PLL_VCO = "build/xschem/pll_vco.spice"


@pytest.fixture(scope="module")
def vco():
    return netlist.read(PLL_VCO, "pll_vco")


@pytest.fixture
def spec():
    return copy.deepcopy(product_core("pll_vco"))


def test_plan_of_the_vco(vco, spec):
    core = plan(vco, spec)
    print(f"{len(core.devices)} devices in {len(core.groups)} groups, exits {core.exits}")
    assert [group.drain for group in core.groups] == spec["groups"]
    assert (core.rail, core.ground, core.power, core.bias) == ("VN", "VSS", "VDD", "VG")
    assert core.exits == ["CLK"]
    ring = [group for group in core.groups if group.drain.startswith("r")]
    for group in ring:
        nstrips = [n for n, _ in group.pairs]
        print(f"{group.drain}: " + " | ".join(" ".join(strip.devices) for strip in nstrips))
        assert sum(len(strip.gates) for strip in nstrips) == 4
        assert all(n.drawing.nf == p.drawing.nf for n, p in group.pairs)
    assert [n.devices for n, _ in ring[0].pairs] == [["XMKNB3"], ["XMNB3", "XMFNB3"]]


def test_plan_gates_follow_the_order(vco, spec):
    spec["order"]["ra1"] = ["XMKNA1", "XMFNA1", "XMNA1"]
    group = next(g for g in plan(vco, spec).groups if g.drain == "ra1")
    gates = [gate for n, _ in group.pairs for gate in n.gates]
    print(f"ra1 fingers left to right take {gates}")
    assert gates == ["rb1", "rb2", "ra3", "ra3"]


@pytest.mark.parametrize("change, message", [
    (lambda s: s.update(foot="XMPC"), "not an nfet"),
    (lambda s: s.update(foot="XMNONE"), "not an nfet"),
    (lambda s: s["order"].update(ra1=["XMNA1", "XMFNA1"]), "does not list"),
    (lambda s: s.update(partners=[["ra1", "rx9"]]), "not two nodes"),
    (lambda s: s["groups"].remove("CC"), "leaves the core"),
    (lambda s: s["groups"].append("IBIAS"), "not driven by both"),
])
def test_plan_refused(vco, spec, change, message):
    change(spec)
    print(f"a core that can't be drawn must fail: {message}")
    with pytest.raises(BlockError, match=message):
        plan(vco, spec)


def test_plan_refuses_a_ring_node_as_port(vco, spec):
    print("a ring node sourced from the foot node can't leave the core")
    block = netlist.Block(vco.name, vco.ports + ["ra1"], vco.devices)
    with pytest.raises(BlockError, match="ra1 leaves the core"):
        plan(block, spec)


def test_slots_share_a_row_only_apart():
    tracks = {"a": [0, 4000], "b": [5000, 9000], "c": [3000, 6000]}
    slots = assign_slots(tracks, {})
    print(f"slots {slots}")
    assert slots["a"] == slots["b"] != slots["c"]


def test_slots_just_touching_are_parted():
    print("two tracks whose ends come closer than the gap take two slots")
    tracks = {"a": [0, 4000], "b": [4000 + 2 * 200 + 299, 9000]}
    assert assign_slots(tracks, {})["a"] != assign_slots(tracks, {})["b"]
    tracks = {"a": [0, 4000], "b": [4000 + 2 * 200 + 300, 9000]}
    assert assign_slots(tracks, {})["a"] == assign_slots(tracks, {})["b"]


@pytest.mark.parametrize("below", [{"low": {"high"}}, {"high": {"low"}}])
def test_slots_keep_a_pfet_gate_under(below):
    tracks = {"low": [0, 9000], "high": [1000, 8000]}
    slots = assign_slots(tracks, below)
    (upper, lowers), = below.items()
    print(f"{upper} must lie over {lowers}: slots {slots}")
    assert all(slots[upper] > slots[low] for low in lowers)


def test_slots_refuse_a_cycle():
    with pytest.raises(BlockError, match="cycle"):
        assign_slots({"a": [0, 1000], "b": [0, 1000]}, {"a": {"b"}, "b": {"a"}})


@pytest.mark.parametrize("names", [("ra1", "rb1", "ra2"), ("ra2", "rb1", "ra1")])
def test_partners_kept_apart(names):
    tracks = {name: [0, 10000] for name in names}
    slots = order_slots(tracks, assign_slots(tracks, {}), {}, [("ra1", "rb1")])
    print(f"slots {slots}")
    assert abs(slots["ra1"] - slots["rb1"]) == 2


def test_order_keeps_the_pfet_gate_under():
    tracks = {"ca": [0, 3000], "ra3": [0, 10000], "rb3": [0, 10000]}
    below = {"ra3": {"ca"}, "rb3": {"ca"}}
    slots = order_slots(tracks, assign_slots(tracks, below), below, [("ra3", "rb3")])
    print(f"slots {slots}")
    assert slots["ca"] < slots["ra3"] and slots["ca"] < slots["rb3"]


@pytest.mark.parametrize("kind, metal, edge", [
    ("n", db.Box(670, 1100, 900, 2000), 1000),
    ("p", db.Box(670, -2000, 900, -1100), -1000),
])
def test_drain_patch_at_the_gate_end(kind, metal, edge):
    print(f"{kind}fet drain metal 100 nm from its gate edge takes a patch; 101 nm must fail")
    patch = drain_patch(metal, edge, kind, "XM")
    assert patch.width() == 260 and patch.height() == 400
    assert (patch.bottom if kind == "n" else patch.top) == edge
    far = metal.moved(0, 1 if kind == "n" else -1)
    with pytest.raises(BlockError, match="101 nm"):
        drain_patch(far, edge, kind, "XM")
