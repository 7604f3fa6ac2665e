"""Tests of the divider margin and supply-current measurements"""

import re

import numpy as np
import pytest

from bhilo import divmeasure

VDD = 1.08
RAMP = 0.2      # edge time as a share of the input period, sampled at STEP
STEP = 0.05

# first input cycle of each modulus window, as the margin deck schedules them, and the end
STARTS = [0, 74, 131, 191, 254, 320, 389, 461, 536, 614, 695, 779, 866, 956, 1049, 1145, 1244]


def ramps(cycles, rises, widths):
    """A signal in units of VDD with linear edges of RAMP cycles, rising at the given cycles."""
    value = np.zeros(cycles.size)
    for rise, width in zip(rises, widths):
        up = np.clip((cycles - rise) / RAMP, 0.0, 1.0)
        down = np.clip((cycles - rise - width) / RAMP, 0.0, 1.0)
        value += up - down
    return value


def write(path, header, columns):
    lines = [" ".join(header)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def window(cycle):
    return max(index for index, start in enumerate(STARTS[:-1]) if start <= cycle)


def chain_record(path, frequency, wrong=None, stop_after=None, skip=None, total=1250):
    """The divider's record: each output period takes the modulus of the window it starts in.

    wrong: a window whose periods hold one cycle more. stop_after: the cycle after which
    FB stays low. skip: a window whose P code is left at the one before it."""
    period = 1.0 / frequency
    cycles = np.arange(0.0, total, STEP)
    clk = ramps(cycles, np.arange(0, total), np.full(total, 0.5))
    edges = []
    edge = 2
    while edge < total - 1:
        edges.append(edge)
        index = window(edge)
        edge += 16 + index + (1 if index == wrong else 0)
    if stop_after is not None:
        edges = [edge for edge in edges if edge <= stop_after]
    out = ramps(cycles, np.array(edges) + 0.1, np.full(len(edges), 4.0))
    codes = np.array([window(cycle) for cycle in np.floor(cycles)])
    if skip is not None:
        codes[codes == skip] = skip - 1
    bits = [((codes >> bit) & 1).astype(float) for bit in range(4)]
    write(path, divmeasure.CHAIN_HEADER, [cycles * period, VDD * clk, VDD * out, np.full(cycles.size, VDD)]
          + [VDD * bit for bit in bits])


def vco_record(path, frequency, swing=1.0, total=80):
    period = 1.0 / frequency
    cycles = np.arange(0.0, total, STEP)
    clk = swing * ramps(cycles, np.arange(0, total), np.full(total, 0.5))
    write(path, divmeasure.VCO_HEADER, [cycles * period, VDD * clk, np.full(cycles.size, VDD)])


def first_record(path, frequency, by_three=3, total=40):
    """The first cell alone: by 2 while P is low, for 16 cycles, then by the given count."""
    period = 1.0 / frequency
    cycles = np.arange(0.0, total, STEP)
    clk = ramps(cycles, np.arange(0, total), np.full(total, 0.5))
    edges = list(range(1, 17, 2))
    edge = edges[-1] + 2
    while edge < total - 1:
        edges.append(edge)
        edge += by_three
    out = ramps(cycles, np.array(edges) + 0.1, np.full(len(edges), 1.0))
    p = (cycles >= 15.75).astype(float)
    write(path, divmeasure.FIRST_HEADER, [cycles * period, VDD * clk, VDD * out, np.full(cycles.size, VDD), VDD * p])


def margin_folder(folder, factor=1.21, vco=1.0e9, **chain):
    """A margin run folder: the VCO at 1 GHz and the chain at the given factor."""
    vco_record(folder / "vco", vco)
    chain_record(folder / "chain", factor * vco, **chain)
    return folder


def first_folder(folder, misses=(), vco=1.0e9):
    """A margin_first run folder: the VCO at 1 GHz, the first cell dividing at every factor of
    the list but the missed ones."""
    vco_record(folder / "vco", vco)
    for text in divmeasure.FIRST_FACTORS:
        first_record(folder / f"first_{text}", float(text) * vco, by_three=2 if text in misses else 3)
    return folder


def run(folder, monkeypatch, capsys, kind="margin"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = divmeasure.main([kind])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if re.match(r"\w+ = ", line))
    comments = [line for line in lines if line.startswith("*")]
    return code, figures, comments, captured.err


# Margin bench

def test_clean_margin(tmp_path, monkeypatch, capsys):
    print("every modulus divides at 1.21 times the VCO")
    margin_folder(tmp_path)
    code, figures, comments, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["f_vco_mhz"]) == pytest.approx(1000.0, abs=0.01)
    assert float(figures["div_over_vco"]) == pytest.approx(1.21, abs=1e-5)
    assert len([line for line in comments if line.startswith("* N = ")]) == 16
    assert "* N = 31: counts 31 31" in comments


