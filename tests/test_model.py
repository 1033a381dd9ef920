"""Verilog-A model and its parameter fits."""
import math

import numpy as np
import pytest

from sylrosc import model, spice

# rail(k) = 0.80 + 0.004 k V, so VREF/beta(k) is exact
RAILS = [0.80 + 0.004 * k for k in range(64)]
LNF = [math.log(4.0e6), 3.0, -1.0, 0.5]


def params() -> model.Params:
    return model.Params(beta=[0.60 / r for r in RAILS], tau=0.5e-6, lnf=list(LNF),
                        rail_mid=0.90, rail_lo=0.78, rail_hi=1.07)


def expected_hz(rail: float) -> float:
    u = rail - 0.90
    return math.exp(sum(c * u ** k for k, c in enumerate(LNF)))


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    # compile for every test run: openvaf missing is a failure
    out = tmp_path_factory.mktemp("osdi") / "sylrosc.osdi"
    print(f"compiling {model.SOURCE} -> {out}")
    return model.compile_model(out)


def test_compiles(library):
    assert library.stat().st_size > 0


def test_frequency_from_pins(library, tmp_path):
    p = params()
    for code in (10, 40):
        f = model.run_model(p.card(), code, 1.8, p.f(p.rail(code)), tmp_path, library)
        print(f"code {code}: {f / 1e6:.4f} MHz, given {expected_hz(RAILS[code]) / 1e6:.4f} MHz")
        assert f == pytest.approx(expected_hz(RAILS[code]), rel=0.01)


def test_code_parameter_overrides_pins(library, tmp_path):
    p = params()
    f = model.run_model(p.card(), 40, 1.8, expected_hz(RAILS[10]), tmp_path, library, code_param=10)
    assert f == pytest.approx(expected_hz(RAILS[10]), rel=0.01)


@pytest.mark.parametrize("code", [64, -2])
def test_code_outside_range_stops(library, tmp_path, code):
    p = params()
    with pytest.raises(spice.SimError):
        model.run_model(p.card(), 40, 1.8, 4e6, tmp_path, library, code_param=code, name="bad")
    log = (tmp_path / "bad.log").read_text()
    assert f"code {code} is outside 0-63" in log


def test_fit_recovers_polynomial():
    rails = np.linspace(0.75, 1.10, 5)
    f = [expected_hz(r) for r in rails]
    coef, mid, err = model.fit_lnf(rails, f)
    assert mid == pytest.approx(0.925)
    u = rails - mid
    assert np.allclose(np.polynomial.polynomial.polyval(u, coef), np.log(f), atol=1e-9)
    assert coef[1] > 0
    assert err < 1e-6


@pytest.mark.parametrize("rails, freqs", [
    ([0.8, 0.9, 1.0, 1.1], [4e6, 5e6, math.nan, 7e6]),
    ([0.8, 0.9, 1.0], [4e6, 5e6, 6e6]),
    ([0.8, 0.9, 1.0, 1.1], [4e6, 5e6, 6e6]),
    ([0.8, 1.0, 0.9, 1.1], [4e6, 5e6, 6e6, 7e6]),
    ([0.8, 0.9, 1.0, 1.1], [4e6, 5e6, 0.0, 7e6]),
])
def test_fit_rejects_garbled(rails, freqs):
    with pytest.raises(spice.InputError):
        model.fit_lnf(rails, freqs)


def test_fit_rejects_falling_frequency():
    with pytest.raises(spice.SimError):
        model.fit_lnf([0.8, 0.9, 1.0, 1.1], [7e6, 6e6, 5e6, 4e6])


@pytest.mark.parametrize("sign", [1, -1])
def test_step_time_constant(sign):
    tau, t0 = 0.8e-6, 2e-6
    t = np.linspace(0, 8e-6, 4001)
    v = 0.9 + sign * 4.7e-3 * np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    assert model.step_time_constant(t, v, t0, 6e-6) == pytest.approx(tau, rel=0.01)


def test_step_without_change_fails():
    t = np.linspace(0, 8e-6, 401)
    with pytest.raises(spice.SimError):
        model.step_time_constant(t, np.full_like(t, 0.9), 2e-6, 6e-6)


def test_card_rejects_garbled():
    p = params()
    p.beta = p.beta[:63]
    with pytest.raises(spice.InputError):
        p.card()
    p = params()
    p.tau = math.nan
    with pytest.raises(spice.InputError):
        p.card()


