"""Start-up bench's own measurements: CLK edges in a window, period error, waveform file."""
import numpy as np
import pytest

from sylrosc import spice, startup


def square(period, high_from, stop, step=1e-9, level=1.8):
    """A clock that is low until high_from, then runs with its rising edges at high_from + k.period."""
    t = np.arange(0.0, stop, step)
    phase = (t - high_from) % period
    v = np.where((t >= high_from) & (phase < period / 2), level, 0.0)
    return t, v


def test_counts_rising_edges_in_window():
    print("rising edges of a 100 ns clock from 1 us, counted in windows")
    t, v = square(100e-9, 1e-6, 3e-6)
    assert startup.rising_edges(t, v, 0.9, 0.0, 1e-6 - 1e-9) == 0
    assert startup.rising_edges(t, v, 0.9, 0.0, 1.25e-6) == 3
    assert startup.rising_edges(t, v, 0.9, 1.05e-6, 1.55e-6) == 5


def test_falling_edges_are_not_counted():
    print("a single falling edge and a pulse: only the pulse's rise counts")
    t = np.linspace(0, 1e-6, 1001)
    fall = np.where(t < 0.5e-6, 1.8, 0.0)
    assert startup.rising_edges(t, fall, 0.9, 0.0, 1e-6) == 0
    pulse = np.where((t > 0.2e-6) & (t < 0.3e-6), 1.8, 0.0)
    assert startup.rising_edges(t, pulse, 0.9, 0.0, 1e-6) == 1
    # a glitch that never reaches the level is no edge
    assert startup.rising_edges(t, pulse * 0.4, 0.9, 0.0, 1e-6) == 0


def test_window_edges_use_the_crossing_time():
    print("an edge crossing at 0.55 us is in [0.5, 0.6) and not in [0.56, 1)")
    t = np.array([0.0, 0.5e-6, 0.6e-6, 1e-6])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert startup.rising_edges(t, v, 0.9, 0.5e-6, 0.6e-6) == 1
    assert startup.rising_edges(t, v, 0.9, 0.56e-6, 1e-6) == 0


@pytest.mark.parametrize("t,v,start,stop", [
    ([0, 1, 2], [0, 1], 0, 2),                    # unequal columns
    ([0, 1, np.nan], [0, 1, 0], 0, 2),            # not a number
    ([0, 2, 1], [0, 1, 0], 0, 2),                 # time backwards
    ([0, 1, 2], [0, 1, 0], 1, 1),                 # empty window
    ([0], [0], 0, 1),                             # one point
])
def test_garbled_waveform_is_an_error(t, v, start, stop):
    print("garbled waveform or window:", t, v, start, stop)
    with pytest.raises(spice.SimError):
        startup.rising_edges(np.array(t, dtype=float), np.array(v, dtype=float), 0.5, start, stop)


def test_period_error_picks_the_worst_in_both_orders():
    print("periods 250 and 255 ns against 4 MHz: 2% whichever comes first")
    assert startup.period_error([0, 250e-9, 505e-9], 4e6) == pytest.approx(2.0)
    assert startup.period_error([0, 255e-9, 505e-9], 4e6) == pytest.approx(2.0)
    assert startup.period_error([0, 250e-9, 500e-9], 4e6) == pytest.approx(0.0, abs=1e-9)
    # a period of half the reference is 50% off, not 100%
    assert startup.period_error([0, 125e-9], 4e6) == pytest.approx(50.0)
    with pytest.raises(spice.SimError):
        startup.period_error([0, 250e-9, 240e-9], 4e6)


def test_wave_file(tmp_path):
    print("waveform file: good, missing, garbled")
    good = tmp_path / "good.txt"
    good.write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n 2e-9 0\n")
    wave = startup.read_wave(good)
    assert list(wave) == ["time", "v(clk)"]
    assert startup.rising_edges(wave["time"], wave["v(clk)"], 0.9, 0, 2e-9) == 1
    with pytest.raises(spice.SimError):
        startup.read_wave(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(clk)\n 0 0\n 1e-9 x\n 2e-9 0\n")
    with pytest.raises(spice.SimError):
        startup.read_wave(bad)
    short = tmp_path / "short.txt"
    short.write_text(" time v(clk)\n 0 0 7\n 1e-9 1.8 7\n")
    with pytest.raises(spice.SimError):
        startup.read_wave(short)


def test_edge_times_and_shortest_period():
    print("edges of a clock whose second period is 10% short: times and the shortest ratio")
    t = np.linspace(0, 1e-6, 10001)
    edges = [100e-9, 350e-9, 575e-9, 825e-9]
    v = np.zeros_like(t)
    for a in edges:
        v[(t >= a) & (t < a + 100e-9)] = 1.8
    found = startup.edge_times(t, v, 0.9, 0.0, 1e-6)
    assert found == pytest.approx(edges, abs=0.2e-9)
    assert startup.min_period_ratio(found, 4e6) == pytest.approx(0.9, abs=0.002)
    # the short period first instead of second
    assert startup.min_period_ratio(np.array([0, 225e-9, 475e-9]), 4e6) == pytest.approx(0.9)
    assert startup.edge_times(t, v, 0.9, 0.4e-6, 0.8e-6).size == 1
