"""Supply events: VDD steps and dips after the macro has settled, and what CLK and READY do."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import spice

EDGE_US = 1.0         # every VDD edge of the sequence
STEP_HOLD_US = 5.0    # time at each level of a step
# After a dip: the power-on reset's rise, the LDO's start, READY's timer and the rail window's, then
# a few periods. READY came back 16 us after VDD at tt and fs_cold, code 63.
RECOVER_US = 20.0
STEP_MV = 100.0       # the sequence's step below the corner's VDD
# READY must fall within 2 us of VDD crossing this on its way down: under every corner's falling
# threshold of the power-on reset (1.24-1.46 V).
BROWNOUT_V = 1.2
LEVEL = 0.5           # CLK and READY edges at half of VDD, which moves


@dataclass
class Event:
    kind: str          # "step" (to level and back) or "dip" (to level, hold, back)
    level: float
    length_us: float


@dataclass
class Window:
    event: Event
    start: float       # first VDD edge
    stop: float        # end of the hold or recovery that follows the way back


def sequence(vdd: float) -> list[Event]:
    """The CI sequence: a 100 mV step, a 1.0 V dip of 10 us and a 1.3 V dip of 5 us."""
    return [Event("step", round(vdd - STEP_MV / 1e3, 4), STEP_HOLD_US),
            Event("dip", 1.0, 10.0), Event("dip", 1.3, 5.0)]


def parse(text: str, vdd: float) -> list[Event]:
    """Events from 'step:LEVEL' and 'dip:LEVEL:LENGTH_US' items, comma separated."""
    events = []
    for item in text.split(","):
        part = item.strip().split(":")
        try:
            if part[0] == "step" and len(part) == 2:
                ev = Event("step", float(part[1]), STEP_HOLD_US)
            elif part[0] == "dip" and len(part) == 3:
                ev = Event("dip", float(part[1]), float(part[2]))
            else:
                raise ValueError
        except ValueError:
            raise spice.InputError(f"event '{item}' is not step:LEVEL or dip:LEVEL:LENGTH_US")
        if not 0.0 <= ev.level <= 1.98 or ev.level == vdd:
            raise spice.InputError(f"event '{item}': level {ev.level} V must differ from VDD ({vdd} V) "
                                   "and lie in 0-1.98 V")
        if ev.kind == "dip" and not (ev.level < vdd and 0 < ev.length_us <= 200):
            raise spice.InputError(f"event '{item}': a dip goes below VDD ({vdd} V) for 0-200 us")
        events.append(ev)
    if not events:
        raise spice.InputError("no supply event given")
    return events


def supply(vdd: float, start: float, events: list[Event], recover_us: float = RECOVER_US) -> tuple[str, list[Window], float]:
    """VDD's PWL from `start` on, each event's window, and the end of the sequence."""
    edge = EDGE_US * 1e-6
    points, windows, t = [(0.0, vdd)], [], start
    for ev in events:
        hold = ev.length_us * 1e-6
        after = hold if ev.kind == "step" else recover_us * 1e-6
        points += [(t, vdd), (t + edge, ev.level), (t + edge + hold, ev.level), (t + 2 * edge + hold, vdd)]
        stop = t + 2 * edge + hold + after
        windows.append(Window(ev, t, stop))
        t = stop
    return "PWL(" + " ".join(f"{x:.5e} {v:.4g}" for x, v in points) + ")", windows, t


def crossings(t: np.ndarray, v: np.ndarray, rising: bool, level: float = LEVEL) -> np.ndarray:
    """Times at which v crosses level, rising or falling (linear between samples)."""
    s = v if rising else -v
    level = level if rising else -level
    i = np.nonzero((s[:-1] < level) & (s[1:] >= level))[0]
    return t[i] + (level - s[i]) * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def measure(wave: dict[str, np.ndarray], f_ref: float, windows: list[Window]) -> dict[str, float]:
    """Largest period deviation in the steps, shortest period and phase, READY's delay, edges while low."""
    for key in ("time", "v(clk)", "v(ready)", "v(vdd)"):
        if key not in wave:
            raise spice.SimError(f"the waveform file lacks {key}")
    t, supply_v = wave["time"], wave["v(vdd)"]
    if np.any(supply_v <= 0.3):
        raise spice.SimError("VDD went below 0.3 V: CLK and READY cannot be read against it")
    clk, ready = wave["v(clk)"] / supply_v, wave["v(ready)"] / supply_v
    if not windows or t[-1] < windows[-1].stop - 1e-9:
        raise spice.SimError("the run ended before the supply events did")
    first, last = windows[0].start, windows[-1].stop
    if np.interp(first, t, ready) < LEVEL:
        raise spice.SimError("READY is low when the supply events start: the macro had not settled")
    rises, falls = crossings(t, clk, True), crossings(t, clk, False)
    rises, falls = rises[(rises >= first) & (rises < last)], falls[(falls >= first) & (falls < last)]
    if rises.size < 2:
        raise spice.SimError(f"{rises.size} CLK edges during the supply events: no period to measure")
    out: dict[str, float] = {}

    # period deviation around each step, with a stopped CLK as a long period
    dev = []
    for w in (w for w in windows if w.event.kind == "step"):
        edges = rises[(rises >= w.start) & (rises < w.stop)]
        if edges.size < 2:
            print(f"# CLK stopped through the step to {w.event.level:g} V: the deviation is the window's "
                  "length, a lower bound", flush=True)
            dev.append(((w.stop - w.start) * f_ref - 1.0) * 100)
            continue
        periods = np.diff(edges) * f_ref
        gaps = np.array([edges[0] - w.start, w.stop - edges[-1]]) * f_ref
        dev.append(max(np.abs(periods - 1.0).max(), gaps.max() - 1.0) * 100)
    if dev:
        out["step_dev_pct"] = float(max(dev))

    # shortest period and phase over the whole sequence
    out["events_min_period"] = float(np.diff(rises).min() * f_ref)
    both = np.sort(np.concatenate([rises, falls]))
    out["events_min_phase"] = float(np.diff(both).min() * f_ref)

    # READY's fall after VDD crosses BROWNOUT_V, on each event that goes below it
    delays = []
    for w in (w for w in windows if w.event.level < BROWNOUT_V):
        sel = (t >= w.start) & (t < w.stop)
        down = crossings(t[sel], supply_v[sel], False, BROWNOUT_V)
        low = crossings(t[sel], ready[sel], False)
        if down.size == 0:
            raise spice.SimError(f"VDD never crossed {BROWNOUT_V} V in the dip to {w.event.level} V")
        if low.size == 0:
            print(f"# READY never fell in the dip to {w.event.level:g} V: the delay is the rest of the "
                  "window, a lower bound", flush=True)
            delays.append((w.stop - down[0]) * 1e6)
            continue
        delays.append((low[0] - down[0]) * 1e6)
    if delays:
        out["ready_delay_us"] = float(max(delays))

    # CLK rising edges while READY is low, and READY back high at the end of every event
    out["edges_ready_low"] = int(np.count_nonzero(np.interp(rises, t, ready) < LEVEL))
    for w in windows:
        if np.interp(w.stop - 1e-9, t, ready) < LEVEL:
            raise spice.SimError(f"READY is still low at {w.stop * 1e6:.4g} us, the end of the "
                                 f"{w.event.kind} to {w.event.level} V")
    return out