def test_window_counts_by_hand(tmp_path, monkeypatch, capsys):
    print("FB edges at 2, 18, 34, 50 and 66 cycles lie in the window of N = 16, and 82, 99 and 116 in that of 17")
    margin_folder(tmp_path)
    _, _, comments, _ = run(tmp_path, monkeypatch, capsys)
    assert "* N = 16: counts 16 16 16 16" in comments
    assert "* N = 17: counts 17 17" in comments


@pytest.mark.parametrize("factor, shown", [(1.1999, "1.1999"), (1.2001, "1.2000"), (1.25, "1.2499")])
def test_factor_is_never_rounded_up(tmp_path, monkeypatch, capsys, factor, shown):
    print(f"the divider clocked at {factor} times the VCO prints a factor that starts {shown}")
    margin_folder(tmp_path, factor=factor)
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["div_over_vco"]) <= factor
    assert float(figures["div_over_vco"]) == pytest.approx(factor, abs=2e-6)
    assert figures["div_over_vco"].startswith(shown) or figures["div_over_vco"].startswith(f"{factor:.4f}")


def test_rounding_helpers():
    print("a figure is floored for a least limit and raised for a greatest one")
    assert divmeasure.rounded_down(1.1999999, 6) == "1.199999"
    assert divmeasure.rounded_down(1.2, 6) in ("1.200000", "1.199999")
    assert divmeasure.rounded_up(400.0004, 3) == "400.001"
    assert divmeasure.rounded_up(399.9996, 3) == "400.000"


@pytest.mark.parametrize("wrong", [0, 7, 15])
def test_misdivided_modulus(tmp_path, monkeypatch, capsys, wrong):
    modulus = 16 + wrong
    print(f"the divider divides by {modulus + 1} while P asks for {modulus}")
    margin_folder(tmp_path, wrong=wrong)
    code, figures, comments, error = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "div_over_vco" not in figures
    assert any(line.startswith(f"* N = {modulus}: counts") and "not N" in line for line in comments)
    assert "no div_over_vco" in error


def test_missing_modulus(tmp_path, monkeypatch, capsys):
    print("P never asks for N = 21, so the run does not step through every modulus")
    margin_folder(tmp_path, skip=5)
    code, figures, comments, _ = run(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "div_over_vco" not in figures
    assert any("not 16 to 31 in turn" in line for line in comments)


@pytest.mark.parametrize("stop_after, valid", [(1240, True), (1100, False), (500, False)])
def test_divider_that_stops(tmp_path, monkeypatch, capsys, stop_after, valid):
    print(f"FB stops after input cycle {stop_after}")
    margin_folder(tmp_path, stop_after=stop_after)
    code, figures, comments, _ = run(tmp_path, monkeypatch, capsys)
    if valid:
        assert code == 0
        assert "div_over_vco" in figures
        return
    assert code == 1
    assert "div_over_vco" not in figures
    assert any("only" in line and "in its window" in line for line in comments)


@pytest.mark.parametrize("misses, reached", [
    (("1.5",), 1.4),
    (("1.3", "1.5"), 1.21),
    (("1.5", "1.3"), 1.21),
    (("1.6",), 1.5),
    (("1.1", "1.21", "1.3", "1.4", "1.5", "1.6"), 1.0),
])
def test_first_cell_search(tmp_path, monkeypatch, capsys, misses, reached):
    print(f"the first cell misses at {' '.join(misses)}, so its figure is the factor below the lowest miss")
    first_folder(tmp_path, misses=misses)
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, "margin_first")
    assert code == 0
    assert float(figures["first_over_vco"]) == pytest.approx(reached, abs=1e-5)


