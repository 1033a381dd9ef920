"""Model bench: the Verilog-A model set from this corner's simulations, against the transistors."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import char, drawn, macro, spice

SOURCE = spice.ROOT / "model" / "sylrosc.va"
OSDI = spice.ROOT / "build" / "model" / "sylrosc.osdi"
MODULE = "sylrosc_model"
CARD = "sylrosc_card"
CARD_FILE = "sylrosc_card.spice"

T_MODEL, V_MODEL = 27.0, 1.8
MID_CODE = 32
N_CODES = 64
# The ratio is a resistor ratio: the rail it is measured on only sets the TG tree's bias.
RAIL_LADDER = 0.90
# f(rail) is characterised on N_RAILS rails from RAIL_PAD below the lowest code's rail to
# RAIL_PAD above the highest, and ln f fitted by a cubic in the rail.
N_RAILS = 5
RAIL_PAD = 0.02
FIT_ORDER = 3
# the level shifter's share of the ring's period, from the one-mean-Co estimate
SHARE_ESTIMATE = "qs1"
# Loop time constant: the rail's step from code 32 to 33 (bit 0 only, no tree glitch), small
# signal, loaded by the ring's expected current and switched capacitance.
STEP_CODES = (32, 33)
T_STEP = 2e-6
T_AFTER = 6e-6
# Model transient: amplitude settles within 1 us of the operating point; then 10 cycles.
MODEL_SETTLE = 2e-6
CYCLES = macro.CYCLES
STEPS_A_PERIOD = 200


# ---------------------------------------------------------------------------------------------
# The compiled model
# ---------------------------------------------------------------------------------------------

def openvaf() -> str:
    exe = shutil.which("openvaf") or shutil.which("openvaf-r")
    if not exe:
        raise spice.InputError("openvaf is not on PATH: the model cannot be compiled")
    return exe


def compile_model(out: Path, source: Path = SOURCE) -> Path:
    """Compile the Verilog-A source into an OSDI library at `out`."""
    if not Path(source).is_file():
        raise spice.InputError(f"no model source {source}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([openvaf(), str(source), "-o", str(out)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not out.is_file():
        raise spice.SimError(f"openvaf failed on {source}:\n{proc.stdout.strip()}")
    return out


def osdi() -> Path:
    """The compiled model; missing or older than its source is an error."""
    if not OSDI.is_file():
        raise spice.InputError(f"no compiled model {OSDI}: run make model")
    if SOURCE.is_file() and SOURCE.stat().st_mtime > OSDI.stat().st_mtime:
        raise spice.InputError(f"{OSDI} is older than {SOURCE}: run make model")
    return OSDI


# ---------------------------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------------------------

@dataclass
class Params:
    beta: list[float]
    tau: float
    lnf: list[float]
    rail_mid: float
    rail_lo: float
    rail_hi: float
    fit_err_pct: float = 0.0

    def check(self) -> None:
        values = list(self.beta) + list(self.lnf) + [self.tau, self.rail_mid, self.rail_lo, self.rail_hi]
        if len(self.beta) != N_CODES:
            raise spice.InputError(f"the model needs {N_CODES} ladder ratios, not {len(self.beta)}")
        if len(self.lnf) != FIT_ORDER + 1:
            raise spice.InputError(f"the model needs {FIT_ORDER + 1} coefficients of ln f, not {len(self.lnf)}")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise spice.InputError("a model parameter is not a finite number")
        if not all(0 < b < 1 for b in self.beta):
            raise spice.InputError("a ladder ratio lies outside 0-1")
        if not self.tau > 0 or not 0 < self.rail_lo < self.rail_mid < self.rail_hi:
            raise spice.InputError(f"tau {self.tau:g} s or the fitted rails {self.rail_lo:g}, "
                                   f"{self.rail_mid:g}, {self.rail_hi:g} V are out of order")

    def rail(self, code: int) -> float:
        spice.code_bits(code)
        return macro.VREF / self.beta[code]

    def f(self, rail: float) -> float:
        """The model's frequency (Hz) at a rail inside the fitted range."""
        u = rail - self.rail_mid
        return math.exp(sum(c * u ** k for k, c in enumerate(self.lnf)))

    def card(self, name: str = CARD) -> str:
        """An ngspice .model line of the model with every parameter set."""
        self.check()
        words = [f"beta{k}={b:.7g}" for k, b in enumerate(self.beta)]
        words += [f"tau={self.tau:.6g}"] + [f"lnf{k}={c:.9g}" for k, c in enumerate(self.lnf)]
        words += [f"rail_mid={self.rail_mid:.6g}", f"rail_lo={self.rail_lo:.6g}", f"rail_hi={self.rail_hi:.6g}"]
        lines = [f".model {name} {MODULE}"]
        lines += ["+ " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6)]
        return "\n".join(lines) + "\n"


