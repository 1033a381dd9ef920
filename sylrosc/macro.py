"""One transient of the whole sylrosc macro at a trim code, temperature and supply."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

VREF = 0.60
IBIAS = 100e-9
CLOAD = "20f"
SETTLE_US = 3.0     # rail load step and loop settling before the first counted edge
# Whole CLK cycles measured. Five in place of ten cut a run by a quarter (28 to 21 s at tt, code
# 34), and moved f by +0.005% there and +0.16% at sf_cold, code 63, from a first run's rough sink
# (design notes, "CI within 170 core-minutes").
CYCLES = 5
# Time step: trtol=1 with a 1 ns ceiling gave 4.1431 MHz against 4.1375 MHz with a forced 0.1 ns
# step (+0.13%, 40 s against 176 s); a forced 0.5 ns step gave +0.47% (design notes).
# KLU solver: the same figures as Sparse 1.3 in 10-19% less time (hold deck at tt, loop deck at
# sf_cold, code 63); it breaks .noise, which no transient bench runs.
OPTIONS = ".option trtol=1 klu"
MAXSTEP = "1n"
# The rail starts settled: during the operating point a sink draws the ring's expected current,
# and steps off in the first 5 ns. Without it the ring's load step (60 mV at code 63, tt) took
# over 6 us to recover. C_RING is the switched capacitance of ring and level shifter for the
# estimate I = C.rail.f (the loop bench's load_pf, 0.29-0.43 pF over the corners). A sink 0.6 uA
# too large still left the rail 3 mV high after 3 us (f +0.43%, sf_cold, code 63).
C_RING = 0.34e-12
# Stop times tried in turn: enough for the cycles above 3 MHz, then above 1 MHz (a count). With a
# nearby run's frequency the first stop is sized from 0.9 of it instead, which cut a hold run's
# iterations by 7% and moved no figure (tt, in a copy of the deck).
LOWEST_MHZ = (3.0, 1.0)
NEAR_MARGIN = 0.9

# EN and TRIM pins are driven as a logic output drives them: two minimum VDD inverters after the
# bench's source. They have a supply of their own, so i(Vdd) stays the macro's current.
DRIVER = """.subckt pin_driver in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pin_driver
"""


@dataclass
class Run:
    code: int
    temp: float
    vdd: float
    f_mhz: float
    idd_ua: float
    rail_v: float
    rprobe_kohm: float


def ring_loop() -> list[str]:
    """The ring's 13 loop nodes in order (input of stage 1 first), read from its schematic.

    The schematic names them: an extracted ring is flat, and keeps the ring's own net names."""
    text = (spice.ROOT / "cells" / "sylrosc_ring.spice").read_text()
    m = re.search(r"^\.subckt\s+sylrosc_ring\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise spice.SimError("no sylrosc_ring subcircuit in the netlist")
    body = m.group(1).replace("\n+", " ")
    stages = []
    for line in body.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "xX" and tok[-1].lower() == "sylrosc_stage":
            stages.append((tok[1].lower(), tok[2].lower()))    # (a, y)
    if len(stages) != 13:
        raise spice.SimError(f"sylrosc_ring has {len(stages)} sylrosc_stage instances, not 13")
    by_in = dict(stages)
    start = stages[0][0]
    loop = [start]
    while len(loop) < 13:
        nxt = by_in.get(loop[-1])
        if nxt is None:
            raise spice.SimError(f"the ring's loop is broken after node {loop[-1]}")
        loop.append(nxt)
    if by_in.get(loop[-1]) != start:
        raise spice.SimError("the ring's 13 stages do not close on one loop")
    return loop


def single_edge_ic(prefix: str, rail: float) -> str:
    """.ic line: alternating 0 / rail round the loop, so exactly one edge is in flight."""
    nodes = ring_loop()
    # the ring's port y is the macro's net y; the other loop nodes are inside the ring
    parts = [f"v({prefix}.{n if n == 'y' else 'xring.' + n})={0.0 if i % 2 else rail:.4f}"
             for i, n in enumerate(nodes)]
    return ".ic " + " ".join(parts)


# The ready chain's latches in their running state, set by .ic in every settled start: the
# operating point alone left them clear in one mismatch draw (ss_cold, sample seed 70010, code
# 55), and the run then went through the whole start-up and ended before CLK (design review R68).
# Values are "vdd", "rail" or volts.
READY_LATCHES = {"xldo.n1": 0.0, "xldo.n1x": 0.0, "xldo.n1b": "vdd", "rdyv": "vdd", "xldo.t2": 0.0,
                 "xldo.r1": "vdd", "xldo.t3": 0.0, "xldo.w1": "vdd", "xldo.r2": 0.0,
                 "xldo.ou": "vdd", "xldo.ol": "vdd", "xldo.oub": 0.0, "xldo.olb": 0.0, "xldo.inw": "vdd",
                 "xldo.sn": "vdd", "xldo.snb": 0.0, "xldo.c1o": "vdd", "xldo.cl": 0.0, "xldo.c1b": "vdd",
                 "rdy": "rail"}


def ready_ic(prefix: str, vdd: float, rail: float) -> str:
    """.ic line that sets the ready chain's latches as a running macro holds them."""
    level = {"vdd": vdd, "rail": rail}
    parts = [f"v({prefix}.{n})={level.get(v, v):.4f}" for n, v in READY_LATCHES.items()]
    return ".ic " + " ".join(parts)


def sources(code: int, vdd: float, en_wave: str | None = None) -> str:
    """Supplies, references and the pins' drivers; en_wave is EN's source (DC at VDD by default)."""
    bits = spice.code_bits(code)
    lines = [DRIVER.rstrip(), f"Vdd vdd 0 {vdd}", f"Vdrv vdrv 0 {vdd}", f"Vref vref 0 {VREF}",
             f"Ibias 0 ibias {IBIAS}", f"Ven en_src 0 {en_wave or vdd}", "Xen en_src en vdrv 0 pin_driver"]
    for i, b in enumerate(bits):
        lines += [f"Vt{5 - i} t{5 - i}_src 0 {b * vdd}", f"Xt{5 - i} t{5 - i}_src t{5 - i} vdrv 0 pin_driver"]
    lines.append("xdut vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready sylrosc")
    lines.append(f"Cload clk 0 {CLOAD}")
    return "\n".join(lines) + "\n"


def rail_guess(code: int) -> float:
    """Rough rail for the ring's initial levels only (the operating point finds the real one)."""
    return 0.774 * (1.069 / 0.774) ** (code / 63)


def sink_guess(code: int, f_mhz: float | None = None) -> float:
    """The ring's expected mean rail current (A) at a code: C_RING x rail x f, with f from a nearby
    run when there is one, else a rough tt law (4 MHz at 0.84 V, f ~ rail^2.6)."""
    rail = rail_guess(code)
    f = (f_mhz * 1e6) if f_mhz else 4.0e6 * (rail / 0.84) ** 2.6
    return C_RING * rail * f


def deck(code: int, temp: float, vdd: float, rail_ic: float, corner: str | None,
         lowest_mhz: float = LOWEST_MHZ[0], sink: float = 0.0, settle_us: float = SETTLE_US) -> str:
    t0, stop = settle_us * 1e-6, settle_us * 1e-6 + (CYCLES + 1.5) / (lowest_mhz * 1e6)
    return f"""sylrosc macro transient: code {code}, {temp} C, VDD {vdd} V
* This bench sets its own temperature ({temp} C, 'option temp' before the analysis) and supply
* ({vdd} V, the VDD source), over the header's; rprobe_kohm shows the temperature took effect.
{spice.preamble(corner)}{OPTIONS}
{sources(code, vdd)}{single_edge_ic('xdut', rail_ic)}
{ready_ic('xdut', vdd, rail_ic)}
* the ring's expected running current, drawn from the rail until t = 0 (the rail starts settled)
Isink xdut.rail 0 PWL(0 {sink:.4e} 5n 0)
* temperature probe: a res_high_po of 100 squares (kohm printed)
Iprobe 0 rp 1u
Xrprobe rp 0 0 sky130_fd_pr__res_high_po w=0.35 l=35
.control
set num_threads=1
option temp={temp}
save v(clk) v(ready) v(xdut.rail) i(Vdd) v(rp)
tran {MAXSTEP} {stop:.4e}
meas tran vready find v(ready) at=20n
echo "ready_start = $&vready"
meas tran ta when v(clk)={vdd / 2} rise=1 td={t0:.4e}
meas tran tb when v(clk)={vdd / 2} rise={CYCLES + 1} td={t0:.4e}
meas tran ivdd avg i(Vdd) from=ta to=tb
meas tran vrail avg v(xdut.rail) from=ta to=tb
meas tran vrp find v(rp) at=1n
echo "t_first = $&ta"
echo "t_last = $&tb"
echo "ivdd = $&ivdd"
echo "vrail = $&vrail"
echo "vprobe = $&vrp"
.endc
.end
"""


def simulate(code: int, temp: float, vdd: float, rail_ic: float, folder: Path,
             corner: str | None = None, f_near_mhz: float | None = None,
             settle_us: float = SETTLE_US) -> Run:
    """Run the macro at one code; every measure is checked, a failed one fails the run.

    A run too short for its cycles (the last CLK measure finds no edge) is run once more with a
    stop time for 1 MHz; any other failure fails at once.
    """
    name = f"code{code:02d}_t{temp:g}_v{vdd:g}"
    stops = ([NEAR_MARGIN * f_near_mhz] if f_near_mhz else [LOWEST_MHZ[0]]) + [LOWEST_MHZ[-1]]
    for i, lowest in enumerate(stops):
        text = deck(code, temp, vdd, rail_ic, corner, lowest, sink_guess(code, f_near_mhz), settle_us)
        log = spice.execute(text, Path(folder), name)
        # too short: ngspice's own line for the last-edge measure 'tb' failing; the rerun's log is
        # checked in full, so a run that fails for another reason as well still fails
        too_short = re.search(r"^\s*meas tran tb when .* failed!", log, re.MULTILINE) is not None
        if too_short and i < len(stops) - 1:
            continue
        spice.check(log, str(Path(folder) / f"{name}.sp"))
        break
    fig = spice.figures(log, ["t_first", "t_last", "ivdd", "vrail", "vprobe", "ready_start"])
    high = fig["ready_start"] > vdd / 2
    print(f"# {name}: READY {'high' if high else 'LOW'} at the settled start ({fig['ready_start']:.3f} V)", flush=True)
    if not high:
        raise spice.SimError(f"{name}: READY is low at the settled start, so the ready chain did not "
                             "hold its running state and the run is no settled one")
    span = fig["t_last"] - fig["t_first"]
    if not span > 0:
        raise spice.SimError(f"{name}: CLK gave no {CYCLES} whole cycles")
    f_mhz = CYCLES / span / 1e6
    idd_ua = (-fig["ivdd"] + IBIAS) * 1e6
    return Run(code, temp, vdd, f_mhz, idd_ua, fig["vrail"], fig["vprobe"] / 1e-6 / 1e3)
