"""Prediction against the ring's transient."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from sylrosc import char, spice

RAIL = 0.90
TEMP = 27.0


def sim_temps(log: Path) -> set[float]:
    """Temperatures that ngspice reports for the analyses of a run."""
    text = log.read_text() if log.is_file() else ""
    return {float(x) for x in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", text)}


def bench(corner: str, out: Path) -> dict[str, float]:
    spice.setup(corner)
    pre = spice.preamble(corner, TEMP)
    if spice.in_signoff():
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        parts = char.netlist_parts(netlist.read_text())
        ring_cell, source = "sylrosc_ring", f"the ring in {netlist.name}"
    else:
        extra, parts, ring_cell, source = char.cells_for(drawn_cells=True)
        pre += extra
    print(f"# char bench: corner {corner}, {TEMP:g} C and a {RAIL:g} V rail set by the bench; "
          f"stage {parts.picked} of {source}; runs in {out}", flush=True)

    # predict from the stage's grid
    (qs,) = char.qs_estimates(pre, parts, [TEMP], [RAIL], out, "qs")
    print(f"# qs: {qs.f / 1e6:.4f} MHz on a {qs.extra['npts']}-point grid, "
          f"halving {qs.halving_pct:.2f}%", flush=True)

    # run the ring in the same netlist
    ring = char.ring_frequency(pre, None, [TEMP], [RAIL], out, "ring", f_min=0.6 * qs.f,
                               f_max=1.5 * qs.f, ring_cell=ring_cell)[(TEMP, RAIL)]
    temps = sim_temps(out / "qs_grid0.log") | sim_temps(out / "ring.log")
    if temps != {TEMP}:
        raise spice.SimError(f"the runs were made at {sorted(temps)} C, not {TEMP:g} C")
    print(f"# ring: {ring / 1e6:.4f} MHz; start-up: {char.startup_line(qs)}", flush=True)
    return {"err_pct": 100 * (qs.f / ring - 1), "f_pred_mhz": qs.f / 1e6, "f_ring_mhz": ring / 1e6,
            "halving_pct": qs.halving_pct, "temp_c": TEMP, "g_dc_us": qs.extra["g_dc"] * 1e6}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.charbench", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)
    out = Path(a.out or spice.ROOT / "build" / "charbench" / a.corner)
    return spice.cli("char", lambda: bench(a.corner, out))


if __name__ == "__main__":
    sys.exit(main())
