"""The netlist that `make run` and the Python benches simulate: the drawn blocks as extracted."""
import re
from pathlib import Path

import pytest

from sylrosc import spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def extracted(tmp_path, monkeypatch):
    for cell in ("sylrosc_ring", "sylrosc_ls"):
        (tmp_path / f"{cell}.spice").write_text(f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends\n")
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    return tmp_path


def test_drawn_blocks_come_extracted_and_first(extracted):
    print("checking the block list against the models configuration")
    nets = spice.netlists()
    kinds = {cell: kind for cell, kind, _ in nets}
    assert kinds["sylrosc_ring"] == "extracted"
    assert kinds["sylrosc_ls"] == "extracted"
    assert kinds["sylrosc_ldo"] == "schematic"
    assert dict((c, p) for c, _, p in nets)["sylrosc_ring"] == extracted / "sylrosc_ring.spice"
    first_schematic = min(i for i, (_, kind, _) in enumerate(nets) if kind == "schematic")
    assert all(kind == "extracted" for _, kind, _ in nets[:first_schematic])
    assert all(kind == "schematic" for _, kind, _ in nets[first_schematic:])


def test_make_run_deck_holds_the_extracted_ring(extracted):
    print("building the trim bench's preamble at tt")
    text = spice.preamble("tt")
    includes = re.findall(r"^\.include (.*)$", text, re.MULTILINE)
    assert str(extracted / "sylrosc_ring.spice") in includes
    assert str(ROOT / "cells" / "sylrosc_ring.spice") not in includes
    assert str(ROOT / "cells" / "sylrosc_ls.spice") not in includes
    assert includes.index(str(extracted / "sylrosc_ring.spice")) < includes.index(str(ROOT / "cells" / "sylrosc_stage.spice"))


def test_make_run_extracts_first():
    print("reading the Makefile's run target")
    make = (ROOT / "Makefile").read_text()
    deps = re.search(r"^run:(.*)$", make, re.MULTILINE).group(1).split()
    assert "extract" in deps
    analog = re.search(r"^ANALOG :=(.*)$", make, re.MULTILINE).group(1).split()
    assert "signoff/sylrosc_ring.toml" in analog and "signoff/sylrosc_ls.toml" in analog


def test_missing_extraction_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path / "none")
    with pytest.raises(spice.InputError, match="make extract"):
        spice.netlists()


def test_signoff_netlist_described(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench trim\n* sylrosc_ring, extracted by Magic\n.subckt sylrosc_ring\n.ends\n"
                     "* sylrosc_ldo\n.subckt sylrosc_ldo\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    line = spice.describe_netlist()
    assert "sylrosc_ring extracted" in line and "sylrosc_ldo schematic" in line
    cells.unlink()
    with pytest.raises(spice.SimError):
        spice.describe_netlist()
