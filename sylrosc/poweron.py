"""Power-on bench: VDD ramped from 0 with EN tied high, against a settled reference."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import macro, spice, startup

RAMP_US = 1.0         # VDD from 0 to the corner's value
AFTER = 20e-6         # periods counted from this long after VDD settles (the start-up row's)
PERIODS = 8
# CLK and READY edges are counted once VDD is above this: below it no gate switches cleanly
# and a downstream flop holds no state.
VDD_COUNT = 0.5
WAVE = "wave.txt"


def ramp(vdd: float, ramp_s: float, dip: tuple[float, float, float] | None = None) -> str:
    """PWL of VDD: 0 to vdd in ramp_s; dip = (start, low, length) drops it to low and back."""
    points = [(0.0, 0.0), (ramp_s, vdd)]
    if dip:
        t0, low, length = dip
        points += [(t0, vdd), (t0 + ramp_s, low), (t0 + ramp_s + length, low),
                   (t0 + 2 * ramp_s + length, vdd)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def ramped_sources(code: int, vdd: float, wave: str) -> str:
    """The macro's sources with VDD, the pin drivers' supply and EN all on one PWL."""
    text = macro.sources(code, vdd)
    for name, node in (("Vdd", "vdd"), ("Vdrv", "vdrv"), ("Ven", "en_src")):
        pattern = rf"^{name} {node} 0 \S+$"
        if not re.search(pattern, text, re.MULTILINE):
            raise spice.SimError(f"the macro's sources hold no line '{name} {node} 0 ...' to ramp")
        text = re.sub(pattern, f"{name} {node} 0 {wave}", text, flags=re.MULTILINE)
    return text


def deck(code: int, temp: float, vdd: float, stop: float, corner: str | None, wave: str, title: str) -> str:
    stress_save, stress_meas = startup.stress_control(startup.stress_nodes())
    return f"""sylrosc power-on: {title}, code {code}, {temp} C, VDD {vdd} V