def test_first_cell_at_every_factor(tmp_path, monkeypatch, capsys):
    print("a first cell that divides at every factor prints the highest, 1.6")
    first_folder(tmp_path)
    code, figures, comments, _ = run(tmp_path, monkeypatch, capsys, "margin_first")
    assert code == 0
    assert float(figures["first_over_vco"]) == pytest.approx(1.6, abs=1e-5)
    assert len([line for line in comments if "divides" in line]) == len(divmeasure.FIRST_FACTORS)


def test_first_cell_missing_at_the_lowest_factor(tmp_path, monkeypatch, capsys):
    print("a first cell that misses at 1.0 prints no figure")
    first_folder(tmp_path, misses=tuple(divmeasure.FIRST_FACTORS))
    code, figures, comments, error = run(tmp_path, monkeypatch, capsys, "margin_first")
    assert code == 1
    assert "first_over_vco" not in figures
    assert any("misses at the lowest factor" in line for line in comments)
    assert "no first_over_vco" in error


@pytest.mark.parametrize("kind", ["margin", "margin_first"])
def test_vco_that_does_not_swing(tmp_path, monkeypatch, capsys, kind):
    print(f"a VCO whose CLK reaches 70 % of VDD gives no frequency, so the {kind} bench prints nothing")
    (margin_folder if kind == "margin" else first_folder)(tmp_path)
    vco_record(tmp_path / "vco", 1.0e9, swing=0.7)
    code, figures, _, error = run(tmp_path, monkeypatch, capsys, kind)
    assert code == 1
    assert figures == {}
    assert "gives no frequency" in error


@pytest.mark.parametrize("kind, change, message", [
    ("margin_first", "remove first_1.6", "no record first_1.6"),
    ("margin_first", "remove vco", "no record vco"),
    ("margin_first", "add first_1.7", "record first_1.7 is not one of the margin_first bench"),
    ("margin_first", "add chain", "record chain is not one of the margin_first bench"),
    ("margin_first", "garble first_1.3", "header is not"),
    ("margin", "remove chain", "no record chain"),
    ("margin", "add first_1.0", "record first_1.0 is not one of the margin bench"),
    ("margin", "garble chain", "header is not"),
])
def test_bad_records(tmp_path, monkeypatch, capsys, kind, change, message):
    print(f"a {kind} folder with the change: {change}")
    (margin_folder if kind == "margin" else first_folder)(tmp_path)
    action, name = change.split()
    if action == "remove":
        (tmp_path / name).unlink()
    elif action == "add":
        (tmp_path / name).write_text((tmp_path / "vco").read_text())
    else:
        text = (tmp_path / name).read_text().splitlines()
        text[0] = text[0].replace("p", "q")
        (tmp_path / name).write_text("\n".join(text) + "\n")
    code, figures, _, error = run(tmp_path, monkeypatch, capsys, kind)
    assert code == 1
    assert "div_over_vco" not in figures and "first_over_vco" not in figures
    assert message in error