def test_missing_library(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(spice.InputError, match="make model"):
        model.osdi()


def test_enable_gates_clock(library, tmp_path):
    # EN low until 3 us, high until 8 us, then low again
    p = params()
    deck = f"""model enable
{p.card()}
Vdd vdd 0 1.8
Vref vref 0 0.6
Ibias 0 ibias 100n
Ven en 0 PWL(0 0 3u 0 3.001u 1.8 8u 1.8 8.001u 0)
Vt5 t5 0 1.8
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
N1 vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready {model.CARD}
Cload clk 0 20f
.control
pre_osdi {library}
tran 1n 12u 0 1n
meas tran before max v(clk) from=0 to=3u
meas tran first when v(clk)=0.9 rise=1 td=3u
meas tran after max v(clk) from=8.5u to=12u
echo "clk_before = $&before"
echo "t_first = $&first"
echo "clk_after = $&after"
.endc
.end
"""
    fig = spice.figures(spice.run(deck, tmp_path, "enable"), ["clk_before", "t_first", "clk_after"])
    print(f"CLK before EN {fig['clk_before']:.3g} V, first edge {fig['t_first'] * 1e6:.3f} us, "
          f"after EN falls {fig['clk_after']:.3g} V")
    assert fig["clk_before"] < 0.1
    assert 3e-6 < fig["t_first"] < 5e-6
    assert fig["clk_after"] < 0.1


def test_every_code(library, tmp_path):
    p = params()
    f = model.code_frequencies(p, tmp_path, library=library)
    given = [expected_hz(r) for r in RAILS]
    worst = max(abs(a / b - 1) for a, b in zip(f, given))
    print(f"64 codes: {f[0] / 1e6:.4f} to {f[-1] / 1e6:.4f} MHz, worst {100 * worst:.3f}% off")
    assert worst < 0.01


def test_mixed_ring():
    assert model.mixed_ring(4e6, 4e6) == pytest.approx(4e6)
    assert model.mixed_ring(4e6, 2e6) == pytest.approx(4e6 * 13 / 14)
    assert model.mixed_ring(2e6, 4e6) == pytest.approx(4e6 * 13 / 25)
    with pytest.raises(spice.SimError):
        model.mixed_ring(4e6, math.nan)


def test_step_load_known_answer():
    print("4.00 MHz on 0.9 V through 0.34 pF: 1.224 uA, so 735 kohm")
    r = model.step_load(0.9, 4.0e6)
    assert 0.9 / r == pytest.approx(0.34e-12 * 0.9 * 4.0e6)
    assert r == pytest.approx(735294, rel=1e-4)


@pytest.mark.parametrize("rail, f", [(0.0, 4e6), (0.9, 0.0), (math.nan, 4e6), (0.9, math.inf)])
def test_step_load_rejects_bad_input(rail, f):
    with pytest.raises(spice.SimError):
        model.step_load(rail, f)


def test_ready_follows_the_window(library, tmp_path):
    print("EN at 3 us; code 32 to 48 at 20 us (fb about 50 mV off), 48 to 49 at 40 us (about 3 mV)")
    p = params()
    deck = f"""model ready
{p.card()}
Vdd vdd 0 1.8
Vref vref 0 0.6
Ibias 0 ibias 100n
Ven en 0 PWL(0 0 3u 0 3.001u 1.8)
Vt5 t5 0 1.8
Vt4 t4 0 PWL(0 0 20u 0 20.001u 1.8)
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 PWL(0 0 40u 0 40.001u 1.8)
N1 vdd 0 vref ibias en t5 t4 t3 t2 t1 t0 clk ready {model.CARD}
Cload clk 0 20f
.control
pre_osdi {library}
set num_threads=1
tran 2n 60u 0 2n
meas tran before max v(ready) from=0 to=3u
meas tran rise when v(ready)=0.9 rise=1
meas tran fall when v(ready)=0.9 fall=1
meas tran back when v(ready)=0.9 rise=2
meas tran least min v(ready) from=30u to=60u
echo "ready_before = $&before"
echo "t_rise = $&rise"
echo "t_fall = $&fall"
echo "t_back = $&back"
echo "ready_least = $&least"
.endc
.end
"""
    fig = spice.figures(spice.run(deck, tmp_path, "ready"),
                        ["ready_before", "t_rise", "t_fall", "t_back", "ready_least"])
    print(f"READY before EN {fig['ready_before']:.3g} V, high at {fig['t_rise'] * 1e6:.2f} us, "
          f"low at {fig['t_fall'] * 1e6:.2f} us, back at {fig['t_back'] * 1e6:.2f} us, "
          f"least {fig['ready_least']:.3g} V after 30 us")
    assert fig["ready_before"] < 0.1
    assert 3e-6 < fig["t_rise"] < 8e-6
    assert 20e-6 < fig["t_fall"] < 21e-6
    assert 20e-6 < fig["t_back"] < 25e-6
    assert fig["ready_least"] > 1.7
