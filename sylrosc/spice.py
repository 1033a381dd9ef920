"""ngspice runner for the characterisation and the command benches."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sylrosc.limits.toml"
CONFIG = ROOT / "signoff" / "sylrosc.toml"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ["sylrosc_stage", "sylrosc_ring", "sylrosc_por", "sylrosc_ldo", "sylrosc_ladder", "sylrosc_ls", "sylrosc"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines that mean a run did not do what it was asked; any of them voids it.
_FATAL = re.compile(
    r"(^\s*Error\b|\berror:|simulation\(s\) aborted|Timestep too small|"
    r"could not find a valid modelname|doAnalyses: |no such vector|"
    r"Unknown model type|unknown subckt|singular matrix|"
    r"Transient op started|transient operating point)",
    re.IGNORECASE | re.MULTILINE,
)
# ngspice tries dynamic gmin, true gmin, then source stepping: the operating point holds when the
# last of them that ran completed ('Dynamic gmin stepping failed' then 'True gmin stepping
# completed' is a good point).
_STEPPING = re.compile(r"^.*\b(gmin|source) stepping (failed|completed)", re.IGNORECASE | re.MULTILINE)
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)


class SimError(RuntimeError):
    """A simulation failed, or printed something that voids it."""


class InputError(ValueError):
    """Bad input from the user: unknown corner, code out of range, missing kit."""


def corners() -> dict[str, dict]:
    """The locked corner table, by name."""
    if not LIMITS.is_file():
        raise InputError(f"no locked limits at {LIMITS}: copy the lock into the project first")
    with LIMITS.open("rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: c for c in data["corner"]}


def corner(name: str) -> dict:
    table = corners()
    if name not in table:
        raise InputError(f"unknown corner '{name}': the corners are {', '.join(table)}")
    return table[name]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise InputError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not lib.is_dir():
        raise InputError(f"PDK_ROOT={root} holds no sky130A kit (no {lib})")
    return lib


def header(name: str, temp: float | None = None) -> str:
    """The model header for a corner, as the sign-off tool writes it (continuous models)."""
    c = corner(name)
    lib = pdk_root()
    res = {"high": "high", "low": "low"}.get(c.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap", ""), "nom")
    rescap = {"nom": "typical"}.get(res, res)
    p = c["process"]
    lines = [f"* {name}: {p}, {c['vdd']} V, {c['temp'] if temp is None else temp} C, res {res}, cap {cap}"]
    lines += [f".param {k}={v}" for k, v in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                            ("process_mc_factor", 1), ("mismatch_factor", 1))]
    cont = lib / "continuous"
    for f in (f"parameters_fet_{p}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {cont / (f + '.spice')}")
    lines.append(f".include {lib / 'corners' / (p + '.spice')}")
    lines.append(f".include {lib / 'corners' / p / 'specialized_cells.spice'}")
    lines.append(f".include {lib / 'rescap' / f'res_{rescap}__cap_{rescap}.spice'}")
    lines.append(f".include {lib / 'rescap' / f'res_{rescap}__cap_{rescap}__lin.spice'}")
    lines.append(f".temp {c['temp'] if temp is None else temp}")
    lines.append(f".param vdd={c['vdd']}")
    return "\n".join(lines) + "\n"


def in_signoff() -> bool:
    return bool(os.environ.get("SIGNOFF_HEADER")) and bool(os.environ.get("SIGNOFF_NETLIST"))


def drawn_cells() -> list[str]:
    """The blocks that the models configuration simulates as extracted (its cells with a layout)."""
    if not CONFIG.is_file():
        raise InputError(f"no configuration {CONFIG}")
    with CONFIG.open("rb") as fh:
        data = tomllib.load(fh)
    return [c["name"] for c in data.get("cell", []) if c.get("layout")]


def netlists() -> list[tuple[str, str, Path]]:
    """Each block's netlist as the sign-off run takes it, as (block, kind, path).

    Drawn blocks come first and as extracted, so that ngspice keeps them over a schematic of the
    same name; the others are the schematics in cells/."""
    drawn = drawn_cells()
    out = []
    for cell in drawn:
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise InputError(f"no extracted netlist {path}: run `make extract` first "
                             "(the layout, then Magic's extraction through the sign-off tool)")
        out.append((cell, "extracted", path))
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if cell not in drawn and path.is_file():
            out.append((cell, "schematic", path))
    return out


def describe_netlist() -> str:
    """One line naming where each block's netlist came from."""
    if in_signoff():
        path = Path(os.environ["SIGNOFF_NETLIST"])
        if not path.is_file():
            raise SimError(f"the sign-off tool named {path}, which does not exist")
        text = path.read_text()
        found = re.findall(r"^\*\s+(sylrosc\w*)(, extracted by Magic)?\s*$", text, re.MULTILINE)
        parts = [f"{cell} {'extracted' if how else 'schematic'}" for cell, how in found]
        return "# netlist (sign-off tool's): " + (", ".join(parts) or "no block named")
    def shown(path: Path) -> str:
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)

    return "# netlist: " + ", ".join(f"{cell} {kind} ({shown(path)})" for cell, kind, path in netlists())


