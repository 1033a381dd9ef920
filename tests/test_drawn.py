"""Extracted stage and ring: capacitance sums and the ring's extra wire."""
from pathlib import Path

import pytest

from sylrosc import drawn, predict, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_spice_numbers():
    assert spice.number("1.5e-15") * 1e15 == pytest.approx(1.5)
    assert spice.number("2f") * 1e15 == pytest.approx(2.0)
    assert spice.number("3meg") == pytest.approx(3e6)
    assert spice.number("4m") == pytest.approx(4e-3)
    assert spice.number("5pF") * 1e12 == pytest.approx(5.0)
    for bad in ("", "f2", "1.2.3", "abc"):
        with pytest.raises(spice.SimError):
            spice.number(bad)


def test_node_caps_count_couplings_on_both_nets():
    caps = drawn.node_caps((CASES / "extracted_stage.spice").read_text())
    assert caps["a"] * 1e15 == pytest.approx(3.0)
    assert caps["y"] * 1e15 == pytest.approx(4.0)
    assert caps["rail"] * 1e15 == pytest.approx(3.0)


def test_wire_per_node_known_answer():
    # stage: a 3 fF, y 4 fF, so 7 fF a node; ring nodes 6, 7 and 17 fF: extra -1, 0 and +10
    stage = (CASES / "extracted_stage.spice").read_text()
    ring = (CASES / "extracted_ring3.spice").read_text()
    assert drawn.wire_per_node(stage, ring, ["n1", "n2", "y"]) * 1e15 == pytest.approx(3.0)


def test_wire_per_node_missing_net_fails():
    stage = (CASES / "extracted_stage.spice").read_text()
    ring = (CASES / "extracted_ring3.spice").read_text()
    with pytest.raises(spice.InputError, match="n7"):
        drawn.wire_per_node(stage, ring, ["n1", "n7", "y"])


def test_missing_extraction_is_an_input_error(monkeypatch, tmp_path):
    monkeypatch.setattr(drawn, "EXTRACTED", tmp_path)
    with pytest.raises(spice.InputError, match="make extract"):
        drawn.stage_cells()


def _corner(name, f_at_09):
    # f rising as rail^3 through f_at_09 at 0.9 V
    rails = [round(0.6 + 0.05 * k, 3) for k in range(13)]
    return {"name": name, "f": {(27, r): f_at_09 * (r / 0.9) ** 3 for r in rails}}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_ladder_range_is_one_sided(order):
    corners = {"slow": _corner("slow", 3.0e6), "fast": _corner("fast", 5.0e6)}
    results = [corners[n] for n in order]
    rails, step, _ = predict.ladder(results, "slow", (0.2, 0.2))
    mm = predict.MARGIN_MISMATCH
    # bottom: the fast corner at 4.00 MHz x 1.2 / mm; top: the slow one at 4.00 MHz x 1.2 x mm
    assert rails[0] == pytest.approx(0.9 * (4.8 / mm / 5.0) ** (1 / 3), rel=2e-3)
    assert rails[-1] == pytest.approx(0.9 * (4.8 * mm / 3.0) ** (1 / 3), rel=2e-3)
    lo_sym, _, _ = predict.ladder(results, "slow", (-0.2, 0.2))
    assert lo_sym[0] < rails[0]
