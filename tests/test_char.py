"""The characterisation's extraction (sylrosc/char.py) on known networks, the square-law ring of
the second review's case 1, the quasi-static ring with the state's capacitance, the carving of a
flat ring, and the error paths of `python3 -m sylrosc.predict` and the char bench.

ngspice runs small linear or level-1 netlists from tests/cases/; no kit is needed.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sylrosc import char, predict, spice

CASES = Path(__file__).resolve().parent / "cases"
LINEAR = f".include {CASES / 'char_linear.spice'}\n"
SQUARE = f".include {CASES / 'char_square_law.spice'}\n"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def rel(a: float, b: float) -> float:
    return abs(a / b - 1)


def static(tmp_path, dut, pre=LINEAR, n=9):
    pts = char.static_points([27], [1.0], n)
    return char.sweep(pre, dut, pts, tmp_path, dut, null=True)


def phase(tmp_path, dut, pre=LINEAR, m=8):
    pts = char.phase_points([27], [1.0], m)
    return char.sweep(pre, dut, pts, tmp_path, dut + "_ph", null=False)


def test_parallel_rc(tmp_path):
    """(a) 100 kohm || 20 fF (input 3 fF, loaded by a copy): G and Co within 0.5 %."""
    for pts in (static(tmp_path, "lin_rc"), phase(tmp_path, "lin_rc")):
        assert all(p.ok for p in pts), [p.why for p in pts if not p.ok]
        for p in pts:
            assert rel(p.g, 10e-6) < 0.005 and rel(p.g_noload, 10e-6) < 0.005
            assert rel(p.co_noload, 20e-15) < 0.005
            assert rel(p.co, 23e-15) < 0.005          # own 20 fF plus the load's 3 fF
    pts = static(tmp_path, "lin_rc")
    assert all(abs(p.ipin) < 1e-11 for p in pts)
    # the null loop found the input: 50 uS (vin - 0.5) + vout/100k = 0
    for p in pts:
        assert abs(p.vin - (0.5 - p.vout / 5)) < 1e-4


def test_transconductor(tmp_path):
    """(b) VCCS 50 uS with 3 fF at the input: gm and Cin within 0.5 %."""
    for p in static(tmp_path, "lin_rc") + phase(tmp_path, "lin_rc"):
        assert rel(p.gm, 50e-6) < 0.005
        assert rel(p.cin, 3e-15) < 0.005


def test_negative_conductance(tmp_path):
    """(c) 50 kohm against -25 uS: G = -5 uS, recovered per point and in the static average."""
    pts = static(tmp_path, "lin_neg")
    assert all(p.ok for p in pts), [p.why for p in pts if not p.ok]
    for p in pts:
        assert rel(p.g, -5e-6) < 0.005
        assert rel(p.co_noload, 15e-15) < 0.005
    (e,) = char.static_estimates(pts)
    assert rel(e.g, -5e-6) < 0.005
    assert e.f < 0              # a negative mean G gives no frequency: the caller must see it


def test_loaded_stages_no_double_count(tmp_path):
    """(d) R1: a stage (Cout 10 fF) loaded by a copy (Cin 6 fF): Co = 16 fF, the load once, never
    Co(with load) + Cin = 22 fF; Co(with) - Co(without) equals Cin."""
    pts = static(tmp_path, "lin_stage")
    assert all(p.ok for p in pts), [p.why for p in pts if not p.ok]
    (e,) = char.static_estimates(pts)
    assert rel(e.co, 16e-15) < 0.005
    assert rel(e.extra["dco_mean"], e.extra["cin_mean"]) < 0.005
    assert rel(e.g, 5e-6) < 0.005
    f = math.tan(math.pi / 13) * 5e-6 / (2 * math.pi * 16e-15)
    assert rel(e.f, f) < 0.005
    ph = char.phase_estimates(phase(tmp_path, "lin_stage"))
    for e in ph:
        assert rel(e.co, 16e-15) < 0.005


def test_rejects_unnulled_pin(tmp_path):
    """A network with no transconductance cannot null its pin: every point is rejected for its
    pin current, and the average refuses to run."""
    pts = static(tmp_path, "pure_rc", n=5)
    assert not any(p.ok for p in pts)
    assert all("pin current" in p.why for p in pts)
    with pytest.raises(spice.SimError):
        char.static_estimates(pts)


def test_rejects_stepped_op(tmp_path):
    """A point whose operating point needed gmin stepping is rejected (noopiter forces it)."""
    pts = static(tmp_path, "lin_rc", pre=".option noopiter\n" + LINEAR, n=3)
    assert not any(p.ok for p in pts)
    assert all("gmin stepping" in p.why for p in pts), [p.why for p in pts]


# ---- the second review's case 1: a square-law inverter ring of known frequency ------------------

@pytest.fixture(scope="module")
def square_law(tmp_path_factory):
    d = tmp_path_factory.mktemp("sq")
    ring = char.ring_frequency(SQUARE, "sq_inv", [27], [1.0], d, "ring", f_min=10e6)[(27, 1.0)]
    ests = {e.method: e for e in char.characterise(SQUARE, "sq_inv", [27], [1.0], d, "sq")}
    return ring, ests


def test_square_law_ring_transient(square_law):
    """13 level-1 inverters, B = 100 uA/V^2, 25 fF a stage, 1 V: the ring runs at ~34 MHz
    (34.2 MHz: stage delay 1.12 ns = 4.5 C/B, the review's '3 to 4 C/B')."""
    ring, _ = square_law
    assert 25e6 < ring < 45e6


def test_square_law_static_is_low(square_law):
    """Case 1 confirmed: the static-curve average predicts about 9x low (measured 0.107 of the
    transient); recorded here as a band, not a pass of the method."""
    ring, e = square_law
    assert 0.05 < e["static"].f / ring < 0.2


def test_square_law_phase_average(square_law):
    """The review's suggested fix (small-signal G averaged over phase): 1.49x high, recorded."""
    ring, e = square_law
    assert 1.2 < e["phase"].f / ring < 1.8


def test_square_law_harmonic_balance(square_law):
    """Harmonic balance of the pinned points' currents on the sinusoidal trajectory (hb):
    1.09x, recorded (on the Schmitt stage it is 1.3-1.7x: its waveform is far from a sine)."""
    ring, e = square_law
    assert 0.9 < e["hb"].f / ring < 1.3


def test_square_law_one_co(square_law):
    """The earlier quasi-static model with one mean Co (qs1): within 5 % of the transient
    (measured 1.000), grid-halving change under 1 %."""
    ring, e = square_law
    assert 0.95 < e["qs1"].f / ring < 1.05
    assert e["qs1"].halving_pct < 1.0


def test_square_law_dc_gain(square_law):
    """The gain check at the ring's own DC point (vin = vout = 0.5 V): from the static curve and
    from the current table it agrees and exceeds 1/cos(pi/13)."""
    _, e = square_law
    st, qs = e["static"].extra, e["qs1"].extra
    assert abs(st["v_dc"] - 0.5) < 1e-3 and abs(qs["v_dc"] - 0.5) < 1e-3
    assert rel(qs["gm_dc"], st["gm_dc"]) < 0.02
    assert st["gain_dc"] > char.gain_needed() and qs["gain_dc"] > char.gain_needed()


# ---- the state's capacitance matrix -----------------------------------------------------------

GRID = f".include {CASES / 'char_grid.spice'}\n"
NODES3 = ["n1", "n2", "y"]


def miller_parts(rest=""):
    text = (CASES / "char_grid.spice").read_text()
    return char.parts_of(text, "lin_miller", NODES3, rest)


def test_grid_linear_miller(tmp_path):
    """Every table of the grid on a linear stage with a Miller capacitor, and the rest's matrix
    from its capacitors (4 fF on n1, 1 fF from n1 to n2, 12 fF on y)."""
    rest = "C0 n1 vss 4f\nC1 n1 n2 1f\nC2 y vss 12f"
    (g,) = char.grids(GRID, miller_parts(rest), [(27.0, 1.0)], tmp_path, "g", npts=3)
    for tab, want in ((g.co, 12e-15), (g.cin, 8e-15), (g.cya, -2e-15), (g.cay, -2e-15),
                      (g.g, 5e-6), (g.gm, 40e-6)):
        assert np.allclose(tab, want, rtol=2e-3), (tab, want)
    vin, vout = np.meshgrid(g.v, g.v, indexing="ij")
    assert np.allclose(g.i, -vout / 200e3 - 40e-6 * (vin - 0.5), atol=1e-12)
    w = np.array([[5, -1, 0], [-1, 1, 0], [0, 0, 12]]) * 1e-15
    assert np.allclose(g.w, w, atol=1e-19)


def switch_ring(co_of_vout, rail=1.0, i0=1e-6, m=33, c_in=0.0, cm=0.0):
    """A ring of current switches: I0 into the output while the input is below rail/2, out of it
    above, falling to nothing near each rail. Each output swings rail to rail at I0/C long before
    the next edge, so the ring runs at I0 / (N mean(C) rail) whatever the shape of C(v): a delay is
    half a swing's charge over I0. cm: a Miller capacitor from each stage's input to its output."""
    v = np.linspace(0, rail, m)
    vin, vout = np.meshgrid(v, v, indexing="ij")
    up = 0.5 * (1 - np.tanh((vin - rail / 2) / (0.03 * rail)))
    eps = 0.03 * rail
    cur = i0 * (up * (1 - np.exp(-(rail - vout) / eps)) - (1 - up) * (1 - np.exp(-vout / eps)))
    co = co_of_vout(vout)
    zero = np.zeros_like(co)
    return char.Ring(v, cur, v, co + cm, zero + c_in + cm, zero - cm, zero - cm, np.zeros((13, 13)), rail)


def f_switch(c):
    return 1e-6 / (13 * c * 1.0)


@pytest.fixture(scope="module")
def switch_rings():
    """The switch rings of the tests below, integrated together (one call, a few seconds)."""
    v = np.linspace(0, 1.0, 33)
    vin, _ = np.meshgrid(v, v, indexing="ij")
    rings = {
        "constant": switch_ring(lambda x: 0 * x + 20e-15),
        "rising": switch_ring(lambda x: (10 + 20 * x) * 1e-15),
        "falling": switch_ring(lambda x: (30 - 20 * x) * 1e-15),
        # 10 fF at the output, and 0-20 fF as the next stage's input, rising with that input
        "split": switch_ring(lambda x: 0 * x + 10e-15, c_in=20e-15 * vin),
        "miller": switch_ring(lambda x: 0 * x + 16e-15, cm=2e-15),
    }
    f = char.ring_matrix_many(list(rings.values()), cycles=2, skip=1, rtol=1e-4)
    return dict(zip(rings, f)), rings


def test_constant_c_matches_one_co_model(switch_rings):
    """With a constant C and no coupling, the matrix model is the one-Co model, and both give
    the switch ring's I0 / (N C rail)."""
    f, rings = switch_rings
    p = rings["constant"]
    (f_one,) = char.ring_qs_many([(p.vi, p.i, 20e-15, 1.0)], cycles=2, skip=1)
    assert rel(f["constant"], f_one) < 5e-3
    assert rel(f["constant"], f_switch(20e-15)) < 0.03


def test_state_dependent_c_both_orders(switch_rings):
    """C rising with vout (10 to 30 fF) and falling (30 to 10 fF), mean 20 fF both: the same
    frequency, I0 / (N mean(C) rail), either way, and the same again with half of it on the next
    stage's input side as a function of that stage's input. A table read on the wrong axis, or
    the input side put on the wrong node, would see only 10 or 30 fF."""
    f, _ = switch_rings
    for case in ("rising", "falling", "split"):
        assert rel(f[case], f_switch(20e-15)) < 0.03, case
    assert rel(f["rising"], f["falling"]) < 5e-3


def test_miller_coupling_known_answer(switch_rings):
    """A Miller capacitor Cm on every stage: while a node makes half its swing one neighbour swings
    the other way and the other stands, so the node carries C + 2 Cm to ground plus Cm against the
    moving neighbour, C + 3 Cm in all. With the coupling's sign reversed it would be C + Cm."""
    f, _ = switch_rings
    assert rel(f["miller"], f_switch(16e-15 + 3 * 2e-15)) < 0.03


def test_square_law_matrix_model(square_law, tmp_path):
    """qs on the square-law ring from its grid: Co 20 fF and Cin 5 fF read back, within 3 % of the
    transient, grid-halving change under 1 %."""
    ring, _ = square_law
    parts = char.parts_of((CASES / "char_square_law.spice").read_text(), "sq_inv",
                          [f"r{k}" for k in range(1, 14)])
    (e,) = char.qs_estimates(SQUARE, parts, [27], [1.0], tmp_path, "sq")
    assert 0.97 < e.f / ring < 1.03
    assert e.halving_pct < 1.0
    assert rel(e.co, 25e-15) < 0.005
    assert predict.METHOD == "qs"


def test_paper_estimate_linear(tmp_path):
    """The supply-swept estimate on the linear Miller stage, which does not change with the
    supply: Co = 12 + 8 fF (+3 fF of wire), Ro = 200 kohm, gm.Ro = 8."""
    e = char.paper_estimate(GRID, miller_parts(), 27.0, 1.0, tmp_path, "paper", wire=3e-15, steps=4)
    assert rel(e.co, 23e-15) < 2e-3
    assert rel(e.extra["ro"], 200e3) < 2e-3
    assert rel(e.extra["gain"], 8.0) < 2e-3
    assert rel(e.f, math.tan(math.pi / 13) / (2 * math.pi * 200e3 * 23e-15)) < 2e-3


def test_carve_flat_ring():
    """The middle stage of a flat three-stage ring: its two devices on a, y, m, vss; capacitors on
    its inner net kept, the one to a net outside the stage grounded on both sides."""
    loop = [("x1", "y", "n1"), ("x2", "n1", "n2"), ("x3", "n2", "y")]
    parts = char.carve((CASES / "char_flat_ring.spice").read_text(), schematic=loop)
    assert parts.picked == "x2" and parts.nodes == ["n1", "n2", "y"]
    body = parts.stage.splitlines()
    assert body[0] == f".subckt {char.CARVED} a y rail vss"
    assert "X2 y a m vss tdev" in body and "X3 m a vss vss tdev" in body
    assert "C2 m a 3e-16" in body and "C3 m y 2e-16" in body
    assert "C4 m vss 5e-17" in body and "C5 m rail 7e-17" in body
    rest = parts.rest.splitlines()
    assert rest[0] == f".subckt {char.REST} n1 n2 y rail vss run"
    assert "X6 n1 run vss vss tdev" in rest and "C1 n1 n2 1e-15" in rest
    assert any(r.split()[1:] == ["y", "vss", "5e-17"] for r in rest)
    assert not any(r.startswith(("X0", "X2", "C2")) for r in rest)


def test_carve_refuses_bad_rings():
    text = (CASES / "char_flat_ring.spice").read_text()
    loop = [("x1", "y", "n1"), ("x2", "n1", "n2"), ("x3", "n2", "y")]
    with pytest.raises(spice.InputError, match="no devices found for stage"):
        char.carve(text.replace("x3_m", "q3"), schematic=loop)
    with pytest.raises(spice.InputError, match="no subcircuit"):
        char.carve(text.replace(".subckt sylrosc_ring", ".subckt other"), schematic=loop)
    with pytest.raises(spice.InputError, match="do not close"):
        char.ring_schematic(text=".subckt sylrosc_ring rail vss run y\nX1 y n1 rail vss sylrosc_stage\n"
                                 "X2 n1 n2 rail vss sylrosc_stage\n.ends\n")


def test_read_raw_garbled(tmp_path):
    (g,) = char.grids(GRID, miller_parts(), [(27.0, 1.0)], tmp_path, "g", npts=2)
    raw = tmp_path / "g_ac.raw"
    text = raw.read_text()
    (tmp_path / "cut.raw").write_text(text[:-300])
    with pytest.raises(spice.SimError):
        char.read_raw(tmp_path / "cut.raw")
    (tmp_path / "junk.raw").write_text("not a raw file\n")
    with pytest.raises(spice.SimError):
        char.read_raw(tmp_path / "junk.raw")
    with pytest.raises(spice.SimError):
        char.read_raw(tmp_path / "none.raw")


# ---- error paths -------------------------------------------------------------------------------

def test_unknown_corner(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert predict.main(["--corner", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "rails.txt").exists()
    with pytest.raises(spice.InputError):
        spice.preamble("nokit")


def test_missing_extraction(capsys, monkeypatch, tmp_path):
    from sylrosc import drawn
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(drawn, "EXTRACTED", tmp_path / "none")
    assert predict.main(["--corner", "tt", "--out", str(tmp_path)]) == 2
    assert "make extract" in capsys.readouterr().err
    assert not (tmp_path / "rails.txt").exists()


def test_missing_kit(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert predict.main(["--corner", "tt", "--out", str(tmp_path)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "rails.txt").exists()
    with pytest.raises(spice.InputError):
        spice.preamble("tt")


def test_failed_simulation_exit_1(capsys, monkeypatch, tmp_path):
    """A failed simulation gives exit 1 and writes no rails."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    # a made-up kit folder passes the kit check, so the planted failure is what stops the run
    (tmp_path / "kit" / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    def boom(*args):
        raise spice.SimError("planted failure")
    monkeypatch.setattr(predict, "predict_corner", boom)
    assert predict.main(["--corner", "tt", "--schematic", "--out", str(tmp_path)]) == 1
    assert "planted failure" in capsys.readouterr().err
    assert not (tmp_path / "rails.txt").exists()


def test_charbench_missing_netlist(capsys, monkeypatch, tmp_path):
    """Run as the sign-off tool runs it, with a netlist that is not there: exit 1, no figures."""
    from sylrosc import charbench
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert charbench.main(["--out", str(tmp_path / "run")]) == 1
    cap = capsys.readouterr()
    assert "cells.spice" in cap.err and "err_pct" not in cap.out


def test_charbench_unknown_corner(capsys, monkeypatch, tmp_path):
    from sylrosc import charbench
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert charbench.main(["--corner", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown corner 'nokit'" in capsys.readouterr().err
