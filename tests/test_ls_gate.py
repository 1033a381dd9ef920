"""The level shifter deck's gate measurement on known CLK waveforms."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")

T = 250e-9
VDD = 1.8
TSTOP = 1.99e-6


def measurement():
    """The deck's control lines from the shortest-phase search to the end."""
    text = (ROOT / "benches" / "ls.sp").read_text()
    start = text.index("* Find each copy's shortest CLK phase")
    return text[start:text.index(".endc", start)]


def clock(stop, runt=None, end_high=False):
    """PWL of a 4 MHz CLK from 1 us, with an optional short last high phase, low after stop."""
    points, t = [(0, 0)], 1e-6
    while t + T <= stop:
        points += [(t, 0), (t + 1e-9, VDD), (t + T / 2, VDD), (t + T / 2 + 1e-9, 0)]
        t += T
    if runt:
        points += [(t, 0), (t + 1e-9, VDD), (t + runt, VDD), (t + runt + 1e-9, 0)]
        t += T
    if end_high:
        points += [(t, 0), (t + 1e-9, VDD)]
    return "pwl(" + " ".join(f"{a:.4e} {b}" for a, b in points) + ")"


def run(tmp_path, clocks):
    lines = ["* gate measurement"]
    lines += [f"V{k} clk{k} 0 {wave}" for k, wave in enumerate(clocks)]
    lines += [".control", "tran 0.1n 3.6u 0 1n", f"let vh = {VDD / 2}", f"let tper = {T}",
              measurement(), ".endc", ".end"]
    deck = tmp_path / "gate.sp"
    deck.write_text("\n".join(lines) + "\n")
    proc = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    out = proc.stdout + proc.stderr
    figures = {m.group(1): float(m.group(2))
               for m in re.finditer(r"^(min_phase_ratio|clk_end_v) = (\S+)", out, re.MULTILINE)}
    return figures, out


def copies(runts=None, high=None):
    runts = runts or {}
    return [clock(TSTOP + k * T / 8 + T / 2, runts.get(k), k == high) for k in range(8)]


def test_regular_clock(tmp_path):
    figures, _ = run(tmp_path, copies())
    assert figures["min_phase_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["clk_end_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("runts", [{2: 20e-9, 6: 40e-9}, {2: 40e-9, 6: 20e-9}])
def test_shortest_phase_in_either_order(tmp_path, runts):
    figures, _ = run(tmp_path, copies(runts))
    assert figures["min_phase_ratio"] == pytest.approx(20e-9 / (T / 2), rel=0.02)


def test_clock_left_high(tmp_path):
    figures, _ = run(tmp_path, copies(high=4))
    assert figures["clk_end_v"] == pytest.approx(VDD, rel=1e-3)


def test_missing_copy_is_an_error(tmp_path):
    _, out = run(tmp_path, copies()[:7])
    assert re.search(r"^Error: .*v\(clk7\)", out, re.MULTILINE)
