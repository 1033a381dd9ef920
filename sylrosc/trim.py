"""Trim bench: the code nearest 4.00 MHz at 27 C and 1.8 V."""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from . import macro, spice

TARGET_MHZ = 4.00
T_TRIM, V_TRIM = 27.0, 1.8
MAX_SEARCH_RUNS = 8          # transients allowed to bracket the target (a count, not a time)
LN_STEP = math.log(2.5) / 63  # predicted ln f per code (architecture: trim range and step)
MID_CODE = 32


class Search:
    def __init__(self, folder: Path, corner: str | None, temp: float = T_TRIM, vdd: float = V_TRIM):
        self.folder, self.corner, self.temp, self.vdd = Path(folder), corner, temp, vdd
        self.runs: dict[int, macro.Run] = {}

    def f(self, code: int) -> float:
        if code not in self.runs:
            spice.code_bits(code)
            near = min(self.runs, key=lambda c: abs(c - code), default=None)
            f_near = None if near is None else self.runs[near].f_mhz * math.exp(self._slope() * (code - near))
            r = macro.simulate(code, self.temp, self.vdd, macro.rail_guess(code), self.folder, self.corner, f_near)
            self.runs[code] = r
            print(f"# code {code:2d}: f = {r.f_mhz:.4f} MHz, idd = {r.idd_ua:.3f} uA, rail = {r.rail_v:.4f} V",
                  flush=True)
        return self.runs[code].f_mhz

    def _slope(self) -> float:
        """ln f per code: the secant over the runs so far, else the predicted step."""
        known = sorted(self.runs)
        if len(known) >= 2:
            a, b = known[0], known[-1]
            s = (math.log(self.runs[b].f_mhz) - math.log(self.runs[a].f_mhz)) / (b - a)
            if s > 0:
                return s
        return LN_STEP

    def _bracket(self, a: int, b: int) -> int | None:
        """The nearer of two adjacent run codes if they straddle the target."""
        fa, fb = self.runs[a].f_mhz, self.runs[b].f_mhz
        if (fa - TARGET_MHZ) * (fb - TARGET_MHZ) <= 0:
            return min((a, b), key=lambda c: abs(math.log(self.runs[c].f_mhz / TARGET_MHZ)))
        return None

    def nearest(self, start: int) -> int:
        """The code whose frequency is nearest 4.00 MHz (in ln f), or the range's end."""
        code = start
        for _ in range(MAX_SEARCH_RUNS):
            f = self.f(code)
            nxt = code + 1 if f < TARGET_MHZ else code - 1
            if not 0 <= nxt <= 63:
                return code                      # the range ends short of the target
            jump = round(math.log(TARGET_MHZ / f) / self._slope())
            guess = nxt if abs(jump) <= 1 else min(63, max(0, code + jump))
            if guess == nxt or nxt in self.runs:
                self.f(nxt)
                hit = self._bracket(code, nxt)
                if hit is not None:
                    return hit
                code = nxt
            else:
                code = guess
        raise spice.SimError(f"no two adjacent codes bracket {TARGET_MHZ} MHz after {MAX_SEARCH_RUNS} runs")


def predicted_code(corner: str | None) -> int:
    """The code the characterisation predicts (benches/predicted_codes.txt, made by `make predict`)."""
    table = spice.ROOT / "benches" / "predicted_codes.txt"
    if corner and table.is_file():
        for line in table.read_text().splitlines():
            tok = line.split()
            if len(tok) == 2 and not line.startswith("#") and tok[0] == corner:
                code = int(tok[1])
                spice.code_bits(code)
                return code
    return MID_CODE


def trim(folder: Path, corner: str | None) -> tuple[Search, int]:
    s = Search(folder, corner)
    best = s.nearest(predicted_code(corner))
    return s, best


def target_position(f: dict[int, float], best: int) -> float:
    """Where 4.00 MHz falls between the best code and the neighbour across it, in codes (ln f
    interpolated); past the range's end when no neighbour is across it."""
    toward = best + 1 if f[best] < TARGET_MHZ else best - 1
    if toward not in f:
        toward = best - 1 if toward > best else best + 1
    return best + (toward - best) * math.log(TARGET_MHZ / f[best]) / math.log(f[toward] / f[best])


def report(s: Search, best: int) -> dict[str, float]:
    f = {c: s.f(c) for c in (best - 1, best, best + 1) if 0 <= c <= 63}
    codes = sorted(f)
    for a, b in zip(codes, codes[1:]):
        if not f[b] > f[a]:
            raise spice.SimError(f"non-monotonic trim step: code {a} gives {f[a]:.4f} MHz, code {b} {f[b]:.4f} MHz")
    steps = [100 * (f[b] / f[a] - 1) for a, b in zip(codes, codes[1:])]
    r = s.runs[best]
    return {
        "f_mhz": r.f_mhz,
        "idd_ua": r.idd_ua,
        "code": best,
        "step_pct": max(steps),
        "headroom_codes": min(best, 63 - best),
        # continuous, so that mismatch samples move it
        "headroom_exact_codes": min(target_position(f, best), 63 - target_position(f, best)),
        "rail_v": r.rail_v,
        "rprobe_kohm": r.rprobe_kohm,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.trim", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--code", type=int, help="measure this one code only (no search)")
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        spice.setup(a.corner)
        if a.code is not None:
            spice.code_bits(a.code)
        out = Path(a.out or spice.ROOT / "build" / "trim" / a.corner)
        print(f"# trim bench: corner {a.corner}, {T_TRIM} C and {V_TRIM} V set by the bench; runs in {out}")
        if a.code is None:
            s, best = trim(out, a.corner)
            return report(s, best)
        s = Search(out, a.corner)
        s.f(a.code)
        r = s.runs[a.code]
        return {"f_mhz": r.f_mhz, "idd_ua": r.idd_ua, "code": a.code, "rail_v": r.rail_v,
                "rprobe_kohm": r.rprobe_kohm}

    return spice.cli("trim", work)


if __name__ == "__main__":
    sys.exit(main())
