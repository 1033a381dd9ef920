"""Boot bench: the trim logic through d_cosim against the model, from reset to DONE."""
from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from . import macro, model, rtl, spice

LOGIC = ["rtl/sylrosc_sync.sv", "rtl/sylrosc_clock_gate.sv", "rtl/sylrosc_trim.sv", "rtl/sylrosc_trim_cosim.sv"]
TOP = "sylrosc_trim_cosim"
IMAGE = "trim_cosim"
TARGET_HZ = 4.00e6
VDD = model.V_MODEL
REFCLK_HZ = 32768.0
REF_CYCLES = 8
# Each step settles one REFCLK period, counts REF_CYCLES and hands the count over in about three
# more; seven steps, the reset release and EN's wait come to about 90 periods. Every step whose
# code change takes fb out of READY's window is repeated, about six periods more each, 130 with
# all seven repeated. The run stops at 135, so a search that has not ended by then fails on DONE's
# measure, not on time.
STOP_PERIODS = 135
T_EN, T_RST = 1e-6, 2e-6
EDGE = 10e-9          # REFCLK, EN and RST_N edges from the bench
R_SOURCE = "1k"       # the logic's output and the bench sources' impedance
C_PIN = "5f"          # a TRIM pin's wire
STEPS_A_PERIOD = 40

# The logic's own search: counts of CLK in REF_CYCLES periods of REFCLK against TARGET_COUNT. In
# Icarus the synchronisers add the same two CLK cycles at both ends of a window, so a count lies
# within one of f times the window; the model's f is measured to better than 0.1 count.
TARGET_COUNT = (REF_CYCLES * 4_000_000 + 16_384) // 32_768
COUNT_RESOLUTION = 1.1


def best_code(freqs: list[float], target: float = TARGET_HZ) -> int:
    """The code whose frequency is nearest the target in ln f (the lower code on a tie)."""
    if len(freqs) != model.N_CODES:
        raise spice.SimError(f"{len(freqs)} frequencies, not one for each of {model.N_CODES} codes")
    if not all(isinstance(f, float) and math.isfinite(f) and f > 0 for f in freqs):
        raise spice.SimError("a code's frequency is not a positive number")
    return min(range(len(freqs)), key=lambda k: (abs(math.log(freqs[k] / target)), k))


def window_counts(freqs: list[float]) -> list[float]:
    """CLK periods in one counting window at each code's frequency."""
    return [f * REF_CYCLES / REFCLK_HZ for f in freqs]


def kept_codes(counts: list[float], resolution: float = COUNT_RESOLUTION,
               target: int = TARGET_COUNT) -> set[int]:
    """Every code that the logic's search can end on when each count lies within `resolution` of
    its nominal value: six trials from the MSB (a bit kept when the count is at most the target),
    then the nearer of k and k+1 (k on a tie), as rtl/sylrosc_trim.sv does."""
    if len(counts) != model.N_CODES:
        raise spice.SimError(f"{len(counts)} counts, not one for each of {model.N_CODES} codes")
    if not all(isinstance(c, float) and math.isfinite(c) and c > 0 for c in counts):
        raise spice.SimError("a code's count is not a positive number")
    if not resolution >= 0:
        raise spice.InputError(f"count resolution {resolution} must not be negative")

    def values(code: int) -> list[int]:
        lo, hi = math.ceil(counts[code] - resolution), math.floor(counts[code] + resolution)
        return list(range(lo, hi + 1)) or [round(counts[code])]

    ends: set[int] = set()

    def finish(k: int, at_k: list[int]) -> None:
        if k == model.N_CODES - 1:
            ends.add(k)
            return
        for near in {abs(b - target) < abs(a - target) for a in at_k for b in values(k + 1)}:
            ends.add(k + 1 if near else k)

    # at_k: the counts that code k can have given, from its own trial, or code 0's own window
    def trial(step: int, k: int, at_k: list[int] | None) -> None:
        code = k | (32 >> step)
        for keep in {c <= target for c in values(code)}:
            nxt, at = (code, [c for c in values(code) if c <= target]) if keep else (k, at_k)
            if step == 5:
                finish(nxt, at if at is not None else values(0))
            else:
                trial(step + 1, nxt, at)

    trial(0, 0, None)
    return ends


def search_error(code: int, kept: set[int]) -> int:
    """Codes between the logic's code and the nearest it may keep (0 when it is one of them)."""
    if not kept:
        raise spice.SimError("the search can keep no code")
    return min(abs(code - k) for k in kept)


def compile_logic(folder: Path) -> Path:
    """The trim logic and its d_cosim wrapper as an Icarus image in `folder`."""
    return rtl.compile_image(Path(folder) / IMAGE, LOGIC, TOP)


