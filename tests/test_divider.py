"""Tests of the four-cell divider block"""

import pytest

from bhilo import divider, logic
from kitdrc import kit_errors


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    print("drawing pll_div")
    result, text = divider.draw_divider()
    result.layout.write(str(folder / "pll_div.gds"))
    return folder, result, text


def devices_of(text):
    """Each device line of the netlist as (name, drain, gate, source)."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, drain, gate, source = line.split()[:4]
            found[name[1:]] = (drain, gate, source)
    return found


def gates_on(devices, net, prefix):
    return sorted(name for name, (_, gate, _) in devices.items() if gate == net and name.startswith(prefix))


def test_netlist_ports_and_count(drawn):
    _, result, text = drawn
    parts = [device for group, _ in divider.groups() for device in group]
    print(f"pll_div: {len(parts)} devices, "
          f"{sum(item.kind == 'g' for row in result.rows.values() for item in row)} fingers")
    assert text.startswith(".subckt pll_div CLK P0 P1 P2 P3 FB VDD VSS\n")
    assert text.count("\nX") == len(parts)
    assert logic.extracted(result.rows).keys() == logic.intended(parts).keys()


@pytest.mark.parametrize("place", range(4))
def test_each_p_bit_reaches_its_own_cell(drawn, place):
    print(f"P{place} drives gates in cell {place} only")
    _, _, text = drawn
    devices = devices_of(text)
    on_bit = [name for name, (_, gate, _) in devices.items() if gate == f"P{place}"]
    assert on_bit and all(name.startswith(f"C{place}") for name in on_bit)


@pytest.mark.parametrize("place", range(3))
def test_chain_order(drawn, place):
    print(f"cell {place} clocks cell {place + 1}, whose MO returns to cell {place}'s MI")
    _, _, text = drawn
    devices = devices_of(text)
    clock = f"ck{place + 1}"
    modulus = f"mo{place + 1}"
    assert gates_on(devices, clock, f"C{place + 1}")
    assert any(clock in (drain, source) for name, (drain, _, source) in devices.items()
               if name.startswith(f"C{place}"))
    assert gates_on(devices, modulus, f"C{place}")
    assert any(modulus in (drain, source) for name, (drain, _, source) in devices.items()
               if name.startswith(f"C{place + 1}"))


def test_input_buffer_output_buffer_and_tie(drawn):
    print("CLK reaches only the input buffer, FB comes from the output buffer, and the last MI is tied high")
    _, _, text = drawn
    devices = devices_of(text)
    assert gates_on(devices, "CLK", "") == ["I0N", "I0P"]
    assert gates_on(devices, "ck0", "C0") and not gates_on(devices, "ck0", "C1")
    assert {name for name, (drain, _, _) in devices.items() if drain == "FB"} == {"B1N", "B1P"}
    assert gates_on(devices, "tie", "C3") and devices["TIEP"] == ("tie", "tiel", "VDD")


def test_block_passes_kit_drc(drawn):
    folder, _, _ = drawn
    assert kit_errors(folder / "pll_div.gds", "pll_div", folder) == ({}, 0)