def test_deck_schedule_matches_the_measure():
    print("the margin deck flips each P bit at the window starts where N - 16 changes that bit")
    lines = open("bench/margin.spice").read().splitlines()
    lists = [[int(value) for value in line.split()[2:]] for line in lines if line.startswith("foreach start ")]
    assert len(lists) == 4
    for bit, starts in enumerate(lists):
        wanted = [STARTS[index] for index in range(1, 16) if (index >> bit & 1) != ((index - 1) >> bit & 1)]
        assert starts == wanted
    assert "let stop = 1250 * period" in lines and STARTS[-1] < 1250


# Supply current

def idd_record(path, frequency=800e6, modulus=20, base_ua=100.0, charge_fc=100.0, total=130):
    """The divider at N = modulus, drawing a base current and a triangle of the given charge
    after each input edge."""
    period = 1.0 / frequency
    step = 0.01
    cycles = np.arange(0.0, total, step)
    clk = ramps(cycles, np.arange(0, total), np.full(total, 0.5))
    edges = list(range(2, total - 1, modulus))
    out = ramps(cycles, np.array(edges) + 0.1, np.full(len(edges), modulus / 2))
    phase = cycles - np.floor(cycles)
    height = charge_fc * 1e-15 / (0.2 * period)
    spike = height * np.clip(1 - np.abs(phase - 0.2) / 0.2, 0, None) * (phase < 0.4)
    current = base_ua * 1e-6 + spike
    write(path, divmeasure.IDD_HEADER, [cycles * period, VDD * clk, VDD * out, np.full(cycles.size, VDD), current])


def test_supply_current_by_hand(tmp_path, monkeypatch, capsys):
    print("100 uA and 100 fC a cycle at 800 MHz average 100 + 80 = 180 uA")
    idd_record(tmp_path / "div_idd")
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, "div_idd")
    assert code == 0
    assert float(figures["idd_800_ua"]) == pytest.approx(180.0, abs=0.01)


@pytest.mark.parametrize("base, shown", [(400.0004, "400.001"), (399.9996, "400.000"), (250.0, "250.000")])
def test_supply_current_is_never_rounded_down(tmp_path, monkeypatch, capsys, base, shown):
    print(f"a steady {base} uA prints as {shown}")
    idd_record(tmp_path / "div_idd", base_ua=base, charge_fc=0.0)
    code, figures, _, _ = run(tmp_path, monkeypatch, capsys, "div_idd")
    assert code == 0
    assert figures["idd_800_ua"] == shown


@pytest.mark.parametrize("base, charge", [(0.0, 0.0), (-300.0, 0.0), (-300.0, 100.0)])
def test_supply_current_not_positive(tmp_path, monkeypatch, capsys, base, charge):
    print(f"a supply current of {base} uA and {charge} fC a cycle is not a divider's")
    idd_record(tmp_path / "div_idd", base_ua=base, charge_fc=charge)
    code, figures, _, error = run(tmp_path, monkeypatch, capsys, "div_idd")
    assert code == 1
    assert figures == {}
    assert "not positive" in error


@pytest.mark.parametrize("modulus", [19, 21])
def test_supply_current_needs_division_by_20(tmp_path, monkeypatch, capsys, modulus):
    print(f"a divider dividing by {modulus} gives no supply current at N = 20")
    idd_record(tmp_path / "div_idd", modulus=modulus)
    code, figures, _, error = run(tmp_path, monkeypatch, capsys, "div_idd")
    assert code == 1
    assert figures == {}
    assert "does not divide by 20" in error


@pytest.mark.parametrize("change, message", [("remove", "no record div_idd"), ("garble", "unparsed")])
def test_supply_current_bad_record(tmp_path, monkeypatch, capsys, change, message):
    print(f"the div_idd record: {change}")
    idd_record(tmp_path / "div_idd")
    if change == "remove":
        (tmp_path / "div_idd").unlink()
    else:
        lines = (tmp_path / "div_idd").read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "div_idd").write_text("\n".join(lines) + "\n")
    code, figures, _, error = run(tmp_path, monkeypatch, capsys, "div_idd")
    assert code == 1
    assert figures == {}
    assert message in error