def fit_lnf(rails, freqs, order: int = FIT_ORDER) -> tuple[list[float], float, float]:
    """Coefficients of ln f as a polynomial in (rail - mid), the mid rail, and the largest
    misfit (%) at the given points."""
    r, f = np.asarray(rails, dtype=float), np.asarray(freqs, dtype=float)
    if r.ndim != 1 or r.shape != f.shape or len(r) < order + 1:
        raise spice.InputError(f"a fit of order {order} needs {order + 1} or more rails with one frequency each")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(f))):
        raise spice.InputError("a rail or frequency is not a finite number")
    if np.any(f <= 0):
        raise spice.InputError("a frequency is not positive")
    if np.any(np.diff(r) <= 0):
        raise spice.InputError("the rails must rise")
    if np.any(np.diff(f) <= 0):
        raise spice.SimError("f does not rise with the rail: " +
                             ", ".join(f"{a:.3f} V {b / 1e6:.3f} MHz" for a, b in zip(r, f)))
    mid = float(0.5 * (r[0] + r[-1]))
    coef = np.polynomial.polynomial.polyfit(r - mid, np.log(f), order)
    fitted = np.exp(np.polynomial.polynomial.polyval(r - mid, coef))
    return [float(c) for c in coef], mid, float(np.max(np.abs(fitted / f - 1)) * 100)


# ---------------------------------------------------------------------------------------------
# Simulations that set the parameters
# ---------------------------------------------------------------------------------------------

def ladder_ratios(pre: str, folder: Path) -> list[float]:
    """V(fb)/V(rail) of the ladder cell at every code, one operating point each."""
    lines = []
    for code in range(N_CODES):
        for i, b in enumerate(spice.code_bits(code)):
            lines.append(f"alter vt{5 - i} dc={b * V_MODEL}")
        lines += ["op", "let ratio = v(fb)/v(rail)", f"echo \"beta{code} = $&ratio\"", "destroy all"]
    deck = f"""sylrosc ladder ratio at every code, {T_MODEL} C
{pre}Vrail rail 0 {RAIL_LADDER}
Vdd vdd 0 {V_MODEL}
{chr(10).join(f"Vt{k} t{k} 0 0" for k in range(5, -1, -1))}
Xladder rail 0 vdd t5 t4 t3 t2 t1 t0 fb sylrosc_ladder
.control
set num_threads=1
option temp={T_MODEL}
{chr(10).join(lines)}
.endc
.end
"""
    log = spice.run(deck, folder, "ladder")
    names = [f"beta{k}" for k in range(N_CODES)]
    fig = spice.figures(log, names)
    beta = [fig[n] for n in names]
    for k in range(N_CODES - 1):
        if not beta[k + 1] < beta[k]:
            raise spice.SimError(f"the ladder ratio does not fall from code {k} ({beta[k]:.6f}) "
                                 f"to {k + 1} ({beta[k + 1]:.6f})")
    return beta


