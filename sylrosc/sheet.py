"""Datasheet bench: frequency against code, CLK's edges, EN-low current and both start-ups."""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import macro, spice, startup, trim

SWEEP_CODES = (0, 9, 18, 27, 36, 45, 54, 63)
T_EN = 15e-6          # EN low until here: the idle current is taken over the last 5 us of it
EN_SPAN = 25e-6       # run on after EN rises
RAMP = 10e-6          # VDD from 0 to 1.8 V
RAMP_SPAN = 35e-6
SETTLED = 2.0         # percent: a period within this of the settled one counts as started
EDGE = 1e-9
WAVE_EN, WAVE_RAMP = "wave_en.txt", "wave_ramp.txt"
NOISE_BAND = (1e6, 30e6)  # Hz: the white floor, under the inverse of one stage delay (~100 MHz)


def sweep(folder: Path, corner: str | None) -> dict[int, macro.Run]:
    runs, f_near = {}, None
    for code in SWEEP_CODES:
        r = macro.simulate(code, trim.T_TRIM, trim.V_TRIM, macro.rail_guess(code), folder, corner, f_near)
        runs[code], f_near = r, r.f_mhz
        print(f"# sweep code {code:2d}: f = {r.f_mhz:.4f} MHz, idd = {r.idd_ua:.3f} uA, rail = {r.rail_v:.4f} V",
              flush=True)
    return runs


def enable_deck(code: int, vdd: float, corner: str | None) -> str:
    stop = T_EN + EN_SPAN
    en = f"PWL(0 0 {T_EN:.4e} 0 {T_EN + EDGE:.4e} {vdd})"
    return f"""sylrosc datasheet: EN low, then high, code {code}, 27 C, VDD {vdd} V
* This bench sets 27 C ('option temp') and VDD {vdd} V over the header's.
{spice.preamble(corner)}{macro.OPTIONS}
{macro.sources(code, vdd, en)}{startup.random_ic('xdut', 1)}
.control
set num_threads=1
option temp=27
save v(clk) v(xdut.rail) v(en) i(Vdd)
tran {macro.MAXSTEP} {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {WAVE_EN} v(clk) v(xdut.rail) v(en) i(Vdd)
meas tran iidle avg i(Vdd) from={T_EN - 5e-6:.4e} to={T_EN - 0.1e-6:.4e}
echo "i_idle = $&iidle"
.endc
.end
"""


def ramp_deck(code: int, vdd: float, corner: str | None) -> str:
    ramp = f"PWL(0 0 {RAMP:.4e} {vdd})"
    bits = spice.code_bits(code)
    lines = [macro.DRIVER.rstrip(), f"Vdd vdd 0 {ramp}", f"Vref vref 0 {macro.VREF}",
             f"Ibias 0 ibias {macro.IBIAS}", "Xen vdd en vdd 0 pin_driver"]
    for i, b in enumerate(bits):
        src = "vdd" if b else "0"
        lines.append(f"Xt{5 - i} {src} t{5 - i} vdd 0 pin_driver")
    lines += ["xdut vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready sylrosc", f"Cload clk 0 {macro.CLOAD}"]
    sources = "\n".join(lines)
    return f"""sylrosc datasheet: VDD ramp with EN tied high, code {code}, 27 C, VDD 0 to {vdd} V in {RAMP * 1e6:g} us
* This bench sets 27 C ('option temp') and ramps VDD itself; EN and TRIM follow VDD through their drivers.
{spice.preamble(corner)}{macro.OPTIONS}
{sources}
* every ring node starts discharged, as at power-up
{macro.single_edge_ic('xdut', 0.0)}
.control
set num_threads=1
option temp=27
save v(clk) v(xdut.rail) v(vdd)
tran {macro.MAXSTEP} {RAMP_SPAN:.4e}
set wr_singlescale
set wr_vecnames
wrdata {WAVE_RAMP} v(clk) v(xdut.rail) v(vdd)
.endc
.end
"""


def noise_deck(rail: float, corner: str | None) -> str:
    """One stage, loaded by the next, its output held at rail/2 with the input at either end."""
    points = []
    for k, vin in enumerate((rail, 0.0)):
        points += [f"alter Vin dc={vin:.6g}", "op", f"let idc{k} = i(Vsense)", f'echo "i_dc{k} = $&idc{k}"',
                   f"noise v(nout) Vin dec 10 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
                   "setplot noise1", f"let si{k} = mean(onoise_spectrum * onoise_spectrum)",
                   f'echo "s_i{k} = $&si{k}"', "destroy all"]
    body = "\n".join(points)
    return f"""sylrosc datasheet: a ring stage's output noise current at mid-swing, rail {rail:.4f} V
* No KLU here: it breaks .noise. onoise_spectrum is in V/sqrt(Hz), so its square is S_i in A^2/Hz.
{spice.preamble(corner)}
Vr rail 0 {rail:.6g}
Vin a 0 0 ac 1
XD a y rail 0 sylrosc_stage
XL y yl rail 0 sylrosc_stage
Vsense y ym 0
Vhold ym 0 {rail / 2:.6g}
* the output's short-circuit current as a voltage across 1 ohm, for .noise
H1 nout 0 Vsense 1
.control
set num_threads=1
option temp=27
{body}
.endc
.end
"""


