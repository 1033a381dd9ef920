"""Supply events: the VDD sequence, and CLK and READY read against a moving VDD."""
import numpy as np
import pytest

from sylrosc import events, spice

STEP = 1e-9


def clock(t, edges, high):
    """1 between each rising edge and high seconds later, else 0."""
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + high)] = 1.0
    return v


def wave(vdd, windows, clk_edges, high=125e-9, ready_low=()):
    """A waveform dict over the windows: VDD from a function, CLK and READY scaled by it."""
    t = np.arange(0.0, windows[-1].stop + 1e-6, STEP)
    supply = vdd(t)
    ready = np.ones_like(t)
    for a, b in ready_low:
        ready[(t >= a) & (t < b)] = 0.0
    return {"time": t, "v(vdd)": supply, "v(clk)": clock(t, clk_edges, high) * supply,
            "v(ready)": ready * supply}


def step_case(period_in_step):
    """A 100 mV step from 2 us to 16 us, CLK at 250 ns but period_in_step inside 4-6 us."""
    ev = [events.Event("step", 1.7, 5.0)]
    pwl, windows, stop = events.supply(1.8, 2e-6, ev)
    edges = list(np.arange(0.1e-6, 4e-6, 250e-9))
    edges += list(np.arange(edges[-1] + period_in_step, 6e-6, period_in_step))
    edges += list(np.arange(edges[-1] + 250e-9, stop, 250e-9))
    vdd = lambda t: np.interp(t, [0, 2e-6, 3e-6, 9e-6, 10e-6], [1.8, 1.8, 1.7, 1.7, 1.8])
    return wave(vdd, windows, edges), windows


def dip_case(clk_gap, ready_low):
    """VDD from 1.8 to 1.0 V in 1 us at 2 us for 10 us; CLK at 250 ns but in the gap; READY low as given."""
    ev = [events.Event("dip", 1.0, 10.0)]
    pwl, windows, stop = events.supply(1.8, 2e-6, ev)
    vdd = lambda t: np.interp(t, [0, 2e-6, 3e-6, 13e-6, 14e-6], [1.8, 1.8, 1.0, 1.0, 1.8])
    edges = [e for e in np.arange(0.1e-6, stop, 250e-9) if not clk_gap[0] < e < clk_gap[1]]
    return wave(vdd, windows, edges, ready_low=ready_low), windows, stop


def test_sequence_is_a_step_and_two_dips():
    print("the CI sequence at 1.8 V: 1.7 V step, 1.0 V for 10 us, 1.3 V for 5 us")
    seq = events.sequence(1.8)
    assert [(e.kind, e.level, e.length_us) for e in seq] == [("step", 1.7, 5.0), ("dip", 1.0, 10.0),
                                                             ("dip", 1.3, 5.0)]
    pwl, windows, stop = events.supply(1.8, 50e-6, seq)
    assert pwl.startswith("PWL(0.00000e+00 1.8 5.00000e-05 1.8 5.10000e-05 1.7")
    # step: 1 + 5 + 1 + 5 us; dips: 1 + length + 1 + 20 us of recovery
    assert windows[1].start == pytest.approx(50e-6 + 12e-6)
    assert stop == pytest.approx(50e-6 + 12e-6 + 32e-6 + 27e-6)


def test_step_deviation_in_percent():
    print("periods of 260 ns inside a step against 250 ns settled: 4%; 240 ns: 4% too")
    for period in (260e-9, 240e-9):
        w, windows = step_case(period)
        out = events.measure(w, 4e6, windows)
        assert out["step_dev_pct"] == pytest.approx(4.0, abs=0.05)
        # edges fall on the 1 ns sample grid: 0.4% of a period
        assert out["events_min_period"] == pytest.approx(min(1.0, period * 4e6), abs=0.005)


def test_a_stopped_clock_is_a_long_period():
    print("CLK stops for 2 us inside the step: the deviation is about 700%")
    ev = [events.Event("step", 1.7, 5.0)]
    pwl, windows, stop = events.supply(1.8, 2e-6, ev)
    edges = [e for e in np.arange(0.1e-6, stop, 250e-9) if not 5e-6 < e < 7e-6]
    w = wave(lambda t: np.full_like(t, 1.8), windows, edges)
    assert events.measure(w, 4e6, windows)["step_dev_pct"] > 600


def test_short_phase_and_edges_while_ready_low():
    print("one high phase of 50 ns (0.2 of 250 ns), and 4 edges while READY is low")
    ev = [events.Event("step", 1.7, 5.0)]
    pwl, windows, stop = events.supply(1.8, 2e-6, ev)
    edges = list(np.arange(0.1e-6, stop, 250e-9))
    w = wave(lambda t: np.full_like(t, 1.8), windows, edges, ready_low=[(8.0e-6, 9.0e-6)])
    t = w["time"]
    cut = (t >= edges[20] + 50e-9) & (t < edges[20] + 125e-9)
    w["v(clk)"][cut] = 0.0
    out = events.measure(w, 4e6, windows)
    assert out["events_min_phase"] == pytest.approx(0.2, abs=0.01)
    assert out["edges_ready_low"] == 4


def test_ready_delay_after_vdd_crosses_1v2():
    print("VDD 1.8 -> 1.0 V in 1 us from 2 us crosses 1.2 V at 2.75 us; READY falls at 3.75 us: 1.0 us")
    w, windows, stop = dip_case((3.5e-6, 20e-6), [(3.75e-6, 20e-6)])
    out = events.measure(w, 4e6, windows)
    assert out["ready_delay_us"] == pytest.approx(1.0, abs=0.01)
    assert out["edges_ready_low"] == 0


def test_ready_that_never_falls_gives_the_window_as_a_bound():
    print("READY high through the dip to 1.0 V: the delay is the rest of the window, 23.25 us")
    w, windows, stop = dip_case((0.0, 0.0), [])
    assert events.measure(w, 4e6, windows)["ready_delay_us"] == pytest.approx(stop * 1e6 - 2.75, abs=0.01)


def test_ready_that_never_comes_back_fails():
    print("READY low from the dip to the end: an error, not a figure")
    w, windows, stop = dip_case((3e-6, 1.0), [(3.5e-6, 1.0)])
    with pytest.raises(spice.SimError, match="still low"):
        events.measure(w, 4e6, windows)


@pytest.mark.parametrize("text", ["dip:1.9:10", "dip:-0.1:10", "dip:1.0", "step", "bump:1", "dip:1.0:0", ""])
def test_bad_events_are_refused(text):
    print("bad event text:", repr(text))
    with pytest.raises(spice.InputError):
        events.parse(text, 1.8)


def test_missing_signal_fails():
    print("a waveform without READY is an error")
    w, windows = step_case(250e-9)
    del w["v(ready)"]
    with pytest.raises(spice.SimError):
        events.measure(w, 4e6, windows)
