# ==============================================================================
# test_sizing.py : class-C multiplier model and its arguments
# ==============================================================================

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from daelix import sizing
from daelix.devices import DEVICES, characterise, fit_square_law

KD, W, L = 150e-6, 5.0, 0.5


def simpson(function, low, high, intervals=2000):
    step = (high - low) / intervals
    total = function(low) + function(high)
    for k in range(1, intervals):
        total += (4 if k % 2 else 2) * function(low + k * step)
    return total * step / 3


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_zero_conduction_angle_gives_zero_current():
    vrf = 0.8
    assert sizing.idc_closed(KD, W, L, vrf, 1.0) == 0.0
    assert sizing.id1_closed(KD, W, L, vrf, 1.0) == 0.0
    x, angle = sizing.conduction(vt=0.6, vbias=-0.2, vrf=vrf)
    assert x == pytest.approx(1.0) and angle == 0.0


@pytest.mark.parametrize("x", [-0.6, 0.0, 0.3, 0.7, 0.95])
def test_closed_forms_match_quadrature_of_the_pulse(x):
    vrf = 0.9
    half = math.acos(x)
    dc = simpson(lambda t: sizing.pulse(KD, W, L, vrf, x, t), -half, half) / (2 * math.pi)
    first = simpson(lambda t: sizing.pulse(KD, W, L, vrf, x, t) * math.cos(t), -half, half) / math.pi
    assert sizing.idc_closed(KD, W, L, vrf, x) == pytest.approx(dc, rel=1e-6)
    assert sizing.id1_closed(KD, W, L, vrf, x) == pytest.approx(first, rel=1e-6)


def test_full_cycle_conduction_continues_the_closed_forms():
    vrf, x = 0.5, -1.5
    dc = simpson(lambda t: sizing.pulse(KD, W, L, vrf, x, t), -math.pi, math.pi) / (2 * math.pi)
    first = simpson(lambda t: sizing.pulse(KD, W, L, vrf, x, t) * math.cos(t), -math.pi, math.pi) / math.pi
    assert sizing.idc_closed(KD, W, L, vrf, x) == pytest.approx(dc, rel=1e-6)
    assert sizing.id1_closed(KD, W, L, vrf, x) == pytest.approx(first, rel=1e-6)


def test_small_angle_fundamental_is_twice_dc():
    x = 0.999
    ratio = sizing.id1_closed(KD, W, L, 1.0, x) / sizing.idc_closed(KD, W, L, 1.0, x)
    assert ratio == pytest.approx(2.0, rel=2e-3)


def test_solved_point_delivers_the_load_below_unit_efficiency():
    point = sizing.solve(KD, 0.1, W, L, stages=2, idc=4.2e-6, vdc=1.2)
    assert point is not None
    vbias = -1.2 / 4
    assert point.x == pytest.approx((0.1 - vbias) / point.vrf)
    assert sizing.idc_closed(KD, W, L, point.vrf, point.x) == pytest.approx(4.2e-6, rel=1e-6)
    assert point.p_in == pytest.approx(point.vrf ** 2 / (2 * point.r_ic))
    assert 0 < point.efficiency < 1


def test_more_stages_need_more_amplitude_per_diode_bias():
    one = sizing.solve(KD, 0.1, W, L, stages=1, idc=3e-6, vdc=1.2)
    three = sizing.solve(KD, 0.1, W, L, stages=3, idc=3e-6, vdc=1.2)
    assert three.vrf < one.vrf
    assert three.r_ic < one.r_ic


def test_square_law_fit_recovers_kd_and_vt():
    vgs = np.linspace(-0.5, 1.2, 171)
    ids = np.where(vgs > 0.42, 180e-6 * 3 / (2 * 0.5) * (vgs - 0.42) ** 2, 0.0)
    kd, vt = fit_square_law(vgs, ids, 3, 0.5)
    assert kd == pytest.approx(180e-6, rel=1e-6)
    assert vt == pytest.approx(0.42, abs=1e-6)


# ------------------------------------------------------------------------------
# Stress at +10 dBm
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.5, 1.45, 4.0])
def test_antenna_current_is_the_short_circuit_current_of_the_match(q):
    r_chip = 4290.0
    r_series = r_chip / (1 + q * q)
    source = math.sqrt(8 * r_series * 10e-3)
    short = source / abs(complex(r_series, r_series * q))
    assert sizing.antenna_current(r_chip) == pytest.approx(short, rel=1e-9)
    assert sizing.antenna_current(r_chip) == pytest.approx(4.318e-3, rel=1e-3)


def test_antenna_current_rejects_a_missing_match():
    with pytest.raises(ValueError):
        sizing.antenna_current(0.0)


