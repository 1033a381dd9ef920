"""Hold bench: line and drift at the trimmed code, on the 3 x 3 grid of temperature and supply.

The code is the one the trim bench's search finds at 27 C and 1.8 V (run again here: benches share
no results); it is then held while this bench sets its own temperature (0, 27, 70 C, 'option temp')
and supply (1.62, 1.80, 1.98 V) over the sign-off header's. Printed figures:
line_pct  = worst over T of (max f - min f) / f(T, 1.8 V) x 100
drift_pct = worst over V of max over T of |f(T, V) / f(27 C, V) - 1| x 100
idd_max_ua = largest VDD current (IBIAS included) over the grid
and each grid point's f as f_T{t}_V{v}_mhz, the code and the probe resistor at each temperature.
Exit 2 on bad input, 1 on a failed simulation or measure.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import macro, spice, trim

TEMPS = (0.0, 27.0, 70.0)
VDDS = (1.62, 1.80, 1.98)


def grid(folder: Path, corner: str | None) -> tuple[int, dict[tuple[float, float], macro.Run]]:
    s, code = trim.trim(folder, corner)
    runs = {(trim.T_TRIM, trim.V_TRIM): s.runs[code]}
    for t in TEMPS:
        for v in VDDS:
            if (t, v) not in runs:
                runs[(t, v)] = macro.simulate(code, t, v, macro.rail_guess(code), folder, corner,
                                              s.runs[code].f_mhz)
                r = runs[(t, v)]
                print(f"# {t:g} C, {v:g} V: f = {r.f_mhz:.4f} MHz, rail = {r.rail_v:.4f} V", flush=True)
    return code, runs


def figures(code: int, runs: dict[tuple[float, float], macro.Run]) -> dict[str, float]:
    f = {k: r.f_mhz for k, r in runs.items()}
    line = max((max(f[(t, v)] for v in VDDS) - min(f[(t, v)] for v in VDDS)) / f[(t, 1.80)] * 100 for t in TEMPS)
    drift = max(max(abs(f[(t, v)] / f[(27.0, v)] - 1) for t in TEMPS) * 100 for v in VDDS)
    out: dict[str, float] = {"line_pct": line, "drift_pct": drift, "code": code,
                             "idd_max_ua": max(r.idd_ua for r in runs.values())}
    for (t, v), r in sorted(runs.items()):
        out[f"f_t{t:g}_v{int(round(v * 100))}_mhz"] = r.f_mhz
    for t in TEMPS:
        out[f"rprobe_t{t:g}_kohm"] = runs[(t, 1.80)].rprobe_kohm
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.hold", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        spice.setup(a.corner)
        out = Path(a.out or spice.ROOT / "build" / "hold" / a.corner)
        print(f"# hold bench: corner {a.corner}; temperature and supply set by the bench; runs in {out}")
        return figures(*grid(out, a.corner))

    return spice.cli("hold", work)


if __name__ == "__main__":
    sys.exit(main())
