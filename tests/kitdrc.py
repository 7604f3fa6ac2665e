"""Kit DRC of a built GDS for the tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.rdb as rdb


def kit():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return Path(pdk) / "sky130A" / "libs.tech"


def klayout_errors(gds, cell, folder):
    """Items that the kit's KLayout deck reports on one cell, by rule."""
    deck = kit() / "klayout" / "drc" / "sky130A_mr.drc"
    assert deck.is_file(), f"{deck} is missing"
    assert shutil.which("klayout"), "klayout is not installed"
    report = Path(folder) / f"{cell}.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={cell}", "-rd", "thr=1", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert report.is_file(), f"the KLayout deck wrote no {report}"
    database = rdb.ReportDatabase("drc")
    database.load(str(report))
    errors = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        errors[rule] = errors.get(rule, 0) + 1
    return errors


def magic_errors(gds, cell, folder):
    """Count of errors in Magic's full rules on one cell."""
    rcfile = kit() / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    assert shutil.which("magic"), "magic is not installed"
    script = Path(folder) / f"{cell}_drc.tcl"
    script.write_text(
        "crashbackups stop\n"
        "drc off\n"
        f"gds read {gds}\n"
        f"load {cell}\n"
        "select top cell\n"
        "expand\n"
        "drc style drc(full)\n"
        "box grow center 10um\n"
        "drc check\n"
        "drc catchup\n"
        "puts \"bhilo-drc-count [drc list count total]\"\n"
        "quit -noprompt\n")
    home = Path(folder) / "home"
    home.mkdir(exist_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                            env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=900)
    match = re.search(r"^bhilo-drc-count (\d+)", result.stdout, re.M)
    assert match, f"magic printed no error count: {result.stdout[-2000:]} {result.stderr[-2000:]}"
    return int(match.group(1))


def kit_errors(gds, cell, folder):
    """KLayout's items by rule and Magic's error count of one cell, printed as they come."""
    errors = klayout_errors(gds, cell, folder)
    count = magic_errors(gds, cell, folder)
    print(f"{cell}: KLayout {errors}, Magic {count}")
    return errors, count
