"""Datasheet bench measures"""
import math

import numpy as np
import pytest

from sylrosc import sheet, spice


def trapezoid(period, duty, rise, fall, cycles, vdd=1.8, dt=0.01e-9):
    """A CLK wave with 10-90% times rise and fall (linear edges of 1.25x that)."""
    t = np.arange(0, cycles * period, dt)
    phase = np.mod(t, period)
    tr, tf = rise / 0.8, fall / 0.8
    high = duty * period
    v = np.where(phase < tr, phase / tr,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + tf, 1 - (phase - high) / tf, 0.0)))
    return t, vdd * v


def test_edges_known_wave():
    # duty measured between 50% crossings: the high time from mid-rise to mid-fall
    t, v = trapezoid(250e-9, 0.4, 1.5e-9, 1.0e-9, 14)
    e = sheet.edges(t, v, 1.8)
    assert e["period"] == pytest.approx(250e-9, rel=1e-4)
    expect = (0.4 * 250e-9 + 0.5 * 1.0e-9 / 0.8 - 0.5 * 1.5e-9 / 0.8) / 250e-9 * 100
    assert e["duty_pct"] == pytest.approx(expect, abs=0.05)
    assert e["rise_ns"] == pytest.approx(1.5, rel=0.02)
    assert e["fall_ns"] == pytest.approx(1.0, rel=0.02)


def test_rise_and_fall_not_swapped():
    t, v = trapezoid(250e-9, 0.5, 1.0e-9, 2.0e-9, 14)
    e = sheet.edges(t, v, 1.8)
    assert e["rise_ns"] < e["fall_ns"]
    t, v = trapezoid(250e-9, 0.5, 2.0e-9, 1.0e-9, 14)
    e = sheet.edges(t, v, 1.8)
    assert e["rise_ns"] > e["fall_ns"]


def test_too_few_edges_fails():
    t, v = trapezoid(250e-9, 0.5, 1e-9, 1e-9, 5)
    with pytest.raises(spice.SimError):
        sheet.edges(t, v, 1.8)


def test_settle_time():
    period = 250e-9
    # periods 40% long, then 3% long, then settled from the 4th edge on
    rise = np.cumsum([1e-6, 1.4 * period, 1.03 * period] + [period] * 10)
    assert sheet.settle_time(rise, 0.0, period) == pytest.approx(rise[2])
    # unsettled at the end gives nan, not a time
    late = np.append(rise, rise[-1] + 1.1 * period)
    assert math.isnan(sheet.settle_time(late, 0.0, period))
    # settled from the first edge after t0
    assert sheet.settle_time(rise, rise[3] - 1e-9, period) == pytest.approx(1e-9)


def test_jitter_known_answer():
    # S_i 1e-24 A^2/Hz, 2 uA, f 4 MHz: t_d = 1/(2 x 13 x 4 MHz) = 9.615 ns
    fig = {"i_dc0": -2e-6, "s_i0": 1e-24, "i_dc1": 2e-6, "s_i1": 1e-24}
    j = sheet.jitter(fig, 4e6)
    edge = math.sqrt(1e-24 * 9.615e-9 / 2) / 2e-6
    assert j["jitter_edge_fall_ps"] == pytest.approx(edge * 1e12, rel=1e-3)
    assert j["jitter_period_ps"] == pytest.approx(math.sqrt(26) * edge * 1e12, rel=1e-3)
    # four times the noise doubles the jitter, on the edge that has it
    fig["s_i1"] = 4e-24
    j2 = sheet.jitter(fig, 4e6)
    assert j2["jitter_edge_rise_ps"] == pytest.approx(2 * j["jitter_edge_rise_ps"], rel=1e-6)
    assert j2["jitter_edge_fall_ps"] == pytest.approx(j["jitter_edge_fall_ps"], rel=1e-6)


def test_jitter_rejects_zero_current():
    with pytest.raises(spice.SimError):
        sheet.jitter({"i_dc0": 0.0, "s_i0": 1e-24, "i_dc1": 2e-6, "s_i1": 1e-24}, 4e6)
