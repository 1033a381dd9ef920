"""Running current by block: a 0 V source in each block's supply pins of a copy of the macro."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from . import macro, spice

SPLIT = "sylrosc_split"
SUPPLIES = ("vdd", "rail")


def split_top(text: str) -> tuple[str, list[str]]:
    """The top cell renamed SPLIT, each instance's vdd and rail pins on nets of their own behind a
    0 V source, and the sources' names. The LDO drives the rail: its rail pin stays on the net."""
    m = re.search(r"^\.subckt\s+sylrosc\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise spice.SimError("no sylrosc subcircuit in the top cell")
    lines, probes = [f".subckt {SPLIT} {m.group(1).strip()}"], []
    for line in m.group(2).strip().splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            lines.append(line)
            continue
        inst, pins, cell = tok[0].lower(), tok[1:-1], tok[-1]
        for net in SUPPLIES:
            if net in pins and not (net == "rail" and cell == "sylrosc_ldo"):
                name = f"v{net}_{inst}"
                pins = [f"{net}_{inst}" if p == net else p for p in pins]
                lines.append(f"{name} {net} {net}_{inst} 0")
                probes.append(name)
        lines.append(" ".join([tok[0]] + pins + [cell]))
    lines.append(f".ends {SPLIT}")
    if not probes:
        raise spice.SimError("the top cell has no instance on vdd or rail")
    return "\n".join(lines) + "\n", probes


def deck(code: int, temp: float, vdd: float, corner: str | None) -> tuple[str, list[str]]:
    top, probes = split_top((spice.ROOT / "cells" / "sylrosc.spice").read_text())
    base = macro.deck(code, temp, vdd, macro.rail_guess(code), corner, sink=macro.sink_guess(code))
    if " sylrosc\n" not in base:
        raise spice.SimError("the macro's deck holds no instance of sylrosc to split")
    base = base.replace(" sylrosc\n", f" {SPLIT}\n", 1).replace("\n.control\n", f"\n{top}.control\n", 1)
    names = [f"v.xdut.{p}" for p in probes]
    save = " ".join(f"i({n})" for n in names)
    meas = "\n".join(f"meas tran b{k} avg i({n}) from=ta to=tb\necho \"b{k} = $&b{k}\""
                     for k, n in enumerate(names))
    base = base.replace("save v(clk)", f"save {save} v(clk)", 1)
    base = base.replace('echo "vprobe = $&vrp"', f'echo "vprobe = $&vrp"\n{meas}', 1)
    return base, probes


def run(code: int, corner: str | None, temp: float, vdd: float, folder: Path) -> dict[str, float]:
    text, probes = deck(code, temp, vdd, corner)
    log = spice.run(text, folder, f"budget_code{code:02d}")
    fig = spice.figures(log, ["t_first", "t_last", "ivdd"] + [f"b{k}" for k in range(len(probes))])
    out = {"total_ua": (-fig["ivdd"] + macro.IBIAS) * 1e6, "ibias_ua": macro.IBIAS * 1e6}
    for k, p in enumerate(probes):
        out[p.removeprefix("v") + "_ua"] = fig[f"b{k}"] * 1e6
    # the LDO's own share: its VDD current less what it passes to the rail
    rail = sum(v for k, v in out.items() if k.startswith("rail_"))
    if "vdd_xldo_ua" in out:
        out["ldo_own_ua"] = out["vdd_xldo_ua"] - rail
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.budget", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--code", required=True)
    ap.add_argument("--temp", default="")
    ap.add_argument("--vdd", default="")
    ap.add_argument("--out", default="")
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        c = spice.setup(a.corner)
        try:
            code = int(a.code)
            temp, vdd = float(a.temp or c["temp"]), float(a.vdd or c["vdd"])
        except ValueError:
            raise spice.InputError(f"code '{a.code}', temperature '{a.temp}' and VDD '{a.vdd}' must be numbers")
        spice.code_bits(code)
        if not 1.62 <= vdd <= 1.98:
            raise spice.InputError(f"VDD {vdd} V is outside the supply range 1.62-1.98 V")
        out = Path(a.out or spice.ROOT / "build" / "budget" / f"{a.corner}_code{code}_t{temp:g}_v{vdd:g}")
        print(f"# current by block: corner {a.corner}, code {code}, {temp} C, {vdd} V; runs in {out}", flush=True)
        return run(code, a.corner, temp, vdd, out)

    return spice.cli("budget", work)


if __name__ == "__main__":
    sys.exit(main())
