"""Predicted frequency against rail, and the ladder's rails."""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime
import math
import sys
from pathlib import Path

import numpy as np

from sylrosc import char, spice

METHOD = "qs"
TEMPS = (0, 27, 70)
PAPER_RAIL = 0.90       # the paper's estimate and the ring check, at 27 C
RAILS = tuple(round(0.60 + 0.05 * k, 3) for k in range(13))
F_TARGET = 4.00e6
# the top leaves > 0.45 V across the pass device at VDD 1.62 V
RAIL_MIN, RAIL_MAX = 0.75, 1.12
# the prediction's error (f predicted / f ring - 1), least and greatest; 15% either way until
# measured, then the measured range (one-sided where the error is), --error LO HI
ERROR = (-0.15, 0.15)
MARGIN_MISMATCH = 1.08   # 4 sigma of OTA offset and ring mismatch (~2 % a sigma)
N_CODES = 64


def predict_corner(name: str, out: Path, cells: str, parts: char.RingParts, ring_cell: str) -> dict:
    """f(temp, rail) at one corner from one grid run (two if it needs refining), then the paper's
    estimate and the ring's transient at PAPER_RAIL to check both."""
    pre = spice.preamble(name, 27) + cells
    folder = out / name
    print(f"# {name}: grid and quasi-static ring at {len(TEMPS) * len(RAILS)} points", flush=True)
    ests = char.qs_estimates(pre, parts, TEMPS, RAILS, folder, "char")
    f = {(e.temp, e.rail): e.f for e in ests}
    gain = {(e.temp, e.rail): e.extra for e in ests}
    at = next(e for e in ests if e.temp == 27 and e.rail == PAPER_RAIL)
    print(f"# {name}: the paper's estimate and the ring's transient at {PAPER_RAIL} V", flush=True)
    paper = char.paper_estimate(pre, parts, 27.0, PAPER_RAIL, folder, "paper", wire=at.extra["wire"])
    ring = char.ring_frequency(pre, None, [27.0], [PAPER_RAIL], folder, "ring", f_min=0.5 * at.f,
                               f_max=1.5 * at.f, ring_cell=ring_cell)[(27.0, PAPER_RAIL)]
    return {"name": name, "f": f, "gain": gain, "halving_pct": max(e.halving_pct for e in ests),
            "npts": max(e.extra["npts"] for e in ests), "check": at, "paper": paper, "ring": ring}


def rail_for(f_of_rail: dict[float, float], target: float) -> float:
    """Rail giving `target`, by interpolating ln f in rail (f must rise with rail)."""
    r = np.array(sorted(f_of_rail))
    lf = np.log([f_of_rail[x] for x in r])
    if np.any(np.diff(lf) <= 0):
        raise spice.SimError("predicted f does not rise with rail: " +
                             ", ".join(f"{x:.2f} V {f_of_rail[x] / 1e6:.3f} MHz" for x in r))
    t = math.log(target)
    if not lf[0] <= t <= lf[-1]:
        return math.nan
    return float(np.interp(t, lf, r))


def f_at(f_of_rail: dict[float, float], rail: float) -> float:
    r = np.array(sorted(f_of_rail))
    return float(np.exp(np.interp(rail, r, np.log([f_of_rail[x] for x in r]))))


