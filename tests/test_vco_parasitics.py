"""Tests of the VCO study's parasitics edit and mismatch deck"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = (ROOT / "tests/cases/parasitics_ring.spice").read_text()


def load(name):
    sys.path.insert(0, str(ROOT / "runs" / "vco_study"))
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / "vco_study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


parasitics = load("parasitics")


def elements(text, kind):
    return [line.split() for line in text.splitlines() if line[:1].upper() == kind]


@pytest.mark.parametrize("variant, kept", [
    ("extracted", ["Cw0", "Cw1", "Cw2"]),
    ("no_ring_c", ["Cw2"]),
    ("no_c", []),
    ("ring_c_grounded", ["Cw0a", "Cw0b", "Cw1", "Cw2"]),
])
def test_capacitors_of_each_variant(variant, kept):
    print(f"{variant} keeps {kept}")
    capacitors = elements(parasitics.edit(CASE, variant), "C")
    assert [fields[0] for fields in capacitors] == kept
    if variant == "ring_c_grounded":
        assert capacitors[0][1:] == ["ra1__a_1_2t0", "VSS", "2e-16"]
        assert capacitors[1][1:] == ["rb1", "VSS", "2e-16"]


@pytest.mark.parametrize("variant, shorted", [
    ("extracted", []),
    ("no_r", ["R0", "R1", "R2"]),
    ("no_r_ring", ["R0"]),
    ("no_r_vn", ["R1"]),
    ("no_r_vdd", ["R2"]),
    ("no_r_supplies", ["R1", "R2"]),
])
def test_resistors_of_each_variant(variant, shorted):
    print(f"{variant} shorts {shorted}")
    resistors = elements(parasitics.edit(CASE, variant), "R")
    assert [fields[0] for fields in resistors if fields[3] == "1m"] == shorted
    assert len(resistors) == 3


def test_unknown_variant_fails(capsys):
    with pytest.raises(SystemExit, match="no variant"):
        parasitics.main(["no_such_variant"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        parasitics.main(["extracted", "--netlist", str(tmp_path / "none.spice")])


def test_netlist_without_the_vco_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(SystemExit, match="no subcircuit pll_vco"):
        parasitics.main(["extracted", "--netlist", str(other)])


def test_mismatch_deck_draws_its_own_seed():
    mismatch = load("mismatch")
    text = mismatch.deck(mismatch.CORNERS["sf_hot"], Path("pll_vco.spice"), "0.2", 7)
    print("a mismatch deck switches the kit's mismatch on and seeds its draw")
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and "Vctrl VCTRL 0 0.2" in text and "mc_source" not in text
    assert mismatch.deck(mismatch.CORNERS["sf_hot"], Path("pll_vco.spice"), "0.2", 8) != text
