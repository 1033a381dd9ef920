"""Start-up beyond the specification's temperatures: READY after EN, then CLK and the current at code 32."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

from . import macro, spice, startup

CODE = 32
T_EN = 10e-9
EDGE = 1e-9
LIMIT_US = 20.0       # READY after EN, the row's bound
# CLK is measured over the last cycles before the stop, once READY has had time to rise; a
# READY later than the bound leaves at least 6 us of running before the stop.
STOP_US = LIMIT_US + 6.0
CYCLES = 5
LOWEST_MHZ = 2.0      # the measured cycles start at least this many periods before the stop


def deck(temp: float, vdd: float, seed: int, corner: str | None) -> str:
    stop = STOP_US * 1e-6
    start = stop - (CYCLES + 1) / (LOWEST_MHZ * 1e6)
    en = f"PWL(0 0 {T_EN:.4e} 0 {T_EN + EDGE:.4e} {vdd})"
    return f"""sylrosc at a temperature beyond the specification: code {CODE}, {temp} C, VDD {vdd} V, seed {seed}
* This bench sets its own temperature ({temp} C, 'option temp' before the analysis) over the
* header's; rprobe_kohm shows that it took effect. Ring nodes at seeded random voltages, EN rises
* at {T_EN:.3g} s, CLK and the supply current over {CYCLES} cycles from {start * 1e6:.3g} us.
{spice.preamble(corner)}{macro.OPTIONS}
{macro.sources(CODE, vdd, en)}{startup.random_ic('xdut', seed)}
* temperature probe: a res_high_po of 100 squares (kohm printed)
Iprobe 0 rp 1u
Xrprobe rp 0 0 sky130_fd_pr__res_high_po w=0.35 l=35
.control
set num_threads=1
option temp={temp}
save v(clk) v(ready) i(Vdd) v(rp)
tran {macro.MAXSTEP} {stop:.4e}
meas tran tready when v(ready)={vdd / 2} rise=1
meas tran ta when v(clk)={vdd / 2} rise=1 td={start:.4e}
meas tran tb when v(clk)={vdd / 2} rise={CYCLES + 1} td={start:.4e}
meas tran ivdd avg i(Vdd) from=ta to=tb
meas tran vrp find v(rp) at=1n
echo "t_ready = $&tready"
echo "t_first = $&ta"
echo "t_last = $&tb"
echo "ivdd = $&ivdd"
echo "vprobe = $&vrp"
.endc
.end
"""


def run(corner: str | None, temp: float, vdd: float, seed: int, folder: Path) -> dict[str, float]:
    text = deck(temp, vdd, seed, corner)
    log = spice.execute(text, folder, f"extremes_t{temp:g}")
    if re.search(r"^\s*meas tran tready when .* failed!", log, re.MULTILINE):
        raise spice.SimError(f"READY did not rise within {STOP_US:g} us of EN at {temp:g} C")
    spice.check(log, str(folder / f"extremes_t{temp:g}.sp"))
    fig = spice.figures(log, ["t_ready", "t_first", "t_last", "ivdd", "vprobe"])
    span = fig["t_last"] - fig["t_first"]
    if not span > 0:
        raise spice.SimError(f"CLK gave no {CYCLES} whole cycles before the stop")
    ready_us = (fig["t_ready"] - T_EN) * 1e6
    print(f"# READY {ready_us:.3f} us after EN; probe {fig['vprobe'] / 1e-6 / 1e3:.2f} kohm", flush=True)
    return {"ready_us": ready_us, "f_mhz": CYCLES / span / 1e6,
            "idd_ua": (-fig["ivdd"] + macro.IBIAS) * 1e6, "rprobe_kohm": fig["vprobe"] / 1e-6 / 1e3}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.extremes", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP", ""), help="temperature in C, -40 to 125")
    ap.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED", "") or "1")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        c = spice.setup(a.corner)
        try:
            temp, seed = float(a.temp or c["temp"]), int(a.seed)
        except ValueError:
            raise spice.InputError(f"temperature '{a.temp}' and seed '{a.seed}' must be numbers")
        if not -40 <= temp <= 125:
            raise spice.InputError(f"temperature {temp} C is outside -40 to 125 C")
        vdd = float(os.environ.get("SIGNOFF_VDD") or c["vdd"])
        out = Path(a.out or spice.ROOT / "build" / "extremes" / f"{a.corner}_t{temp:g}")
        print(f"# extremes bench: corner {a.corner}'s process, code {CODE}, {temp} C, {vdd} V, seed {seed}; "
              f"runs in {out}", flush=True)
        return run(a.corner, temp, vdd, seed, out)

    return spice.cli("extremes", work)


if __name__ == "__main__":
    sys.exit(main())
