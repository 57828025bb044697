# ==============================================================================
# test_search.py : waveform figures and secant steps of the power search
# ==============================================================================

import math
import os

import numpy as np
import pytest

from daelix import search

OMEGA = 2 * math.pi * search.FREQUENCY


def rf_waves(core, amplitude=0.6, periods=400, points=40, offset=0.0, jitter=False):
    time = np.linspace(0, periods * search.PERIOD, periods * points + 1)
    if jitter:
        # uneven steps, as ngspice takes them
        rng = np.random.default_rng(3)
        time[1:-1] += rng.uniform(-0.3, 0.3, len(time) - 2) * search.PERIOD / points
    current = amplitude / abs(core)
    voltage = offset + amplitude * np.cos(OMEGA * time)
    pad = current * np.cos(OMEGA * time - cmath_phase(core)) + 0.3 * current * np.cos(2 * OMEGA * time)
    return time, voltage, pad


def cmath_phase(value):
    return math.atan2(value.imag, value.real)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("core", [900 - 3085j, 1400 - 1760j, 500 + 200j])
def test_impedance_of_a_known_core(core):
    time, voltage, pad = rf_waves(core, jitter=True)
    start, stop = search.period_window(time, 0.2e-6)
    assert search.impedance(time, voltage, pad, start, stop) == pytest.approx(core, rel=2e-3)


def test_phasor_ignores_offset_and_harmonics():
    time, voltage, _ = rf_waves(1000 - 1000j, amplitude=0.8, offset=1.2)
    voltage = voltage + 0.2 * np.cos(3 * OMEGA * time)
    start, stop = search.period_window(time, 0.1e-6)
    assert search.phasor(time, voltage, start, stop) == pytest.approx(0.8, abs=1e-3)


def test_average_of_a_ramp():
    time = np.linspace(0, 2e-6, 2001)
    assert search.average(time, 1 + 1e5 * time, 1e-6, 2e-6) == pytest.approx(1.15, abs=1e-9)


def test_period_window_ends_at_the_last_sample():
    time = np.linspace(0, 1e-6, 10001)
    start, stop = search.period_window(time, 0.5e-6)
    assert stop == time[-1]
    periods = (stop - start) / search.PERIOD
    assert periods == pytest.approx(round(periods)) and periods * search.PERIOD >= 0.5e-6


def test_return_loss_of_a_match_and_a_mismatch():
    antenna = 1383 + 2006j
    assert search.return_loss_db(antenna.conjugate(), antenna) == math.inf
    # a core of twice the resistance reflects a third of the wave
    assert search.return_loss_db(2 * 1383 - 2006j, antenna) == pytest.approx(-20 * math.log10(1 / 3), abs=1e-6)
    # the same core with its reactance's sign swapped is far off the match
    assert search.return_loss_db(1383 + 2006j, antenna) < 3


def test_efficiency_at_known_powers():
    assert search.efficiency_pct(-10.0) == pytest.approx(3.42, abs=1e-3)
    assert search.efficiency_pct(-20.0) == pytest.approx(34.2, abs=1e-2)
    assert search.dbm(1e-4) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
# Secant steps
# ------------------------------------------------------------------------------

def linear_current(power):
    return 0.25 * power / 1.14 - 5e-6        # 25% conversion, 5 uA load


def test_secant_lands_on_a_linear_threshold():
    points = [(0.0, -5e-6), (100e-6, linear_current(100e-6))]
    assert search.next_power(points) == pytest.approx(22.8e-6, rel=1e-9)


