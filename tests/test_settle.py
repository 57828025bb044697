# ==============================================================================
# test_settle.py : final-value extrapolation of settling rails
# ==============================================================================

import math

import numpy as np
import pytest

from daelix import settle


def exponential(final, start, tau, length=10e-6, ripple=0.0, points=20001):
    time = np.linspace(0, length, points)
    value = final + (start - final) * np.exp(-time / tau) + ripple * np.sin(2 * math.pi * 915e6 * time)
    return time, value


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_exponential_from_above():
    time, value = exponential(1.100, 1.170, 8e-6, length=20e-6, points=40001)
    result = settle.extrapolate(time, value, 2e-6)
    assert result.final == pytest.approx(1.100, abs=0.5e-3)
    assert result.tau_first == pytest.approx(8e-6, rel=0.02)
    assert result.correction < 0


def test_known_exponential_from_below_with_ripple():
    time, value = exponential(1.250, 1.200, 3e-6, length=6e-6, ripple=5e-3)
    result = settle.extrapolate(time, value, 2e-6)
    assert result.final == pytest.approx(1.250, abs=0.5e-3)
    assert result.correction > 0


def test_flat_tail_gives_last_mean():
    time = np.linspace(0, 4e-6, 4001)
    result = settle.extrapolate(time, np.full_like(time, 1.2), 2e-6)
    assert result.final == pytest.approx(1.2)
    assert result.correction == 0


def test_noise_floor_with_unequal_time_constants_gives_last_mean():
    time = np.linspace(0, 4e-6, 8001)
    value = 1.191 + 20e-6 * np.exp(-time / 0.5e-6) + 5e-6 * np.exp(-time / 3e-6)
    result = settle.extrapolate(time, value, 2e-6)
    assert result.final == pytest.approx(value[-1], abs=10e-6)
    assert result.correction == 0


def test_a_halved_time_constant_moves_the_answer():
    time, slow = exponential(1.0, 1.1, 8e-6, length=30e-6, points=60001)
    _, fast = exponential(1.0, 1.1, 4e-6, length=30e-6, points=60001)
    slow_result = settle.extrapolate(time, slow, 2e-6)
    fast_result = settle.extrapolate(time, fast, 2e-6)
    assert slow_result.final == pytest.approx(1.0, abs=1e-3)
    assert fast_result.final == pytest.approx(1.0, abs=1e-3)
    assert slow_result.tau_first == pytest.approx(2 * fast_result.tau_first, rel=0.05)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_large_correction_is_refused():
    time, value = exponential(1.0, 1.3, 20e-6, length=4e-6)
    with pytest.raises(settle.Unsettled, match="correction"):
        settle.extrapolate(time, value, 2e-6)


@pytest.mark.parametrize("shape", ["time_constant_growing", "time_constant_shrinking"])
def test_unequal_time_constants_are_refused_in_both_orders(shape):
    time = np.linspace(0, 3e-6, 6001)
    if shape == "time_constant_growing":
        value = 1.0 + 0.006 * np.exp(-time / 0.4e-6) + 0.004 * np.exp(-time / 4e-6)
    else:
        value = 1.0 + 0.010 * np.exp(-(time / 2e-6) ** 2)
    with pytest.raises(settle.Unsettled, match="differ"):
        settle.extrapolate(time, value, 2e-6)


def test_rising_then_falling_is_refused():
    time = np.linspace(0, 4e-6, 4001)
    value = 1.2 + 0.01 * np.sin(2 * math.pi * time / 3e-6)
    with pytest.raises(settle.Unsettled):
        settle.extrapolate(time, value, 2e-6)


@pytest.mark.parametrize("time, value, span", [
    (np.linspace(0, 1e-6, 100), np.ones(100), 2e-6),
    (np.linspace(0, 4e-6, 100), np.ones(99), 2e-6),
    (np.linspace(0, 4e-6, 100), np.full(100, np.nan), 2e-6),
    (np.linspace(4e-6, 0, 100), np.ones(100), 2e-6),
    (np.linspace(0, 4e-6, 100), np.ones(100), 0.0),
    (np.array([]), np.array([]), 2e-6),
])
def test_garbled_waveform_fails(time, value, span):
    with pytest.raises(ValueError):
        settle.extrapolate(time, value, span)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_settled_value(tmp_path, capsys):
    time, value = exponential(1.150, 1.180, 5e-6)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert settle.main([str(path), "vreg"]) == 0
    assert "vreg = 1.15" in capsys.readouterr().out


def test_command_prints_nothing_for_an_unsettled_rail(tmp_path, capsys):
    time, value = exponential(1.0, 1.3, 20e-6, length=4e-6)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, value]))
    settle.main([str(path), "vraw"])
    assert "vraw =" not in capsys.readouterr().out


@pytest.mark.parametrize("content", ["", "1 2 3\n4 5 6\n", "a b\nc d\n"])
def test_command_fails_on_garbled_file(tmp_path, content):
    path = tmp_path / "wave.txt"
    path.write_text(content)
    assert settle.main([str(path), "vreg"]) != 0


def test_command_fails_on_missing_file(tmp_path):
    assert settle.main([str(tmp_path / "absent.txt"), "vreg"]) != 0
