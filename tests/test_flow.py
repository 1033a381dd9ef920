"""Flow report: its figures, the checks on clocks, slack and annotation, and garbled reports."""
import math

import pytest

from sylrosc import flow, spice

GOOD = {
    "clocks": "2", "unclocked_pins": "0", "unconstrained_endpoints": "0", "unannotated_drivers": "8",
    "port_count": "13", "setup_slack_ns": "118.7013", "hold_slack_ns": "0.1430",
    "setup_slack_fast_ns": "123.0513", "hold_slack_slow_ns": "0.2803", "gate_setup_slack_ns": "123.0841",
    "gate_hold_slack_ns": "0.5563", "slew_violations": "0", "cap_violations": "0",
    "antenna_violations": "0", "idle_power_uw": "0.28964", "idle_current_ua": "0.16091",
}


def report(**change) -> str:
    values = dict(GOOD, **change)
    lines = ["clock: clk on clk at 125.000 ns", "clock: refclk on refclk at 30517.578 ns"]
    lines += [f"{k} = {v}" for k, v in values.items() if v is not None]
    return "\n".join(lines + ["report complete", ""])


def test_figures_known_answer():
    print("a complete report gives its figures")
    fig = flow.figures(report())
    assert fig["clocks"] == 2
    assert fig["setup_slack_ns"] == pytest.approx(118.7013)
    assert fig["idle_current_ua"] == pytest.approx(0.16091)
    assert flow.listing(report()) == ["clock: clk on clk at 125.000 ns", "clock: refclk on refclk at 30517.578 ns"]


@pytest.mark.parametrize("change, message", [
    ({"clocks": "1"}, "1 clocks"),
    ({"clocks": "3"}, "3 clocks"),
    ({"setup_slack_ns": "1e+39"}, "no clocked path"),
    ({"gate_setup_slack_ns": "inf"}, "no clocked path"),
    ({"hold_slack_ns": "-inf"}, "no clocked path"),
    ({"unannotated_drivers": "537"}, "SPEF was not read"),
    ({"idle_current_ua": "0"}, "power report is empty"),
    ({"unclocked_pins": None}, "printed no 'unclocked_pins'"),
    ({"idle_current_ua": "x"}, "printed no 'idle_current_ua'"),
])
def test_bad_report_fails(change, message):
    print("report with", change)
    with pytest.raises(spice.SimError, match=message):
        flow.figures(report(**change))


def test_unfinished_report_fails():
    print("a report cut short")
    with pytest.raises(spice.SimError, match="stopped before its end"):
        flow.figures(report().replace("report complete", ""))


def test_inf_parses_as_number():
    print("STA's inf slack reads as an infinite figure before the check")
    m = flow._FIGURE.search("gate_setup_slack_ns = inf\n")
    assert m and math.isinf(float(m.group(2)))