def ladder(results: list[dict], ref: str, error: tuple[float, float] = ERROR) -> tuple[list[float], float, str]:
    """64 rails in equal steps of predicted ln f at `ref` (27 C), spanning what every corner needs.

    The lowest code must give 4.00 MHz / MARGIN_MISMATCH when the prediction errs least, the
    highest 4.00 MHz x MARGIN_MISMATCH when it errs most."""
    lo, hi = [], []
    for res in results:
        f27 = {r: v for (t, r), v in res["f"].items() if t == 27}
        lo.append(rail_for(f27, F_TARGET * (1 + error[0]) / MARGIN_MISMATCH))
        hi.append(rail_for(f27, F_TARGET * (1 + error[1]) * MARGIN_MISMATCH))
    note = ""
    finite_lo = [x for x in lo if math.isfinite(x)]
    finite_hi = [x for x in hi if math.isfinite(x)]
    if len(finite_lo) < len(lo) or len(finite_hi) < len(hi):
        note += "some corner's margin lies outside the characterised rails (0.60-1.20 V); "
    r_lo = min(finite_lo) if finite_lo else RAIL_MIN
    r_hi = max(finite_hi) if finite_hi else RAIL_MAX
    if r_lo < RAIL_MIN or r_hi > RAIL_MAX:
        note += (f"the range the corners need, {r_lo:.3f}-{r_hi:.3f} V, is clipped to the rail range "
                 f"{RAIL_MIN}-{RAIL_MAX} V (a corner cannot reach 4.00 MHz with margin); ")
        r_lo, r_hi = max(r_lo, RAIL_MIN), min(r_hi, RAIL_MAX)
    if r_hi - r_lo < 0.05:
        note += (f"what is left ({r_lo:.3f}-{r_hi:.3f} V) is under 50 mV, so the ladder spans the whole "
                 f"rail range instead: THE STAGE DOES NOT FIT THE RAIL RANGE; ")
        r_lo, r_hi = RAIL_MIN, RAIL_MAX
    fref = {r: v for (t, r), v in next(x for x in results if x["name"] == ref)["f"].items() if t == 27}
    rr = np.array(sorted(fref))
    lf = np.log([fref[x] for x in rr])
    targets = np.linspace(np.interp(r_lo, rr, lf), np.interp(r_hi, rr, lf), N_CODES)
    rails = [float(np.interp(t, lf, rr)) for t in targets]
    step = 0.0
    for res in results:
        f27 = {r: v for (t, r), v in res["f"].items() if t == 27}
        fs = [f_at(f27, x) for x in rails]
        step = max(step, max(100 * (b / a - 1) for a, b in zip(fs, fs[1:])))
    return rails, step, note


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.predict", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", action="append", help="corner name (repeatable; default all locked)")
    ap.add_argument("--out", default="build/predict", help="output folder (default build/predict)")
    ap.add_argument("--jobs", type=int, default=1, help="corners run at once (default 1)")
    ap.add_argument("--error", type=float, nargs=2, default=ERROR, metavar=("LO", "HI"),
                    help="the prediction's least and greatest error (f predicted / f ring - 1) "
                         "for the range's margin (default -0.15 0.15 until measured)")
    ap.add_argument("--schematic", action="store_true",
                    help="characterise the schematic stage and ring, not the stage carved from the extracted ring")
    a = ap.parse_args(argv)
    try:
        table = spice.corners()
        names = a.corner or list(table)
        for n in names:
            spice.corner(n)
        spice.pdk_root() if not spice.in_signoff() else None
        if a.jobs < 1:
            raise spice.InputError(f"--jobs {a.jobs}: at least 1")
        if not -1 < a.error[0] <= a.error[1] < 1:
            raise spice.InputError(f"--error {a.error[0]} {a.error[1]}: fractions, LO <= HI, within -1..1")
        cells, parts, ring_cell, source = char.cells_for(drawn_cells=not a.schematic)
        print(f"# characterising {source} at {', '.join(names)}", flush=True)
        out = Path(a.out)
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
            results = list(pool.map(lambda n: predict_corner(n, out, cells, parts, ring_cell), names))
    except spice.InputError as e:
        print(f"predict: {e}", file=sys.stderr)
        return 2
    except spice.SimError as e:
        print(f"predict: simulation failed: {e}", file=sys.stderr)
        return 1

    lines = []
    for res in results:
        f = res["f"]
        lines.append(f"corner {res['name']}: predicted f (MHz), method {METHOD}")
        lines.append("  rail V  " + "".join(f"{t:>9d} C" for t in TEMPS))
        for r in RAILS:
            lines.append(f"  {r:6.3f}  " + "".join(f"{f[(t, r)] / 1e6:11.3f}" for t in TEMPS))
        f27 = {r: v for (t, r), v in f.items() if t == 27}
        r4 = rail_for(f27, F_TARGET)
        lines.append(f"  rail_4mhz_v = {r4:.4f}")
        if math.isfinite(r4):
            for t in (0, 70):
                ft = {r: v for (tt, r), v in f.items() if tt == t}
                lines.append(f"  drift_{t}c_pct = {100 * (f_at(ft, r4) / F_TARGET - 1):+.2f}")
        lines.append(f"  halving_pct = {res['halving_pct']:.2f}  (grid {res['npts']} x {res['npts']})")
        chk, paper, ring = res["check"], res["paper"], res["ring"]
        lines.append(f"  at 27 C, {PAPER_RAIL} V: ring transient {ring / 1e6:.4f} MHz; qs {chk.f / 1e6:.4f} MHz "
                     f"(ratio {chk.f / ring:.4f}); paper {paper.f / 1e6:.4g} MHz (ratio {paper.f / ring:.4g}, "
                     f"Co {paper.co * 1e15:.2f} fF, Ro {paper.extra['ro']:.3g} ohm, "
                     f"G < 0 at {paper.extra['g_negative']} of {paper.n_all} supply points)")
        lines.append(f"  start-up at 27 C, {PAPER_RAIL} V: {char.startup_line(chk)}")
        need = char.gain_needed()
        worst = min(res["gain"].items(), key=lambda kv: kv[1]["gm_dc"] / kv[1]["g_dc"] if kv[1]["g_dc"] > 0
                    else math.inf)
        (tw, rw), x = worst
        if x["g_dc"] > 0:
            lines.append(f"  gain_dc_min = {x['gm_dc'] / x['g_dc']:.3f}  (at {tw:g} C, {rw:g} V; needs "
                         f">= {need:.3f}: {'met' if x['gm_dc'] / x['g_dc'] >= need else 'NOT MET'})")
        else:
            lines.append(f"  gain_dc: G < 0 at vin = vout at every temperature and rail (regenerative, "
                         f"gm.Ro with Ro = 1/mean G: min {min(v['gain_avg'] for v in res['gain'].values()):.2f}, "
                         f"needs >= {need:.3f})")
    ref = "tt" if any(r["name"] == "tt" for r in results) else results[0]["name"]
    try:
        rails, step, note = ladder(results, ref, tuple(a.error))
    except spice.SimError as e:
        print("\n".join(lines))
        print(f"predict: {e}", file=sys.stderr)
        return 1
    lines.append(f"ladder: 64 rails, equal steps of predicted ln f at {ref}, 27 C, from {source} "
                 f"(prediction error {100 * a.error[0]:+.0f} to {100 * a.error[1]:+.0f} %, "
                 f"mismatch x{MARGIN_MISMATCH} each side of 4.00 MHz at every corner)")
    if note:
        lines.append("  note: " + note)
    lines.append("  rails_v = " + " ".join(f"{x:.4f}" for x in rails))
    lines.append(f"  rail_lo_v = {rails[0]:.4f}")
    lines.append(f"  rail_hi_v = {rails[-1]:.4f}")
    lines.append(f"  max_step_pct = {step:.3f}")
    # start codes: the prediction taken at the middle of its measured error
    codes = {}
    for res in results:
        r4 = rail_for({r: v for (t, r), v in res["f"].items() if t == 27}, F_TARGET * (1 + sum(a.error) / 2))
        if math.isfinite(r4):
            codes[res["name"]] = int(np.argmin([abs(x - r4) for x in rails]))
            lines.append(f"  predicted_code {res['name']} = {codes[res['name']]}")
    print("\n".join(lines))
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    head = (f"# sylrosc ladder rails (V), code 0 first; python3 -m sylrosc.predict, "
            f"{datetime.datetime.now().isoformat(timespec='seconds')}\n"
            f"# corners {' '.join(r['name'] for r in results)}; method {METHOD} "
            f"(quasi-static ring with the state's capacitance matrix from the AC grid) on {source}; "
            f"equal ln f steps at {ref} 27 C; prediction error {100 * a.error[0]:+.0f} to "
            f"{100 * a.error[1]:+.0f} %, mismatch x{MARGIN_MISMATCH}; largest predicted step {step:.2f} %\n")
    (out / "rails.txt").write_text(head + "".join(f"{x:.5f}\n" for x in rails))
    (out / "predict.txt").write_text("\n".join(lines) + "\n")
    (out / "codes.txt").write_text(
        "# predicted trim code for 4.00 MHz at 27 C, 1.8 V, a corner a line (the trim search's start);\n"
        f"# generated by python3 -m sylrosc.predict (method {METHOD}, taken at the middle of its error "
        f"range) and copied by make ladder\n"
        + "".join(f"{k} {v}\n" for k, v in codes.items()))
    print(f"wrote {out / 'rails.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
