"""Start-up bench: the first periods after enable and after a re-enable, against a settled reference."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import events, macro, spice

T_EN = 10e-9          # first EN rise
AFTER = 20e-6         # periods counted from this long after each EN rise (the specification's)
AIM = 10e-6           # and from this long, for the design's aim (printed, no row)
OFF = 2e-6            # EN low time of the re-enable (rail discharged in < 1 us)
EDGE = 1e-9           # EN source's ramp, before the pin driver
PERIODS = 8
# The reference settles 6 us, not the trim bench's 3: its sink has no nearby run to size it
# from, and the rail's recovery from the sink's error left f_ref 0.43% high at 3 us (sf_cold,
# code 63) against 0.02% at 10 us.
REF_SETTLE_US = 6.0
WAVE = "wave.txt"
# The supply events run on from the settled end of these start-ups, which already reach READY
# (cheaper than a bench of their own): code 63, the highest rail, at the typical corner and at
# fs_cold, where the level shifter and the fast PMOS are at their worst.
EVENTS_CORNERS = ("tt", "fs_cold")
EVENTS_CODE = 63


def random_ic(prefix: str, seed: int) -> str:
    rng = np.random.default_rng(seed)
    nodes = macro.ring_loop()
    vals = rng.uniform(0.0, 0.9, size=len(nodes))
    parts = [f"v({prefix}.{n if n == 'y' else 'xring.' + n})={v:.4f}" for n, v in zip(nodes, vals)]
    return ".ic " + " ".join(parts)


def edge_times(t: np.ndarray, v: np.ndarray, level: float, start: float, stop: float) -> np.ndarray:
    """The times at which v rises through level, in [start, stop)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise spice.SimError("waveform: time and signal must be two equal columns of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise spice.SimError("waveform: a value is not a finite number")
    if np.any(np.diff(t) < 0):
        raise spice.SimError("waveform: time runs backwards")
    if not stop > start:
        raise spice.SimError(f"edge window [{start:g}, {stop:g}) is empty")
    below = v[:-1] < level
    up = below & (v[1:] >= level)
    i = np.nonzero(up)[0]
    # crossing time by linear interpolation between the two samples
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc[(tc >= start) & (tc < stop)]


def rising_edges(t: np.ndarray, v: np.ndarray, level: float, start: float, stop: float) -> int:
    """How many times v rises through level at a time in [start, stop)."""
    return int(edge_times(t, v, level, start, stop).size)


def min_period_ratio(edges: np.ndarray, f_ref: float) -> float:
    """Shortest period between consecutive edges, times f_ref (1 = the settled period)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise spice.SimError(f"{edges.size} CLK edges: no whole period to measure")
    periods = np.diff(edges)
    if not np.all(periods > 0):
        raise spice.SimError("CLK edges out of order")
    if not f_ref > 0:
        raise spice.SimError(f"reference frequency {f_ref} is not positive")
    return float(np.min(periods) * f_ref)


MACRO_NETS = ("rdy", "rdyv", "pok", "gate")


def stress_nodes(prefix: str = "xdut") -> list[str]:
    """Internal nets of the macro's schematic VDD-domain blocks (LDO and POR) and the nets between
    its blocks, as ngspice names them.

    The joints between series segments of one long device (same gate, same width) are left out."""
    nodes = []
    for cell, inst in (("sylrosc_ldo", "xldo"), ("sylrosc_por", "xpor")):
        text = (spice.ROOT / "cells" / f"{cell}.spice").read_text()
        m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not m:
            raise spice.SimError(f"no {cell} subcircuit in cells/{cell}.spice")
        ports = {p.lower() for p in m.group(1).split() if "=" not in p}
        found, touch = [], {}
        for line in m.group(2).splitlines():
            tok = line.lower().split()
            if not tok or tok[0][0] not in "xc":
                continue
            if tok[0][0] == "c":
                nets, key = tok[1:3], None
            else:
                model = next((i for i, x in enumerate(tok) if "sky130_fd_pr__" in x), None)
                if model is None:
                    continue
                nets = tok[1:model]
                # a MOS as (model, gate, width), so that series segments of one device match
                key = (tok[model], nets[1], next((x for x in tok if x.startswith("w=")), "")) \
                    if "fet" in tok[model] and len(nets) == 4 else None
            for i, n in enumerate(nets):
                touch.setdefault(n, []).append((key, i, tok[0][0]))
                if n not in ports and n not in found and n not in ("0", "vss", "vdd"):
                    found.append(n)

        # A long device is drawn as one channel but modelled as series segments of L 20 (the
        # kit's models end there): their joints are not nets, so they are left out.
        def joint(n: str) -> bool:
            mos = [(k, i) for k, i, kind in touch[n] if kind == "x"]
            return (len(mos) == 2 and mos[0][0] is not None and mos[0][0] == mos[1][0]
                    and sorted(i for _, i in mos) == [0, 2])

        found = [n for n in found if not joint(n)]
        if not found:
            raise spice.SimError(f"{cell} has no internal net")
        nodes += [f"{prefix}.{inst}.{n}" for n in found]

    # the macro's own nets between these blocks and the drawn ones (rdy is driven from the rail)
    top = (spice.ROOT / "cells" / "sylrosc.spice").read_text().split()
    for net in MACRO_NETS:
        if net not in top:
            raise spice.SimError(f"the macro has no net {net}")
        nodes.append(f"{prefix}.{net}")
    return nodes


def stress_control(nodes: list[str], stop: float | None = None) -> tuple[str, str]:
    """Save names and the measures of each node's highest value over VDD (so<k>) and lowest under
    VSS (su<k>), in volts, up to stop."""
    save = " ".join(f"v({n})" for n in nodes)
    until = f" to={stop:.4e}" if stop else ""
    meas = [f"let sd{k} = v({n}) - v(vdd)\nmeas tran so{k} max sd{k}{until}\necho \"so{k} = $&so{k}\"\n"
            f"meas tran su{k} min v({n}){until}\necho \"su{k} = $&su{k}\""
            for k, n in enumerate(nodes)]
    return save, "\n".join(meas)


def overshoot_mv(fig: dict[str, float], nodes: list[str]) -> tuple[float, str]:
    """Largest excursion of a node beyond VDD or below VSS in mV, and where."""
    vals, where = [], []
    for k, n in enumerate(nodes):
        for key, sign, side in ((f"so{k}", 1.0, "over VDD"), (f"su{k}", -1.0, "under VSS")):
            if key not in fig:
                raise spice.SimError(f"the run printed no excursion for {n}")
            vals.append(sign * fig[key])
            where.append(f"{n} {side}")
    worst = int(np.argmax(vals))
    return float(vals[worst] * 1e3), where[worst]


def period_error(edges: list[float], f_ref: float) -> float:
    """Worst |period x f_ref - 1| in percent over consecutive edges."""
    periods = np.diff(edges)
    if not np.all(periods > 0):
        raise spice.SimError("CLK edges out of order")
    return float(np.max(np.abs(periods * f_ref - 1.0)) * 100)


def supplied(text: str, wave: str) -> str:
    """The macro's sources with VDD and the pin drivers' supply on one PWL."""
    for name, node in (("Vdd", "vdd"), ("Vdrv", "vdrv")):
        pattern = rf"^{name} {node} 0 \S+$"
        if not re.search(pattern, text, re.MULTILINE):
            raise spice.SimError(f"the macro's sources hold no line '{name} {node} 0 ...' to move")
        text = re.sub(pattern, f"{name} {node} 0 {wave}", text, flags=re.MULTILINE)
    return text


def deck(code: int, temp: float, vdd: float, f_ref_hz: float, seed: int, corner: str | None,
         sequence: list[events.Event] | None = None,
         recover_us: float = events.RECOVER_US) -> tuple[str, float, float, list[events.Window]]:
    t_fall = T_EN + AFTER + (PERIODS + 1.5) / f_ref_hz
    t_en2 = t_fall + OFF
    stop = t_en2 + AFTER + (PERIODS + 2) / f_ref_hz
    en = f"PWL(0 0 {T_EN:.4e} 0 {T_EN + EDGE:.4e} {vdd} {t_fall:.4e} {vdd} {t_fall + EDGE:.4e} 0 " \
         f"{t_en2:.4e} 0 {t_en2 + EDGE:.4e} {vdd})"
    # counted periods: a, b from 20 us after each EN rise; p, q from 10 us
    meas = []
    for name, td in (("a", T_EN + AFTER), ("b", t_en2 + AFTER), ("p", T_EN + AIM), ("q", t_en2 + AIM)):
        meas += [f"meas tran {name}{k} when clkn=0.5 rise={k} td={td:.4e}" for k in range(1, PERIODS + 2)]
    echo = "\n".join(f'echo "{n}{k} = $&{n}{k}"' for n in "abpq" for k in range(1, PERIODS + 2))
    # supply events from the settled end of the re-enable, if any
    sources, windows, enabled = macro.sources(code, vdd, en), [], stop
    if sequence:
        wave, windows, stop = events.supply(vdd, enabled + 1e-6, sequence, recover_us)
        stop += 0.2e-6
        sources = supplied(sources, wave)
    stress_save, stress_meas = stress_control(stress_nodes(), enabled)
    text = f"""sylrosc start-up: code {code}, {temp} C, VDD {vdd} V, seed {seed}
* The corner's own temperature and supply; ring nodes at seeded random voltages; EN rises at
* {T_EN:.3g} s, falls at {t_fall:.4g} s and rises again at {t_en2:.4g} s.{f" Supply events from {enabled * 1e6:.4g} us." if sequence else ""}
{spice.preamble(corner)}{macro.OPTIONS}
{sources}{random_ic('xdut', seed)}
.control
set num_threads=1
option temp={temp}
save v(clk) v(ready) v(xdut.rail) v(xdut.rdy) v(vdd) {stress_save}
tran {macro.MAXSTEP} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {WAVE} v(clk) v(xdut.rdy) v(ready) v(vdd) v(xdut.rail)
let clkn = v(clk) / {vdd}
{chr(10).join(meas)}
meas tran railmin min v(xdut.rail) to={enabled:.4e}
meas tran trdy when v(xdut.rdy)=0.3 rise=1
meas tran vrr find v(xdut.rail) at=trdy
meas tran trdy2 when v(xdut.rdy)=0.3 rise=2
meas tran c1 when clkn=0.5 rise=1 td=trdy
meas tran c2 when clkn=0.5 rise=2 td=trdy
meas tran c3 when clkn=0.5 rise=1 td=trdy2
meas tran c4 when clkn=0.5 rise=2 td=trdy2
{echo}
echo "rail_min = $&railmin"
echo "t_rdy = $&trdy"
echo "t_rdy2 = $&trdy2"
echo "rail_at_rdy = $&vrr"
echo "c1 = $&c1"
echo "c2 = $&c2"
echo "c3 = $&c3"
echo "c4 = $&c4"
{stress_meas}
.endc
.end
"""
    return text, t_fall, t_en2, windows


def read_wave(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise spice.SimError(f"the run wrote no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise spice.SimError(f"waveform file {path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise spice.SimError(f"waveform file {path} holds a value that is not a number")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise spice.SimError(f"waveform file {path}: {data.shape} does not match its {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


def run(code: int, corner: str | None, temp: float, vdd: float, seed: int, folder: Path,
        sequence: list[events.Event] | None = None, recover_us: float = events.RECOVER_US) -> dict[str, float]:
    ref = macro.simulate(code, temp, vdd, macro.rail_guess(code), folder, corner, settle_us=REF_SETTLE_US)
    f_ref = ref.f_mhz * 1e6
    print(f"# reference: code {code}, f_ref = {ref.f_mhz:.4f} MHz", flush=True)
    text, t_fall, t_en2, windows = deck(code, temp, vdd, f_ref, seed, corner, sequence, recover_us)
    names = [f"{p}{k}" for p in "abpq" for k in range(1, PERIODS + 2)]
    names += ["rail_min", "t_rdy", "t_rdy2", "rail_at_rdy", "c1", "c2", "c3", "c4"]
    name = f"startup_code{code:02d}_seed{seed}"
    log = spice.run(text, folder, name)
    fig = spice.figures(log, names)
    worst, aim, means = 0.0, 0.0, {}
    for p, q in (("a", "p"), ("b", "q")):
        edges = [fig[f"{p}{k}"] for k in range(1, PERIODS + 2)]
        worst = max(worst, period_error(edges, f_ref))
        aim = max(aim, period_error([fig[f"{q}{k}"] for k in range(1, PERIODS + 2)], f_ref))
        means[p] = PERIODS / (edges[-1] - edges[0]) / 1e6
        print(f"# enable {p}: periods (ns) " + " ".join(f"{x * 1e9:.2f}" for x in np.diff(edges)), flush=True)

    # CLK edges between each EN rise and rdy (design review R16)
    wave = read_wave(Path(folder) / WAVE)
    if "v(clk)" not in wave or "time" not in wave:
        raise spice.SimError("the waveform file lacks time or v(clk)")
    early = [rising_edges(wave["time"], wave["v(clk)"], vdd / 2, t0, t1)
             for t0, t1 in ((T_EN, fig["t_rdy"]), (t_en2, fig["t_rdy2"]))]
    print(f"# CLK edges before rdy: {early[0]} (enable), {early[1]} (re-enable)", flush=True)

    # every CLK period after each rdy rise, up to EN's fall and to the end or the supply events
    enabled = windows[0].start if windows else wave["time"][-1]
    after = [edge_times(wave["time"], wave["v(clk)"], vdd / 2, t0, t1)
             for t0, t1 in ((fig["t_rdy"], t_fall), (fig["t_rdy2"], enabled))]
    shortest = min(min_period_ratio(e, f_ref) for e in after)
    nodes = stress_nodes()
    over, where = overshoot_mv(fig, nodes)
    print(f"# shortest period after rdy {shortest:.4f} of the settled one; largest excursion beyond "
          f"a rail {over:.1f} mV ({where})", flush=True)

    # first whole CLK period after each rdy rise against the settled period: one edge in the ring
    # gives about 1, three edges about 0.33
    first_ratio = min((fig["c2"] - fig["c1"]) * f_ref, (fig["c4"] - fig["c3"]) * f_ref)
    out = {"err_pct": worst, "err_10us_pct": aim, "first_ratio": first_ratio,
            "early_edges": sum(early), "min_period_ratio": shortest, "overshoot_mv": over, "rail_min_mv": fig["rail_min"] * 1e3,
            "rail_at_rdy_v": fig["rail_at_rdy"], "t_rdy_us": (fig["t_rdy"] - T_EN) * 1e6,
            "t_rdy2_us": (fig["t_rdy2"] - t_en2) * 1e6, "f_ref_mhz": ref.f_mhz,
            "first_mhz": means["a"], "reen_mhz": means["b"]}

    # supply events from the settled end (design review R47-R50)
    if windows:
        for w in windows:
            print(f"# event: {w.event.kind} to {w.event.level:g} V ({w.event.length_us:g} us) from "
                  f"{w.start * 1e6:.4g} us to {w.stop * 1e6:.4g} us", flush=True)
        out.update(events.measure(wave, f_ref, windows))
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.startup", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--code", default=os.environ.get("SIGNOFF_CODE", ""))
    ap.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", "") or "1")
    ap.add_argument("--vdd", default="", help="VDD in volts, over the corner's")
    ap.add_argument("--events", default="",
                    help="supply events after the re-enable: 'none', 'ci' (the sequence run at "
                         f"{' and '.join(EVENTS_CORNERS)}, code {EVENTS_CODE}, the default there), "
                         "or items step:LEVEL and dip:LEVEL:LENGTH_US, comma separated")
    ap.add_argument("--recover-us", default=str(events.RECOVER_US),
                    help="time after each dip for READY to come back and CLK to run")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        c = spice.setup(a.corner)
        # the tool may pass a code as 63.0 (`signoff sim ... --at code=63`)
        try:
            code, seed = float(a.code), int(a.seed)
        except ValueError:
            code, seed = None, None
        if code is None or not code.is_integer():
            raise spice.InputError(f"code '{a.code}' and seed '{a.seed}' must be whole numbers (give --code)")
        code = int(code)
        spice.code_bits(code)
        temp = float(os.environ.get("SIGNOFF_TEMP") or c["temp"])
        try:
            vdd = float(a.vdd or os.environ.get("SIGNOFF_VDD") or c["vdd"])
        except ValueError:
            raise spice.InputError(f"VDD '{a.vdd}' is not a number")
        if not 1.62 <= vdd <= 1.98:
            raise spice.InputError(f"VDD {vdd} V is outside the supply range 1.62-1.98 V")
        choice = a.events or ("ci" if a.corner in EVENTS_CORNERS and code == EVENTS_CODE else "none")
        sequence = None if choice == "none" else events.sequence(vdd) if choice == "ci" else events.parse(choice, vdd)
        try:
            recover_us = float(a.recover_us)
        except ValueError:
            recover_us = -1.0
        if not 0 < recover_us <= 200:
            raise spice.InputError(f"recovery time '{a.recover_us}' us is outside 0-200 us")
        out = Path(a.out or spice.ROOT / "build" / "startup" / f"{a.corner}_code{code}")
        print(f"# start-up bench: corner {a.corner}, code {code}, {temp} C, {vdd} V, seed {seed}, supply "
              f"events {choice}; runs in {out}", flush=True)
        return run(code, a.corner, temp, vdd, seed, out, sequence, recover_us)

    return spice.cli("startup", work)


if __name__ == "__main__":
    sys.exit(main())
