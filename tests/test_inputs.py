"""Bad input to the benches and the ladder generator: a clear message, a non-zero exit, nothing written."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sylrosc import ladder, spice

ROOT = Path(__file__).resolve().parent.parent


def bench(module, args, tmp_path, env_extra=None, drop=()):
    env = {k: v for k, v in __import__("os").environ.items() if not k.startswith("SIGNOFF_") and k not in drop}
    env.update(env_extra or {})
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", f"sylrosc.{module}", *args, "--out", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    return proc, out


@pytest.mark.parametrize("module", ["trim", "hold", "startup"])
def test_unknown_corner(module, tmp_path):
    extra = ["--code", "0"] if module == "startup" else []
    proc, out = bench(module, ["--corner", "nokit", *extra], tmp_path)
    assert proc.returncode == 2
    assert "unknown corner 'nokit'" in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("module,code", [("trim", "64"), ("trim", "-1"), ("startup", "64"), ("startup", "x"),
                                         ("startup", "1.5"), ("startup", "64.0")])
def test_code_out_of_range(module, code, tmp_path):
    proc, out = bench(module, ["--corner", "tt", "--code", code], tmp_path)
    assert proc.returncode == 2
    assert "outside 0-63" in proc.stderr or "whole number" in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("module,args,message", [
    ("startup", ["--corner", "nokit", "--code", "63", "--events", "ci"], "unknown corner 'nokit'"),
    ("startup", ["--corner", "tt", "--code", "63", "--events", "dip:1.9:10"], "a dip goes below VDD"),
    ("startup", ["--corner", "tt", "--code", "63", "--events", "dip:-0.1:10"], "lie in 0-1.98 V"),
    ("startup", ["--corner", "tt", "--code", "63", "--recover-us", "0"], "recovery time"),
    ("extremes", ["--corner", "nokit", "--temp", "125"], "unknown corner 'nokit'"),
    ("extremes", ["--corner", "tt", "--temp", "150"], "outside -40 to 125 C"),
])
def test_bad_events_and_extremes(module, args, message, tmp_path):
    print(f"{module} refused:", args)
    proc, out = bench(module, args, tmp_path)
    assert proc.returncode == 2
    assert message in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("module", ["trim", "hold", "startup"])
def test_missing_kit(module, tmp_path):
    extra = ["--code", "0"] if module == "startup" else []
    proc, out = bench(module, ["--corner", "tt", *extra], tmp_path, drop=("PDK_ROOT",))
    assert proc.returncode == 2
    assert "PDK_ROOT is not set" in proc.stderr
    proc, out = bench(module, ["--corner", "tt", *extra], tmp_path, env_extra={"PDK_ROOT": str(tmp_path / "nokit")})
    assert proc.returncode == 2
    assert "holds no sky130A kit" in proc.stderr
    assert not out.exists()


def test_code_bits():
    assert spice.code_bits(0) == [0] * 6
    assert spice.code_bits(37) == [1, 0, 0, 1, 0, 1]
    assert spice.code_bits(63) == [1] * 6
    for bad in (64, -1, 1.5, True, "3"):
        with pytest.raises(spice.InputError):
            spice.code_bits(bad)


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run("broken deck\nR1 a 0\n.end\n", tmp_path, "broken")


def test_failed_measure_is_an_error(tmp_path):
    deck = "failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n" \
           "meas tran t1 when v(a)=2 rise=1\necho \"t1 = $&t1\"\n.endc\n.end\n"
    with pytest.raises(spice.SimError):
        spice.figures(spice.run(deck, tmp_path, "meas"), ["t1"])


def rails_file(tmp_path, values):
    p = tmp_path / "rails.txt"
    p.write_text("# test rails\n" + "\n".join(f"{v:.5f}" for v in values) + "\n")
    return p


def test_ladder_rejects_bad_lists(tmp_path, capsys):
    good = [0.75 * (1.10 / 0.75) ** (k / 63) for k in range(64)]
    out = tmp_path / "ladder.spice"
    for bad in (good[:2], good[::-1], [0.5] + good[1:], good[:-1] + [1.5]):
        assert ladder.main(["--rails", str(rails_file(tmp_path, bad)), "--out", str(out)]) == 2
        assert "error" in capsys.readouterr().err
        assert not out.exists()


def test_ladder_keeps_hand_edits(tmp_path, capsys):
    good = [0.75 * (1.10 / 0.75) ** (k / 63) for k in range(64)]
    out = tmp_path / "ladder.spice"
    rails = str(rails_file(tmp_path, good))
    assert ladder.main(["--rails", rails, "--out", str(out)]) == 0
    edited = out.read_text().replace("w=0.35", "w=0.36", 1)
    out.write_text(edited)
    assert ladder.main(["--rails", rails, "--out", str(out)]) == 2
    assert out.read_text() == edited
    assert ladder.main(["--rails", rails, "--out", str(out), "--force"]) == 0
    assert out.read_text() != edited


def test_committed_ladder_is_the_generators():
    text = (ROOT / "cells" / "sylrosc_ladder.spice").read_text()
    assert ladder.is_generated_untouched(text)


GOOD_LOG = "t_first = 3e-06\nt_last = 5.5e-06\nivdd = -3e-06\nvrail = 0.9\nvprobe = 0.0358\nready_start = 1.8\n"
SHORT_LOG = ("meas tran tb when v(clk)=0.9 rise=11 td=3e-06 failed!\nt_first = 3e-06\n"
             "Error: &tb: no such variable.\n")


def test_short_run_is_rerun_longer(monkeypatch, tmp_path):
    """A code below 3 MHz runs once more with the longer stop time; the second log is judged."""
    from sylrosc import macro
    stops = []

    def fake(deck, folder, name):
        stops.append(deck)
        return SHORT_LOG if len(stops) == 1 else GOOD_LOG
    monkeypatch.setattr(macro, "ring_loop", lambda: ["y"] + [f"n{i}" for i in range(1, 13)])
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "* models and cells\n")
    monkeypatch.setattr(spice, "execute", fake)
    r = macro.simulate(0, 27.0, 1.8, 0.75, tmp_path, "tt")
    assert len(stops) == 2 and stops[0] != stops[1]
    assert abs(r.f_mhz - macro.CYCLES / 2.5) < 1e-9      # CYCLES cycles in 2.5 us


def test_nearby_frequency_sizes_the_first_stop(monkeypatch, tmp_path):
    """With a nearby run at 4.5 MHz the first stop holds the cycles at 0.9 of it, then 1 MHz."""
    from sylrosc import macro
    stops = []

    def fake(deck, folder, name):
        stops.append(float(re.search(r"^tran \S+ (\S+)$", deck, re.MULTILINE).group(1)))
        return SHORT_LOG if len(stops) == 1 else GOOD_LOG
    monkeypatch.setattr(macro, "ring_loop", lambda: ["y"] + [f"n{i}" for i in range(1, 13)])
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "* models and cells\n")
    monkeypatch.setattr(spice, "execute", fake)
    macro.simulate(34, 27.0, 1.8, 0.9, tmp_path, "tt", f_near_mhz=4.5)
    settle = macro.SETTLE_US * 1e-6
    assert stops[0] == pytest.approx(settle + (macro.CYCLES + 1.5) / (0.9 * 4.5e6), rel=1e-3)
    assert stops[1] == pytest.approx(settle + (macro.CYCLES + 1.5) / 1e6, rel=1e-3)


def test_settled_start_with_ready_low_fails(monkeypatch, tmp_path):
    """READY low at the settled start: the ready chain did not hold, so the run is void (design review R68)."""
    from sylrosc import macro
    monkeypatch.setattr(macro, "ring_loop", lambda: ["y"] + [f"n{i}" for i in range(1, 13)])
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "* models and cells\n")
    decks = []

    def fake(deck, folder, name):
        decks.append(deck)
        return GOOD_LOG.replace("ready_start = 1.8", "ready_start = 0.02")
    monkeypatch.setattr(spice, "execute", fake)
    with pytest.raises(spice.SimError, match="READY is low at the settled start"):
        macro.simulate(34, 27.0, 1.8, 0.9, tmp_path, "tt")
    # the deck sets the ready chain's latches
    assert "v(xdut.rdyv)=1.8000" in decks[0] and "v(xdut.xldo.n1)=0.0000" in decks[0]


def test_other_failure_is_not_rerun(monkeypatch, tmp_path):
    from sylrosc import macro
    calls = []

    def fake(deck, folder, name):
        calls.append(1)
        return "Error: unknown subckt sylrosc_ldo\n" + GOOD_LOG
    monkeypatch.setattr(macro, "ring_loop", lambda: ["y"] + [f"n{i}" for i in range(1, 13)])
    monkeypatch.setattr(spice, "preamble", lambda *args, **kwargs: "* models and cells\n")
    monkeypatch.setattr(spice, "execute", fake)
    with pytest.raises(spice.SimError):
        macro.simulate(0, 27.0, 1.8, 0.75, tmp_path, "tt")
    assert len(calls) == 1


def test_ladder_table_keeps_the_string(tmp_path):
    out = tmp_path / "ladder.spice"
    assert ladder.main(["--table", str(ROOT / "cells" / "sylrosc_ladder.spice"), "--out", str(out)]) == 0
    def body(text):
        return [ln for ln in text.splitlines() if not ln.startswith(("* Command:", "* body-sha256:"))]

    assert body(out.read_text()) == body((ROOT / "cells" / "sylrosc_ladder.spice").read_text())


def test_ladder_table_rejects_bad_files(tmp_path, capsys):
    out = tmp_path / "ladder.spice"
    good = (ROOT / "cells" / "sylrosc_ladder.spice").read_text().splitlines()
    short = [ln for ln in good if not ln.startswith("*    63 ")]
    swapped = list(good)
    i = next(k for k, ln in enumerate(good) if ln.startswith("*     5 "))
    swapped[i], swapped[i + 1] = swapped[i + 1], swapped[i]
    cases = {"missing.spice": None, "hand.spice": good[2:], "short.spice": short, "swapped.spice": swapped}
    for name, lines in cases.items():
        path = tmp_path / name
        if lines is not None:
            path.write_text("\n".join(lines) + "\n")
        assert ladder.main(["--table", str(path), "--out", str(out)]) == 2
        assert "sylrosc.ladder: error:" in capsys.readouterr().err
        assert not out.exists()
