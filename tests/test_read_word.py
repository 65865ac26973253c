import importlib.util
import os
import time

import pytest

from tatrom.image import ROOT

spec = importlib.util.spec_from_file_location("read_word", ROOT / "scripts" / "read_word.py")
read_word = importlib.util.module_from_spec(spec)
spec.loader.exec_module(read_word)


def tree(tmp_path, stale=None, foreign=None):
    for cell in read_word.CELLS:
        (tmp_path / "build" / "xschem").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "xschem" / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    old = time.time() - 100
    for cell in read_word.DRAWN:
        (tmp_path / "build" / "layout").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "pex").mkdir(parents=True, exist_ok=True)
        layout = tmp_path / "build" / "layout" / f"{cell}.gds"
        layout.write_bytes(b"gds")
        extracted = tmp_path / "build" / "pex" / f"{cell}.spice"
        name = foreign if cell == "latch" and foreign else cell
        extracted.write_text(f"* {name}, extracted by Magic\n.subckt {cell}\n.ends\n")
        for path in (layout, tmp_path / "build" / "xschem" / f"{cell}.spice"):
            os.utime(path, (old, old))
        if cell == stale:
            os.utime(extracted, (old - 100, old - 100))
    return tmp_path


def test_drawn_blocks_come_from_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(read_word, "ROOT", tree(tmp_path))
    chosen = read_word.netlists()
    for cell in read_word.DRAWN:
        assert chosen[cell] == (tmp_path / "build" / "pex" / f"{cell}.spice", "extracted")
    for cell in set(read_word.CELLS) - set(read_word.DRAWN):
        assert chosen[cell] == (tmp_path / "build" / "xschem" / f"{cell}.spice", "schematic")


def test_a_stale_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(read_word, "ROOT", tree(tmp_path, stale="conveyor"))
    with pytest.raises(SystemExit):
        read_word.netlists()


def test_a_missing_or_foreign_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(read_word, "ROOT", tree(tmp_path, foreign="colmux4"))
    with pytest.raises(SystemExit):
        read_word.netlists()
    (tmp_path / "build" / "pex" / "latch.spice").unlink()
    with pytest.raises(SystemExit):
        read_word.netlists()
