"""RTL bench: the trim logic's self-checking testbench and its reset test, in Icarus Verilog."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice

BENCH = ["rtl/sylrosc_trim.sv", "rtl/sylrosc_clock_gate.sv", "tb/sylrosc_sync_model.sv", "tb/sylrosc_macro_model.sv", "tb/sylrosc_trim_tb.sv"]
RESET = ["rtl/sylrosc_sync.sv", "rtl/sylrosc_trim.sv", "rtl/sylrosc_clock_gate.sv", "rtl/sylrosc_trim_cosim.sv", "tb/sylrosc_trim_reset_tb.sv"]

# fewer checks than this means the bench stopped short of its cases
MIN_CHECKS = 500
MIN_SAMPLES = 100

_COUNT = re.compile(r"^([a-z_]+) = (\d+)\s*$", re.MULTILINE)
_VERSION = re.compile(r"version (\d+)\.(\d+)")
_RUNTIME = re.compile(rb"(\d+)\.(\d+) \((?:stable|devel)\)")


def cosim_runtime() -> tuple[Path, str]:
    """The Icarus runtime that ngspice's d_cosim loads (libvvp beside ivlng), and its version."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise spice.InputError("ngspice is not on PATH: the Icarus version that its d_cosim runs "
                               "cannot be found")
    lib = Path(ngspice).resolve().parent.parent / "lib" / "ngspice" / "libvvp.so"
    if not lib.is_file():
        raise spice.InputError(f"no {lib}: this ngspice has no d_cosim runtime for Icarus")
    m = _RUNTIME.search(lib.read_bytes())
    if not m:
        raise spice.InputError(f"{lib} names no Icarus version")
    return lib, f"{int(m.group(1))}.{int(m.group(2))}"


def tool_version(exe: str, flag: str) -> str:
    """The major.minor version that an Icarus tool prints, or an InputError naming it."""
    try:
        proc = subprocess.run([exe, flag], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=30)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise spice.InputError(f"{exe} {flag} did not run: {e}")
    m = _VERSION.search(proc.stdout)
    if not m:
        raise spice.InputError(f"{exe} {flag} printed no version: {proc.stdout.strip()[:200]!r}")
    return f"{int(m.group(1))}.{int(m.group(2))}"


def tools() -> tuple[str, str]:
    """iverilog and vvp from PATH, of the version that ngspice's d_cosim runs."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise spice.InputError("iverilog and vvp are not on PATH: the RTL bench needs Icarus Verilog "
                               "(the version that ngspice's d_cosim runs)")

    # d_cosim refuses an image of another version, and says so only in ngspice's log.
    lib, want = cosim_runtime()
    for exe, flag in ((iverilog, "-V"), (vvp, "-V")):
        have = tool_version(exe, flag)
        if have != want:
            raise spice.InputError(f"{exe} is Icarus {have}, but ngspice's d_cosim ({lib}) runs "
                                   f"Icarus {want} images: put Icarus {want}'s folder first on PATH")
    return iverilog, vvp


def sources(files: list[str]) -> list[str]:
    paths = [spice.ROOT / f for f in files]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise spice.InputError(f"missing source: {', '.join(missing)}")
    return [str(p) for p in paths]


def compile_image(image: Path, files: list[str], top: str | None = None) -> Path:
    """Compile sources into an Icarus image at `image`, its log beside it. Failure raises SimError."""
    iverilog, _ = tools()
    paths = sources(files)
    image = Path(image).resolve()
    image.parent.mkdir(parents=True, exist_ok=True)
    cmd = [iverilog, "-g2012"] + (["-s", top] if top else []) + ["-o", str(image), *paths]
    proc = subprocess.run(cmd, cwd=image.parent, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (image.parent / f"{image.stem}.compile.log").write_text(proc.stdout)
    if proc.returncode != 0 or not image.is_file():
        raise spice.SimError(f"iverilog could not compile {image.stem}: {proc.stdout.strip()[-800:]}")
    return image


def simulate(name: str, files: list[str], folder: Path, plusargs: list[str]) -> str:
    """Compile and run one Icarus bench in `folder`; return its log. Any failure raises SimError."""
    _, vvp = tools()
    folder = Path(folder).resolve()
    image = compile_image(folder / f"{name}.vvp", files)

    # run
    proc = subprocess.run([vvp, "-n", str(image), *plusargs], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise spice.SimError(f"vvp exited {proc.returncode} on {name}: see {folder / (name + '.log')}")
    return proc.stdout


def counts(log: str, names: list[str], end: str) -> dict[str, int]:
    """The `name = N` lines of a bench's log; the bench must have reached its last line."""
    if end not in log:
        raise spice.SimError(f"the bench stopped before '{end}'")
    found = {m.group(1): int(m.group(2)) for m in _COUNT.finditer(log)}
    for key in names:
        if key not in found:
            raise spice.SimError(f"the bench printed no '{key}'")
    return {k: found[k] for k in names}


def run(folder: Path, seed: int) -> dict[str, int]:
    print(f"# trim bench: seed {seed}, in {folder}", flush=True)
    log = simulate("trim_tb", BENCH, folder, [f"+seed={seed}"])
    bench = counts(log, ["checks", "failures", "void_windows"], "bench complete")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"# {line}", flush=True)
    if bench["checks"] < MIN_CHECKS:
        raise spice.SimError(f"the bench made {bench['checks']} checks, fewer than {MIN_CHECKS}")
    print(f"# {bench['checks']} checks, {bench['failures']} failed; {bench['void_windows']} windows spoilt by "
          "READY or a stopped CLK", flush=True)

    print("# reset test", flush=True)
    log = simulate("reset_tb", RESET, folder, [])
    reset = counts(log, ["samples", "unknown_outputs"], "test complete")
    for line in log.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"# {line}", flush=True)
    if reset["samples"] < MIN_SAMPLES:
        raise spice.SimError(f"the reset test took {reset['samples']} samples, fewer than {MIN_SAMPLES}")

    return {"failures": bench["failures"], "checks": bench["checks"], "void_windows": bench["void_windows"],
            "unknown_outputs": reset["unknown_outputs"], "reset_samples": reset["samples"]}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.rtl", description=__doc__.splitlines()[0])
    ap.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", "") or "1")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--icarus", action="store_true", help="check the Icarus on PATH against d_cosim's and stop")
    a = ap.parse_args(argv)

    if a.icarus:
        def check() -> list[str]:
            iverilog, vvp = tools()
            lib, version = cosim_runtime()
            return [f"# Icarus {version}: {iverilog}, {vvp} (d_cosim runs {lib})"]
        return spice.cli("rtl", check)

    def work() -> dict[str, int]:
        try:
            seed = int(a.seed)
        except ValueError:
            raise spice.InputError(f"seed '{a.seed}' is not a whole number")
        tools()
        sources(BENCH + RESET)
        return run(Path(a.out or spice.ROOT / "build" / "rtl").resolve(), seed)

    return spice.cli("rtl", work)


if __name__ == "__main__":
    sys.exit(main())
