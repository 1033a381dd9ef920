"""AC characterisation of the ring stage."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sylrosc import spice

N_STAGES = 13
QS_STEPS = 32           # the static current table: 33 x 33 points over 0..rail
F_AC = 1e3
L_BIG = 1e9
K_NULL = 1e12           # V/A: a pin current of 1 pA moves the input by 1 V
I_PIN_MAX = 1e-11       # A: largest pin current on an accepted static point
BENCHES = spice.ROOT / "benches"
_STEP_NOTE = re.compile(r"gmin stepping|source stepping|Transient op|transient operating point|"
                        r"iteration limit|singular matrix|Timestep too small|doAnalyses", re.IGNORECASE)


def f_of(ro_g: float, co: float, n: int = N_STAGES) -> float:
    """f = tan(pi/N) / (2 pi Ro Co) with Ro given as its conductance mean(G)."""
    return math.tan(math.pi / n) * ro_g / (2 * math.pi * co)


def gain_needed(n: int = N_STAGES) -> float:
    return 1 / math.cos(math.pi / n)


# ---------------------------------------------------------------------------------------------
# Running decks with per-point verdicts
# ---------------------------------------------------------------------------------------------

def run_points(deck: str, folder: Path, name: str) -> tuple[str, dict[int, str]]:
    """Run a deck whose .control block marks each point with 'BEGIN k'. Returns the log and, per
    point, its own text (so a stepping note is charged to the point that printed it).

    spice.execute merges ngspice's stdout and stderr (stdout unbuffered), so a stepping note
    stands between the markers of the point that printed it. The fatal-line check is applied
    outside the points; inside a point a note rejects only that point."""
    sp = Path(folder) / f"{name}.sp"
    log = spice.execute(deck, folder, name)
    chunks: dict[int, str] = {}
    outside = []
    cur = None
    for line in log.splitlines():
        m = re.match(r"^BEGIN (\d+)\s*$", line)
        if m:
            cur = int(m.group(1))
            chunks[cur] = ""
            continue
        if line.startswith("END ") and cur is not None:
            chunks[cur] += line + "\n"
            cur = None
            continue
        if cur is None:
            outside.append(line)
        else:
            chunks[cur] += line + "\n"
    spice.check("\n".join(outside), str(sp))
    if "DONE" not in log:
        raise spice.SimError(f"ngspice run {sp} stopped before its end: see {folder / (name + '.log')}")
    return log, chunks


def _fill(template: str, **subs: str) -> str:
    text = (BENCHES / template).read_text()
    for k, v in subs.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise RuntimeError(f"template {template} left unfilled: {left}")
    return text


# ---------------------------------------------------------------------------------------------
# The AC sweep
# ---------------------------------------------------------------------------------------------

@dataclass
class Point:
    """One DC point and its AC figures. vset is the input's set value (pinned mode) or the null
    loop's offset (static mode); vq the load output's pin (phase mode) or None."""
    temp: float
    rail: float
    vset: float
    vout: float
    vq: float | None = None
    tag: str = ""
    # results
    vin: float = math.nan
    ipin: float = math.nan
    g: float = math.nan
    co: float = math.nan
    g_noload: float = math.nan
    co_noload: float = math.nan
    gm: float = math.nan
    cin: float = math.nan
    cf: float = math.nan     # input-to-output (feed-through) capacitance, from copy B's output current
    ok: bool = False
    why: str = ""


_OP = re.compile(r"^OP (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
_AC = re.compile(r"^AC (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def _point_lines(k: int, p: Point, prev: Point | None, null: bool) -> list[str]:
    out = [f"echo \"BEGIN {k}\""]
    if prev is None or prev.temp != p.temp:
        out.append(f"option temp={p.temp:g}")
    out.append(f"alter vrail dc={p.rail:.6g}")
    for c in "abc":
        out.append(f"alter vs{c} dc={p.vset:.8g}")
        out.append(f"alter vp{c} dc={p.vout:.8g}")
    if p.vq is not None:
        out.append(f"alter vqa dc={p.vq:.8g}")
    out += [
        "op",
        "let o1 = v(aa)", "let o2 = i(vpsa)", "let o3 = v(ab)", "let o4 = i(vpsb)",
        "let o5 = v(ac_)", "let o6 = i(vpsc)",
        f"echo \"OP {k} $&o1 $&o2 $&o3 $&o4 $&o5 $&o6\"",
        "ac lin 1 @FAC@ @FAC@",
        "let ya = 1/v(ya)", "let yc = 1/v(yc_)",
        "let a1 = real(ya)", "let a2 = imag(ya)/const.w + const.ccorr",
        "let a3 = real(yc)", "let a4 = imag(yc)/const.w + const.ccorr",
        "let a5 = -real(i(vshb)/v(ab))", "let a6 = imag(-i(vdb)/v(ab))/const.w + const.ccorr",
        "let a7 = imag(i(vshb)/v(ab))/const.w",
        f"echo \"AC {k} $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7\"",
        "destroy all",
        f"echo \"END {k}\"",
    ]
    return out


def sweep(preamble: str, dut: str, points: list[Point], folder: Path, name: str,
          null: bool, tables: list[tuple[float, float]] | None = None,
          nq: int = QS_STEPS) -> list[Point]:
    """Run every point in one ngspice process. null=True: static curve (input nulled).
    tables: (temp, rail) pairs whose static current table I(vin, vout) (copy D, (nq+1)^2 points
    over 0..rail) is written to folder/NAME_qs_K.txt; read them with read_table()."""
    lines: list[str] = []
    prev = None
    for k, p in enumerate(points):
        lines += _point_lines(k, p, prev, null)
        prev = p
    for k, (t, r) in enumerate(tables or []):
        st = r / nq
        lines += [f"option temp={t:g}", f"alter vrail dc={r:.6g}",
                  f"dc vod 0 {r + st / 4:.8g} {st:.8g} vid 0 {r + st / 4:.8g} {st:.8g}",
                  f"wrdata {name}_qs_{k}.txt i(vod)", "destroy all"]
    loadpin = ""
    if not null:
        loadpin = "Vqa qa 0 dc 0.5\nLqa qa ya2 {lbig}"
    deck = _fill("char_stage.sp", PREAMBLE=preamble, DUT=dut, LBIG=f"{L_BIG:g}",
                 KNULL=f"{K_NULL:g}" if null else "0", LOADPIN=loadpin,
                 POINTS="\n".join(lines).replace("@FAC@", f"{F_AC:g}"), FAC=f"{F_AC:g}")
    log, chunks = run_points(deck, folder, name)
    for k, p in enumerate(points):
        text = chunks.get(k)
        if text is None:
            p.why = "point never ran"
            continue
        mo, ma = _OP.search(text), _AC.search(text)
        note = _STEP_NOTE.search(text)
        if note:
            p.why = "operating point: " + text[text.rfind("\n", 0, note.start()) + 1:
                                                 text.find("\n", note.end())].strip()
            continue
        if not (mo and ma):
            p.why = "no figures printed"
            continue
        o = [float(x) for x in mo.groups()[1:]]
        a = [float(x) for x in ma.groups()[1:]]
        p.vin, p.ipin = o[0], o[1]
        p.g, p.co, p.g_noload, p.co_noload, p.gm, p.cin, p.cf = a
        if null:
            # the three copies solve the same loop: they must agree
            if max(abs(o[2] - o[0]), abs(o[4] - o[0])) > 1e-6 + 1e-3 * p.rail:
                p.why = f"copies disagree on vin ({o[0]:.4g}, {o[2]:.4g}, {o[4]:.4g})"
                continue
            if max(abs(o[1]), abs(o[3]), abs(o[5])) > I_PIN_MAX:
                p.why = f"pin current {o[1]:.3g} A"
                continue
            if not -0.02 * p.rail <= p.vin <= 1.02 * p.rail:
                p.why = f"input {p.vin:.4g} V outside the rail"
                continue
        if not all(math.isfinite(x) for x in a):
            p.why = "non-finite AC figure"
            continue
        p.ok = True
    return points


# ---------------------------------------------------------------------------------------------
# Grids and averages
# ---------------------------------------------------------------------------------------------

def static_points(temps, rails, n: int, lo: float = 0.02, hi: float = 0.98) -> list[Point]:
    """Output-voltage grid of n points over [lo, hi] x rail, input nulled."""
    pts = []
    for t in temps:
        for r in rails:
            for x in np.linspace(lo, hi, n):
                pts.append(Point(t, r, 0.5 * r, x * r, tag="static"))
    return pts


def phase_points(temps, rails, m: int, n: int = N_STAGES) -> list[Point]:
    """m phases of the sinusoidal rail-to-rail trajectory (stage k lags k-1 by pi/N past inversion)."""
    pts = []
    phi = math.pi / n
    for t in temps:
        for r in rails:
            for th in np.arange(m) * 2 * math.pi / m:
                vin = 0.5 * r * (1 + math.sin(th))
                vout = 0.5 * r * (1 - math.sin(th - phi))
                vq = 0.5 * r * (1 + math.sin(th - 2 * phi))
                pts.append(Point(t, r, vin, vout, vq=vq, tag=f"{th:.6f}"))
    return pts


def _group(points: list[Point]) -> dict[tuple[float, float], list[Point]]:
    out: dict[tuple[float, float], list[Point]] = {}
    for p in points:
        out.setdefault((p.temp, p.rail), []).append(p)
    return out


@dataclass
class Estimate:
    temp: float
    rail: float
    method: str
    g: float            # mean G (S)
    co: float           # mean Co (F)
    f: float            # predicted Hz
    f_half: float       # same with every other grid point
    n_ok: int
    n_all: int
    extra: dict = field(default_factory=dict)

    @property
    def halving_pct(self) -> float:
        return 100 * abs(self.f_half / self.f - 1) if self.f > 0 else math.inf


def _mean_over(x: np.ndarray, y: np.ndarray) -> float:
    if len(x) < 2:
        return math.nan
    return float(np.trapezoid(y, x) / (x[-1] - x[0]))


def static_estimates(points: list[Point], n: int = N_STAGES, min_ok: float = 0.8) -> list[Estimate]:
    """Average G and Co over the output voltage along the zero-current curve."""
    res = []
    for (t, r), pts in _group(points).items():
        pts = sorted(pts, key=lambda p: p.vout)
        full = [p for p in pts]
        ok = [p for p in full if p.ok]
        if len(ok) < max(3, min_ok * len(full)):
            reasons = sorted({p.why for p in full if not p.ok})
            raise spice.SimError(f"static sweep at {t} C, rail {r} V: only {len(ok)} of {len(full)} "
                                 f"points accepted ({'; '.join(reasons)[:300]})")
        half = [p for i, p in enumerate(full) if i % 2 == 0 and p.ok]

        def est(sel):
            v = np.array([p.vout for p in sel])
            g = _mean_over(v, np.array([p.g for p in sel]))
            c = _mean_over(v, np.array([p.co for p in sel]))
            return g, c, f_of(g, c, n)
        g, c, f = est(ok)
        _, _, fh = est(half)
        # the ring's own DC point: vin = vout on the zero-current curve
        d = np.array([p.vin - p.vout for p in ok])
        extra = {}
        idx = np.where(np.sign(d[:-1]) != np.sign(d[1:]))[0]
        if len(idx):
            i = idx[0]
            w = d[i] / (d[i] - d[i + 1])
            lerp = lambda a, b: a + w * (b - a)  # noqa: E731
            gm0 = lerp(ok[i].gm, ok[i + 1].gm)
            g0 = lerp(ok[i].g, ok[i + 1].g)
            extra.update(v_dc=lerp(ok[i].vout, ok[i + 1].vout), gm_dc=gm0, g_dc=g0,
                         gain_dc=gm0 / g0 if g0 else math.inf, gain_avg=gm0 / g)
        extra["cin_mean"] = _mean_over(np.array([p.vout for p in ok]), np.array([p.cin for p in ok]))
        extra["dco_mean"] = _mean_over(np.array([p.vout for p in ok]),
                                       np.array([p.co - p.co_noload for p in ok]))
        extra["gm_mean"] = _mean_over(np.array([p.vout for p in ok]), np.array([p.gm for p in ok]))
        extra["rejected"] = sorted({p.why for p in full if not p.ok})
        res.append(Estimate(t, r, "static", g, c, f, fh, len(ok), len(full), extra))
    return res


def phase_estimates(points: list[Point], n: int = N_STAGES) -> list[Estimate]:
    """Average over phase on the assumed trajectory (method `phase`), and the harmonic balance of the
    pin currents (method `hb`): Co dvout/dt = I(th), projected on cos(th - pi/N), gives w; its
    Ro = tan(pi/N)/(w Co) is the conductance tan(pi/N)/(2 pi Ro Co) needs.

    Co here is mean(Co without the load) + mean(Cin): the load counted once (R1), through its input
    capacitance with its output AC-shorted. Co with the load attached (kept as extra['co_load'])
    holds the load's 1 kHz Miller term Cgd (1 + gm/G) of a load whose output is pinned and free at
    AC; G of that load crosses zero along the trajectory, so that term spikes and the average did
    not settle when the grid was halved (tt, first stage guess, 0.75-0.80 V: 11-29 %)."""
    res = []
    phi = math.pi / n
    for (t, r), pts in _group(points).items():
        full = sorted(pts, key=lambda p: float(p.tag))
        if not all(p.ok for p in full):
            bad = [p for p in full if not p.ok]
            raise spice.SimError(f"phase sweep at {t} C, rail {r} V: {len(bad)} points failed "
                                 f"({bad[0].why})")

        def est(sel):
            th = np.array([float(p.tag) for p in sel])
            g = float(np.mean([p.g for p in sel]))
            c = float(np.mean([p.co_noload for p in sel]) + np.mean([p.cin for p in sel]))
            # current into the output node from the DUT is -ipin; vout = r/2 (1 - sin(th - phi)),
            # so Co dvout/dt = -Co w r/2 cos(th - phi) = I(th)
            i_dut = -np.array([p.ipin for p in sel])
            amp = float(np.mean(i_dut * -np.cos(th - phi)) * 2)
            f_hb = amp / (c * 0.5 * r) / (2 * math.pi)
            return g, c, f_of(g, c, n), f_hb
        g, c, f, f_hb = est(full)
        _, _, fh, f_hbh = est(full[::2])
        g_hb = 2 * math.pi * f_hb * c / math.tan(phi)
        extra = dict(co_half=est(full[::2])[1], cf_mean=float(np.mean([p.cf for p in full])),
                     cf_half=float(np.mean([p.cf for p in full[::2]])), gm_mean=float(np.mean([p.gm for p in full])),
                     cin_mean=float(np.mean([p.cin for p in full])),
                     co_load=float(np.mean([p.co for p in full])),
                     dco_mean=float(np.mean([p.co - p.co_noload for p in full])))
        res.append(Estimate(t, r, "phase", g, c, f, fh, len(full), len(full), extra))
        res.append(Estimate(t, r, "hb", g_hb, c, f_hb, f_hbh, len(full), len(full), dict(extra)))
    return res


def read_table(folder: Path, name: str, k: int) -> tuple[np.ndarray, np.ndarray]:
    """The grid v and I[vin, vout] (A, out of the stage into its output node) of table k."""
    path = Path(folder) / f"{name}_qs_{k}.txt"
    if not path.is_file():
        raise spice.SimError(f"no static current table {path}")
    d = np.loadtxt(path)
    n = int(round(math.sqrt(len(d))))
    if n * n != len(d):
        raise spice.SimError(f"static current table {path} is not square ({len(d)} rows)")
    v = d[:n, 0]
    return v, d[:, 1].reshape(n, n)     # .dc's first source (vout) runs fastest


def _ring_freqs(tt: np.ndarray, yy: np.ndarray, rails, t_units, skip: int, cycles: int) -> list[float]:
    """Frequency (Hz) of each integrated ring from node 0's rising crossings of half its rail, for
    the leading rings that have skip + cycles + 1 of them so far (time in units of t_units)."""
    out = []
    for y, r, unit in zip(yy, rails, t_units):
        r = float(r)
        up = np.where((y[:-1] < r / 2) & (y[1:] >= r / 2))[0]
        if len(up) < skip + cycles + 1:
            break
        tc = tt[up] + (r / 2 - y[up]) / (y[up + 1] - y[up]) * (tt[up + 1] - tt[up])
        out.append(cycles / ((tc[skip + cycles] - tc[skip]) * float(unit)))
    return out


def ring_qs_many(problems: list[tuple[np.ndarray, np.ndarray, float, float]], n: int = N_STAGES,
                 cycles: int = 6, skip: int = 2) -> list[float]:
    """Frequencies of the quasi-static ring model for several (v, I, C, rail) at once: n stages,
    C dv_k/dt = I(v_k-1, v_k), I bilinear in the static current table (uniform grid v over
    0..rail), single-edge start. Not a transistor transient: an ODE of 13 states a problem on the
    characterisation's own data. All problems run as one system, each in its own time unit
    (t_fast, a lower bound on its period), so one integration serves a whole corner."""
    from scipy.integrate import solve_ivp
    k = len(problems)
    if k == 0:
        return []
    m = max(len(p[0]) for p in problems)
    if any(len(p[0]) != m for p in problems):
        raise ValueError("every table must have the same size")
    tab = np.stack([p[1] for p in problems])                    # [problem, vin, vout]
    h = np.array([p[0][1] - p[0][0] for p in problems])[:, None]
    rail = np.array([p[3] for p in problems])[:, None]
    c = np.array([p[2] for p in problems])[:, None]
    imax = np.max(np.abs(tab), axis=(1, 2))[:, None]
    t_fast = 2 * n * c * 0.5 * rail / imax
    scale = (t_fast / c).ravel()
    idx = np.arange(k)[:, None]

    def rhs(_, y):
        x = y.reshape(k, n)
        xa = np.clip(np.roll(x, 1, axis=1) / h, 0, m - 1 - 1e-9)
        xb = np.clip(x / h, 0, m - 1 - 1e-9)
        ia, ib = xa.astype(int), xb.astype(int)
        fa, fb = xa - ia, xb - ib
        cur = (tab[idx, ia, ib] * (1 - fa) * (1 - fb) + tab[idx, ia + 1, ib] * fa * (1 - fb)
               + tab[idx, ia, ib + 1] * (1 - fa) * fb + tab[idx, ia + 1, ib + 1] * fa * fb)
        return (cur * scale[:, None]).ravel()

    x0 = np.tile(np.array([(j + 1) % 2 for j in range(n)], dtype=float), (k, 1)) * rail
    x0[:, -1] = 0.0
    y0, t0, ts, ys = x0.ravel(), 0.0, [], []
    for _ in range(40):
        sol = solve_ivp(rhs, (t0, t0 + 20.0), y0, method="RK45", rtol=1e-6, atol=1e-6)
        if not sol.success:
            raise spice.SimError(f"quasi-static ring model: {sol.message}")
        ts.append(sol.t)
        ys.append(sol.y.reshape(k, n, -1)[:, 0, :])
        t0, y0 = sol.t[-1], sol.y[:, -1]
        out = _ring_freqs(np.concatenate(ts), np.concatenate(ys, axis=1), rail[:, 0], t_fast[:, 0], skip, cycles)
        if len(out) == k:
            return out
    raise spice.SimError(f"quasi-static ring model does not oscillate at rail {float(rail[len(out), 0])} V "
                         f"(fewer than {skip + cycles + 1} edges)")


def dc_gain(v: np.ndarray, cur: np.ndarray) -> dict:
    """The ring's own DC point (vin = vout, no current) from the static current table, and the
    stage's gm, G and gain gm/G there (G = -dI/dvout, gm = -dI/dvin; G < 0 means the stage is
    regenerative there, the Schmitt stage's middle branch: the ring cannot rest)."""
    from scipy.interpolate import RectBivariateSpline
    from scipy.optimize import brentq
    spl = RectBivariateSpline(v, v, cur)
    d = lambda x: float(spl(x, x)[0, 0])  # noqa: E731
    xs = np.linspace(v[0], v[-1], 4 * len(v))
    ds = np.array([d(x) for x in xs])
    idx = np.where(np.sign(ds[:-1]) != np.sign(ds[1:]))[0]
    if len(idx) != 1:
        raise spice.SimError(f"the stage has {len(idx)} DC points with vin = vout (expected 1)")
    x = brentq(d, xs[idx[0]], xs[idx[0] + 1], xtol=1e-7)
    gm = -float(spl(x, x, dx=1)[0, 0])
    g = -float(spl(x, x, dy=1)[0, 0])
    return dict(v_dc=x, gm_dc=gm, g_dc=g, gain_dc=gm / g if g else math.inf)


