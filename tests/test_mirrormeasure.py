"""Mirror bench measurement tests"""

import pytest

from bhilo import mirrormeasure
from bhilo.mirrormeasure import MeasureError, error_pct, measure, read_record, worst

NAMES = ["vdd", "vin_s#branch", "vout_s#branch", "v(in_s)", "vin_m#branch", "vout_m#branch", "v(in_m)",
         "vin_l#branch", "vout_l#branch", "v(in_l)"]


def record(folder, outputs=(20e-6, 80e-6, 160e-6), inputs=(20e-6, 20e-6, 20e-6), names=NAMES):
    values = [1.2]
    for current_in, current_out in zip(inputs, outputs):
        values += [current_in, current_out, 0.6]
    text = " ".join(names) + "\n" + " ".join(f"{value:.12e}" for value in values) + "\n"
    (folder / "mirror.txt").write_text(text)
    return folder


def test_exact_mirrors_read_zero(tmp_path):
    results = measure(record(tmp_path))
    print(results)
    assert [result[0] for result in results] == ["mirror_s", "mirror_m", "mirror_l"]
    assert [result[-1] for result in results] == pytest.approx([0, 0, 0], abs=1e-9)


def test_error_just_past_the_limit(tmp_path):
    print("an output 2.01 % high reads 2.01 %, past the 2 % row")
    results = measure(record(tmp_path, outputs=(20e-6, 80e-6, 160e-6 * 1.0201)))
    assert results[2][-1] == pytest.approx(2.01)
    assert results[2][-1] > 2
    assert error_pct(20e-6, 20e-6 * 0.9799, 1) == pytest.approx(2.01)


def test_worst_in_both_orders(tmp_path):
    first = measure(record(tmp_path, outputs=(20.2e-6, 80.1e-6, 160e-6)))
    second = measure(record(tmp_path, outputs=(20e-6, 80.1e-6, 161e-6)))
    print(f"worst {worst(first)[0]} then {worst(second)[0]}")
    assert worst(first)[0] == "mirror_s" and worst(first)[-1] == pytest.approx(1)
    assert worst(second)[0] == "mirror_l" and worst(second)[-1] == pytest.approx(0.625)
    assert worst(list(reversed(first)))[0] == "mirror_s"
    assert worst(list(reversed(second)))[0] == "mirror_l"


def test_missing_record(tmp_path):
    print("a missing record must fail")
    with pytest.raises(MeasureError, match="no such record"):
        measure(tmp_path)


def test_missing_column(tmp_path):
    print("a record without one size's columns must fail")
    names = [name if name != "vout_m#branch" else "vout_x#branch" for name in NAMES]
    with pytest.raises(MeasureError, match="no vout_m#branch for mirror_m"):
        measure(record(tmp_path, names=names))


@pytest.mark.parametrize("text, message", [
    ("vdd vin_s#branch\n1.2 abc\n", "unparsed value"),
    ("vdd vin_s#branch\n1.2\n", "1 values under 2 names"),
    ("vdd vin_s#branch\n1.2 nan\n", "not finite"),
    ("vdd vin_s#branch\n", "not a header and one row"),
    ("", "not a header and one row"),
])
def test_garbled_record(tmp_path, text, message):
    print(f"a garbled record must fail: {message}")
    (tmp_path / "mirror.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_record(tmp_path / "mirror.txt")


def test_no_current_fails(tmp_path):
    print("a mirror whose output carries no current must fail, not read 100 %")
    with pytest.raises(MeasureError, match="currents must flow"):
        measure(record(tmp_path, outputs=(20e-6, 0.0, 160e-6)))


def test_main_prints_each_size(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(record(tmp_path, outputs=(20.1e-6, 80e-6, 160e-6))))
    assert mirrormeasure.main([]) == 0
    output = capsys.readouterr().out
    print(output)
    figures = [line for line in output.splitlines() if line.startswith("error_pct")]
    assert figures == ["error_pct = 0.5", "error_pct = 0", "error_pct = 0"]


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirrormeasure.main([]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "error_pct" not in captured.out and "no such record" in captured.err
