"""Corners from the sign-off tool, crossings included."""
import pytest

from sylrosc import spice


def tool_env(monkeypatch, tmp_path, **extra):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for k, v in extra.items():
        monkeypatch.setenv(k, v)


def test_crossing_corner_from_the_tool(monkeypatch, tmp_path):
    tool_env(monkeypatch, tmp_path, SIGNOFF_CORNER="x_ss_cold_high", SIGNOFF_PROCESS="ss",
             SIGNOFF_VDD="1.98", SIGNOFF_TEMP="0")
    c = spice.setup("x_ss_cold_high")
    assert (c["process"], c["vdd"], c["temp"]) == ("ss", 1.98, 0.0)


def test_locked_corner_outside_the_tool_is_checked(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.InputError, match="unknown corner 'x_ss_cold_high'"):
        spice.setup("x_ss_cold_high")


def test_garbled_supply_from_the_tool_fails(monkeypatch, tmp_path):
    tool_env(monkeypatch, tmp_path, SIGNOFF_CORNER="x_ff_hot_low", SIGNOFF_PROCESS="ff",
             SIGNOFF_VDD="low", SIGNOFF_TEMP="70")
    with pytest.raises(spice.InputError, match="SIGNOFF_VDD"):
        spice.setup("x_ff_hot_low")