def ring_netlist() -> str:
    """The ring as this run lists it: $SIGNOFF_NETLIST by the sign-off tool, else the schematic."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if spice.in_signoff() else spice.ROOT / "cells" / "sylrosc_ring.spice"
    if not path.is_file():
        raise spice.InputError(f"no netlist {path}")
    text = path.read_text()
    m = re.search(r"^\.subckt\s+sylrosc_ring\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise spice.InputError(f"{path} holds no subcircuit sylrosc_ring")
    return m.group(0)


def loop_wire() -> float:
    """Mean capacitance (F) on a loop node of the ring as listed, couplings counted as to ground:
    an extracted ring carries its wiring, a schematic ring none."""
    caps = drawn.node_caps(ring_netlist())
    return sum(caps.get(n, 0.0) for n in macro.ring_loop()) / char.N_STAGES


def mixed_ring(f_plain: float, f_driver: float, n: int = char.N_STAGES) -> float:
    """Frequency of a ring of n - 1 stages of one kind and one of another, each kind's frequency
    as a ring of its own: the period is the sum of the stage delays."""
    if not (f_plain > 0 and f_driver > 0):
        raise spice.SimError(f"stage frequencies {f_plain:g} and {f_driver:g} Hz must be positive")
    return n / ((n - 1) / f_plain + 1 / f_driver)


def rail_table(pre: str, folder: Path, rails: list[float]) -> dict[float, float]:
    """Frequency (Hz) of the macro's ring at each rail, 27 C: the quasi-static ring of the listed
    ring (its stage and wiring, the state's capacitance matrix), slowed by the level shifter that
    loads the stage driving y.

    The level shifter's share comes from the one-mean-Co estimate of the listed stage, once with
    the ring's mean loop-node capacitance and once with the level shifter on its output as well.
    The level shifter's input draws no static current, so the loaded stage's current table is the
    plain stage's (within 1e-12 A at tt), and only its phase sweep is run.
    The level shifter is held with READY and pok low, so its clamp holds x high and its CLK gate
    latch is held closed. x2 would then float while a is high, and such points needed gmin stepping
    and were rejected (sf_cold, fs_cold), so 1 Gohm holds it to vss in this deck alone. Its input
    still sees the same gates and the Miller charge of its pull-down pair."""
    if spice.in_signoff():
        parts = char.netlist_parts(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    else:
        parts = char.schematic_parts()
    ring = {e.rail: e.f for e in char.qs_estimates(pre, parts, [T_MODEL], rails, Path(folder), "qs")}
    print("# ring (quasi-static): " + ", ".join(f"{r:.3f} V {ring[r] / 1e6:.4f} MHz" for r in rails), flush=True)

    wire = loop_wire()
    print(f"# level shifter's share: the listed sylrosc_stage with {wire * 1e15:.2f} fF a loop node",
          flush=True)
    plain, shifted = "sylrosc_stage_loaded", "sylrosc_stage_shifted"
    text = (f".subckt {plain} a y rail vss\nX1 a y rail vss sylrosc_stage\n"
            f"Cwire y vss {wire:.5e}\n.ends {plain}\n"
            f".subckt {shifted} a y rail vss\nX1 a y rail vss {plain}\n"
            f"Vsupply vdd vss {V_MODEL}\nXls y rail vdd vss vdd vss vss vss clk gate sylrosc_ls\n"
            "Rx2 xls.x2 vss 1G\n"
            f"Cload clk vss {macro.CLOAD}\n.ends {shifted}\n")
    # The stage that drives y holds about a thirteenth of the period, so its grid is refined
    # only until halving moves it by < 5% (< 0.6% on the ring).
    f = {}
    tables = None
    for dut, name, tol in ((plain, "char", 1.0), (shifted, "char_ls", 5.0)):
        ests = char.characterise(pre + text, dut, [T_MODEL], rails, Path(folder), name, methods=("phase",),
                                 tol_pct=tol, given=tables)
        # the plain stage's tables from its first sweep, which runs every rail
        if tables is None:
            tables = {(T_MODEL, r): char.read_table(Path(folder), f"{name}_phase0", k) for k, r in enumerate(rails)}
        f[dut] = {e.rail: e.f for e in ests if e.method == SHARE_ESTIMATE}
        missing = [r for r in rails if r not in f[dut]]
        if missing:
            raise spice.SimError(f"the characterisation of {dut} gave no {SHARE_ESTIMATE} estimate at {missing}")
    share = {r: mixed_ring(f[plain][r], f[shifted][r]) / f[plain][r] for r in rails}
    print("# the level shifter's share: " + ", ".join(f"{r:.3f} V {share[r]:.4f}" for r in rails), flush=True)
    return {r: ring[r] * share[r] for r in rails}


def rail_step(pre: str, folder: Path, load_ohm: float) -> float:
    """The loop's time constant (s): 63% of the rail's step from code 32 to 33, the ring's mean
    current drawn by a resistor of load_ohm."""
    a, b = STEP_CODES
    bits_a, bits_b = spice.code_bits(a), spice.code_bits(b)
    src = []
    for i, (x, y) in enumerate(zip(bits_a, bits_b)):
        k = 5 - i
        wave = (f"PWL(0 {x * V_MODEL} {T_STEP:.4e} {x * V_MODEL} {T_STEP + 1e-9:.4e} {y * V_MODEL})"
                if x != y else f"{x * V_MODEL}")
        src += [f"Vt{k} t{k}_src 0 {wave}", f"Xt{k} t{k}_src t{k} vdrv 0 pin_driver"]
    deck = f"""sylrosc LDO rail step, code {a} to {b}, {T_MODEL} C, VDD {V_MODEL} V
{pre}{macro.OPTIONS}
{macro.DRIVER}
Vdd vdd 0 {V_MODEL}
Vdrv vdrv 0 {V_MODEL}
Vref vref 0 {macro.VREF}
Ibias 0 ibias {macro.IBIAS}
Ven en_src 0 {V_MODEL}
Xen en_src en vdrv 0 pin_driver
{chr(10).join(src)}
Xldo vdd 0 en vdd 0 vref fb ibias rail rdy ready rdyv sylrosc_ldo
Xladder rail 0 vdd t5 t4 t3 t2 t1 t0 fb sylrosc_ladder
* the ring's expected load: its current as a resistor, its switched capacitance
Rload rail 0 {load_ohm:.5g}
Cload rail 0 {macro.C_RING:.4g}
.control
set num_threads=1
option temp={T_MODEL}
save v(rail)
tran 2n {T_STEP + T_AFTER:.4e} 0 5n
set wr_singlescale
set wr_vecnames
wrdata rail_step.txt v(rail)
.endc
.end
"""
    spice.run(deck, folder, "rail_step")
    path = Path(folder) / "rail_step.txt"
    if not path.is_file():
        raise spice.SimError(f"the rail step wrote no waveform {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError:
        raise spice.SimError(f"waveform {path} holds a value that is not a number")
    return step_time_constant(data[:, 0], data[:, 1], T_STEP, T_AFTER)


def step_load(rail: float, f_hz: float) -> float:
    """The ring's mean current at a rail and frequency as a resistor (ohm): rail / (C.rail.f)."""
    if not (math.isfinite(rail) and math.isfinite(f_hz) and rail > 0 and f_hz > 0):
        raise spice.SimError(f"the ring's load needs a positive rail and frequency, not {rail:g} V, {f_hz:g} Hz")
    return rail / (macro.C_RING * rail * f_hz)


def step_time_constant(t, v, t_step: float, t_after: float) -> float:
    """Time from t_step to 63.2% of a step's change, the change taken as the mean of the last
    sixth of t_after against the mean of the 0.5 us before the step."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or np.any(np.diff(t) < 0):
        raise spice.SimError("rail step: time and rail must be two equal columns, time rising")
    before = v[(t >= t_step - 0.5e-6) & (t < t_step)]
    after = v[t >= t_step + t_after * 5 / 6]
    if before.size == 0 or after.size == 0:
        raise spice.SimError("rail step: the waveform does not cover the step")
    v0, v1 = float(np.mean(before)), float(np.mean(after))
    if not abs(v1 - v0) > 1e-4:
        raise spice.SimError(f"rail step: the rail moved {1e3 * (v1 - v0):.3f} mV, no step")
    level = v0 + 0.632 * (v1 - v0)
    s = np.sign(v1 - v0) * (v - level)
    idx = np.nonzero((t > t_step) & (s >= 0))[0]
    if idx.size == 0:
        raise spice.SimError("rail step: the rail never reached 63% of its step")
    i = idx[0]
    tc = t[i - 1] + (t[i] - t[i - 1]) * (0 - s[i - 1]) / (s[i] - s[i - 1])
    return float(tc - t_step)


def fit(corner: str | None, folder: Path) -> Params:
    """Every fitted parameter of the model at a corner, at 27 C and 1.8 V, from its own runs."""
    folder = Path(folder)
    pre = spice.preamble(corner, T_MODEL)
    beta = ladder_ratios(pre, folder)
    print(f"# ladder: beta {beta[0]:.5f} (code 0) to {beta[-1]:.5f} (code 63)", flush=True)
    lo, hi = macro.VREF / beta[0] - RAIL_PAD, macro.VREF / beta[-1] + RAIL_PAD
    rails = [round(float(x), 4) for x in np.linspace(lo, hi, N_RAILS)]
    f = rail_table(pre, folder, rails)
    print("# f(rail): " + ", ".join(f"{r:.3f} V {f[r] / 1e6:.4f} MHz" for r in rails), flush=True)
    lnf, mid, err = fit_lnf(rails, [f[r] for r in rails])

    # load the step with this corner's ring: I = C.rail.f at code 32's rail, f from the fit
    p = Params(beta, 1.0, lnf, mid, rails[0], rails[-1], err)
    rail = p.rail(STEP_CODES[0])
    load = step_load(rail, p.f(rail))
    print(f"# loop load: {rail:.4f} V, {p.f(rail) / 1e6:.4f} MHz, {rail / load * 1e6:.3f} uA "
          f"({load / 1e3:.1f} kohm)", flush=True)
    p.tau = rail_step(pre, folder, load)
    print(f"# loop: tau {p.tau * 1e6:.3f} us", flush=True)
    p.check()
    return p


def write_card(corner: str | None, folder: Path) -> Path:
    """Fit the model at a corner in `folder` and write its .model line there (CARD_FILE). A deck
    instances it as `N1 vdd vss vref ibias en trim5 .. trim0 clk ready sylrosc_card` after the line
    from load_line() in its .control block."""
    p = fit(corner, folder)
    path = Path(folder) / CARD_FILE
    path.write_text(f"* sylrosc model at {corner or os.environ.get('SIGNOFF_CORNER', '')}, "
                    f"{T_MODEL} C, {V_MODEL} V\n" + p.card())
    return path


def load_line() -> str:
    """The .control line that loads the compiled model, before any analysis."""
    return f"pre_osdi {osdi()}"


# ---------------------------------------------------------------------------------------------
# Running the model
# ---------------------------------------------------------------------------------------------

def model_deck(card: str, code: int, vdd: float, f_guess: float, library: Path,
               code_param: int | None = None) -> str:
    """The model alone at a code (on its TRIM pins), CLK into 20 fF, 10 cycles after settling.
    code_param sets the model's own code parameter instead."""
    bits = spice.code_bits(code)
    stop = MODEL_SETTLE + (CYCLES + 1.5) / f_guess
    step = 1 / (f_guess * STEPS_A_PERIOD)
    pins = "\n".join(f"Vt{5 - i} t{5 - i} 0 {b * vdd}" for i, b in enumerate(bits))
    # the code parameter continues the card's .model line
    override = "" if code_param is None else f"+ code={code_param}\n"
    return f"""sylrosc model: code {code}, VDD {vdd} V
{card}{override}
Vdd vdd 0 {vdd}
Vref vref 0 {macro.VREF}
Ibias 0 ibias {macro.IBIAS}
Ven en 0 {vdd}
{pins}
N1 vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready {CARD}
Cload clk 0 {macro.CLOAD}
.control
pre_osdi {library}
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
meas tran ta when v(clk)={vdd / 2} rise=1 td={MODEL_SETTLE:.4e}
meas tran tb when v(clk)={vdd / 2} rise={CYCLES + 1} td={MODEL_SETTLE:.4e}
meas tran vhigh max v(clk) from=ta to=tb
meas tran vlow min v(clk) from=ta to=tb
echo "t_first = $&ta"
echo "t_last = $&tb"
echo "clk_high = $&vhigh"
echo "clk_low = $&vlow"
.endc
.end
"""


def run_model(card: str, code: int, vdd: float, f_guess: float, folder: Path,
              library: Path | None = None, code_param: int | None = None, name: str | None = None) -> float:
    """Frequency (Hz) of the model on CLK at a code; CLK must swing rail to rail."""
    text = model_deck(card, code, vdd, f_guess, library or osdi(), code_param)
    name = name or f"model_code{code:02d}"
    log = spice.run(text, folder, name)
    fig = spice.figures(log, ["t_first", "t_last", "clk_high", "clk_low"])
    span = fig["t_last"] - fig["t_first"]
    if not span > 0:
        raise spice.SimError(f"{name}: CLK gave no {CYCLES} whole cycles")
    if fig["clk_high"] < 0.95 * vdd or fig["clk_low"] > 0.05 * vdd:
        raise spice.SimError(f"{name}: CLK swings {fig['clk_low']:.3f} to {fig['clk_high']:.3f} V, "
                             f"not 0 to {vdd} V")
    return CYCLES / span


def code_frequencies(p: Params, folder: Path, vdd: float = V_MODEL, library: Path | None = None) -> list[float]:
    """The model's CLK frequency (Hz) at every code, 64 instances in one run, each with its own
    code parameter."""
    f_lo, f_hi = p.f(p.rail(0)), p.f(p.rail(N_CODES - 1))
    stop = MODEL_SETTLE + (CYCLES + 1.5) / f_lo
    step = 1 / (f_hi * STEPS_A_PERIOD)
    card = p.card()
    cards, units, meas, echo = [], [], [], []
    for k in range(N_CODES):
        cards.append(card.replace(f".model {CARD} ", f".model {CARD}{k} ") + f"+ code={k}")
        units += [f"N{k} vdd 0 vref ibias en 0 0 0 0 0 0 clk{k} ready{k} {CARD}{k}", f"C{k} clk{k} 0 {macro.CLOAD}"]
        meas += [f"meas tran ta{k} when v(clk{k})={vdd / 2} rise=1 td={MODEL_SETTLE:.4e}",
                 f"meas tran tb{k} when v(clk{k})={vdd / 2} rise={CYCLES + 1} td={MODEL_SETTLE:.4e}",
                 f"let f{k} = {CYCLES}/(tb{k} - ta{k})"]
        echo.append(f"echo \"f{k} = $&f{k}\"")
    deck = f"""sylrosc model at every code, VDD {vdd} V
{chr(10).join(cards)}
Vdd vdd 0 {vdd}
Vref vref 0 {macro.VREF}
Ibias 0 ibias {macro.IBIAS}
Ven en 0 {vdd}
{chr(10).join(units)}
.control
pre_osdi {library or osdi()}
set num_threads=1
save {" ".join(f"v(clk{k})" for k in range(N_CODES))}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{chr(10).join(meas)}
{chr(10).join(echo)}
.endc
.end
"""
    log = spice.run(deck, folder, "model_codes")
    fig = spice.figures(log, [f"f{k}" for k in range(N_CODES)])
    return [fig[f"f{k}"] for k in range(N_CODES)]


def bench(corner: str, folder: Path) -> dict[str, float]:
    library = osdi()
    print(f"# model bench: corner {corner}, {T_MODEL} C and {V_MODEL} V set by the bench; runs in {folder}",
          flush=True)
    p = fit(corner, folder)
    card = p.card()
    (Path(folder) / CARD_FILE).write_text(f"* sylrosc model at {corner}, {T_MODEL} C, {V_MODEL} V\n" + card)

    ref = macro.simulate(MID_CODE, T_MODEL, V_MODEL, macro.rail_guess(MID_CODE), folder, corner)
    print(f"# transistors: code {MID_CODE}, f = {ref.f_mhz:.4f} MHz, rail {ref.rail_v:.4f} V", flush=True)
    rail = p.rail(MID_CODE)
    f_model = run_model(card, MID_CODE, V_MODEL, p.f(rail), folder, library)
    print(f"# model: code {MID_CODE}, f = {f_model / 1e6:.4f} MHz, rail {rail:.4f} V", flush=True)
    return {
        "err_pct": 100 * abs(f_model / (ref.f_mhz * 1e6) - 1),
        "f_model_mhz": f_model / 1e6,
        "f_macro_mhz": ref.f_mhz,
        # the model's own frequency at the transistors' rail: splits the error into rail and f(rail)
        "f_at_macro_rail_mhz": p.f(ref.rail_v) / 1e6,
        "rail_model_v": rail,
        "rail_macro_v": ref.rail_v,
        "tau_us": p.tau * 1e6,
        "fit_err_pct": p.fit_err_pct,
        "rprobe_kohm": ref.rprobe_kohm,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.model", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    ap.add_argument("--card", action="store_true", help="fit the model and write its .model line only")
    a = ap.parse_args(argv)

    def work():
        spice.setup(a.corner)
        osdi()
        out = Path(a.out or spice.ROOT / "build" / "model" / a.corner)
        if a.card:
            return [f"# model card: {write_card(a.corner, out)}"]
        return bench(a.corner, out)

    return spice.cli("model", work)


if __name__ == "__main__":
    sys.exit(main())
