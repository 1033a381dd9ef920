"""Start-up bench: the first periods after enable and after a re-enable, against a settled reference.

At the corner's own temperature and supply, at one code (SIGNOFF_CODE, or --code):
1. reference: the macro with its rail settled and its ring started from a single-edge state;
   f_ref over 10 whole CLK cycles (the trim bench's transient, sylrosc.macro).
2. start-up: VDD, VREF and IBIAS present from t = 0; the ring's 13 nodes at seeded random
   voltages (uniform 0-0.9 V, numpy generator seeded by SIGNOFF_SEED, or --seed); EN rises at
   10 ns, falls once the first 9 counted edges are past, and rises again 2 us later.
For each enable, the 8 whole CLK periods that start at or after 20 us from EN rising are each
compared with 1/f_ref: err_pct = the worst |period x f_ref - 1| x 100 over both enables.
first_ratio = the first whole CLK period after each rdy rise x f_ref, the smaller of the two (one
edge in the ring at release gives about 1; a ring that kept three edges about 0.33).
Also printed: rail_at_rdy_v (the rail when rdy first passes 0.3 V; the architecture asks >= 0.6 V),
t_rdy_us, f_ref_mhz, first_mhz and reen_mhz (mean of each enable's 8 periods: a harmonic mode
shows as 3x or 5x f_ref). Exit 2 on bad input, 1 on a failed simulation or measure.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import macro, spice

T_EN = 10e-9          # first EN rise
AFTER = 20e-6         # periods counted from this long after each EN rise
OFF = 2e-6            # EN low time of the re-enable (rail discharged in < 1 us)
PERIODS = 8


def random_ic(prefix: str, seed: int) -> str:
    rng = np.random.default_rng(seed)
    nodes = macro.ring_loop()
    vals = rng.uniform(0.0, 0.9, size=len(nodes))
    parts = [f"v({prefix}.{n if n == 'y' else 'xring.' + n})={v:.4f}" for n, v in zip(nodes, vals)]
    return ".ic " + " ".join(parts)


def deck(code: int, temp: float, vdd: float, f_ref_hz: float, seed: int, corner: str | None) -> tuple[str, float]:
    t_fall = T_EN + AFTER + (PERIODS + 1.5) / f_ref_hz
    t_en2 = t_fall + OFF
    stop = t_en2 + AFTER + (PERIODS + 2) / f_ref_hz
    en = f"Ven en 0 PWL(0 0 {T_EN:.4e} 0 {T_EN + 10e-9:.4e} {vdd} {t_fall:.4e} {vdd} {t_fall + 10e-9:.4e} 0 " \
         f"{t_en2:.4e} 0 {t_en2 + 10e-9:.4e} {vdd})"
    meas_a = "\n".join(f"meas tran a{k} when clkn=0.5 rise={k} td={T_EN + AFTER:.4e}" for k in range(1, PERIODS + 2))
    meas_b = "\n".join(f"meas tran b{k} when clkn=0.5 rise={k} td={t_en2 + AFTER:.4e}" for k in range(1, PERIODS + 2))
    echo = "\n".join(f'echo "a{k} = $&a{k}"\necho "b{k} = $&b{k}"' for k in range(1, PERIODS + 2))
    text = f"""sylrosc start-up: code {code}, {temp} C, VDD {vdd} V, seed {seed}
* The corner's own temperature and supply; ring nodes at seeded random voltages; EN rises at
* {T_EN:.3g} s, falls at {t_fall:.4g} s and rises again at {t_en2:.4g} s.
{spice.preamble(corner)}{macro.OPTIONS}
{macro.sources(code, vdd, en)}{random_ic('xdut', seed)}
.control
set num_threads=1
option temp={temp}
save v(clk) v(xdut.rail) v(xdut.rdy)
tran {macro.MAXSTEP} {stop:.4e}
let clkn = v(clk) / {vdd}
{meas_a}
{meas_b}
meas tran trdy when v(xdut.rdy)=0.3 rise=1
meas tran vrr find v(xdut.rail) at=trdy
meas tran trdy2 when v(xdut.rdy)=0.3 rise=2
meas tran c1 when clkn=0.5 rise=1 td=trdy
meas tran c2 when clkn=0.5 rise=2 td=trdy
meas tran c3 when clkn=0.5 rise=1 td=trdy2
meas tran c4 when clkn=0.5 rise=2 td=trdy2
{echo}
echo "t_rdy = $&trdy"
echo "t_rdy2 = $&trdy2"
echo "rail_at_rdy = $&vrr"
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "c3 = $&c3"
echo "c4 = $&c4"
.endc
.end
"""
    return text, t_en2


def run(code: int, corner: str | None, temp: float, vdd: float, seed: int, folder: Path) -> dict[str, float]:
    ref = macro.simulate(code, temp, vdd, macro.rail_guess(code), folder, corner)
    f_ref = ref.f_mhz * 1e6
    print(f"# reference: code {code}, f_ref = {ref.f_mhz:.4f} MHz", flush=True)
    text, t_en2 = deck(code, temp, vdd, f_ref, seed, corner)
    names = [f"{p}{k}" for p in "ab" for k in range(1, PERIODS + 2)] + ["t_rdy", "t_rdy2", "rail_at_rdy",
                                                                          "c1", "c2", "c3", "c4"]
    log = spice.run(text, folder, f"startup_code{code:02d}_seed{seed}")
    fig = spice.figures(log, names)
    worst, means = 0.0, {}
    for p in "ab":
        edges = [fig[f"{p}{k}"] for k in range(1, PERIODS + 2)]
        periods = np.diff(edges)
        if not np.all(periods > 0):
            raise spice.SimError(f"enable {p}: CLK edges out of order")
        worst = max(worst, float(np.max(np.abs(periods * f_ref - 1.0)) * 100))
        means[p] = PERIODS / (edges[-1] - edges[0]) / 1e6
        print(f"# enable {p}: periods (ns) " + " ".join(f"{x * 1e9:.2f}" for x in periods), flush=True)
    # the first whole CLK period after each rdy rise, against the settled period: one edge gives
    # ~0.85-1.03 (the rail's load step), a ring that kept 3 edges ~0.33 (second review, case 3)
    first_ratio = min((fig["c2"] - fig["c1"]) * f_ref, (fig["c4"] - fig["c3"]) * f_ref)
    return {"err_pct": worst, "first_ratio": first_ratio, "rail_at_rdy_v": fig["rail_at_rdy"],
            "t_rdy_us": fig["t_rdy"] * 1e6, "t_rdy2_us": fig["t_rdy2"] * 1e6,
            "f_ref_mhz": ref.f_mhz, "first_mhz": means["a"], "reen_mhz": means["b"]}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.startup", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--code", default=os.environ.get("SIGNOFF_CODE", ""))
    ap.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", "") or "1")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        c = spice.setup(a.corner)
        try:
            code, seed = int(a.code), int(a.seed)
        except ValueError:
            raise spice.InputError(f"code '{a.code}' and seed '{a.seed}' must be whole numbers (give --code)")
        spice.code_bits(code)
        temp = float(os.environ.get("SIGNOFF_TEMP") or c["temp"])
        vdd = float(os.environ.get("SIGNOFF_VDD") or c["vdd"])
        out = Path(a.out or spice.ROOT / "build" / "startup" / f"{a.corner}_code{code}")
        print(f"# start-up bench: corner {a.corner}, code {code}, {temp} C, {vdd} V, seed {seed}; runs in {out}")
        return run(code, a.corner, temp, vdd, seed, out)

    return spice.cli("startup", work)


if __name__ == "__main__":
    sys.exit(main())
