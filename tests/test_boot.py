"""Boot bench: the model's best code, the logic's image and the d_cosim deck"""
import math

import pytest

from sylrosc import boot, spice


def ladder(f0=3.0e6, step=0.015):
    return [f0 * math.exp(step * k) for k in range(64)]


def test_best_code_known_answer():
    # 4.00 MHz / 3.0 MHz = e^0.2877: code 19.18 on 1.5% steps, so 19
    assert boot.best_code(ladder()) == 19
    # nearer in ln f, not in MHz: 3.97 and 4.03 around 4.00, ln-nearer is 4.03 (0.747% < 0.753%)
    f = [3.0e6] * 64
    f[10], f[11] = 3.97e6, 4.03e6
    assert boot.best_code(f) == 11
    f[10], f[11] = 3.975e6, 4.03e6
    assert boot.best_code(f) == 10


def test_best_code_both_orders_and_tie():
    f = ladder()
    assert boot.best_code(list(reversed(f))) == 63 - 19
    # an exact tie in ln f keeps the lower code
    tie = [1e6] * 64
    tie[20], tie[40] = 4.0e6 / 1.01, 4.0e6 * 1.01
    assert boot.best_code(tie) == 20


def test_best_code_rejects_bad_input():
    with pytest.raises(spice.SimError):
        boot.best_code(ladder()[:63])
    bad = ladder()
    bad[5] = float("nan")
    with pytest.raises(spice.SimError):
        boot.best_code(bad)
    bad[5] = -1.0
    with pytest.raises(spice.SimError):
        boot.best_code(bad)


def test_logic_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.InputError, match="iverilog"):
        boot.compile_logic(tmp_path / "run")


def test_deck_vector_order():
    # d_cosim takes a vector's bits most significant first: {en, rst_n, clk, refclk} in and
    # {busy, done, trim5..trim0} out
    text = boot.deck(".model sylrosc_card sylrosc_model\n", spice.ROOT / "x.osdi", 6e6)
    assert "[d_en d_rst d_clk d_refclk] [q_busy q_done q5 q4 q3 q2 q1 q0] trim_logic" in text
    # one threshold: two would make Verilog see every edge twice
    assert "in_low=0.9 in_high=0.9" in text
