"""Extracted stage and ring for the characterisation."""
from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

from sylrosc import spice

EXTRACTED = spice.ROOT / "build" / "extracted"
STAGE = "sylrosc_stage_drawn"
WIRED = "sylrosc_stage_wired"
RING = "sylrosc_ring_drawn"


def _read(cell: str) -> str:
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise spice.InputError(f"no extracted netlist {path}: run `make extract` first "
                               "(the layout, then `signoff extract signoff/sylrosc_ring.toml`)")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{cell}\b", text, re.MULTILINE | re.IGNORECASE):
        raise spice.InputError(f"{path} holds no subcircuit {cell}")
    return text


def _renamed(text: str, old: str, new: str) -> str:
    text = re.sub(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", text, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends)\s+{old}\b", rf"\g<1> {new}", text, flags=re.MULTILINE | re.IGNORECASE)


def node_caps(text: str) -> dict[str, float]:
    """Total capacitance (F) on each net of an extracted netlist, couplings counted on both nets."""
    total: dict[str, float] = defaultdict(float)
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 4 and tok[0][0] in "cC":
            value = spice.number(tok[3])
            total[tok[1].lower()] += value
            total[tok[2].lower()] += value
    return dict(total)


def wire_per_node(stage_text: str, ring_text: str, loop: list[str]) -> float:
    """Mean capacitance (F) that the drawn ring adds on a loop node beyond one stage's output and
    the next stage's input as drawn alone: links, the loop wire and the clamp."""
    stage, ring = node_caps(stage_text), node_caps(ring_text)
    if "a" not in stage or "y" not in stage:
        raise spice.InputError("the extracted stage carries no capacitance on a or y")
    missing = [n for n in loop if n not in ring]
    if missing:
        raise spice.InputError(f"the extracted ring carries no capacitance on {', '.join(missing)}")
    return sum(ring[n] - stage["a"] - stage["y"] for n in loop) / len(loop)


def stage_cells() -> tuple[str, str, float]:
    """Subcircuit text of the drawn stage with the ring's mean extra wire on its output, the DUT's
    name, and that wire (F)."""
    from sylrosc import macro
    stage, ring = _read("sylrosc_stage"), _read("sylrosc_ring")
    extra = wire_per_node(stage, ring, macro.ring_loop())
    text = _renamed(stage, "sylrosc_stage", STAGE)
    text += (f"\n.subckt {WIRED} a y rail vss\nX1 a y rail vss {STAGE}\n"
             f"Cwire y vss {max(extra, 0.0):.4e}\n.ends {WIRED}\n")
    return text, WIRED, extra


def ring_cell() -> tuple[str, str]:
    """Subcircuit text of the drawn ring, renamed, and its name."""
    return _renamed(_read("sylrosc_ring"), "sylrosc_ring", RING), RING