def deck(card: str, library: Path, f_max: float) -> str:
    period = 1 / REFCLK_HZ
    stop = STOP_PERIODS * period
    step = 1 / (f_max * STEPS_A_PERIOD)
    # the pins are read once more just before the stop: DONE must still be high then
    t_read = stop - 1e-6
    finds = "\n".join(f"meas tran vt{k} find v(t{k}) at={t_read:.6e}" for k in range(6))
    # 'gt', not '>', which a .control line takes for an output redirect
    code_at = " + ".join(f"{1 << k}*(vt{k} gt {VDD / 2})" for k in range(6))
    return f"""sylrosc boot: trim logic (Icarus, d_cosim) against the model, reset to DONE
{card}
Vdd vdd 0 {VDD}
Vref vref 0 {macro.VREF}
Ibias 0 ibias {macro.IBIAS}
N1 vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready {model.CARD}
Cload clk 0 {macro.CLOAD}
Cready ready 0 {C_PIN}

* bench sources: REFCLK, EN and RST_N with real edges and a source resistance
Vrefclk refclk_src 0 PULSE(0 {VDD} {period / 4:.6e} {EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.6e} {period:.6e})
Rrefclk refclk_src refclk {R_SOURCE}
Ven en_src 0 PWL(0 0 {T_EN:.3e} 0 {T_EN + EDGE:.3e} {VDD})
Ren en_src en {R_SOURCE}
Vrst rst_src 0 PWL(0 0 {T_RST:.3e} 0 {T_RST + EDGE:.3e} {VDD})
Rrst rst_src rst {R_SOURCE}

* The logic: one input vector {{ready, en, rst_n, clk, refclk}} and one output vector {{busy, done,
* trim}}. d_cosim maps a vector's bits to its node list most significant bit first.
abridge_in [ready en rst clk refclk] [d_ready d_en d_rst d_clk d_refclk] to_logic
* One threshold, at VDD/2: between in_low and in_high the bridge gives an unknown, and Verilog
* takes both 0 to x and x to 1 as rising edges, so two thresholds count every edge twice.
.model to_logic adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=10p fall_delay=10p
alogic [d_ready d_en d_rst d_clk d_refclk] [q_busy q_done q5 q4 q3 q2 q1 q0] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["{IMAGE}"]
abridge_out [q_busy q_done q5 q4 q3 q2 q1 q0] [busy done a5 a4 a3 a2 a1 a0] to_pins
.model to_pins dac_bridge out_low=0 out_high={VDD} t_rise=1n t_fall=1n
{chr(10).join(f"Rt{k} a{k} t{k} {R_SOURCE}" + chr(10) + f"Ct{k} t{k} 0 {C_PIN}" for k in range(6))}
Cdone done 0 {C_PIN}

.control
pre_osdi {library}
set num_threads=1
save v(clk) v(done) v(busy) v(ready) {" ".join(f"v(t{k})" for k in range(6))}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
meas tran tdone when v(done)={VDD / 2} rise=1
meas tran vdone find v(done) at={t_read:.6e}
meas tran tready when v(ready)={VDD / 2} rise=1
{finds}
let code = {code_at}

* count READY's falls, each a step the logic must repeat
let high = v(ready) gt {VDD / 2}
let n = length(high)
let fell = high[0,n-2] * (1 - high[1,n-1])
let falls = mean(fell) * (n - 1)
echo "t_done = $&tdone"
echo "done_at_end = $&vdone"
echo "t_ready = $&tready"
echo "ready_falls = $&falls"
echo "code = $&code"
.endc
.end
"""


def run(corner: str, folder: Path) -> dict[str, float]:
    folder = Path(folder)
    library = model.osdi()
    rtl.tools()
    print(f"# boot bench: corner {corner}, {model.T_MODEL} C and {VDD} V set by the bench; runs in {folder}",
          flush=True)

    # the model at this corner, and its best code
    p = model.fit(corner, folder)
    card = p.card()
    freqs = model.code_frequencies(p, folder, VDD, library)
    best = best_code(freqs)
    print(f"# model alone: best code {best}, {freqs[best] / 1e6:.4f} MHz "
          f"(codes 0 and 63: {freqs[0] / 1e6:.4f} and {freqs[-1] / 1e6:.4f} MHz)", flush=True)
    counts = window_counts(freqs)
    kept = kept_codes(counts)
    print("# the logic must keep code " + " or ".join(str(k) for k in sorted(kept)) + ": counts "
          + ", ".join(f"{k} {counts[k]:.2f}" for k in range(max(min(kept) - 1, 0), min(max(kept) + 2, 64)))
          + f" against {TARGET_COUNT}, within {COUNT_RESOLUTION}", flush=True)

    # the logic against the model
    compile_logic(folder)
    log = spice.run(deck(card, library, max(freqs)), folder, "boot")
    fig = spice.figures(log, ["t_done", "done_at_end", "t_ready", "ready_falls", "code"])
    if fig["done_at_end"] < VDD / 2:
        raise spice.SimError(f"DONE rose at {fig['t_done'] * 1e3:.3f} ms but was low at the end of the run")
    code = fig["code"]
    if not float(code).is_integer() or not 0 <= code <= 63:
        raise spice.SimError(f"the TRIM pins read {code} at DONE, not a code")
    code = int(code)
    print(f"# model's READY: first high {fig['t_ready'] * 1e6:.1f} us after the start, "
          f"{fig['ready_falls']:.0f} falls before the run's end", flush=True)
    print(f"# logic: DONE at {fig['t_done'] * 1e3:.3f} ms, code {code}, {freqs[code] / 1e6:.4f} MHz", flush=True)
    return {"code_error": abs(code - best), "search_error": search_error(code, kept), "code": code,
            "best_code": best,
            "f_code_mhz": freqs[code] / 1e6, "f_best_mhz": freqs[best] / 1e6,
            "t_done_ms": fig["t_done"] * 1e3, "ready_falls": round(fig["ready_falls"])}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.boot", description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        spice.setup(a.corner)
        out = Path(a.out or spice.ROOT / "build" / "boot" / a.corner)
        return run(a.corner, out)

    return spice.cli("boot", work)


if __name__ == "__main__":
    sys.exit(main())