_described = False


def preamble(corner_name: str | None = None, temp: float | None = None) -> str:
    """Header plus cells: the sign-off tool's files when run by it, else our own, with the drawn
    blocks as extracted as the sign-off run takes them."""
    global _described
    if not _described:
        print(describe_netlist(), flush=True)
        _described = True
    if in_signoff():
        hdr, net = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        for f in (hdr, net):
            if not Path(f).is_file():
                raise SimError(f"the sign-off tool named {f}, which does not exist")
        text = f".include {hdr}\n.include {net}\n"
        # the level above the leaves is not a listed cell: decks include it themselves
        text += f".include {ROOT / 'cells' / 'sylrosc.spice'}\n"
        if temp is not None:
            text += f".temp {temp}\n"
        return text
    if corner_name is None:
        raise InputError("no corner given and not run by the sign-off tool")
    text = header(corner_name, temp)
    for _, _, path in netlists():
        text += f".include {path}\n"
    return text


def execute(deck: str, folder: Path, name: str) -> str:
    """Run one ngspice deck in batch mode in `folder` and return its log.

    stdout and stderr are merged, stdout unbuffered, so ngspice's notes (stepping, warnings) stand
    in the log where they were printed. A non-zero exit raises SimError; the log is not checked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    if not shutil.which("ngspice"):
        raise SimError("ngspice is not on PATH")
    cmd = ["ngspice", "-b", sp.name]
    if shutil.which("stdbuf"):
        cmd = ["stdbuf", "-o0", "-e0"] + cmd
    proc = subprocess.run(cmd, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode} on {sp}: see {folder / (name + '.log')}")
    return log


def check(log: str, where: str) -> None:
    """Raise SimError if the log holds a line that voids the run."""
    bad = _FATAL.search(log)
    if not bad:
        steps = list(_STEPPING.finditer(log))
        if steps and steps[-1].group(2).lower() == "failed":
            bad = steps[-1]
    if bad:
        line = log[log.rfind("\n", 0, bad.start()) + 1: log.find("\n", bad.end())]
        raise SimError(f"ngspice run {where} is void: '{line.strip()}'")


def run(deck: str, folder: Path, name: str) -> str:
    """Run one deck and return its log; raise SimError on any failure."""
    log = execute(deck, folder, name)
    check(log, str(Path(folder) / f"{name}.sp"))
    return log


def figures(log: str, expect: list[str] | None = None) -> dict[str, float]:
    """The `name = number` lines of a log; every expected name must be there and finite."""
    out = {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(log)}
    for key in expect or []:
        if key not in out:
            raise SimError(f"the run printed no figure '{key}'")
        if not math.isfinite(out[key]):
            raise SimError(f"the figure '{key}' is {out[key]}")
    return out


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def number(text: str) -> float:
    """A SPICE number: 1.5e-15, 1.5f, 2meg (a unit after the scale is ignored)."""
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", text.strip().lower())
    if not m:
        raise SimError(f"'{text}' is not a SPICE number")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def code_bits(code: int) -> list[int]:
    """TRIM5..TRIM0 of a code, after checking it is a trim code."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 63:
        raise InputError(f"trim code {code!r} is outside 0-63")
    return [(code >> b) & 1 for b in range(5, -1, -1)]


def setup(corner_name: str) -> dict:
    """Check a bench's corner, and the kit when the sign-off tool does not supply the header.

    Run by the sign-off tool, the corner is the tool's, which may be one of the crossings that
    the locked table does not hold."""
    env = os.environ
    if in_signoff() and env.get("SIGNOFF_CORNER") == corner_name and env.get("SIGNOFF_PROCESS"):
        try:
            c = {"name": corner_name, "process": env["SIGNOFF_PROCESS"],
                 "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"])}
        except (KeyError, ValueError):
            raise InputError(f"the sign-off tool gave corner {corner_name} without a number for "
                             "SIGNOFF_VDD or SIGNOFF_TEMP")
    else:
        c = corner(corner_name)
        if not in_signoff():
            pdk_root()
    return c


def cli(prog: str, work: Callable[[], "dict[str, float] | list[str]"]) -> int:
    """Run a command's work: figures print as `name = number` (lines as they are); bad input
    exits 2 and a failed simulation or measure 1, each with its message on stderr."""
    try:
        result = work()
    except InputError as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 2
    except SimError as e:
        print(f"{prog}: simulation failed: {e}", file=sys.stderr)
        return 1
    if isinstance(result, dict):
        for k, v in result.items():
            print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    else:
        print("\n".join(result))
    return 0