def ring_qs(v: np.ndarray, cur: np.ndarray, c: float, rail: float, n: int = N_STAGES) -> float:
    return ring_qs_many([(v, cur, c, rail)], n)[0]


def qs1_estimates(phase_ests: list[Estimate], folder: Path, name: str,
                 tables: list[tuple[float, float]], n: int = N_STAGES,
                 given: dict[tuple[float, float], tuple[np.ndarray, np.ndarray]] | None = None) -> list[Estimate]:
    """Method qs1: the quasi-static ring model on the static current table, with one Co from the phase
    points (mean Co without load + mean Cin: the load once). f_half: table at every other point
    and Co from every other phase point. `given` holds tables by (temp, rail) instead of the
    sweep's files."""
    by = {(e.temp, e.rail): e for e in phase_ests if e.method == "phase"}
    full, half = [], []
    for k, (t, r) in enumerate(tables):
        v, cur = given[(t, r)] if given is not None else read_table(folder, name, k)
        e = by[(t, r)]
        full.append((v, cur, e.co, r))
        half.append((v[::2], cur[::2, ::2], e.extra["co_half"], r))
    fs = ring_qs_many(full, n)
    fhs = ring_qs_many(half, n)
    out = []
    for (t, r), f, fh in zip(tables, fs, fhs):
        e = by[(t, r)]
        g = 2 * math.pi * f * e.co / math.tan(math.pi / n)
        extra = dict(cf_mean=e.extra["cf_mean"], **dc_gain(full[len(out)][0], full[len(out)][1]))
        extra["gain_avg"] = extra["gm_dc"] / g         # gm at the DC point times this Ro
        out.append(Estimate(t, r, "qs1", g, e.co, f, fh, e.n_ok, e.n_all, extra))
    return out


