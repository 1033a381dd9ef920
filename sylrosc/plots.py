"""Datasheet plots from named runs."""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import events, sheet, spice, startup

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green", "fs_cold": "tab:orange"}
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan)\s*$", re.MULTILINE)


def figures(log: Path) -> dict[str, float]:
    """The `name = number` lines of a bench's command log."""
    if not log.is_file():
        raise spice.SimError(f"no bench log {log}")
    out = {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(log.read_text())}
    if not out:
        raise spice.SimError(f"{log} holds no figures")
    return out


def command_log(run: Path, bench: str, corner: str) -> Path:
    """The command log of one corner's run under a `signoff sim --out` folder."""
    hits = sorted((run / "spec" / bench).glob(f"{corner}*/command.log"))
    hits = [h for h in hits if "_sample_" not in h.parent.name]
    if not hits:
        raise spice.SimError(f"no {bench} run at {corner} under {run}")
    return hits[0]


def plot_code(plt, sheet_runs: dict[str, Path], out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.0, 3.4))
    for corner, run in sheet_runs.items():
        f = figures(command_log(run, "sheet", corner))
        codes = [c for c in sheet.SWEEP_CODES if f"f_code{c}_mhz" in f]
        ax.plot(codes, [f[f"f_code{c}_mhz"] for c in codes], "o-", ms=3, color=COLOURS[corner], label=corner)
    ax.axhspan(3.94, 4.06, color="0.85", zorder=0)
    ax.set(xlabel="trim code", ylabel="CLK frequency (MHz)", xlim=(0, 63), title="Frequency against code, 27 C, 1.8 V")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_hold(plt, hold_run: Path, out: Path) -> None:
    fig, (at, av) = plt.subplots(1, 2, figsize=(6.4, 3.2), sharey=True)
    for corner in CORNERS:
        f = figures(command_log(hold_run, "hold", corner))
        ref = f["f_t27_v180_mhz"]
        temps = (0, 27, 70)
        at.plot(temps, [100 * (f[f"f_t{t}_v180_mhz"] / ref - 1) for t in temps], "o-", ms=3,
                color=COLOURS[corner], label=f"{corner} (code {int(f['code'])})")
        vdds = (162, 180, 198)
        av.plot([v / 100 for v in vdds], [100 * (f[f"f_t27_v{v}_mhz"] / ref - 1) for v in vdds], "o-", ms=3,
                color=COLOURS[corner])
    at.set(xlabel="temperature (C), VDD 1.8 V", ylabel="f / f(27 C, 1.8 V) - 1 (%)")
    av.set(xlabel="VDD (V), 27 C")
    for ax in (at, av):
        ax.grid(alpha=0.3)
    at.legend(fontsize=6)
    fig.suptitle("Frequency at the held code", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_wave(plt, wave: Path, t0: float, keys: list[tuple[str, str]], title: str, out: Path) -> None:
    w = startup.read_wave(wave)
    t = (w["time"] - t0) * 1e6
    fig, axes = plt.subplots(len(keys), 1, figsize=(5.6, 1.4 + 1.1 * len(keys)), sharex=True)
    for ax, (key, label) in zip(axes, keys):
        if key not in w:
            raise spice.SimError(f"{wave} has no column {key}")
        ax.plot(t, w[key], lw=0.6, color="k")
        ax.set_ylabel(label, fontsize=8)
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_events(plt, run: Path, out: Path) -> None:
    """VDD, the rail, READY and CLK's period through the dip to 1.0 V of a start-up run at tt, code 63."""
    folder = command_log(run, "startup", "tt_code_63").parent
    log = (folder / "command.log").read_text()
    m = re.search(r"^# event: dip to 1 V \(10 us\) from ([0-9.]+) us to ([0-9.]+) us", log, re.MULTILINE)
    f = re.search(r"^# reference: code 63, f_ref = ([0-9.]+) MHz", log, re.MULTILINE)
    if not (m and f):
        raise spice.SimError(f"{folder / 'command.log'} names no dip to 1.0 V or no reference frequency")
    start, stop, f_ref = float(m.group(1)) * 1e-6, float(m.group(2)) * 1e-6, float(f.group(1)) * 1e6
    w = startup.read_wave(folder / startup.WAVE)
    for key in ("v(vdd)", "v(xdut.rail)", "v(ready)", "v(clk)"):
        if key not in w:
            raise spice.SimError(f"{folder / startup.WAVE} has no column {key}")
    t0 = start - 2e-6
    sel = (w["time"] >= t0) & (w["time"] <= stop)
    t = (w["time"][sel] - t0) * 1e6
    rises = events.crossings(w["time"], w["v(clk)"] / w["v(vdd)"], True)
    rises = rises[(rises >= t0) & (rises <= stop)]
    fig, axes = plt.subplots(4, 1, figsize=(5.6, 5.4), sharex=True)
    for ax, key, label in zip(axes, ("v(vdd)", "v(xdut.rail)", "v(ready)"), ("VDD (V)", "rail (V)", "READY (V)")):
        ax.plot(t, w[key][sel], lw=0.7, color="k")
        ax.set_ylabel(label, fontsize=8)
    axes[3].plot((rises[1:] - t0) * 1e6, np.diff(rises) * f_ref, "k.", ms=2)
    axes[3].axhline(0.9, color="tab:red", lw=0.6)
    axes[3].set_ylim(0.8, 1.3)
    axes[3].set_ylabel("CLK period\n(settled = 1)", fontsize=8)
    for ax in axes:
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title("VDD dip to 1.0 V for 10 us, tt, code 63", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_loop(plt, loop_run: Path, out: Path) -> None:
    files = sorted((loop_run / "spec" / "loop").glob("*/loop_gain.txt"))
    if not files:
        raise spice.SimError(f"no loop_gain.txt under {loop_run}")
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for path in files:
        w = startup.read_wave(path)
        f, g, p = w["frequency"], w["tdb"], w["tph"]
        label = path.parent.name.replace("_", " ").replace(".0", "")
        ag.semilogx(f, g, lw=1, label=label)
        ap.semilogx(f, p - p[0] + 180 if p[0] > 90 else p, lw=1)
    ag.axhline(0, color="0.5", lw=0.6)
    ag.set(ylabel="loop gain (dB)", title="LDO loop gain, loaded by the ring and level shifter")
    ap.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for ax in (ag, ap):
        ax.grid(alpha=0.3, which="both")
    ag.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.plots", description=__doc__.splitlines()[0])
    ap.add_argument("--sheet", help="a `signoff sim ... sheet` run folder (make datasheet)")
    ap.add_argument("--hold", required=True,
                    help="a sign-off run folder holding hold at every corner and startup at tt, code 63")
    ap.add_argument("--loop", help="a `signoff sim ... loop` run folder")
    ap.add_argument("--events-only", action="store_true",
                    help="only the supply-event plot, from the sign-off run folder")
    ap.add_argument("--out", default=str(spice.ROOT / "doc"))
    a = ap.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots: matplotlib is not installed (make plots installs it into build/venv)", file=sys.stderr)
        return 2

    def work() -> list[str]:
        out = Path(a.out)
        print("# supply events", flush=True)
        plot_events(plt, Path(a.hold), out / "plot_events.png")
        if a.events_only:
            return [f"wrote {out / 'plot_events.png'}"]
        if not (a.sheet and a.loop):
            raise spice.InputError("give --sheet and --loop, or --events-only")
        sheet_root = Path(a.sheet)
        runs = {c: sheet_root for c in CORNERS if list((sheet_root / "spec" / "sheet").glob(f"{c}*/command.log"))}
        if "tt" not in runs:
            raise spice.InputError(f"no sheet run at tt under {sheet_root}")
        made = ["plot_events.png"]
        print("# frequency against code", flush=True)
        plot_code(plt, runs, out / "plot_code.png")
        made.append("plot_code.png")
        print("# frequency against temperature and supply", flush=True)
        plot_hold(plt, Path(a.hold), out / "plot_hold.png")
        made.append("plot_hold.png")
        print("# start-up from EN and from a VDD ramp", flush=True)
        tt = command_log(runs["tt"], "sheet", "tt").parent
        plot_wave(plt, tt / sheet.WAVE_EN, sheet.T_EN,
                  [("v(en)", "EN (V)"), ("v(xdut.rail)", "rail (V)"), ("v(clk)", "CLK (V)")],
                  "Start-up from EN, tt, 27 C, 1.8 V", out / "plot_startup_en.png")
        plot_wave(plt, tt / sheet.WAVE_RAMP, 0.0,
                  [("v(vdd)", "VDD (V)"), ("v(xdut.rail)", "rail (V)"), ("v(clk)", "CLK (V)")],
                  "Start-up from a VDD ramp, EN tied high, tt, 27 C", out / "plot_startup_vdd.png")
        made += ["plot_startup_en.png", "plot_startup_vdd.png"]
        print("# loop gain and phase", flush=True)
        plot_loop(plt, Path(a.loop), out / "plot_loop.png")
        made.append("plot_loop.png")
        return [f"wrote {out / m}" for m in made]

    return spice.cli("plots", work)


if __name__ == "__main__":
    sys.exit(main())
