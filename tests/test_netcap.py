"""Net capacitance reader tests"""

import pytest

from bhilo import netcap

CASES = "tests/cases"


def femtofarads(path):
    return {net: round(value * 1e15, 6) for net, value in netcap.read(path).items()}


def test_pieces_fold_into_their_net():
    print("summing the pieces of rc-extracted nets")
    totals = femtofarads(f"{CASES}/netcap_rc.spice")
    assert totals["Y"] == pytest.approx(0.15 + 0.25 + 0.2)
    assert totals["A"] == pytest.approx(0.2 + 0.1 + 0.03)
    assert totals["VSS"] == pytest.approx(0.15 + 0.25 + 0.03)
    assert totals["VDD"] == pytest.approx(0.1)
    assert not any("__" in net for net in totals)


def test_coupling_counts_for_both_nets():
    print("a capacitor between two signal nets adds to each of them")
    totals = femtofarads(f"{CASES}/netcap_rc.spice")
    without = {"Y": 0.15 + 0.25, "A": 0.1 + 0.03}
    assert totals["Y"] - without["Y"] == pytest.approx(0.2)
    assert totals["A"] - without["A"] == pytest.approx(0.2)


def test_capacitance_inside_one_net_is_left_out():
    print("a capacitor between two pieces of Y adds nothing")
    assert femtofarads(f"{CASES}/netcap_rc.spice")["Y"] < 0.6 + 1e-9


def test_magic_piece_names():
    print("reading Magic's own NET.tN and NET.nN pieces")
    totals = femtofarads(f"{CASES}/netcap_magic.spice")
    assert totals == {"label0x": 3.25, "label1x": 2.5, "a_5_6": 0.75}


@pytest.mark.parametrize("case, first", [("netcap_order_ab", "P"), ("netcap_order_ba", "Q")])
def test_largest_first_both_orders(case, first):
    print(f"sorting {case}: {first} must come first after VSS")
    rows = netcap.ranked(netcap.read(f"{CASES}/{case}.spice"))
    assert [net for net, _ in rows] == ["VSS", first, "Q" if first == "P" else "P"]
    assert rows[1][1] == pytest.approx(2e-15) and rows[2][1] == pytest.approx(1e-15)


def test_asked_nets_in_their_order():
    print("listing the nets asked for in their own order")
    rows = netcap.ranked(netcap.read(f"{CASES}/netcap_order_ab.spice"), ["Q", "P"])
    assert [net for net, _ in rows] == ["P", "Q"]


def test_units():
    print("reading capacitance values with and without a unit prefix")
    for text, value in [("1.5f", 1.5e-15), ("3.2e-16", 3.2e-16), ("2p", 2e-12), ("c=4f", 4e-15), ("10aF", 1e-17)]:
        assert netcap.farads(text, "test") == pytest.approx(value)


def test_garbled_value_fails():
    print("an unreadable capacitance must fail")
    with pytest.raises(netcap.NetcapError, match="can't read the capacitance"):
        netcap.read(f"{CASES}/netcap_garbled.spice")


def test_short_capacitor_line_fails(tmp_path):
    print("a capacitor line with three fields must fail")
    path = tmp_path / "short.spice"
    path.write_text(".subckt cell A B\nC0 A B\n.ends\n")
    with pytest.raises(netcap.NetcapError, match="fields"):
        netcap.read(path)


@pytest.mark.parametrize("value, total", [("-1a", None), ("0", 0.0), ("1a", 0.001)])
def test_negative_capacitance_fails(tmp_path, value, total):
    print(f"a capacitor of {value}F between two nets")
    path = tmp_path / "sign.spice"
    path.write_text(f".subckt cell A B\nC0 A B {value}\n.ends\n")
    if total is None:
        with pytest.raises(netcap.NetcapError, match="negative capacitance -1a"):
            netcap.read(path)
    else:
        assert femtofarads(path) == {"A": pytest.approx(total), "B": pytest.approx(total)}


def test_missing_file_fails(tmp_path):
    print("a missing netlist must fail")
    with pytest.raises(netcap.NetcapError, match="no extracted netlist"):
        netcap.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* a comment only\n", "no .subckt"),
    (".subckt cell A B\nR0 A B 1\n.ends\n", "no capacitors"),
])
def test_empty_or_foreign_file_fails(tmp_path, text, message):
    print(f"a netlist that must fail with {message}")
    path = tmp_path / "empty.spice"
    path.write_text(text)
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.read(path)


def test_unknown_net_fails():
    print("asking for a net that the netlist lacks must fail")
    with pytest.raises(netcap.NetcapError, match="no capacitance to nets NOPE"):
        netcap.ranked(netcap.read(f"{CASES}/netcap_order_ab.spice"), ["P", "NOPE"])


def test_command_line(capsys):
    print("running python -m bhilo.netcap")
    assert netcap.main([f"{CASES}/netcap_rc.spice"]) == 0
    output = capsys.readouterr().out
    assert "counted in full for each of them" in output
    table = output[output.index("\nnet ") + 1:].splitlines()[1:]
    lines = [line.split() for line in table]
    assert [line[0] for line in lines] == ["Y", "VSS", "A", "VDD"]
    assert float(lines[0][1]) == pytest.approx(0.6)


def test_command_line_error(tmp_path, capsys):
    print("python -m bhilo.netcap on a missing netlist")
    assert netcap.main([str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


@pytest.mark.parametrize("twice", [[("Y", "A")], [("A", "Y")]])
def test_antiphase_coupling_counts_twice(twice):
    print(f"coupling between {twice[0][0]} and {twice[0][1]} counted twice for both")
    totals = {net: value * 1e15 for net, value in netcap.read(f"{CASES}/netcap_rc.spice", twice).items()}
    assert totals["Y"] == pytest.approx(0.15 + 0.25 + 2 * 0.2)
    assert totals["A"] == pytest.approx(2 * 0.2 + 0.1 + 0.03)
    assert totals["VSS"] == pytest.approx(0.15 + 0.25 + 0.03)


def test_twice_on_the_command_line(capsys):
    print("python -m bhilo.netcap --twice Y:A")
    assert netcap.main([f"{CASES}/netcap_rc.spice", "Y", "--twice", "Y:A"]) == 0
    out = capsys.readouterr().out
    assert "counted twice between Y and A" in out and "0.800" in out


@pytest.mark.parametrize("text", ["Y", "Y:", "Y:Y", "Y:A:B"])
def test_twice_garbled(text, capsys):
    print(f"a garbled pair {text!r} must fail")
    with pytest.raises(SystemExit):
        netcap.main([f"{CASES}/netcap_rc.spice", "--twice", text])