def characterise(preamble: str, dut: str, temps, rails, folder: Path, name: str,
                 methods=("static", "phase"), n_static: int = 33, m_phase: int = 48,
                 max_static: int = 129, tol_pct: float = 1.0, n: int = N_STAGES,
                 given: dict[tuple[float, float], tuple[np.ndarray, np.ndarray]] | None = None) -> list[Estimate]:
    """Both sweeps, refining each grid (doubling) until halving it moves f by < tol_pct. With
    `given` static current tables by (temp, rail), the phase sweep writes none and qs1 uses them."""
    out: list[Estimate] = []
    if "static" in methods:
        k, npts, todo = 0, n_static, [(t, r) for t in temps for r in rails]
        done: dict[tuple, Estimate] = {}
        while todo:
            pts = [p for t, r in todo for p in static_points([t], [r], npts)]
            ests = static_estimates(sweep(preamble, dut, pts, folder, f"{name}_static{k}", null=True), n)
            for e in ests:
                done[(e.temp, e.rail)] = e
            todo = [(e.temp, e.rail) for e in ests if e.halving_pct >= tol_pct]
            if todo and 2 * npts - 1 > max_static:
                break
            npts, k = 2 * npts - 1, k + 1
        out += [done[(t, r)] for t in temps for r in rails]
    if "phase" in methods:
        k, m, todo = 0, m_phase, [(t, r) for t in temps for r in rails]
        done = {}
        while todo:
            pts = [p for t, r in todo for p in phase_points([t], [r], m, n)]
            nm = f"{name}_phase{k}"
            ests = phase_estimates(sweep(preamble, dut, pts, folder, nm, null=False,
                                         tables=None if given is not None else todo), n)
            ests += qs1_estimates(ests, folder, nm, todo, n, given)
            for e in ests:
                done[(e.temp, e.rail, e.method)] = e
            todo = sorted({(e.temp, e.rail) for e in ests if e.halving_pct >= tol_pct})
            if todo and 2 * m > 4 * m_phase:
                break
            m, k = 2 * m, k + 1
        out += [done[(t, r, mth)] for t in temps for r in rails for mth in ("phase", "hb", "qs1")]
    return out


