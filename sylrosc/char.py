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
        tt, yy = np.concatenate(ts), np.concatenate(ys, axis=1)
        out = []
        for j in range(k):
            y, r = yy[j], float(rail[j, 0])
            up = np.where((y[:-1] < r / 2) & (y[1:] >= r / 2))[0]
            if len(up) < skip + cycles + 1:
                break
            tc = tt[up] + (r / 2 - y[up]) / (y[up + 1] - y[up]) * (tt[up + 1] - tt[up])
            out.append(cycles / ((tc[skip + cycles] - tc[skip]) * float(t_fast[j, 0])))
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


def qs_estimates(phase_ests: list[Estimate], folder: Path, name: str,
                 tables: list[tuple[float, float]], n: int = N_STAGES) -> list[Estimate]:
    """Method qs: the quasi-static ring model on the static current table, with Co from the phase
    points (mean Co without load + mean Cin: the load once). f_half: table at every other point
    and Co from every other phase point."""
    by = {(e.temp, e.rail): e for e in phase_ests if e.method == "phase"}
    full, half = [], []
    for k, (t, r) in enumerate(tables):
        v, cur = read_table(folder, name, k)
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
        out.append(Estimate(t, r, "qs", g, e.co, f, fh, e.n_ok, e.n_all, extra))
    return out


def characterise(preamble: str, dut: str, temps, rails, folder: Path, name: str,
                 methods=("static", "phase"), n_static: int = 33, m_phase: int = 48,
                 max_static: int = 129, tol_pct: float = 1.0, n: int = N_STAGES) -> list[Estimate]:
    """Both sweeps, refining each grid (doubling) until halving it moves f by < tol_pct."""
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
            ests = phase_estimates(sweep(preamble, dut, pts, folder, nm, null=False, tables=todo), n)
            ests += qs_estimates(ests, folder, nm, todo, n)
            for e in ests:
                done[(e.temp, e.rail, e.method)] = e
            todo = sorted({(e.temp, e.rail) for e in ests if e.halving_pct >= tol_pct})
            if todo and 2 * m > 4 * m_phase:
                break
            m, k = 2 * m, k + 1
        out += [done[(t, r, mth)] for t in temps for r in rails for mth in ("phase", "hb", "qs")]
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
# Comparison with the ring's transient (python3 -m sylrosc.char)
# ---------------------------------------------------------------------------------------------

def compare(corner: str, temps, rails, folder: Path, stage: str = "sylrosc_stage",
            ring_from_cell: bool = True, drawn_cells: bool = True) -> list[str]:
    """Every estimate against the ring's transient frequency; lines of a table. drawn_cells: the
    extracted stage with the ring's mean extra wire against the extracted ring."""
    pre = spice.preamble(corner, 27)
    ring_cell, source = "sylrosc_ring", f"cells/{stage}.spice"
    if drawn_cells:
        from sylrosc import drawn
        stage_text, stage, wire = drawn.stage_cells()
        ring_text, ring_cell = drawn.ring_cell()
        pre += stage_text + ring_text
        source = f"extracted stage and ring, {wire * 1e15:.2f} fF extra wire a node"
    ests = characterise(pre, stage, temps, rails, folder, f"{corner}_cmp", methods=("phase",))
    static_note = {}
    for t in temps:
        for r in rails:
            try:
                ests += characterise(pre, stage, [t], [r], folder, f"{corner}_cmp_s{t:g}_{r:g}",
                                     methods=("static",))
            except spice.SimError as e:
                static_note[(t, r)] = str(e)
    f_hb = [e.f for e in ests if e.method == "hb"]
    f_min = max(min(f_hb) / 6, 1e5)
    ring = ring_frequency(pre, None if ring_from_cell else stage, temps, rails, folder,
                          f"{corner}_ring", f_min=f_min, f_max=max(f_hb), ring_cell=ring_cell)
    out = [f"{corner}: estimate / 13-stage ring transient (ring f in MHz); {source}",
           "  temp  rail   ring_MHz   static   phase   hb      qs     qs_halving_pct"]
    for t in temps:
        for r in rails:
            by = {e.method: e for e in ests if e.temp == t and e.rail == r}
            fr = ring[(t, r)]
            st = f"{by['static'].f / fr:7.3f}" if "static" in by else "    n/a"
            out.append(f"  {t:4g} {r:5.3f} {fr / 1e6:9.3f}  {st} "
                       f"{by['phase'].f / fr:7.3f} {by['hb'].f / fr:6.3f} {by['qs'].f / fr:6.3f}  {by['qs'].halving_pct:6.2f}")
    for (t, r), why in static_note.items():
        out.append(f"  static n/a at {t:g} C, {r:g} V: {why}")
    out.append("  static halving_pct: " + ", ".join(
        f"{e.temp:g}C/{e.rail:g}V {e.halving_pct:.2f}" for e in ests if e.method == "static"))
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
    a = ap.parse_args(argv)
    return spice.cli("char", lambda: compare(a.corner, a.temp or [27.0],
                                             a.rail or [0.75, 0.80, 0.90, 1.00, 1.10], Path(a.out),
                                             drawn_cells=not a.schematic))


if __name__ == "__main__":
    raise SystemExit(main())