def test_secant_on_a_curve_converges_within_four_steps():
    def curve(power):
        return 3e-2 * (power * 1e3) ** 1.5 * 1e-3 - 5e-6
    exact = (5e-6 / 3e-5) ** (1 / 1.5) * 1e-3
    points = [(0.0, -5e-6)]
    power = 100e-6
    for _ in range(4):
        points.append((power, curve(power)))
        power = search.next_power(points)
    assert search.threshold_power(points) == pytest.approx(exact, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_picks_the_nearest_pair_in_either_order(order):
    points = [(10e-6, -2e-6), (20e-6, -0.5e-6), (40e-6, 3e-6), (30e-6, 1e-6)][::order]
    low, high = search.bracket(points)
    assert low == (20e-6, -0.5e-6) and high == (30e-6, 1e-6)
    assert search.threshold_power(points) == pytest.approx(20e-6 + 10e-6 / 3)


def test_secant_outside_the_bracket_falls_back_to_it():
    points = [(10e-6, -1e-6), (40e-6, 6e-6), (30e-6, 5.9e-6)]
    step = search.next_power(points)
    assert 10e-6 < step < 30e-6


def test_secant_below_threshold_steps_up():
    points = [(0.0, -5e-6), (10e-6, -4e-6)]
    assert search.next_power(points) == pytest.approx(40e-6)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_falling_current_is_refused():
    with pytest.raises(search.SearchError):
        search.next_power([(10e-6, -1e-6), (20e-6, -2e-6)])


def test_a_trial_within_tolerance_needs_no_bracket():
    points = [(0.0, -5e-6), (12e-6, -0.02e-6)]
    assert search.threshold_power(points, tolerance=0.05e-6) == pytest.approx(12e-6 * 5 / 4.98)
    with pytest.raises(search.SearchError):
        search.threshold_power(points, tolerance=0.01e-6)


def test_no_bracket_gives_no_threshold():
    with pytest.raises(search.SearchError):
        search.threshold_power([(10e-6, -1e-6), (20e-6, -0.5e-6)])


@pytest.mark.parametrize("points", [[(1e-6, 1e-6)], [(1e-6, math.nan), (2e-6, 1e-6)], [(-1e-6, 0.0), (2e-6, 1e-6)]])
def test_garbled_points_are_refused(points):
    with pytest.raises(ValueError):
        search.next_power(points)


def test_short_or_broken_waveforms_are_refused():
    time, voltage, pad = rf_waves(900 - 3000j, periods=20)
    with pytest.raises(ValueError):
        search.period_window(time, 1e-6)
    voltage[5] = math.nan
    with pytest.raises(ValueError):
        search.phasor(time, voltage, 0, time[-1])
    with pytest.raises(ValueError):
        search.return_loss_db(-5 + 1j, 100 + 10j)


def test_missing_signoff_variables_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert search.main(["benches/efficiency.spice"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_antenna_file_without_values_fails(tmp_path):
    path = tmp_path / "antenna.spice"
    path.write_text("* antenna\n.param ant_q = 30\n")
    with pytest.raises(search.SearchError):
        search.read_antenna(path)


# ------------------------------------------------------------------------------
# Confirmation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [5e3, -5e3])
def test_confirmation_reads_the_rail_slope_through_ripple(slope):
    core = 800 - 3200j
    time, voltage, pad = rf_waves(core, periods=2800, points=20)
    vraw = 1.1443 + slope * time + 2e-3 * np.cos(2 * OMEGA * time)
    vreg = vraw - 4.4e-3
    final, measured, measured_core = search.confirm_figures(time, vraw, vreg, voltage, pad)
    assert measured == pytest.approx(slope, rel=0.01)
    start, stop = search.period_window(time, search.CONFIRM_WINDOW)
    assert final == pytest.approx(1.1399 + slope * (start + stop) / 2, abs=0.02e-3)
    assert measured_core == pytest.approx(core, rel=2e-3)


def test_reset_release_is_required_over_the_window():
    time = np.linspace(0, 1e-6, 101)
    vreg = np.full_like(time, 1.14)
    por_n = np.where(time < 0.7e-6, 0.0, 1.14)
    assert search.released(time, por_n, vreg, 0.75e-6, 1e-6)
    assert not search.released(time, por_n, vreg, 0.5e-6, 1e-6)


# ------------------------------------------------------------------------------
# Simulator failures
# ------------------------------------------------------------------------------

def fake_setup(tmp_path, monkeypatch, script):
    folder = tmp_path / "run"
    folder.mkdir()
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for name in ("header.spice", "cells.spice", "deck.spice", "antenna.spice"):
        (tmp_path / name).write_text("* nokit\n")
    return search.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck.spice",
                        folder, tmp_path / "antenna.spice")


def run_fake(setup):
    return search.simulate(setup, "trial1", {"vreg": "v(vreg)"}, 2e-6, pav_dbm=-15.0, vraw=1.1443,
                           hold=True, save_from=0.0, max_step=search.MAX_STEP)


def test_a_failing_simulator_fails_the_trial(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path, monkeypatch, "exit 1\n")
    (setup.folder / "trial1.txt").write_text("0 1.14\n2e-6 1.14\n")
    with pytest.raises(search.SearchError):
        run_fake(setup)


def test_a_run_cut_short_fails_the_trial(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path, monkeypatch, "printf '0 1.14\\n1e-6 1.14\\n' > trial1.txt\n")
    with pytest.raises(search.SearchError, match="stopped"):
        run_fake(setup)


def test_a_full_run_is_read(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path, monkeypatch, "printf '0 1.14\\n2e-6 1.15\\n' > trial1.txt\n")
    time, waves = run_fake(setup)
    assert time[-1] == 2e-6 and waves["vreg"][-1] == 1.15


# ------------------------------------------------------------------------------
# Pump nets and start state
# ------------------------------------------------------------------------------

MULTIPLIER = """\
* cells
.subckt limiter vraw vss
XM9 vraw g vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt multiplier rf vraw vss
*.PININFO rf:I vraw:B vss:B
XM1 vss vss a1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=7 nf=1 ad=2.03 as=2.03
+ m=1
XM2 a1 a1 v1 vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=7 nf=1
XCc1 a1 rf sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
cw_v1 v1 vss 3f m=1
XM4 a2 a2 vraw vss sky130_fd_pr__nfet_03v3_nvt L=0.9 W=7
+ nf=1
.ends
"""


def test_pump_nets_of_a_typed_multiplier(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(MULTIPLIER)
    assert search.multiplier_nodes(path) == ["a1", "a2", "v1"]


def test_a_netlist_without_multiplier_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(MULTIPLIER.split(".subckt multiplier")[0])
    with pytest.raises(search.SearchError):
        search.multiplier_nodes(path)


def test_confirmation_deck_starts_with_charged_pumps(tmp_path, monkeypatch):
    setup = fake_setup(tmp_path, monkeypatch, "exit 0\n")
    deck = search.write_deck(setup, "confirmation", -19.0, 1.1443, False, 3e-6, 2e-6, search.MAX_STEP,
                             ["v(vraw)"], pumps={"a1": 0.31, "v1": 0.62})
    text = deck.read_text()
    start = next(line for line in text.splitlines() if line.startswith(".ic"))
    assert "v(xdut.xmult.a1)=0.310000" in start and "v(xdut.xmult.v1)=0.620000" in start
    assert "rhold" not in text