def jitter(fig: dict[str, float], f_hz: float, n: int = 13) -> dict[str, float]:
    """Period jitter from white output noise current integrated over one stage delay: for each
    edge sigma_td = sqrt(S_i t_d / 2) / |I|, and a period holds n edges of each kind."""
    t_d = 1 / (2 * n * f_hz)
    sig = []
    for k in (0, 1):
        cur, s_i = abs(fig[f"i_dc{k}"]), fig[f"s_i{k}"]
        if not (cur > 0 and s_i > 0):
            raise spice.SimError(f"noise point {k}: current {cur:g} A, noise {s_i:g} A^2/Hz")
        sig.append(math.sqrt(s_i * t_d / 2) / cur)
    period = math.sqrt(n * (sig[0] ** 2 + sig[1] ** 2))
    return {"jitter_edge_fall_ps": sig[0] * 1e12, "jitter_edge_rise_ps": sig[1] * 1e12,
            "jitter_period_ps": period * 1e12, "jitter_period_ppm": period * f_hz * 1e6}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses level upward (or downward), linearly interpolated."""
    a, b = (v[:-1] < level, v[1:] >= level) if rising else (v[:-1] > level, v[1:] <= level)
    i = np.nonzero(a & b)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def settle_time(rise: np.ndarray, t0: float, period: float, pct: float = SETTLED) -> float:
    """Time from t0 to the start of the first period after which every period is within pct of
    `period`; nan when the last period is still outside."""
    rise = rise[rise > t0]
    if rise.size < 3:
        return math.nan
    bad = np.nonzero(np.abs(np.diff(rise) / period - 1) * 100 > pct)[0]
    if bad.size and bad[-1] == rise.size - 2:
        return math.nan
    first = 0 if not bad.size else bad[-1] + 1
    return float(rise[first] - t0)


def edges(t: np.ndarray, v: np.ndarray, vdd: float, cycles: int = 10) -> dict[str, float]:
    """Settled frequency, duty cycle and 10-90% times of the last `cycles` CLK cycles."""
    up = crossings(t, v, vdd / 2, True)
    down = crossings(t, v, vdd / 2, False)
    if up.size < cycles + 1:
        raise spice.SimError(f"CLK has {up.size} rising edges, fewer than {cycles + 1}")
    a, b = up[-cycles - 1], up[-1]
    period = (b - a) / cycles
    high = down[(down > a) & (down < b)]
    duty = float(np.sum([d - u for u, d in zip(up[-cycles - 1:-1], high)]) / (b - a) * 100)
    r10, r90 = crossings(t, v, 0.1 * vdd, True), crossings(t, v, 0.9 * vdd, True)
    f90, f10 = crossings(t, v, 0.9 * vdd, False), crossings(t, v, 0.1 * vdd, False)
    rise = np.mean([r90[r90 > x][0] - x for x in r10[r10 > a][:cycles] if np.any(r90 > x)])
    fall = np.mean([f10[f10 > x][0] - x for x in f90[f90 > a][:cycles] if np.any(f10 > x)])
    return {"period": period, "duty_pct": duty, "rise_ns": rise * 1e9, "fall_ns": fall * 1e9}


def run(corner: str | None, folder: Path, vdd: float) -> dict[str, float]:
    s, best = trim.trim(folder / "trim", corner)
    print(f"# best code {best}: f = {s.runs[best].f_mhz:.4f} MHz", flush=True)
    out: dict[str, float] = {"code": best}

    # EN from low to high at the best code
    log = spice.run(enable_deck(best, vdd, corner), folder, "enable")
    w = startup.read_wave(folder / WAVE_EN)
    t, clk = w["time"], w["v(clk)"]
    e = edges(t, clk, vdd)
    up = crossings(t, clk, vdd / 2, True)
    out["f_settled_mhz"] = 1e-6 / e["period"]
    out["duty_pct"], out["rise_ns"], out["fall_ns"] = e["duty_pct"], e["rise_ns"], e["fall_ns"]
    out["i_en_low_ua"] = -spice.figures(log, ["i_idle"])["i_idle"] * 1e6
    out["t_start_en_us"] = settle_time(up, T_EN, e["period"]) * 1e6
    out["t_first_edge_en_us"] = (up[up > T_EN][0] - T_EN) * 1e6

    # VDD ramp with EN tied high
    spice.run(ramp_deck(best, vdd, corner), folder, "ramp")
    w = startup.read_wave(folder / WAVE_RAMP)
    up = crossings(w["time"], w["v(clk)"], vdd / 2, True)
    if up.size < 3:
        raise spice.SimError("no CLK edges after the VDD ramp")
    out["t_start_ramp_us"] = settle_time(up, 0.0, e["period"]) * 1e6

    # period jitter estimate from .noise on one stage at the best code's rail
    log = spice.run(noise_deck(s.runs[best].rail_v, corner), folder, "noise")
    out.update(jitter(spice.figures(log, ["i_dc0", "s_i0", "i_dc1", "s_i1"]), out["f_settled_mhz"] * 1e6))

    # frequency and current against code
    runs = sweep(folder, corner)
    out.update({f"f_code{c}_mhz": r.f_mhz for c, r in runs.items()})
    out.update({f"idd_code{c}_ua": r.idd_ua for c, r in runs.items()})
    for k in ("t_start_en_us", "t_start_ramp_us"):
        if not math.isfinite(out[k]):
            print(f"# {k}: CLK not within {SETTLED}% of its settled period by the end of the run", flush=True)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.sheet", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        spice.setup(a.corner)
        out = Path(a.out or spice.ROOT / "build" / "sheet" / a.corner)
        print(f"# datasheet bench: corner {a.corner}, 27 C and {trim.V_TRIM} V set by the bench; runs in {out}")
        return run(a.corner, out, trim.V_TRIM)

    return spice.cli("sheet", work)


if __name__ == "__main__":
    sys.exit(main())