# ---------------------------------------------------------------------------------------------
# The ring's own transient frequency (to check a prediction; never used by it)
# ---------------------------------------------------------------------------------------------

def ring_lines(stage: str | None, n: int = N_STAGES, ring: str = "sylrosc_ring") -> tuple[str, list[str], str]:
    """The ring netlist, its node names in order (node k is stage k's output) and its output.
    stage=None: the ring cell `ring` (run tied to the rail); else n instances of `stage`."""
    if stage is None:
        nodes = [f"xr.n{k}" for k in range(1, n)] + ["y"]
        return f"XR rail 0 rail y {ring}", nodes, "y"
    nodes = [f"r{k}" for k in range(1, n + 1)]
    lines = [f"XS{k} {nodes[k - 2] if k > 1 else nodes[-1]} {nodes[k - 1]} rail 0 {stage}"
             for k in range(1, n + 1)]
    return "\n".join(lines), nodes, nodes[-1]


def ring_frequency(preamble: str, stage: str | None, temps, rails, folder: Path, name: str,
                   f_min: float = 0.5e6, skip: int = 3, cycles: int = 10,
                   n: int = N_STAGES, f_max: float | None = None,
                   ring_cell: str = "sylrosc_ring") -> dict[tuple[float, float], float]:
    """Transient frequency of the ring at each (temp, rail): rail from an ideal source, single-edge
    .ic, period averaged over `cycles` cycles after `skip` rising edges. One process for all."""
    ring, nodes, out = ring_lines(stage, n, ring_cell)
    # stage 1's output high, alternating; the last node low like the one before it: one edge
    ic = " ".join(f"v({nd})={{vr*{(k + 1) % 2}}}" for k, nd in enumerate(nodes[:-1]))
    ic = ".param vr=1\n.ic " + ic + f" v({out})=0"
    tstop = (skip + cycles + 2) / f_min
    # the largest time step: a twentieth of the fastest stage delay expected (1/(2 N f_max))
    tmax = 1 / (2 * n * (f_max or 4 * f_min)) / 20
    lines = [f"save v({out})"]
    k = 0
    for t in temps:
        for r in rails:
            lines += [f"echo \"BEGIN {k}\"", f"alterparam vr={r:.6g}", "reset",
                      f"option temp={t:g}", f"alter vrail dc={r:.6g}",
                      f"tran {tmax / 4:.4g} {tstop:.4g} 0 {tmax:.4g}",
                      "let t1 = -1", "let t2 = -1",
                      f"meas tran t1 when v({out})={r / 2:.6g} rise={skip}",
                      f"meas tran t2 when v({out})={r / 2:.6g} rise={skip + cycles}",
                      f"echo \"RING {k} $&t1 $&t2\"", "destroy all", f"echo \"END {k}\""]
            k += 1
    deck = _fill("char_ring.sp", PREAMBLE=preamble, RING=ring, IC=ic, POINTS="\n".join(lines),
                 CYCLES=str(cycles), SKIP=str(skip))
    log, chunks = run_points(deck, folder, name)
    res = {}
    k = 0
    for t in temps:
        for r in rails:
            m = re.search(rf"^RING {k} (\S+) (\S+)", chunks.get(k, ""), re.MULTILINE)
            if not m or float(m.group(1)) <= 0 or float(m.group(2)) <= float(m.group(1)):
                raise spice.SimError(f"ring at {t} C, rail {r} V: no {skip + cycles} rising edges "
                                     f"in {tstop * 1e6:.3g} us (see {Path(folder) / (name + '.log')})")
            res[(t, r)] = cycles / (float(m.group(2)) - float(m.group(1)))
            k += 1
    return res


# ---------------------------------------------------------------------------------------------
# The stage as the ring holds it: carved from the extracted ring
# ---------------------------------------------------------------------------------------------

CARVED = "sylrosc_stage_carved"
REST = "sylrosc_ring_rest"


@dataclass
class RingParts:
    """One stage carved from a flat ring netlist, and what is left of the ring.

    stage: subcircuit CARVED (a y rail vss), the stage's devices and every capacitor on its inner
    nodes. rest: subcircuit REST (the loop nodes, rail, vss, run), every other device and
    capacitor. nodes: the loop, node k driven by stage k from node k-1."""
    stage: str
    rest: str
    nodes: list[str]
    picked: str


