"""Trim logic: a few known codes in Icarus, the bench's summary, and bad input to the rtl and flow benches."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sylrosc import rtl, spice

ROOT = Path(__file__).resolve().parent.parent

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")


@needs_icarus
def test_known_codes(tmp_path):
    print("even 1.45% steps: 4.00 MHz a tenth of a step above code k, or nine tenths")
    log = rtl.simulate("quick", rtl.BENCH, tmp_path, ["+seed=3", "+quick"])
    codes = {m.group(1).strip(): int(m.group(2))
             for m in re.finditer(r"^case (.+?)\s+code\s+(\d+)", log, re.MULTILINE)}
    print(codes)
    assert codes == {"flat k=5": 5, "flat k+1=6": 6, "flat k=31": 31, "flat k+1=32": 32,
                     "flat k=32": 32, "flat k+1=33": 33, "flat k=57": 57, "flat k+1=58": 58}
    assert rtl.counts(log, ["failures"], "bench complete") == {"failures": 0}


@needs_icarus
def test_ready_and_stopped_clock_cases(tmp_path):
    print("READY low at each code change, inside windows and after DONE; CLK stopped 500 us inside a window")
    log = rtl.simulate("full", rtl.BENCH, tmp_path, ["+seed=5"])
    cases = re.findall(r"^case ((?:READY|CLK stopped)[^\n]*?)\s+code\s+(\d+)\s+nearest\s+(\d+)", log, re.MULTILINE)
    for name, code, nearest in cases:
        print(f"{name.strip()}: code {code}, nearest {nearest}")
    assert len(cases) >= 11
    assert all(code == nearest for _, code, nearest in cases)
    fig = rtl.counts(log, ["failures", "void_windows"], "bench complete")
    assert fig["failures"] == 0
    assert fig["void_windows"] > 10


def test_counts_read_the_summary():
    print("a finished log gives its counts")
    log = "case a code 3\nchecks = 812\nfailures = 2\nbench complete\n"
    assert rtl.counts(log, ["checks", "failures"], "bench complete") == {"checks": 812, "failures": 2}


@pytest.mark.parametrize("log", [
    "checks = 812\nfailures = 0\n",                    # stopped before its last line
    "checks = 812\nbench complete\n",                  # no failure count
    "checks = 812\nfailures = x\nbench complete\n",    # not a number
    "",
])
def test_garbled_summary_is_an_error(log):
    print("garbled log:", repr(log))
    with pytest.raises(spice.SimError):
        rtl.counts(log, ["checks", "failures"], "bench complete")


def bench(args, tmp_path, path=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if path is not None:
        env["PATH"] = path
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "sylrosc.rtl", *args, "--out", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    return proc, out


def test_missing_icarus(tmp_path):
    print("no iverilog on PATH: exit 2, nothing written")
    proc, out = bench([], tmp_path, path=str(tmp_path / "empty"))
    assert proc.returncode == 2
    assert "iverilog and vvp are not on PATH" in proc.stderr
    assert not out.exists()


def test_bad_seed(tmp_path):
    print("a seed that is not a whole number: exit 2, nothing written")
    proc, out = bench(["--seed", "1.5"], tmp_path)
    assert proc.returncode == 2
    assert "not a whole number" in proc.stderr
    assert not out.exists()


def flow(tmp_path, drop=(), extra=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k not in drop}
    env.update(extra or {})
    out = tmp_path / "out"
    proc = subprocess.run([sys.executable, "-m", "sylrosc.flow", "--out", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    return proc, out


@pytest.mark.parametrize("drop,extra,message", [
    (("FLOW_HOME",), None, "holds no OpenROAD flow"),
    ((), {"FLOW_HOME": "/nonexistent"}, "holds no OpenROAD flow"),
    (("PDK_ROOT",), None, "PDK_ROOT is not set"),
    ((), {"PDK_ROOT": "/nonexistent/nokit"}, "holds no sky130A kit"),
])
def test_flow_without_flow_or_kit(tmp_path, drop, extra, message):
    print("flow bench without its flow or kit:", drop, extra)
    proc, out = flow(tmp_path, drop, extra)
    assert proc.returncode == 2
    assert message in proc.stderr
    assert not out.exists()


def fake_icarus(folder: Path, version: str) -> Path:
    """iverilog and vvp that print only a version line."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (("iverilog", f"Icarus Verilog version {version} (stable) ()"),
                       ("vvp", f"Icarus Verilog runtime version {version} (stable) ()")):
        exe = folder / name
        exe.write_text(f"#!/bin/sh\necho '{text}'\n")
        exe.chmod(0o755)
    return folder


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_wrong_icarus_version(tmp_path):
    print("Icarus 12 first on PATH, against d_cosim's runtime: exit 2, naming the tool, nothing written")
    fake = fake_icarus(tmp_path / "bin", "12.0")
    proc, out = bench([], tmp_path, path=f"{fake}{os.pathsep}{os.environ['PATH']}")
    print(proc.stderr)
    assert proc.returncode == 2
    assert f"{fake / 'iverilog'} is Icarus 12.0" in proc.stderr
    assert "d_cosim" in proc.stderr
    assert not out.exists()


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_icarus_check_names_the_tools(tmp_path):
    print("the --icarus check names the Icarus it found and d_cosim's runtime")
    proc, _ = bench(["--icarus"], tmp_path)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0
    lib, version = rtl.cosim_runtime()
    assert f"Icarus {version}" in proc.stdout and str(lib) in proc.stdout
