"""Tests of the divider bench measurement"""

import re

import numpy as np
import pytest

from bhilo import divmeasure

VDD = 1.2
EDGE = 20e-12

# input period, output delay after its input edge, and input cycles before the first output edge
PERIOD = 1e-9
DELAY = 100e-12
LEAD = 2


def write_record(path, time, clk, out, supply=VDD):
    """Write a record as the benches do."""
    lines = [" ".join(divmeasure.HEADER)]
    for instant, clock, output in zip(time, clk, out):
        lines.append(f"{instant:.12e} {clock:.9e} {output:.9e} {supply:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_train(time, rises, widths, high=1.0):
    """Pulses with 20 ps edges from 0 to the given share of VDD, one a rise, each of its own width."""
    rises = np.asarray(rises, dtype=float)
    widths = np.broadcast_to(np.asarray(widths, dtype=float), rises.shape)
    index = np.searchsorted(rises, time, side="right") - 1
    since = time - rises[index.clip(0)]
    shape = np.clip(np.minimum(since / EDGE, (widths[index.clip(0)] - since) / EDGE), 0.0, 1.0)
    shape[index < 0] = 0.0
    return VDD * high * shape


def divided(counts, dropped=(), tail=1, high=1.0, step=5e-12):
    """A 1 GHz clock and an output whose rising edges lie the given input cycles apart.

    The output rises 100 ps after an input edge and stays high for half its period.
    The record ends the given number of input cycles after the last output edge,
    and the input pulses at the dropped indices are left out."""
    starts = LEAD + np.concatenate(([0], np.cumsum(counts))).astype(int)
    last = starts[-1] + tail
    stop = (last + 0.6) * PERIOD
    time = np.arange(0.0, stop, step)
    kept = [index for index in range(last + 1) if index not in dropped]
    clk = pulse_train(time, np.array(kept) * PERIOD, PERIOD / 2)
    widths = np.append(counts, counts[-1] if len(counts) else 2) * PERIOD / 2
    out = pulse_train(time, starts * PERIOD + DELAY, widths, high)
    return time, clk, out


def bench_folder(folder, kind, records):
    """Write one record a name of the bench, each given as (time, CLK, OUT)."""
    for name, record in zip(divmeasure.RECORDS[kind], records):
        write_record(folder / name, *record)
    return folder


def clean_folder(folder, kind, modulus, periods=6):
    record = divided([modulus] * periods)
    return bench_folder(folder, kind, [record] * len(divmeasure.RECORDS[kind]))


def run_main(folder, monkeypatch, capsys, kind, modulus):
    """Run the post script on a folder; return its exit code, figure lines, comment lines and error output."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if modulus is None:
        monkeypatch.delenv("SIGNOFF_MODULUS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MODULUS", str(modulus))
    code = divmeasure.main([kind])
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    figures = [line for line in lines if re.match(r"\w+ = ", line)]
    comments = [line for line in lines if line.startswith("*")]
    return code, figures, comments, captured.err


# Clean division

@pytest.mark.parametrize("kind, modulus", [("div23", 2), ("div23", 3), ("div23_low", 2), ("div23_low", 3),
                                           ("div", 16), ("div", 31), ("div_low", 16), ("div_low", 31)])
def test_clean_division(tmp_path, monkeypatch, capsys, kind, modulus):
    print(f"the {kind} bench dividing cleanly by {modulus}")
    clean_folder(tmp_path, kind, modulus)
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 0
    assert figures == ["ratio_error = 0"] * len(divmeasure.RECORDS[kind])
    counts = " ".join([str(modulus)] * 5)
    assert [line for line in comments if "counts" in line] == [
        f"* {name}: 5 output periods after the first, counts {counts}" for name in divmeasure.RECORDS[kind]]


def listed_record():
    """Input edges every 1 ns from 0.5 ns, output edges 100 ps after every third, to 16.2 ns."""
    time = np.arange(0.0, 16.2e-9, 5e-12)
    rises = np.array([0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 8.5, 9.5, 10.5, 11.5, 12.5, 13.5, 14.5, 15.5]) * 1e-9
    outputs = np.array([0.6, 3.6, 6.6, 9.6, 12.6, 15.6]) * 1e-9
    return time, pulse_train(time, rises, 0.5e-9), pulse_train(time, outputs, 1.5e-9)


def test_count_of_listed_edges(tmp_path, monkeypatch, capsys):
    print("edges at listed times: after the settling period, 3 input edges in each of 4 output periods")
    bench_folder(tmp_path, "div23", [listed_record()] * 3)
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div23", 3)
    assert code == 0
    assert comments == [f"* reading the div23 records in {tmp_path}, N = 3",
                        "* div23_s: 4 output periods after the first, counts 3 3 3 3",
                        "* div23_m: 4 output periods after the first, counts 3 3 3 3",
                        "* div23_l: 4 output periods after the first, counts 3 3 3 3"]
    assert figures == ["ratio_error = 0"] * 3


def test_count_of_listed_edges_by_2(tmp_path, monkeypatch, capsys):
    print("the record of listed edges read at N = 2 is 1 cycle off in every period")
    bench_folder(tmp_path, "div23", [listed_record()] * 3)
    code, figures, _, _ = run_main(tmp_path, monkeypatch, capsys, "div23", 2)
    assert code == 0
    assert figures == ["ratio_error = 1"] * 3


def test_counts_in_output_periods():
    print("input edges are counted after one output edge and up to and at the next")
    time, clk, out = listed_record()
    counts, reason = divmeasure.count_periods(time, clk, out, np.full(time.size, VDD), 3)
    assert counts == [3, 3, 3, 3]
    assert reason is None


# Misdivision

@pytest.mark.parametrize("kind, modulus", [("div23", 2), ("div23", 3), ("div", 16), ("div", 31), ("div_low", 16),
                                           ("div_low", 31)])
def test_division_by_one_more(tmp_path, monkeypatch, capsys, kind, modulus):
    print(f"the {kind} bench dividing by {modulus + 1} instead of {modulus}")
    clean_folder(tmp_path, kind, modulus + 1)
    code, figures, _, _ = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 0
    assert figures == ["ratio_error = 1"] * len(divmeasure.RECORDS[kind])


@pytest.mark.parametrize("modulus", [3, 16])
def test_dropped_input_pulse(tmp_path, monkeypatch, capsys, modulus):
    print(f"one input pulse missing inside the third output period at N = {modulus}")
    kind = "div" if modulus > 3 else "div23"
    counts = [modulus] * 6
    dropped = {LEAD + 2 * modulus + 1}
    record = divided(counts, dropped=dropped)
    bench_folder(tmp_path, kind, [record] * len(divmeasure.RECORDS[kind]))
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 0
    assert figures == ["ratio_error = 1"] * len(divmeasure.RECORDS[kind])
    shown = " ".join(str(count) for count in [modulus, modulus - 1] + [modulus] * 3)
    assert all(line.endswith(f"counts {shown}") for line in comments[1:])


def test_single_period_past_the_limit(tmp_path, monkeypatch, capsys):
    print("one period of 17 among periods of 16 prints ratio_error = 1, never 0 or the 0.01 limit")
    counts = [16] * 4 + [17] + [16] * 3
    bench_folder(tmp_path, "div", [divided(counts)])
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div", 16)
    assert code == 0
    assert figures == ["ratio_error = 1"]
    assert comments[-1] == "* div: 7 output periods after the first, counts 16 16 16 17 16 16 16"


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1), (1, -2), (-2, 1)])
def test_largest_error_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    print(f"periods off by {first} and then by {second} cycles")
    counts = [20, 20, 20 + first, 20, 20 + second, 20]
    bench_folder(tmp_path, "div", [divided(counts)])
    code, figures, _, _ = run_main(tmp_path, monkeypatch, capsys, "div", 20)
    assert code == 0
    assert figures == ["ratio_error = 2"]


def test_settling_period_is_not_counted(tmp_path, monkeypatch, capsys):
    print("a first output period of 7 input cycles is settling and leaves ratio_error = 0")
    bench_folder(tmp_path, "div23", [divided([7, 3, 3, 3])] * 3)
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div23", 3)
    assert code == 0
    assert figures == ["ratio_error = 0"] * 3
    assert comments[1] == "* div23_s: 3 output periods after the first, counts 3 3 3"


# No value

@pytest.mark.parametrize("edges, valid", [(3, False), (4, False), (5, True)])
def test_output_periods_needed(tmp_path, monkeypatch, capsys, edges, valid):
    print(f"{edges} output edges in div23_m, so {edges - 2} whole periods after the first")
    clean = divided([3] * 6)
    short = divided([3] * (edges - 1))
    bench_folder(tmp_path, "div23", [clean, short, clean])
    code, figures, comments, error = run_main(tmp_path, monkeypatch, capsys, "div23", 3)
    if valid:
        assert code == 0
        assert figures == ["ratio_error = 0"] * 3
        return
    assert code == 1
    assert figures == ["ratio_error = 0"] * 2
    period = "period" if edges == 3 else "periods"
    assert comments[2] == f"* div23_m: no value, only {edges - 2} output {period} after the first"
    assert "no ratio_error from div23_m" in error


@pytest.mark.parametrize("high, valid", [(0.79, False), (0.81, True)])
def test_output_must_reach_80_percent(tmp_path, monkeypatch, capsys, high, valid):
    print(f"OUT of div23_l dividing cleanly but reaching only {100 * high:.0f} % of VDD")
    clean = divided([2] * 6)
    weak = divided([2] * 6, high=high)
    bench_folder(tmp_path, "div23", [clean, clean, weak])
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div23", 2)
    if valid:
        assert code == 0
        assert figures == ["ratio_error = 0"] * 3
        return
    assert code == 1
    assert figures == ["ratio_error = 0"] * 2
    assert comments[-1] == "* div23_l: no value, OUT never reaches 80 % of VDD"


def test_output_stuck_low(tmp_path, monkeypatch, capsys):
    print("an OUT that never leaves ground gives no value")
    time, clk, _ = divided([16] * 6)
    bench_folder(tmp_path, "div", [(time, clk, np.zeros(time.size))])
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div", 16)
    assert code == 1
    assert figures == []
    assert comments[-1] == "* div: no value, OUT never reaches 80 % of VDD"


@pytest.mark.parametrize("tail, valid", [(4, True), (5, False), (40, False)])
def test_output_that_stops_dividing(tmp_path, monkeypatch, capsys, tail, valid):
    print(f"OUT dividing by 2 for 6 periods, then {tail} input cycles without an output edge")
    record = divided([2] * 6, tail=tail)
    bench_folder(tmp_path, "div23_low", [record] * 3)
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div23_low", 2)
    if valid:
        assert code == 0
        assert figures == ["ratio_error = 0"] * 3
        return
    assert code == 1
    assert figures == []
    assert comments[-1] == f"* low_l: no value, OUT has no rising edge in the last {tail} input cycles"


# Records

@pytest.mark.parametrize("kind", list(divmeasure.RECORDS))
def test_missing_record_fails(tmp_path, monkeypatch, capsys, kind):
    name = divmeasure.RECORDS[kind][-1]
    print(f"the {kind} bench without its record {name}")
    modulus = divmeasure.MODULI[kind][0]
    clean_folder(tmp_path, kind, modulus)
    (tmp_path / name).unlink()
    code, figures, _, error = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 1
    assert figures == []
    assert f"no record {name}" in error


@pytest.mark.parametrize("kind, name", [("div23", "div23_x"), ("div23", "div23_s.old"), ("div23_low", "low_xl"),
                                        ("div", "div_16"), ("div", "div2"), ("div", "div23_s"),
                                        ("div_low", "div_low_31"), ("div_low", "div_lowx")])
def test_extra_record_fails(tmp_path, monkeypatch, capsys, kind, name):
    print(f"a {kind} run folder that also holds {name}")
    modulus = divmeasure.MODULI[kind][0]
    clean_folder(tmp_path, kind, modulus)
    (tmp_path / name).write_text((tmp_path / divmeasure.RECORDS[kind][0]).read_text())
    code, figures, _, error = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 1
    assert figures == []
    assert f"record {name} is not one of the {kind} bench" in error


def test_other_files_beside_the_records(tmp_path, monkeypatch, capsys):
    print("a deck and a log named after the div bench, and the records of other benches, are not records")
    clean_folder(tmp_path, "div", 16)
    (tmp_path / "div.spice").write_text("* divider bench\n")
    (tmp_path / "div.log").write_text("")
    (tmp_path / "low_s").write_text((tmp_path / "div").read_text())
    code, figures, _, _ = run_main(tmp_path, monkeypatch, capsys, "div", 16)
    assert code == 0
    assert figures == ["ratio_error = 0"]


def garble(path, line, column, value):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = value
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("line, column, value, message", [
    (1500, 2, "abc", "unparsed"),
    (1500, 1, "nan", "not finite"),
    (0, 1, "v(clk)", "header"),
    (0, 3, "v(vdd)", "header"),
])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, line, column, value, message):
    print(f"div23_m with '{value}' in column {column} of line {line}")
    clean_folder(tmp_path, "div23", 3)
    garble(tmp_path / "div23_m", line, column, value)
    code, figures, _, error = run_main(tmp_path, monkeypatch, capsys, "div23", 3)
    assert code == 1
    assert figures == []
    assert "div23_m" in error and message in error


def test_record_of_the_vco_bench_fails(tmp_path, monkeypatch, capsys):
    print("a record with the VCO bench's header is not a divider record")
    clean_folder(tmp_path, "div", 16)
    garble(tmp_path / "div", 0, 2, "v(vctrl)")
    code, figures, _, error = run_main(tmp_path, monkeypatch, capsys, "div", 16)
    assert code == 1
    assert figures == []
    assert "header is not time clk out vdd" in error


# Modulus and usage

@pytest.mark.parametrize("kind, modulus, message", [
    ("div23", None, "not set"),
    ("div23", "", "not a positive integer"),
    ("div23", "three", "not a positive integer"),
    ("div23", "2.5", "not a positive integer"),
    ("div23", "2.01", "not a positive integer"),
    ("div23", "-2", "not a positive integer"),
    ("div23", 1, "outside 2 to 3"),
    ("div23", 4, "outside 2 to 3"),
    ("div23_low", 16, "outside 2 to 3"),
    ("div", 3, "outside 16 to 31"),
    ("div", 15, "outside 16 to 31"),
    ("div", 32, "outside 16 to 31"),
])
def test_bad_modulus_fails(tmp_path, monkeypatch, capsys, kind, modulus, message):
    print(f"the {kind} bench with SIGNOFF_MODULUS {modulus!r}")
    clean_folder(tmp_path, kind, 2 if kind != "div" else 16)
    code, figures, _, error = run_main(tmp_path, monkeypatch, capsys, kind, modulus)
    assert code == 1
    assert figures == []
    assert message in error


@pytest.mark.parametrize("argv", [[], ["other"], ["div23", "div"], ["low"], ["DIV"], ["margin", "div"]])
def test_bad_usage(tmp_path, monkeypatch, capsys, argv):
    print(f"the post script refuses the arguments {argv}")
    clean_folder(tmp_path, "div", 16)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MODULUS", "16")
    assert divmeasure.main(argv) == 2
    captured = capsys.readouterr()
    assert "usage" in captured.err
    assert "ratio_error" not in captured.out


def test_records_in_bench_order(tmp_path, monkeypatch, capsys):
    print("div23_s, div23_m and div23_l are printed in order, each with its own value")
    bench_folder(tmp_path, "div23", [divided([3] * 6), divided([4] * 6), divided([5] * 6)])
    code, figures, comments, _ = run_main(tmp_path, monkeypatch, capsys, "div23", 3)
    assert code == 0
    assert [line.split(":")[0] for line in comments[1:]] == ["* div23_s", "* div23_m", "* div23_l"]
    assert figures == ["ratio_error = 0", "ratio_error = 1", "ratio_error = 2"]


def test_modulus_as_signoff_prints_it(tmp_path, monkeypatch, capsys):
    print("signoff passes the modulus 3 as 3.0")
    clean_folder(tmp_path, "div23", 3)
    code, figures, _, _ = run_main(tmp_path, monkeypatch, capsys, "div23", "3.0")
    assert code == 0
    assert figures == ["ratio_error = 0"] * 3
