"""The characterisation's extraction (sylrosc/char.py) on known networks, the square-law ring of
the second review's case 1, and the error paths of `python3 -m sylrosc.predict`.

ngspice runs small linear or level-1 netlists from tests/cases/; no kit is needed.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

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


def test_square_law_project_method(square_law):
    """The method `make predict` uses (qs: the quasi-static 13-stage ring model on the stage's
    static current table, Co from the AC sweep): within 5 % of the transient (measured 1.000),
    grid-halving change under 1 %."""
    ring, e = square_law
    assert 0.95 < e["qs"].f / ring < 1.05
    assert e["qs"].halving_pct < 1.0
    assert predict.METHOD == "qs"


def test_square_law_dc_gain(square_law):
    """The gain check at the ring's own DC point (vin = vout = 0.5 V): from the static curve and
    from the current table it agrees and exceeds 1/cos(pi/13)."""
    _, e = square_law
    st, qs = e["static"].extra, e["qs"].extra
    assert abs(st["v_dc"] - 0.5) < 1e-3 and abs(qs["v_dc"] - 0.5) < 1e-3
    assert rel(qs["gm_dc"], st["gm_dc"]) < 0.02
    assert st["gain_dc"] > char.gain_needed() and qs["gain_dc"] > char.gain_needed()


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