def test_node_peak_known_answer():
    # 2.16 mA per stage through 16/0.9 at 150 uA/V^2 needs 1.2728 V of drive
    peak = sizing.node_peak(150e-6, 0.19, 16, 0.9, 2, 4.32e-3, clamp=1.95)
    assert peak == pytest.approx(1.95 + 0.19 + 1.2728, abs=1e-3)


def test_node_peak_falls_with_width_and_rises_with_threshold():
    narrow = sizing.node_peak(150e-6, 0.19, 8, 0.9, 2, 4.32e-3)
    wide = sizing.node_peak(150e-6, 0.19, 16, 0.9, 2, 4.32e-3)
    assert narrow - 2.14 == pytest.approx(math.sqrt(2) * (wide - 2.14), rel=1e-9)
    assert sizing.node_peak(150e-6, 0.29, 16, 0.9, 2, 4.32e-3) == pytest.approx(wide + 0.1)


def test_upper_width_inverts_node_peak():
    width = sizing.upper_width(150e-6, 0.19, 0.9, 2, 4.32e-3, 3.42)
    assert sizing.node_peak(150e-6, 0.19, width, 0.9, 2, 4.32e-3) == pytest.approx(3.42)
    assert sizing.upper_width(150e-6, 0.19, 0.9, 2, 8.64e-3, 3.42) == pytest.approx(2 * width)
    assert sizing.upper_width(150e-6, 0.19, 0.9, 2, 4.32e-3, 2.0) == math.inf


def test_threshold_extends_past_the_body_table():
    body = {0.0: -0.07, 1.0: 0.05, 1.3: 0.11}
    assert sizing.threshold_at(body, 0.5) == pytest.approx(-0.01)
    assert sizing.threshold_at(body, 1.15) == pytest.approx(0.08)
    assert sizing.threshold_at(body, 1.95) == pytest.approx(0.11 + 0.2 * 0.65)
    with pytest.raises(ValueError):
        sizing.threshold_at({0.0: 0.1}, 1.0)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("3u", 3e-6), ("4.2u", 4.2e-6), ("1.2", 1.2), ("10m", 0.01)])
def test_si_values(text, value):
    assert sizing.si_value(text, "idc") == pytest.approx(value)


@pytest.mark.parametrize("text, stages", [("3", [3]), ("1..5", [1, 2, 3, 4, 5])])
def test_stage_ranges(text, stages):
    assert sizing.stage_range(text) == stages


@pytest.mark.parametrize("arguments, word", [
    (["--stages", "abc", "--idc", "3u", "--vdc", "1.2"], "stages"),
    (["--stages", "0..2", "--idc", "3u", "--vdc", "1.2"], "stages"),
    (["--stages", "5..1", "--idc", "3u", "--vdc", "1.2"], "stages"),
    (["--stages", "3", "--idc", "-3u", "--vdc", "1.2"], "idc"),
    (["--stages", "3", "--idc", "3x", "--vdc", "1.2"], "idc"),
    (["--stages", "3", "--idc", "3u", "--vdc", "0"], "vdc"),
    (["--stages", "3", "--idc", "", "--vdc", "1.2"], "idc"),
    (["--stages", "3", "--vdc", "1.2"], "idc"),
    (["--stages", "2", "--idc", "3u", "--vdc", "1.2", "--match-r", "4x"], "match-r"),
    (["--stages", "2", "--idc", "3u", "--vdc", "1.2", "--match-r", "-4k"], "match-r"),
])
def test_garbled_arguments_fail(arguments, word, capsys):
    with pytest.raises(SystemExit) as stop:
        sizing.main(arguments)
    assert stop.value.code != 0
    assert word in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Device fit by ngspice
# ------------------------------------------------------------------------------

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.exists(), reason="needs ngspice and the kit")
def test_lvt_diode_fit_from_ngspice(tmp_path):
    fit, = characterise(DEVICES["nfet_01v8_lvt"], tmp_path, sizes=[(1, 0.35)])
    assert 100e-6 < fit.kd < 400e-6
    assert 0.3 < fit.vt < 0.7
    assert fit.vt_at(1.0) > fit.vt + 0.05
    assert 0 < fit.cap_effective(-0.2, 0.8) < 10e-15


@pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.exists(), reason="needs ngspice and the kit")
def test_node_model_follows_the_overdrive_transient(tmp_path):
    # The whole-circuit overdrive run at tt (16/0.9 upper diodes, bench antenna
    # matched to 4.29 kohm) read 3.27 V on the last pump node at a raw-rail peak
    # of 1.76 V.
    fit, = characterise(DEVICES["nfet_03v3_nvt"], tmp_path, sizes=[(16, 0.9)])
    current = sizing.antenna_current(4290.0)
    peak = sizing.node_peak(fit.kd, sizing.threshold_at(fit.body, 1.76), 16, 0.9, 2, current, clamp=1.76)
    assert peak == pytest.approx(3.27, rel=0.05)
