"""Magic device generation tests"""

import klayout.db as db
import pytest

from bhilo import magic

NFET = magic.Drawing("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.35, 2)
PFET = magic.Drawing("sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.5, 1)


def test_draws_each_device_once(tmp_path):
    print("drawing an nfet and a pfet, the nfet listed twice")
    files = magic.draw([NFET, PFET, NFET], tmp_path)
    assert set(files) == {NFET, PFET}
    assert (tmp_path / "devices.tcl").read_text().count("magic::gencell") == 2
    for drawing, path in files.items():
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(drawing.cell)
        assert top is not None and not top.bbox().empty()
        assert (tmp_path / f"{drawing.cell}.mag").is_file()
    assert not any((tmp_path / "home").iterdir())


def test_cell_names_differ():
    print("devices that differ in any size get their own cell")
    sizes = [NFET, magic.Drawing(NFET.model, 1.0, 0.35, 4), magic.Drawing(NFET.model, 1.0, 0.5, 2),
             magic.Drawing(NFET.model, 2.0, 0.35, 2), PFET]
    assert len({drawing.cell for drawing in sizes}) == len(sizes)


def test_script_sets_parameters():
    print("the script sets the finger count and drops the guard ring")
    text = magic.script([NFET])
    assert "dict set params nf 2" in text and "dict set params guard 0" in text
    assert "dict set params w 1" in text and "dict set params l 0.35" in text


def test_wrong_kit(tmp_path):
    print("an unknown kit (nokit) must fail")
    with pytest.raises(magic.MagicError, match="unknown kit"):
        magic.draw([NFET], tmp_path, kit="nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_missing(tmp_path, monkeypatch, value):
    print(f"PDK_ROOT {'unset' if value is None else 'empty'} must fail")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(magic.MagicError, match="PDK_ROOT is not set"):
        magic.draw([NFET], tmp_path)


def test_pdk_root_without_kit(tmp_path, monkeypatch):
    print("a PDK_ROOT that holds no sky130A must fail")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(magic.MagicError, match="no Magic startup file"):
        magic.draw([NFET], tmp_path / "out")


def test_wrong_model(tmp_path):
    print("a model the generators don't know must fail")
    with pytest.raises(magic.MagicError, match="magic failed"):
        magic.draw([magic.Drawing("sky130_fd_pr__nokit", 1.0, 0.35, 1)], tmp_path)


@pytest.mark.parametrize("w, l, nf", [("garbled", 0.35, 1), (1.0, 0.0, 1), (1.0, 0.35, 0), (1.0, 0.35, 1.5)])
def test_garbled_size(w, l, nf):
    print(f"a garbled size must fail: w={w} l={l} nf={nf}")
    with pytest.raises(magic.MagicError):
        magic.Drawing(NFET.model, w, l, nf)


def test_nothing_to_draw(tmp_path):
    print("an empty device list must fail")
    with pytest.raises(magic.MagicError, match="no devices"):
        magic.draw([], tmp_path)


def test_magic_missing(tmp_path, monkeypatch):
    print("a missing magic must fail")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.draw([NFET], tmp_path)
