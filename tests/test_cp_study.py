"""Tests of the charge pump study's parsing and mismatch"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("cp_study", ROOT / "runs" / "cp_study" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_values_read_one_line():
    print("the numbers of one echo line are read by its tag")
    output = "up 1e-05 2e-05\nupx 0.3 0.4\n"
    assert study.values(output, "up", 2) == [1e-05, 2e-05]
    assert study.values(output, "upx", 2) == [0.3, 0.4]


@pytest.mark.parametrize("output, message", [
    ("dn 1 2\n", "missing line"),
    ("up 1 2 3\n", "one value too many"),
    ("up 1\n", "one value missing"),
    ("", "empty output"),
])
def test_values_refuse(output, message):
    print(f"a line that can't be read must stop the study: {message}")
    with pytest.raises(SystemExit, match="no line up with 2 values"):
        study.values(output, "up", 2)


def test_values_garbled():
    print("a garbled number must stop the study")
    with pytest.raises(ValueError):
        study.values("up 1e-05 2x-05\n", "up", 2)


def test_mismatch_against_a_hand_calculation():
    print("Iup = 20.6 uA and Idn = 19.4 uA give 1.2 / 20.0 = 6.0 %, and the sign follows the larger")
    assert study.mismatch([20.6], [19.4]) == pytest.approx([6.0])
    assert study.mismatch([19.4], [20.6]) == pytest.approx([-6.0])
    print("the points keep their order")
    assert study.mismatch([20.0, 21.0], [20.0, 20.0]) == pytest.approx([0.0, 100 / 20.5])
