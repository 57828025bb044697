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
