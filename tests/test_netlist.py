"""Netlist reader tests"""

import pytest

from bhilo import netlist

CASES = "tests/cases"

DEVICE = ("XM1 d g VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' "
          "as='int((nf+2)/2) * W/nf * 0.29' sa=0 sb=0 sd=0 mult=1 m=1")


def write(tmp_path, body, header=".subckt cell A B VDD VSS"):
    path = tmp_path / "cell.spice"
    path.write_text(f"** sch_path: cell.sch\n{header}\n*.ipin A\n{body}\n.ends\n.end\n")
    return path


def test_reads_ring3():
    print("reading ring3")
    block = netlist.read(f"{CASES}/ring3.spice", "ring3")
    assert block.ports == ["VDD", "VSS", "IBIAS", "VCTRL", "OUT"]
    assert len(block.devices) == 11
    header = block.devices["XMH"]
    assert header.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert header.nets == {"d": "VTOP", "g": "VCTRL", "s": "VDD", "b": "VDD"}
    assert (header.w, header.l, header.nf, header.kind) == (2.0, 0.35, 2, "p")


def test_continuation_and_quotes(tmp_path):
    print("reading a device split over continuation lines")
    path = write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5\n+ W=4 nf=4 pd='2 * (W/nf + 0.29)'\n+ m=1")
    device = netlist.read(path).devices["XM1"]
    assert (device.w, device.l, device.nf) == (4.0, 0.5, 4)
    assert device.params["pd"] == "2 * (W/nf + 0.29)"


def test_resistor(tmp_path):
    print("reading an xhigh_po resistor")
    path = write(tmp_path, "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 L=2 mult=1 m=1")
    device = netlist.read(path).devices["XR1"]
    assert device.kind == "r"
    assert device.nets == {"p": "A", "n": "B", "b": "VSS"}
    assert (device.w, device.l) == (0.35, 2.0)


def test_picks_the_named_subcircuit(tmp_path):
    print("reading the second of two subcircuits")
    path = tmp_path / "two.spice"
    path.write_text(".subckt first A VSS\n" + DEVICE.replace("d g", "A A") + "\n.ends\n"
                    ".subckt second B VSS\n" + DEVICE.replace("d g", "B B") + "\n.ends\n")
    assert netlist.read(path, "second").ports == ["B", "VSS"]
    assert netlist.read(path, "first").ports == ["A", "VSS"]


def test_missing_file(tmp_path):
    print("a missing netlist must fail")
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.read(tmp_path / "none.spice")


def test_missing_subcircuit(tmp_path):
    print("a missing subcircuit must fail")
    path = write(tmp_path, DEVICE)
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read(path, "other")


def test_missing_ends(tmp_path):
    print("a subcircuit without .ends must fail")
    path = tmp_path / "open.spice"
    path.write_text(".subckt cell A\n" + DEVICE + "\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read(path)


@pytest.mark.parametrize("line, message", [
    ("C1 A B 1p", "can't read line"),
    ("V1 A 0 1.2", "can't read line"),
    (DEVICE.replace("W=2", "W={wfinger}"), "can't read"),
    (DEVICE.replace("W=2", "W=2u"), "can't read"),
    (DEVICE.replace("L=0.35 ", ""), "no L"),
    (DEVICE.replace("m=1", "m=2"), "m=2"),
    (DEVICE.replace("nf=2", "nf=1.5"), "nf"),
    (DEVICE.replace("d g VSS VSS", "d g VSS"), "needs 4"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 ad='unclosed", "quotation"),
])
def test_garbled_lines(tmp_path, line, message):
    print(f"garbled line must fail: {line[:40]}")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(write(tmp_path, line))


def test_wrong_kit(tmp_path):
    print("a model of another kit (nokit) must fail")
    path = write(tmp_path, DEVICE.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"))
    with pytest.raises(netlist.NetlistError, match="not of the sky130 kit"):
        netlist.read(path)


def test_kit_device_not_drawn(tmp_path):
    print("a kit device the builder does not draw must fail")
    path = write(tmp_path, "XC1 A B sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1")
    with pytest.raises(netlist.NetlistError, match="not one the builder draws"):
        netlist.read(path)


def test_duplicate_instance(tmp_path):
    print("an instance name used twice must fail")
    with pytest.raises(netlist.NetlistError, match="twice"):
        netlist.read(write(tmp_path, DEVICE + "\n" + DEVICE))


def test_empty_subcircuit(tmp_path):
    print("a subcircuit with no devices must fail")
    with pytest.raises(netlist.NetlistError, match="no devices"):
        netlist.read(write(tmp_path, "*.ipin A"))
