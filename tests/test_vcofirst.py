"""Tests of the two-deck margin bench runner"""

import os
import re

import pytest

from bhilo import divmeasure, vcofirst
from tests.test_divmargin import first_folder, margin_folder

CLEAN_LOG = """Circuit: * margin: VCO at VCTRL = VDD
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
No. of Data Rows : 2265
Note: Simulation executed from .control section
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder, its header and netlist, and an ngspice on PATH that prints $FAKE_LOG."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt pll_div CLK\n.ends\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nprintf "%s\\n" "$FAKE_LOG"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOG", CLEAN_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return folder


def run(argv, capsys):
    code = vcofirst.main(argv)
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if re.match(r"\w+ = ", line))
    return code, figures, captured.err


def test_clean_log_has_no_failure():
    print("a clean ngspice log shows no failed command")
    assert vcofirst.run_failures(CLEAN_LOG) == []


@pytest.mark.parametrize("line", [
    'Error: RHS "v(nonexist)" invalid',
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node",
    "bogus_command: no such command available in ngspice",
    "tran simulation(s) aborted",
])
def test_failed_log_lines(line):
    print(f"the log line '{line}' marks a failed run")
    assert vcofirst.run_failures(CLEAN_LOG + line + "\n") == [line]


def test_recovered_warnings_do_not_fail():
    print("gmin stepping and a singular-matrix warning that ngspice recovers from leave the run standing")
    log = CLEAN_LOG + ("Note: Starting dynamic gmin stepping\n"
                       "Warning: singular matrix:  check node xdut.c1_ms\n"
                       "Note: Dynamic gmin stepping completed\n")
    assert vcofirst.run_failures(log) == []


def test_margin_runs_both_decks(bench, capsys):
    print("the margin runner writes both decks, passes the VCO's frequency and prints the figure")
    margin_folder(bench)
    code, figures, error = run(["margin"], capsys)
    assert code == 0, error
    assert float(figures["div_over_vco"]) == pytest.approx(1.21, abs=1e-5)
    top = (bench / "top.sp").read_text().splitlines()
    clocked = (bench / "clocked.sp").read_text().splitlines()
    assert top[1:3] == [f".include {bench.parent / 'header.spice'}", f".include {bench.parent / 'cells.spice'}"]
    assert "XVCO VDD 0 IBIAS VDD CLKV pll_vco" in top
    assert not any(line.startswith("XVCO") for line in clocked)
    assert "XDIV CLK P0 P1 P2 P3 FB VDD 0 pll_div" in clocked
    (fvco,) = [float(line.split("=")[1]) for line in clocked if line.startswith(".param fvco")]
    assert fvco == pytest.approx(1.0e9, rel=1e-3)


def test_margin_first_runs_its_own_deck(bench, capsys):
    print("the margin_first runner clocks the first cell and prints its figure")
    first_folder(bench)
    code, figures, error = run(["margin_first"], capsys)
    assert code == 0, error
    assert float(figures["first_over_vco"]) == pytest.approx(1.6, abs=1e-5)
    assert any("div23_l" in line for line in (bench / "clocked.sp").read_text().splitlines())


def test_failed_vco_run_stops_the_bench(bench, capsys, monkeypatch):
    print("an error in the VCO's run fails the bench before the divider runs")
    margin_folder(bench)
    monkeypatch.setenv("FAKE_LOG", CLEAN_LOG + "Error: no such vector clkv\n")
    code, figures, error = run(["margin"], capsys)
    assert code == 1
    assert figures == {}
    assert "top.sp failed" in error
    assert not (bench / "clocked.sp").exists()


def test_missing_vco_record_fails(bench, capsys):
    print("a VCO run that writes no record fails the bench")
    margin_folder(bench)
    (bench / "vco").unlink()
    code, _, error = run(["margin"], capsys)
    assert code == 1
    assert "no such record" in error


def test_stalled_vco_fails(bench, capsys):
    print("a VCO whose CLK does not swing gives no frequency to clock the divider from")
    margin_folder(bench)
    vco = bench / "vco"
    lines = vco.read_text().splitlines()
    vco.write_text("\n".join([lines[0]] + [" ".join(line.split()[:1] + ["0.0", "1.08"]) for line in lines[1:]]) + "\n")
    code, _, error = run(["margin"], capsys)
    assert code == 1
    assert "gives no frequency" in error


def test_missing_environment_fails(bench, capsys, monkeypatch):
    print("a run without SIGNOFF_NETLIST fails")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    code, _, error = run(["margin"], capsys)
    assert code == 1
    assert "SIGNOFF_NETLIST not set" in error


@pytest.mark.parametrize("argv", [[], ["div"], ["margin", "margin_first"]])
def test_usage(argv, capsys):
    print(f"arguments {argv} print the usage")
    code, _, error = run(argv, capsys)
    assert code == 2
    assert "usage" in error


def test_first_deck_factors_match_the_measure():
    print("the margin_first deck clocks the first cell at the factors that the measure reads")
    lines = open(vcofirst.BENCHES["margin_first"]).read().splitlines()
    (loop,) = [line for line in lines if line.startswith("foreach factor ")]
    assert loop.split()[2:] == divmeasure.FIRST_FACTORS
