"""Tests of the charge pump bench measurement"""

import re

import pytest

from bhilo import cpmeasure
from bhilo.cpmeasure import MeasureError

JUDGED = [point for point in cpmeasure.SWEEP if 0.3 <= point <= 0.9]


def write_record(path, currents, points=None):
    """Write a record as the decks do, from {point: (A into VCTRL, A into C2)}."""
    points = sorted(currents) if points is None else points
    lines = ["".join(f" {name:<17}" for name in cpmeasure.HEADER)]
    for point in points:
        into_vctrl, into_c2 = currents[point]
        values = [point, point, point, into_vctrl, into_c2]
        lines.append("".join(f" {value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def pump_folder(folder, up=None, down=None, acquisition=None):
    """Write the cp bench's records: 20 uA both ways unless given per point in uA, and 20 uA + 20 uA with LOCK low."""
    up = up or {}
    down = down or {}
    acquisition = acquisition or {}
    write_record(folder / "cp_up", {point: (1e-6 * up.get(point, 20.0), 1e-12)
                                    for point in cpmeasure.SWEEP})
    write_record(folder / "cp_dn", {point: (-1e-6 * down.get(point, 20.0), 1e-12)
                                    for point in cpmeasure.SWEEP})
    write_record(folder / "cp_acq", {point: tuple(1e-6 * value for value in acquisition.get(point, (20.0, 20.0)))
                                     for point in cpmeasure.ACQ_POINTS})
    return folder


def leak_folder(folder, high=None, low=None):
    """Write the cp_leak bench's records from {point: (uA into VCTRL, uA into C2)}, 1 nA each unless given."""
    for name, given in (("leak_lock_high", high or {}), ("leak_lock_low", low or {})):
        write_record(folder / name, {point: tuple(1e-6 * value for value in given.get(point, (1e-3, 1e-3)))
                                     for point in cpmeasure.LEAK_POINTS})
    return folder


def run_main(folder, monkeypatch, capsys, bench):
    """Run the post script on a folder; return its exit code, figure lines and error output."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = cpmeasure.main([bench])
    captured = capsys.readouterr()
    figures = [line for line in captured.out.splitlines() if re.match(r"\w+ = ", line)]
    return code, figures, captured.err


def printed(figures, name):
    return [float(line.split("=")[1]) for line in figures if line.startswith(f"{name} = ")]


def split(mismatch):
    """Iup and Idn in uA around 20 uA with the given mismatch in percent, Iup the larger."""
    return 20.0 * (1 + mismatch / 200.0), 20.0 * (1 - mismatch / 200.0)


# Mismatch

@pytest.mark.parametrize("mismatch", [4.99, 5.01])
def test_mismatch_either_side_of_the_row(tmp_path, monkeypatch, capsys, mismatch):
    print(f"a mismatch of {mismatch} % at 0.6 V is printed as {mismatch}")
    up, down = split(mismatch)
    pump_folder(tmp_path, up={0.6: up}, down={0.6: down})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 0
    assert printed(figures, "mismatch_pct") == [pytest.approx(mismatch, abs=1e-4)]
    assert f"mismatch_pct = {mismatch}" in figures


def test_mismatch_from_two_printed_currents(tmp_path, monkeypatch, capsys):
    print("Iup = 20.6 uA and Idn = 19.4 uA at 0.5 V print a mismatch of 6.0 %, as by hand")
    pump_folder(tmp_path, up={0.5: 20.6}, down={0.5: 19.4})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 0
    currents = printed(figures, "current_ua")
    index = 2 * JUDGED.index(0.5)
    up, down = currents[index], currents[index + 1]
    assert (up, down) == (20.6, 19.4)
    by_hand = abs(up - down) / ((up + down) / 2) * 100
    assert by_hand == pytest.approx(6.0)
    assert printed(figures, "mismatch_pct") == [pytest.approx(by_hand, rel=1e-5)]


@pytest.mark.parametrize("larger", ["up", "down"])
@pytest.mark.parametrize("worst_point", [0.3, 0.65, 0.9])
def test_largest_mismatch_found_in_either_order(tmp_path, larger, worst_point):
    print(f"a 4.5 % mismatch at {worst_point} V with {larger} larger, among smaller ones of both signs")
    up = {0.4: 20.3, 0.5: 19.8, 0.8: 20.1}
    down = {0.4: 19.7, 0.5: 20.2, 0.8: 19.9}
    high, low = split(4.5)
    up[worst_point], down[worst_point] = (high, low) if larger == "up" else (low, high)
    figures, _, _, (found, _) = cpmeasure.measure_pump(pump_folder(tmp_path, up=up, down=down))
    assert dict(figures)["mismatch_pct"] == pytest.approx(4.5)
    assert found == worst_point


@pytest.mark.parametrize("outside", [0.2, 0.25, 0.95, 1.0])
def test_wide_mismatch_takes_points_outside_the_judged_range(tmp_path, outside):
    print(f"an 8 % mismatch at {outside} V counts in mismatch_wide_pct alone")
    high, low = split(8.0)
    figures, _, _, (worst, wide) = cpmeasure.measure_pump(
        pump_folder(tmp_path, up={outside: low, 0.6: 20.2}, down={outside: high, 0.6: 19.8}))
    figures = dict(figures)
    assert figures["mismatch_pct"] == pytest.approx(2.0)
    assert worst == 0.6
    assert figures["mismatch_wide_pct"] == pytest.approx(8.0)
    assert wide == outside


def test_mismatch_of_one_point_by_formula():
    print("the mismatch is |Iup - Idn| over their mean, whichever is larger")
    assert cpmeasure.mismatch_pct(21.0, 19.0) == pytest.approx(10.0)
    assert cpmeasure.mismatch_pct(19.0, 21.0) == pytest.approx(10.0)
    assert cpmeasure.mismatch_pct(20.0, 20.0) == 0.0


# Currents

def test_currents_printed_as_they_are(tmp_path, monkeypatch, capsys):
    print("17.99 uA of Iup and 22.01 uA of Idn are printed as they are, and 0.2 V is not judged")
    pump_folder(tmp_path, up={0.45: 17.99, 0.2: 10.0}, down={0.85: 22.01, 1.0: 30.0})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 0
    currents = printed(figures, "current_ua")
    assert len(currents) == 2 * len(JUDGED)
    assert currents[2 * JUDGED.index(0.45)] == 17.99
    assert currents[2 * JUDGED.index(0.85) + 1] == 22.01
    assert "current_ua = 17.99" in figures and "current_ua = 22.01" in figures
    assert 10.0 not in currents and 30.0 not in currents
    assert len(printed(figures, "mismatch_pct")) == 1
    assert len(printed(figures, "mismatch_wide_pct")) == 1


@pytest.mark.parametrize("record, current, message", [
    ("up", 0.0, "Iup is 0 uA at 0.6 V"),
    ("up", -3.0, "Iup is -3 uA at 0.6 V"),
    ("down", 0.0, "Idn is 0 uA at 0.6 V"),
    ("down", -3.0, "Idn is -3 uA at 0.6 V"),
])
def test_dead_pump_fails(tmp_path, monkeypatch, capsys, record, current, message):
    print(f"a pump whose {record} current is {current} uA at 0.6 V prints no figure and fails")
    pump_folder(tmp_path, **{record: {0.6: current}})
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 1
    assert figures == []
    assert message in error


def test_dead_pump_outside_the_judged_range_fails(tmp_path):
    print("a pump with no Idn at 1.0 V fails too, since mismatch_wide_pct can't be read")
    with pytest.raises(MeasureError, match="Idn is 0 uA at 1 V"):
        cpmeasure.measure_pump(pump_folder(tmp_path, down={1.0: 0.0}))


# Acquisition

def test_acquisition_sums_vctrl_and_c2(tmp_path, monkeypatch, capsys):
    print("12 uA into VCTRL and 17.99 uA into C2 at 0.85 V print acq_up_ua = 29.99, and 0.05 V comes first")
    pump_folder(tmp_path, acquisition={0.05: (20.0, 25.0), 0.85: (12.0, 17.99)})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 0
    assert printed(figures, "acq_up_ua") == [pytest.approx(45.0), pytest.approx(29.99)]
    assert "acq_up_ua = 29.99" in figures


def test_negative_acquisition_is_printed_as_it_is(tmp_path, monkeypatch, capsys):
    print("an acquisition unit that pulls 5 uA out of C2 prints its negative sum")
    pump_folder(tmp_path, acquisition={0.05: (1.0, -6.0)})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 0
    assert printed(figures, "acq_up_ua")[0] == pytest.approx(-5.0)


# Garbled and missing records

@pytest.mark.parametrize("name", ["cp_up", "cp_dn", "cp_acq"])
def test_missing_record_fails(tmp_path, monkeypatch, capsys, name):
    print(f"a run folder without {name} prints no figure and fails")
    (pump_folder(tmp_path) / name).unlink()
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 1
    assert figures == []
    assert f"no record {name}" in error


def test_foreign_record_fails(tmp_path):
    print("a run folder with a record that the cp bench does not write")
    pump_folder(tmp_path)
    write_record(tmp_path / "cp_both", {0.6: (1e-6, 1e-6)})
    with pytest.raises(MeasureError, match="cp_both is not one of the bench's"):
        cpmeasure.measure_pump(tmp_path)


@pytest.mark.parametrize("change, message", [
    ("drop", "16 points, not 17"),
    ("extra", "18 points, not 17"),
    ("repeat", "sweep point 0.6 V, not 0.65 V"),
    ("empty", "0 points, not 17"),
])
def test_missing_or_extra_point_fails(tmp_path, change, message):
    print(f"a cp_up record with its points changed ({change})")
    pump_folder(tmp_path)
    path = tmp_path / "cp_up"
    lines = path.read_text().splitlines()
    at = 1 + cpmeasure.SWEEP.index(0.65)
    if change == "drop":
        del lines[at]
    elif change == "extra":
        lines.append(lines[-1].replace("1.0000000000e+00", "1.0500000000e+00"))
    elif change == "repeat":
        lines[at] = lines[at - 1]
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        cpmeasure.measure_pump(tmp_path)


@pytest.mark.parametrize("value, message", [
    ("abc", "unparsed"), ("2.0e-05x", "unparsed"), ("nan", "not finite"), ("inf", "not finite"), ("", "4 columns"),
])
def test_garbled_value_fails(tmp_path, monkeypatch, capsys, value, message):
    print(f"a cp_dn record whose current reads '{value}' at 0.6 V prints no figure and fails")
    pump_folder(tmp_path)
    path = tmp_path / "cp_dn"
    lines = path.read_text().splitlines()
    at = 1 + cpmeasure.SWEEP.index(0.6)
    fields = lines[at].split()
    fields[3] = value
    lines[at] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp")
    assert code == 1
    assert figures == []
    assert message in error


def test_wrong_header_fails(tmp_path):
    print("a record without the C2 current column")
    pump_folder(tmp_path)
    path = tmp_path / "cp_acq"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" ".join(line.split()[:4]) for line in lines]) + "\n")
    with pytest.raises(MeasureError, match="header is not"):
        cpmeasure.measure_pump(tmp_path)


@pytest.mark.parametrize("column", [1, 2])
def test_node_off_its_point_fails(tmp_path, column):
    print(f"a record whose {cpmeasure.HEADER[column]} is 10 mV off the sweep point")
    pump_folder(tmp_path)
    path = tmp_path / "cp_up"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[column] = f"{float(fields[column]) + 0.01:.10e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not both"):
        cpmeasure.measure_pump(tmp_path)


# Leakage

def test_leak_is_the_net_current_of_either_sign(tmp_path, monkeypatch, capsys):
    print("net leaks of +0.3 and -0.41 uA print 0.3 and 0.41, with each part unjudged")
    leak_folder(tmp_path, high={0.5: (0.1, 0.2)}, low={0.8: (0.09, -0.5)})
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, "cp_leak")
    assert code == 0
    leaks = printed(figures, "leak_ua")
    assert len(leaks) == 2 * len(cpmeasure.LEAK_POINTS)
    assert leaks[cpmeasure.LEAK_POINTS.index(0.5)] == pytest.approx(0.3)
    assert leaks[len(cpmeasure.LEAK_POINTS) + cpmeasure.LEAK_POINTS.index(0.8)] == pytest.approx(0.41)
    assert min(leaks) >= 0
    assert -0.5 in printed(figures, "leak_c2_ua")
    assert 0.09 in printed(figures, "leak_vctrl_ua")


def test_leak_parts_that_cancel(tmp_path):
    print("0.6 uA into VCTRL and 0.6 uA out of C2 are no net leak, since R2 joins the nodes at DC")
    leaks = cpmeasure.measure_leak(leak_folder(tmp_path, low={0.3: (0.6, -0.6)}))
    assert [leak[4] for leak in leaks if leak[:2] == ("low", 0.3)] == [pytest.approx(0.0, abs=1e-12)]


@pytest.mark.parametrize("net", [0.401, -0.401])
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_largest_leak_in_either_order(net, order):
    print(f"the largest |leak| of {net} uA, LOCK low at 0.7 V, with the leaks {order}")
    leaks = [("high", 0.3, 0.2), ("high", 0.7, -0.399), ("low", 0.7, net), ("low", 0.9, 0.1)]
    if order == "reversed":
        leaks.reverse()
    assert cpmeasure.largest_leak(leaks) == (pytest.approx(0.401), "low", 0.7)


@pytest.mark.parametrize("lock", ["high", "low"])
def test_largest_leak_printed_for_either_lock_state(tmp_path, monkeypatch, capsys, lock):
    print(f"the post script names the largest leak, with LOCK {lock}")
    given = {0.4: (0.05, -0.45)}
    leak_folder(tmp_path, **{lock: given})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpmeasure.main(["cp_leak"]) == 0
    assert f"* largest net leak 0.4 uA with LOCK {lock} at 0.4 V" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("name", ["leak_lock_high", "leak_lock_low"])
def test_missing_leak_record_fails(tmp_path, monkeypatch, capsys, name):
    print(f"a run folder without {name} prints no figure and fails")
    (leak_folder(tmp_path) / name).unlink()
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp_leak")
    assert code == 1
    assert figures == []
    assert f"no record {name}" in error


def test_garbled_leak_record_fails(tmp_path, monkeypatch, capsys):
    print("a leak record with a point missing and one with a garbled value")
    leak_folder(tmp_path)
    path = tmp_path / "leak_lock_low"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp_leak")
    assert (code, figures) == (1, [])
    assert "6 points, not 7" in error

    leak_folder(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-09", "e-0x9", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp_leak")
    assert (code, figures) == (1, [])
    assert "unparsed" in error


def test_leak_points_of_the_pump_bench_are_refused(tmp_path):
    print("cp_leak records with the cp bench's 17 points")
    for name in cpmeasure.LEAK_RECORDS:
        write_record(tmp_path / name, {point: (1e-9, 1e-9) for point in cpmeasure.SWEEP})
    with pytest.raises(MeasureError, match="17 points, not 7"):
        cpmeasure.measure_leak(tmp_path)


# Usage

@pytest.mark.parametrize("argv", [[], ["leak"], ["cp", "cp_leak"]])
def test_bad_usage(tmp_path, monkeypatch, capsys, argv):
    print(f"the post script refuses the arguments {argv}")
    pump_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpmeasure.main(argv) == 2
    assert "usage" in capsys.readouterr().err


@pytest.mark.parametrize("down, refused", [(0.0099, True), (0.0101, False)])
def test_dead_source_floor(tmp_path, monkeypatch, capsys, down, refused):
    print(f"Idn of {down} uA, against the 0.01 uA floor of a live source, {'fails' if refused else 'passes'}")
    pump_folder(tmp_path, down={0.6: down})
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, "cp")
    if refused:
        assert code == 1 and figures == [] and "Idn is 0.0099 uA at 0.6 V" in error
    else:
        assert code == 0 and figures
