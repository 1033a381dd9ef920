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
    # d_cosim takes a vector's bits most significant first: {ready, en, rst_n, clk, refclk} in and
    # {busy, done, trim5..trim0} out
    text = boot.deck(".model sylrosc_card sylrosc_model\n", spice.ROOT / "x.osdi", 6e6)
    assert "[d_ready d_en d_rst d_clk d_refclk] [q_busy q_done q5 q4 q3 q2 q1 q0] trim_logic" in text
    # the model's own READY drives the logic's
    assert "clk ready sylrosc_card" in text
    assert "abridge_in [ready en rst clk refclk]" in text
    # one threshold: two would make Verilog see every edge twice
    assert "in_low=0.9 in_high=0.9" in text


def test_window_counts_known_answer():
    # 4.00 MHz for 8 periods of 32.768 kHz: 976.5625 periods
    assert boot.window_counts([4.0e6] * 64)[0] == pytest.approx(976.5625)
    assert boot.TARGET_COUNT == 977


def test_kept_codes_nearer_of_k_and_k_plus_1():
    print("counts 969.0 at 10 and 981.0 at 11: 11 is nearer 977 by 4, beyond the count's resolution")
    c = [960.0 + (k - 10) * 11.0 for k in range(64)]
    c[10], c[11] = 969.0, 981.0
    kept = boot.kept_codes(c)
    print(kept)
    assert kept == {11}
    # the farther code is one code off
    assert boot.search_error(10, kept) == 1
    assert boot.search_error(11, kept) == 0


def test_kept_codes_within_resolution():
    print("counts 972.6 and 981.6: distances 4.4 and 4.6, within the resolution, so either code")
    c = [960.0 + (k - 10) * 11.0 for k in range(64)]
    c[10], c[11] = 972.6, 981.6
    assert boot.kept_codes(c) == {10, 11}


def test_kept_codes_trial_at_the_target():
    print("a trial code whose count lies within one of 977 can go either way")
    c = [900.0 + k * 3.0 for k in range(64)]   # code 25 counts 975, 26 978
    c[25], c[26] = 976.8, 977.5
    kept = boot.kept_codes(c)
    print(kept)
    assert 25 in kept or 26 in kept
    assert kept <= {24, 25, 26, 27}


def test_kept_codes_ends_of_the_range():
    print("every count below the target keeps code 63; every count above ends on 0 or 1")
    assert boot.kept_codes([500.0 + k for k in range(64)]) == {63}
    assert boot.kept_codes([1500.0 + 20.0 * k for k in range(64)]) == {0}
    # with no trial kept, code 0 is counted against code 1
    assert boot.kept_codes([980.0 + 20.0 * k for k in range(64)]) == {0}


def test_kept_codes_rejects_bad_input():
    with pytest.raises(spice.SimError):
        boot.kept_codes([977.0] * 63)
    bad = [900.0 + k for k in range(64)]
    bad[3] = float("nan")
    with pytest.raises(spice.SimError):
        boot.kept_codes(bad)
    with pytest.raises(spice.SimError):
        boot.search_error(5, set())