def _subckt_body(text: str, cell: str) -> tuple[list[str], list[list[str]]]:
    m = re.search(rf"^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise spice.InputError(f"the netlist holds no subcircuit {cell}")
    body = re.sub(r"\n\+", " ", m.group(2))
    lines = [ln.split() for ln in body.splitlines() if ln.strip() and ln.strip()[0] not in "*."]
    return m.group(1).split(), lines


def ring_schematic(path: Path | None = None, text: str | None = None, cell: str = "sylrosc_ring",
                   stage: str = "sylrosc_stage") -> list[tuple[str, str, str]]:
    """(instance, input, output) of each stage of the ring's schematic, in loop order from the
    stage that drives its first net."""
    if text is None:
        text = (path or spice.ROOT / "cells" / "sylrosc_ring.spice").read_text()
    _, lines = _subckt_body(text, cell)
    stages = [(t[0].lower(), t[1].lower(), t[2].lower()) for t in lines
              if t[0][0] in "xX" and t[-1].lower() == stage]
    if not stages:
        raise spice.InputError(f"the ring's schematic has no {stage} instance")
    by_in = {s[1]: s for s in stages}
    loop = [stages[0]]
    while len(loop) < len(stages):
        nxt = by_in.get(loop[-1][2])
        if nxt is None or nxt in loop:
            raise spice.InputError(f"the ring's stages do not close on one loop (after {loop[-1][0]})")
        loop.append(nxt)
    if loop[-1][2] != loop[0][1]:
        raise spice.InputError("the ring's stages do not close on one loop")
    return loop


def carve(text: str, cell: str = "sylrosc_ring", pick: int | None = None,
          schematic: list[tuple[str, str, str]] | None = None) -> RingParts:
    """Split a flat extracted ring into one stage (the middle one unless `pick`) and the rest.

    A flattened stage's inner nets keep its instance name as a prefix (x7_nm). Capacitors from a
    stage's inner net to a net that is not one of its ports go to vss in the carved stage and, as
    a capacitor to vss, on that net in the rest."""
    ports, lines = _subckt_body(text, cell)
    ports = [p.lower() for p in ports]
    loop = schematic or ring_schematic()
    nodes = [s[2] for s in loop]
    for need in ("rail", "vss", "run"):
        if need not in ports:
            raise spice.InputError(f"{cell} has no port {need}")
    prefix = {s[0] + "_": s for s in loop}

    def owner(net: str):
        for p, s in prefix.items():
            if net.startswith(p):
                return s
        return None

    k = len(loop) // 2 if pick is None else pick
    me = loop[k]
    stage, rest, seen = [], [], set()
    for tok in lines:
        kind = tok[0][0].lower()
        if kind == "x":
            nets = [n.lower() for n in tok[1:5]]
        elif kind == "c":
            nets = [n.lower() for n in tok[1:3]]
        else:
            raise spice.InputError(f"{cell}: element {tok[0]} is neither a device nor a capacitor")
        owners = {owner(n) for n in nets} - {None}
        if len(owners) > 1:
            raise spice.InputError(f"{cell}: {tok[0]} joins the inner nets of two stages")
        if not owners:
            rest.append(" ".join(tok))
            continue
        (s,) = owners
        if kind == "x":
            seen.add(s[0])
        local = {s[1]: "a", s[2]: "y", "rail": "rail", "vss": "vss"}
        if kind == "c":
            outer = [n for n in nets if owner(n) is None and n not in local]
            for n in outer:
                rest.append(f"Cq{len(rest)} {n} vss {tok[3]}")
        if s is me:
            mapped = [n[len(s[0]) + 1:] if owner(n) else local.get(n, "vss") for n in nets]
            stage.append(" ".join([tok[0]] + mapped + tok[1 + len(nets):]))
    missing = [s[0] for s in loop if s[0] not in seen]
    if missing:
        raise spice.InputError(f"{cell}: no devices found for stage(s) {', '.join(missing)} "
                               "(inner nets named after the instance, as x7_nm)")
    stage_text = f".subckt {CARVED} a y rail vss\n" + "\n".join(stage) + f"\n.ends {CARVED}\n"
    rest_text = (f".subckt {REST} {' '.join(nodes)} rail vss run\n" + "\n".join(rest)
                 + f"\n.ends {REST}\n")
    return RingParts(stage_text, rest_text, nodes, me[0])


# ---------------------------------------------------------------------------------------------
# The stage's two-port on a grid of (vin, vout), and the rest's capacitance
# ---------------------------------------------------------------------------------------------

@dataclass
class Grid:
    """One (temp, rail): v the grid (V), tables [vin, vout]: i the stage's current out of its
    output (A), co, cin, cya = dQy/dvin, cay = dQa/dvout (F); g = -dI/dvout and gm = -dI/dvin
    from the AC; w the rest's 13 x 13 capacitance matrix (F)."""
    temp: float
    rail: float
    v: np.ndarray
    i: np.ndarray
    co: np.ndarray
    cin: np.ndarray
    cya: np.ndarray
    cay: np.ndarray
    g: np.ndarray
    gm: np.ndarray
    w: np.ndarray


def read_raw(path: Path) -> list[dict[str, np.ndarray]]:
    """The plots of an ngspice ASCII raw file, each as name -> values (complex in a complex plot)."""
    if not Path(path).is_file():
        raise spice.SimError(f"ngspice wrote no {path}")
    text = Path(path).read_text()
    plots = []
    for chunk in re.split(r"^(?=Title:)", text, flags=re.MULTILINE):
        if not chunk.strip():
            continue
        m = re.search(r"^No\. Variables:\s*(\d+)\s*$.*?^No\. Points:\s*(\d+)\s*$", chunk,
                      re.MULTILINE | re.DOTALL)
        vi, va = chunk.find("\nVariables:"), chunk.find("\nValues:")
        if not m or vi < 0 or va < 0:
            raise spice.SimError(f"{path} is not an ngspice ASCII raw file")
        nvar, npts = int(m.group(1)), int(m.group(2))
        names = [ln.split()[1].lower() for ln in chunk[vi:va].splitlines()[2:] if ln.strip()]
        cplx = "complex" in chunk[:vi].lower()
        vals = chunk[va + 8:].split()
        if len(names) != nvar or len(vals) != npts * (nvar + 1):
            raise spice.SimError(f"{path}: a plot ends early or lists {len(names)} of {nvar} variables")
        out: dict[str, np.ndarray] = {}
        try:
            for q, n in enumerate(names):
                col = vals[1 + q::nvar + 1]
                if cplx:
                    out[n] = np.array([complex(*map(float, x.split(","))) for x in col])
                else:
                    out[n] = np.array([float(x) for x in col])
        except (TypeError, ValueError):
            raise spice.SimError(f"{path} holds a value that is not a number")
        plots.append(out)
    if not plots:
        raise spice.SimError(f"{path} holds no plot")
    return plots


def _grid_deck(parts: RingParts, npts: int) -> str:
    """One row of the grid: per input value two pinned copies (AC on the input, AC on the output),
    every output on the row's pin; and per loop node a copy of the rest pinned at rail/2 with AC on
    that node. Pins are fractions of the rail through VCVS, so a new rail or row is one alter."""
    lines = [parts.stage, parts.rest, "Vrail rail 0 dc 1", "Erow erow 0 rail 0 0", "Ehalf ehalf 0 rail 0 0.5"]
    for i in range(npts):
        lines += [f"Ein{i} ein{i} 0 rail 0 {i / (npts - 1):.8g}",
                  f"Vai{i} ai{i} ein{i} dc 0 ac 1", f"Vyi{i} yi{i} erow dc 0",
                  f"Xi{i} ai{i} yi{i} rail 0 {CARVED}",
                  f"Vao{i} ao{i} ein{i} dc 0", f"Vyo{i} yo{i} erow dc 0 ac 1",
                  f"Xo{i} ao{i} yo{i} rail 0 {CARVED}"]
    n = len(parts.nodes)
    for c in range(n):
        for k in range(n):
            lines.append(f"Vw{c}_{k} w{c}_{k} ehalf dc 0" + (" ac 1" if k == c else ""))
        lines.append(f"Xw{c} {' '.join(f'w{c}_{k}' for k in range(n))} rail 0 rail {REST}")
    return "\n".join(lines)


def grids(preamble: str, parts: RingParts, cases: list[tuple[float, float]], folder: Path, name: str,
          npts: int = 17) -> list[Grid]:
    """The stage's currents and capacitances on an npts x npts grid over 0..rail, and the rest's
    capacitance matrix with every loop node at rail/2, for each (temp, rail): one ngspice process,
    an operating point and a 1 kHz AC a grid row."""
    n = len(parts.nodes)
    # write only the pins' currents: the whole plot is ~17,000 vectors a row
    pins_op = " ".join(f"i(vyi{i})" for i in range(npts))
    pins_ac = " ".join([f"i(v{c}{i})" for i in range(npts) for c in ("ai", "yi", "ao", "yo")]
                       + [f"i(vw{c}_{k})" for c in range(n) for k in range(n)])
    ctl = ["set filetype=ascii", "set appendwrite"]
    for t, r in cases:
        ctl += [f"alter vrail dc={r:.6g}", f"option temp={t:g}"]
        for j in range(npts):
            ctl += [f"alter erow gain={j / (npts - 1):.8g}", "op", f"write {name}_op.raw {pins_op}",
                    "destroy all", f"ac lin 1 {F_AC:g} {F_AC:g}", f"write {name}_ac.raw {pins_ac}",
                    "destroy all"]
    folder = Path(folder)
    for f in (f"{name}_op.raw", f"{name}_ac.raw"):
        (folder / f).unlink(missing_ok=True)
    deck = _fill("char_grid.sp", PREAMBLE=preamble, CELLS=_grid_deck(parts, npts), POINTS="\n".join(ctl))
    log = spice.run(deck, folder, name)
    if "DONE" not in log:
        raise spice.SimError(f"ngspice run {folder / name}.sp stopped before its end")
    ops, acs = read_raw(folder / f"{name}_op.raw"), read_raw(folder / f"{name}_ac.raw")
    if len(ops) != len(cases) * npts or len(acs) != len(cases) * npts:
        raise spice.SimError(f"{folder / name}: {len(ops)} operating points and {len(acs)} AC runs "
                             f"written, {len(cases) * npts} expected")
    w_ac = 2 * math.pi * F_AC
    out = []
    for k, (t, r) in enumerate(cases):
        rows = range(k * npts, (k + 1) * npts)

        def table(plots: list, src: str) -> np.ndarray:
            try:       # [vin, vout]: the row is the output's value
                return np.array([[plots[q][f"i(v{src}{i})"][0] for q in rows] for i in range(npts)])
            except KeyError as e:
                raise spice.SimError(f"{folder / name}: no current {e} in the raw file")
        cur = table(ops, "yi").real
        yaa, yya = -table(acs, "ai"), -table(acs, "yi")
        yay, yyy = -table(acs, "ao"), -table(acs, "yo")
        a0 = acs[rows[0]]
        w = np.array([[(-a0[f"i(vw{c}_{kk})"][0]).imag / w_ac for c in range(n)] for kk in range(n)])
        out.append(Grid(t, r, np.linspace(0, r, npts), cur, yyy.imag / w_ac, yaa.imag / w_ac,
                        yya.imag / w_ac, yay.imag / w_ac, yyy.real, yya.real, w))
    return out


# ---------------------------------------------------------------------------------------------
# The quasi-static ring with the state's capacitance matrix
# ---------------------------------------------------------------------------------------------

@dataclass
class Ring:
    """One quasi-static ring problem: the current table on grid vi, the capacitance tables
    (co, cin, cya, cay) on grid vc (both uniform from 0), the rest's matrix w, and the rail."""
    vi: np.ndarray
    i: np.ndarray
    vc: np.ndarray
    co: np.ndarray
    cin: np.ndarray
    cya: np.ndarray
    cay: np.ndarray
    w: np.ndarray
    rail: float


def ring_matrix_many(problems: list[Ring], cycles: int = 6, skip: int = 2, rtol: float = 1e-5,
                     method: str = "RK45") -> list[float]:
    """Frequencies of the quasi-static ring for several problems at once. Node k is driven by
    stage k from node k-1; stage k holds charges Qy(v_k-1, v_k) and Qa(v_k-1, v_k), so

        (Co_k + Cin_k+1) dv_k/dt + Cya_k dv_k-1/dt + Cay_k+1 dv_k+1/dt + W dv/dt = I(v_k-1, v_k)

    integrated from a single edge. Each problem runs in its own time unit (a lower bound on its
    period), so one integration serves a whole corner."""
    from scipy.integrate import solve_ivp
    k = len(problems)
    if k == 0:
        return []
    n = problems[0].w.shape[0]
    m = len(problems[0].vi)
    for p in problems:
        if p.w.shape != (n, n) or any(t.shape != (m, m) for t in (p.i, p.co, p.cin, p.cya, p.cay)):
            raise ValueError(f"every problem needs {m} x {m} tables and an {n} x {n} matrix")
        if len(p.vc) != m or not np.allclose(p.vc, p.vi):
            raise ValueError("the current and capacitance tables must share one grid")
    tab = np.stack([np.stack([p.i, p.co, p.cin, p.cya, p.cay]) for p in problems])   # [k, 5, m, m]
    h = np.array([p.vi[1] - p.vi[0] for p in problems])[:, None]
    w = np.stack([p.w for p in problems])
    rail = np.array([p.rail for p in problems])[:, None]
    imax = np.max(np.abs(tab[:, 0]), axis=(1, 2))[:, None]
    cnode = np.array([np.mean(np.diag(p.w)) + float(np.mean(p.co) + np.mean(p.cin)) for p in problems])[:, None]
    if np.any(cnode <= 0) or np.any(imax <= 0):
        raise spice.SimError("quasi-static ring model: no current or no capacitance in a table")
    t_unit = (2 * n * cnode * 0.5 * rail / imax).ravel()
    diag = np.arange(n)
    prev = np.roll(diag, 1)
    rows = np.arange(k)[:, None]

    def rhs(_, y):
        x = y.reshape(k, n)
        ua, ub = x[:, prev] / h, x / h                      # each stage's input and output
        ia = np.minimum(np.maximum(ua.astype(int), 0), m - 2)
        ib = np.minimum(np.maximum(ub.astype(int), 0), m - 2)
        fa, fb = ua - ia, ub - ib
        corners = [tab[rows, :, ia + da, ib + db] for da in (0, 1) for db in (0, 1)]   # [k, n, 5]

        def blend(fa, fb, q):
            return ((1 - fa) * (1 - fb) * corners[0][..., q] + (1 - fa) * fb * corners[1][..., q]
                    + fa * (1 - fb) * corners[2][..., q] + fa * fb * corners[3][..., q])
        # a node pushed past a rail by its neighbours' coupling is pulled back by the current's
        # slope at the grid's edge; a current held at its edge value would leave it there
        cur = blend(fa, fb, 0)
        fa, fb = np.clip(fa, 0, 1), np.clip(fb, 0, 1)
        co, cin, cya, cay = (blend(fa, fb, q) for q in range(1, 5))
        mat = w.copy()
        mat[:, diag, diag] += co
        mat[:, diag, prev] += cya
        mat[:, prev, prev] += cin
        mat[:, prev, diag] += cay
        dv = np.linalg.solve(mat, cur[..., None])[..., 0]
        return (dv * t_unit[:, None]).ravel()

    x0 = np.tile(np.array([(j + 1) % 2 for j in range(n)], dtype=float), (k, 1)) * rail
    x0[:, -1] = 0.0
    y0, t0, ts, ys = x0.ravel(), 0.0, [], []
    for _ in range(200):
        sol = solve_ivp(rhs, (t0, t0 + 4.0), y0, method=method, rtol=rtol, atol=rtol * float(np.max(rail)))
        if not sol.success:
            raise spice.SimError(f"quasi-static ring model: {sol.message}")
        ts.append(sol.t)
        ys.append(sol.y.reshape(k, n, -1)[:, 0, :])
        t0, y0 = sol.t[-1], sol.y[:, -1]
        out = _ring_freqs(np.concatenate(ts), np.concatenate(ys, axis=1), rail[:, 0], t_unit, skip, cycles)
        if len(out) == k:
            return out
    raise spice.SimError(f"quasi-static ring model does not oscillate at rail {float(rail[len(out), 0])} V "
                         f"(fewer than {skip + cycles + 1} edges)")


def ring_problem(g: Grid, step: int = 1) -> Ring:
    """The quasi-static ring of one grid, or of every step-th grid point."""
    v = g.v[::step]
    sub = lambda a: a[::step, ::step]  # noqa: E731
    return Ring(v, sub(g.i), v, sub(g.co), sub(g.cin), sub(g.cya), sub(g.cay), g.w, g.rail)


def parts_of(stage_text: str, stage_cell: str, nodes: list[str], rest: str = "") -> RingParts:
    """RingParts from a stage subcircuit as it stands (a schematic, a test network), copied under
    the carved stage's name; the ring's wire and other devices are `rest` (lines on the loop
    nodes, rail, vss and run). Models and subcircuits the stage uses must be in the preamble."""
    m = re.search(rf"^\.subckt\s+{stage_cell}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends",
                  stage_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise spice.InputError(f"no four-port subcircuit {stage_cell} in the stage's netlist")
    stage = f".subckt {CARVED} {' '.join(m.group(k) for k in range(1, 5))}{m.group(5)}.ends {CARVED}\n"
    rest_text = f".subckt {REST} {' '.join(nodes)} rail vss run\n{rest}\n.ends {REST}\n"
    return RingParts(stage, rest_text, nodes, stage_cell)


def netlist_parts(text: str, ring: str = "sylrosc_ring", stage: str = "sylrosc_stage") -> RingParts:
    """The ring's parts from a netlist that holds it: carved when the ring is flat (extracted),
    else its stage subcircuit and the ring's other lines."""
    _, lines = _subckt_body(text, ring)
    if not any(t[0][0] in "xX" and t[-1].lower() == stage for t in lines):
        return carve(text, ring)
    nodes = [s[2] for s in ring_schematic(text=text, cell=ring, stage=stage)]
    rest = "\n".join(" ".join(t) for t in lines if not (t[0][0] in "xX" and t[-1].lower() == stage))
    return parts_of(text, stage, nodes, rest)


def schematic_parts() -> RingParts:
    """The schematic stage, and the ring's schematic without its stages as the rest."""
    text = (spice.ROOT / "cells" / "sylrosc_ring.spice").read_text()
    return netlist_parts(text + (spice.ROOT / "cells" / "sylrosc_stage.spice").read_text())


def _node_c(g: Grid) -> float:
    """Mean capacitance a loop node carries over the grid: a stage's output and the next one's
    input, and the ring's own wire."""
    return float(np.mean(g.co) + np.mean(g.cin) + np.mean(np.diag(g.w)))


def qs_estimates(preamble: str, parts: RingParts, temps, rails, folder: Path, name: str,
                 npts: int = 17, max_npts: int = 33, tol_pct: float = 1.0,
                 n: int = N_STAGES) -> list[Estimate]:
    """Method qs: the quasi-static ring with the state's capacitance matrix, on the grid, refined
    (doubled) until every other grid point gives f within tol_pct. Ro is the value that gives its
    frequency with the node's mean capacitance."""
    todo = [(float(t), float(r)) for t in temps for r in rails]
    done: dict[tuple[float, float], Estimate] = {}
    k = 0
    while todo:
        gs = grids(preamble, parts, todo, folder, f"{name}_grid{k}", npts)
        fs = ring_matrix_many([ring_problem(g) for g in gs])
        fhs = ring_matrix_many([ring_problem(g, 2) for g in gs])
        for g, f, fh in zip(gs, fs, fhs):
            co = _node_c(g)
            extra = dict(dc_gain(g.v, g.i), wire=float(np.mean(np.diag(g.w))), npts=npts)
            gro = 2 * math.pi * f * co / math.tan(math.pi / n)
            extra["gain_avg"] = extra["gm_dc"] / gro
            done[(g.temp, g.rail)] = Estimate(g.temp, g.rail, "qs", gro, co, f, fh, npts * npts, npts * npts, extra)
        todo = [key for key in todo if done[key].halving_pct >= tol_pct]
        if todo and 2 * npts - 1 > max_npts:
            break
        npts, k = 2 * npts - 1, k + 1
    return [done[(float(t), float(r))] for t in temps for r in rails]


# ---------------------------------------------------------------------------------------------
# The paper's own estimate: supply swept from 0 to the rail, stage at its switching point
# ---------------------------------------------------------------------------------------------

def paper_estimate(preamble: str, parts: RingParts, temp: float, rail: float, folder: Path, name: str,
                   wire: float = 0.0, steps: int = 24, n: int = N_STAGES) -> Estimate:
    """Eqs. 9-12 of the reference paper: Co1 + Cin2, Ro1 and gm2 at the switching point (the
    stage's input tied to its output gives it), averaged over the supply from 0 to the rail, and
    f = tan(pi/N) / (2 pi Ro Co). `wire` is the ring's own wire a node, added to Co."""
    lines = [parts.stage, parts.rest]
    for p in range(steps + 1):
        lines += [f"Vs{p} s{p} 0 dc {rail * p / steps:.8g}", f"Xm{p} m{p} m{p} s{p} 0 {CARVED}",
                  f"Bm{p} b{p} 0 V=v(m{p})",
                  f"Vai{p} ai{p} b{p} dc 0 ac 1", f"Vyi{p} yi{p} b{p} dc 0", f"Xi{p} ai{p} yi{p} s{p} 0 {CARVED}",
                  f"Vao{p} ao{p} b{p} dc 0", f"Vyo{p} yo{p} b{p} dc 0 ac 1", f"Xo{p} ao{p} yo{p} s{p} 0 {CARVED}"]
    folder = Path(folder)
    for f in (f"{name}_op.raw", f"{name}_ac.raw"):
        (folder / f).unlink(missing_ok=True)
    ctl = ["set filetype=ascii", f"option temp={temp:g}", "op", f"write {name}_op.raw", "destroy all",
           f"ac lin 1 {F_AC:g} {F_AC:g}", f"write {name}_ac.raw"]
    deck = _fill("char_grid.sp", PREAMBLE=preamble, CELLS="\n".join(lines), POINTS="\n".join(ctl))
    spice.run(deck, folder, name)
    (op,), (ac,) = read_raw(folder / f"{name}_op.raw"), read_raw(folder / f"{name}_ac.raw")
    w_ac = 2 * math.pi * F_AC
    s = np.linspace(0, rail, steps + 1)
    try:
        vm = np.array([op[f"v(m{p})"][0] for p in range(steps + 1)])
        y = {k: np.array([-ac[f"i(v{k}{p})"][0] for p in range(steps + 1)]) for k in ("ai", "yi", "ao", "yo")}
    except KeyError as e:
        raise spice.SimError(f"{folder / name}: no vector {e} in the raw file")
    c = y["yo"].imag / w_ac + y["ai"].imag / w_ac
    g = y["yo"].real
    gm = y["yi"].real

    def avg(sel):
        x = s[sel]
        return (float(np.trapezoid(c[sel], x) / x[-1]) + wire, float(np.trapezoid(1 / g[sel], x) / x[-1]),
                float(np.trapezoid(gm[sel], x) / x[-1]))
    co, ro, gmm = avg(slice(None))
    co_h, ro_h, _ = avg(slice(None, None, 2))
    f = math.tan(math.pi / n) / (2 * math.pi * ro * co)
    f_h = math.tan(math.pi / n) / (2 * math.pi * ro_h * co_h)
    extra = dict(gm=gmm, ro=ro, gain=gmm * ro, v_switch=float(vm[-1]), g_min=float(np.min(g)),
                 g_negative=int(np.sum(g < 0)))
    return Estimate(temp, rail, "paper", 1 / ro, co, f, f_h, steps + 1, steps + 1, extra)

# ---------------------------------------------------------------------------------------------
# Comparison with the ring's transient (python3 -m sylrosc.char)
# ---------------------------------------------------------------------------------------------

def cells_for(drawn_cells: bool) -> tuple[str, RingParts, str, str]:
    """Netlist text to add to the preamble, the ring's parts, the ring cell to run, and a note."""
    if drawn_cells:
        from sylrosc import drawn
        ring_text, ring_cell = drawn.ring_cell()
        parts = carve(ring_text, ring_cell)
        return ring_text, parts, ring_cell, f"stage {parts.picked} carved from the extracted ring"
    return "", schematic_parts(), "sylrosc_ring", "the schematic stage and ring"


def startup_line(e: Estimate) -> str:
    x, need = e.extra, gain_needed()
    if x["g_dc"] < 0:
        return (f"G = {x['g_dc'] * 1e6:.3g} uS < 0 at vin = vout = {x['v_dc']:.3f} V: regenerative, "
                f"no stable DC point, starts")
    verdict = "starts" if x["gain_dc"] >= need else "DOES NOT START"
    return f"gm.Ro = {x['gain_dc']:.3f} at vin = vout = {x['v_dc']:.3f} V against {need:.3f}: {verdict}"


def compare(corner: str, temps, rails, folder: Path, drawn_cells: bool = True,
            old: bool = False) -> list[str]:
    """qs and the paper's estimate against the ring's transient frequency; lines of a table.
    old: also the earlier estimates (static, phase, hb, qs1) on the extracted stage alone."""
    pre = spice.preamble(corner, 27)
    extra_cells, parts, ring_cell, source = cells_for(drawn_cells)
    pre += extra_cells
    ests = qs_estimates(pre, parts, temps, rails, folder, f"{corner}_qs")
    for e in [e for e in ests if e.method == "qs"]:
        ests.append(paper_estimate(pre, parts, e.temp, e.rail, folder,
                                   f"{corner}_paper_{e.temp:g}_{e.rail:g}", wire=e.extra["wire"]))
    if old:
        from sylrosc import drawn
        stage_text, stage, _ = drawn.stage_cells() if drawn_cells else ("", "sylrosc_stage", 0.0)
        ests += characterise(pre + stage_text, stage, temps, rails, folder, f"{corner}_cmp", methods=("phase",))
        for t in temps:
            for r in rails:
                try:
                    ests += characterise(pre + stage_text, stage, [t], [r], folder,
                                         f"{corner}_cmp_s{t:g}_{r:g}", methods=("static",))
                except spice.SimError:
                    pass
    f_qs = [e.f for e in ests if e.method == "qs"]
    ring = ring_frequency(pre, None, temps, rails, folder, f"{corner}_ring", f_min=0.5 * min(f_qs),
                          f_max=1.5 * max(f_qs), ring_cell=ring_cell)
    methods = ["qs", "paper"] + (["static", "phase", "hb", "qs1"] if old else [])
    out = [f"{corner}: estimate / 13-stage ring transient (ring f in MHz); {source}",
           "  temp  rail   ring_MHz " + "".join(f"{m:>9}" for m in methods) + "  qs_halving_pct  qs_grid"]
    for t in temps:
        for r in rails:
            by = {e.method: e for e in ests if e.temp == t and e.rail == r}
            fr = ring[(t, r)]
            cols = "".join(f"{by[m].f / fr:9.4f}" if m in by else "      n/a" for m in methods)
            q = by["qs"]
            out.append(f"  {t:4g} {r:5.3f} {fr / 1e6:9.4f} {cols}  {q.halving_pct:14.2f}  "
                       f"{q.extra['npts']}x{q.extra['npts']}")
    for e in ests:
        if e.method == "qs":
            out.append(f"  start-up at {e.temp:g} C, {e.rail:g} V: {startup_line(e)}")
    for e in ests:
        if e.method == "paper":
            out.append(f"  paper at {e.temp:g} C, {e.rail:g} V: Co {e.co * 1e15:.2f} fF, Ro {e.extra['ro']:.4g} ohm, "
                       f"gm {e.extra['gm'] * 1e6:.3g} uS, gm.Ro {e.extra['gain']:.3g}, "
                       f"G < 0 at {e.extra['g_negative']} of {e.n_all} supply points")
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.char",
                                 description="estimates against the ring's transient frequency")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, action="append")
    ap.add_argument("--rail", type=float, action="append")
    ap.add_argument("--out", default="build/char")
    ap.add_argument("--schematic", action="store_true", help="the schematic stage and ring, not the extracted")
    ap.add_argument("--old", action="store_true", help="also the earlier estimates (static, phase, hb, qs1)")
    a = ap.parse_args(argv)

    def work():
        spice.corner(a.corner)
        for x in a.rail or []:
            if not 0.3 <= x <= 1.8:
                raise spice.InputError(f"--rail {x}: outside 0.3-1.8 V")
        return compare(a.corner, a.temp or [27.0], a.rail or [0.80, 0.90, 1.00, 1.05], Path(a.out),
                       drawn_cells=not a.schematic, old=a.old)
    return spice.cli("char", work)


if __name__ == "__main__":
    raise SystemExit(main())
