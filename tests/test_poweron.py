"""Power-on bench's own measurements: early edges, shortest period, error after VDD settles."""
import numpy as np
import pytest

from sylrosc import poweron, spice, startup

STEP = 1e-9


def wave(periods, first_edge, ready_at, stop, vdd=1.8, ramp=1e-6):
    """VDD ramp, READY rising at ready_at, CLK with the given periods (the last one repeats)."""
    t = np.arange(0.0, stop, STEP)
    supply = np.minimum(t / ramp, 1.0) * vdd
    edges, e, k = [], first_edge, 0
    while e < stop:
        edges.append(e)
        e += periods[min(k, len(periods) - 1)]
        k += 1
    edges = np.array(edges)
    clk = np.zeros_like(t)
    for a, p in zip(edges, np.diff(np.append(edges, stop))):
        clk[(t >= a) & (t < a + p / 2)] = 1.0
    return {"time": t, "v(clk)": clk * supply, "v(ready)": (t >= ready_at) * supply, "v(vdd)": supply}


def test_settled_clock_after_ready():
    print("250 ns clock from 5 us, READY at 4 us, against 4 MHz")
    w = wave([250e-9], 5e-6, 4e-6, 32e-6)
    out = poweron.measure(w, 4e6, 1e-6)
    assert out["early_edges"] == 0
    assert out["min_period_ratio"] == pytest.approx(1.0, abs=0.01)
    assert out["err_pct"] == pytest.approx(0.0, abs=0.5)
    assert out["ready_rises"] == 1


def test_edges_before_ready_are_counted():
    print("clock from 2 us, READY at 3 us: four edges before READY")
    w = wave([250e-9], 2.0e-6 + 0.1e-6, 3e-6, 32e-6)
    assert poweron.measure(w, 4e6, 1e-6)["early_edges"] == 4


@pytest.mark.parametrize("periods", [[200e-9, 250e-9], [250e-9, 250e-9, 200e-9, 250e-9]])
def test_shortest_period_in_either_order(periods):
    print("one 200 ns period among 250 ns ones, first or later:", periods)
    w = wave(periods, 5e-6, 4e-6, 32e-6)
    assert poweron.measure(w, 4e6, 1e-6)["min_period_ratio"] == pytest.approx(0.8, abs=0.01)


def test_error_counts_from_twenty_microseconds_after_vdd_settles():
    print("a 2.6% slow clock: the error is read 20 us after VDD settles")
    w = wave([256.5e-9], 5e-6, 4e-6, 32e-6)
    assert poweron.measure(w, 4e6, 1e-6)["err_pct"] == pytest.approx(2.6, abs=0.5)


def test_ready_that_never_rises_or_falls_again_is_an_error():
    print("READY low throughout, and READY low at the end")
    w = wave([250e-9], 5e-6, 40e-6, 32e-6)
    with pytest.raises(spice.SimError):
        poweron.measure(w, 4e6, 1e-6)
    w = wave([250e-9], 5e-6, 4e-6, 32e-6)
    w["v(ready)"] = np.where(w["time"] > 30e-6, 0.0, w["v(ready)"])
    with pytest.raises(spice.SimError):
        poweron.measure(w, 4e6, 1e-6)


def test_missing_or_short_input_is_an_error():
    print("no VDD column, a run too short for 8 periods, VDD that never rises")
    w = wave([250e-9], 5e-6, 4e-6, 32e-6)
    del w["v(vdd)"]
    with pytest.raises(spice.SimError):
        poweron.measure(w, 4e6, 1e-6)
    with pytest.raises(spice.SimError):
        poweron.measure(wave([250e-9], 5e-6, 4e-6, 22e-6), 4e6, 1e-6)
    w = wave([250e-9], 5e-6, 4e-6, 32e-6, vdd=0.3)
    with pytest.raises(spice.SimError):
        poweron.measure(w, 4e6, 1e-6)


def test_min_period_ratio_needs_two_ordered_edges():
    print("one edge, edges out of order")
    with pytest.raises(spice.SimError):
        startup.min_period_ratio(np.array([1e-6]), 4e6)
    with pytest.raises(spice.SimError):
        startup.min_period_ratio(np.array([1e-6, 0.9e-6]), 4e6)
    assert startup.min_period_ratio(np.array([0, 250e-9, 450e-9]), 4e6) == pytest.approx(0.8)


def test_ramp_and_sources():
    print("VDD's PWL with a brown-out, and the three ramped sources")
    assert poweron.ramp(1.8, 1e-6) == "PWL(0.0000e+00 0 1.0000e-06 1.8)"
    dip = poweron.ramp(1.8, 1e-6, (21e-6, 1.0, 20e-6))
    assert "2.2000e-05 1" in dip and "4.2000e-05 1" in dip and dip.endswith("4.3000e-05 1.8)")
    text = poweron.ramped_sources(63, 1.8, "PWL(0 0 1u 1.8)")
    for line in ("Vdd vdd 0 PWL(0 0 1u 1.8)", "Vdrv vdrv 0 PWL(0 0 1u 1.8)", "Ven en_src 0 PWL(0 0 1u 1.8)"):
        assert line in text


def test_stress_nodes_hold_the_ldo_and_por_internal_nets():
    print("internal nets of the LDO and the POR without their ports, and the nets between blocks")
    nodes = startup.stress_nodes()
    assert "xdut.xldo.n1x" in nodes and "xdut.xldo.pg" in nodes and "xdut.xpor.x" in nodes
    assert "xdut.rdy" in nodes and "xdut.pok" in nodes
    assert not any(n.startswith(("xdut.xldo.", "xdut.xpor.")) and n.endswith((".vdd", ".vss", ".rail", ".pok"))
                   for n in nodes)
    # joints between the segments of one long device are not nets
    assert "xdut.xpor.d1" not in nodes and "xdut.xpor.m1" not in nodes


def test_excursion_beyond_either_rail_picks_the_worst_in_both_orders():
    print("0.25 V over VDD on one node against 0.30 V under VSS on another, then the other way round")
    nodes = startup.stress_nodes()
    fig = {f"{side}{k}": 0.0 for k in range(len(nodes)) for side in ("so", "su")}
    fig["so3"], fig["su5"] = 0.25, -0.30
    assert startup.overshoot_mv(fig, nodes) == (pytest.approx(300.0), f"{nodes[5]} under VSS")
    fig["so3"], fig["su5"] = 0.30, -0.25
    assert startup.overshoot_mv(fig, nodes) == (pytest.approx(300.0), f"{nodes[3]} over VDD")
    del fig["su0"]
    with pytest.raises(spice.SimError):
        startup.overshoot_mv(fig, nodes)


def test_edges_after_a_brown_out_took_ready_low_are_counted():
    print("READY high 4-10 us and from 20 us, clock from 5 us: the 39 edges between count")
    w = wave([250e-9], 5e-6, 4e-6, 32e-6)
    t = w["time"]
    w["v(ready)"] = np.where((t > 10e-6) & (t < 20e-6), 0.0, w["v(ready)"])
    assert poweron.measure(w, 4e6, 1e-6)["early_edges"] == 39
    assert poweron.measure(w, 4e6, 1e-6)["ready_rises"] == 2