* The corner's own temperature; VDD, the pin drivers' supply and EN on one ramp from 0, so EN is
* tied high. Every node starts at 0 V (operating point with VDD at 0).
{spice.preamble(corner)}{macro.OPTIONS}
{ramped_sources(code, vdd, wave)}.control
set num_threads=1
option temp={temp}
save v(clk) v(ready) v(vdd) v(xdut.rail) {stress_save}
tran {macro.MAXSTEP} {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {WAVE} v(clk) v(ready) v(vdd) v(xdut.rail)
{stress_meas}
.endc
.end
"""


def normalised(wave: dict[str, np.ndarray], name: str) -> tuple[np.ndarray, np.ndarray]:
    """A signal over VDD, from the first time VDD is above VDD_COUNT."""
    for key in ("time", "v(vdd)", name):
        if key not in wave:
            raise spice.SimError(f"the waveform file lacks {key}")
    t, supply = wave["time"], wave["v(vdd)"]
    above = np.nonzero(supply > VDD_COUNT)[0]
    if above.size < 2:
        raise spice.SimError(f"VDD never rose above {VDD_COUNT} V")
    i = above[0]
    return t[i:], wave[name][i:] / supply[i:]


def measure(wave: dict[str, np.ndarray], f_ref: float, settled: float) -> dict[str, float]:
    """CLK edges while READY is low, shortest period and the error of 8 periods from `settled` + 20 us."""
    t, clk = normalised(wave, "v(clk)")
    t_ready, ready = normalised(wave, "v(ready)")
    stop = t[-1] + 1e-12
    rises = startup.edge_times(t_ready, ready, 0.5, t_ready[0], stop)
    if rises.size == 0:
        raise spice.SimError("READY never rose")
    if ready[-1] < 0.5:
        raise spice.SimError("READY is low at the end of the run")
    edges = startup.edge_times(t, clk, 0.5, t[0], stop)
    counted = edges[edges >= settled + AFTER][:PERIODS + 1]
    if counted.size < PERIODS + 1:
        raise spice.SimError(f"{counted.size} CLK edges from {settled + AFTER:.3g} s, not {PERIODS + 1}")
    # an edge while READY is low: before its rise, or after a brown-out took it low
    early = np.interp(edges, t_ready, ready) < 0.5
    return {"early_edges": int(np.count_nonzero(early)),
            "min_period_ratio": startup.min_period_ratio(edges, f_ref),
            "err_pct": startup.period_error(list(counted), f_ref),
            "t_ready_us": float(rises[-1] * 1e6), "ready_rises": int(rises.size)}


def run(code: int, corner: str | None, temp: float, vdd: float, folder: Path, ramp_us: float = RAMP_US,
        dip: tuple[float, float] | None = None) -> dict[str, float]:
    ref = macro.simulate(code, temp, vdd, macro.rail_guess(code), folder, corner,
                         settle_us=startup.REF_SETTLE_US)
    f_ref = ref.f_mhz * 1e6
    print(f"# reference: code {code}, f_ref = {ref.f_mhz:.4f} MHz", flush=True)

    # VDD settles at the end of the ramp, or at the end of the dip's recovery
    ramp_s = ramp_us * 1e-6
    settled = ramp_s
    spec = None
    if dip:
        low, length = dip
        spec = (ramp_s + AFTER, low, length * 1e-6)
        settled = spec[0] + 2 * ramp_s + spec[2]
    stop = settled + AFTER + (PERIODS + 2) / f_ref
    title = f"{ramp_us:g} us ramp" + (f", dip to {dip[0]:g} V for {dip[1]:g} us" if dip else "")
    print(f"# {title}; VDD settles at {settled * 1e6:.3g} us, run to {stop * 1e6:.4g} us", flush=True)
    text = deck(code, temp, vdd, stop, corner, ramp(vdd, ramp_s, spec), title)
    log = spice.run(text, folder, f"poweron_code{code:02d}")
    nodes = startup.stress_nodes()
    fig = spice.figures(log, [f"{side}{k}" for k in range(len(nodes)) for side in ("so", "su")])
    over, where = startup.overshoot_mv(fig, nodes)
    out = measure(startup.read_wave(Path(folder) / WAVE), f_ref, settled)
    print(f"# READY rose {out['ready_rises']} time(s), last at {out['t_ready_us']:.3f} us; highest node "
          f"over VDD {over:.1f} mV ({where})", flush=True)
    out.update({"overshoot_mv": over, "f_ref_mhz": ref.f_mhz})
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.poweron", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--code", default=os.environ.get("SIGNOFF_CODE", "") or "63")
    ap.add_argument("--ramp-us", default=os.environ.get("SIGNOFF_RAMP_US", "") or str(RAMP_US))
    ap.add_argument("--dip", default="", help="brown-out LOW_V,LENGTH_US after the ramp, e.g. 1.0,20")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        c = spice.setup(a.corner)
        try:
            code, ramp_us = float(a.code), float(a.ramp_us)
        except ValueError:
            raise spice.InputError(f"code '{a.code}' and ramp '{a.ramp_us}' must be numbers")
        if not code.is_integer():
            raise spice.InputError(f"code '{a.code}' is not a whole number")
        code = int(code)
        spice.code_bits(code)
        if not 0 < ramp_us <= 1000:
            raise spice.InputError(f"ramp of {ramp_us} us is outside 0-1000 us")
        dip = None
        if a.dip:
            try:
                dip = tuple(float(x) for x in a.dip.split(","))
            except ValueError:
                dip = ()
            if len(dip) != 2 or not 0 <= dip[0] < float(c["vdd"]) or not dip[1] > 0:
                raise spice.InputError(f"dip '{a.dip}' must be LOW_V,LENGTH_US with LOW_V below VDD")
        temp = float(os.environ.get("SIGNOFF_TEMP") or c["temp"])
        vdd = float(os.environ.get("SIGNOFF_VDD") or c["vdd"])
        out = Path(a.out or spice.ROOT / "build" / "poweron" / f"{a.corner}_code{code}_{ramp_us:g}us")
        print(f"# power-on bench: corner {a.corner}, code {code}, {temp} C, {vdd} V, {ramp_us:g} us ramp; "
              f"runs in {out}", flush=True)
        return run(code, a.corner, temp, vdd, out, ramp_us, dip)

    return spice.cli("poweron", work)


if __name__ == "__main__":
    sys.exit(main())
