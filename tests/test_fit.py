# ==============================================================================
# test_fit.py : model fit from block runs, and the model's equations
# ==============================================================================

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from daelix import fit, model

CASES = Path(__file__).parent / "cases" / "fit"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return json.loads((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Multiplier
# ------------------------------------------------------------------------------

def multiplier_points(known):
    names = ("kd_w_l", "vt", "body", "gleak", "theta")
    params = [known["params"][name] for name in names]
    amplitude, vraw = np.meshgrid(known["amplitudes"], known["rails"], indexing="ij")
    amplitude, vraw = amplitude.ravel(), vraw.ravel()
    idc, conductance = fit.multiplier_currents(params, amplitude, vraw, known["stages"])
    conductance = known["harmonic"] * conductance + known["gloss"]
    capacitance = known["cin"] + known["cin_slope"] * amplitude
    return [fit.Point(*values) for values in zip(amplitude, vraw, idc, conductance, capacitance)], params


def test_multiplier_known_curve_recovered():
    known = case("multiplier_known.json")
    points, params = multiplier_points(known)
    result, rms = fit.fit_multiplier(points, [known["cout"]] * 3, known["stages"])
    assert rms < 1e-3
    fitted = [result[name] for name in ("kd_w_l", "vt", "body", "gleak", "theta")]
    amplitude = [point.amplitude for point in points]
    vraw = [point.vraw for point in points]
    idc, _ = fit.multiplier_currents(fitted, amplitude, vraw, known["stages"])
    true, _ = fit.multiplier_currents(params, amplitude, vraw, known["stages"])
    assert np.max(np.abs(idc - true) / np.abs(true).max()) < 2e-3
    assert result["harmonic"] == pytest.approx(known["harmonic"], rel=0.02)
    assert result["cin"] == pytest.approx(known["cin"], rel=1e-6)
    assert result["cin_slope"] == pytest.approx(known["cin_slope"], rel=1e-6)
    assert result["cout"] == pytest.approx(known["cout"])


def test_multiplier_factor_of_two_is_caught():
    known = case("multiplier_known.json")
    points, params = multiplier_points(known)
    doubled = [2 * params[0]] + params[1:]
    amplitude = [point.amplitude for point in points]
    vraw = [point.vraw for point in points]
    idc, _ = fit.multiplier_currents(doubled, amplitude, vraw, known["stages"])
    largest = np.argmax([point.idc for point in points])
    assert idc[largest] / points[largest].idc > 1.5

    # the fit of data from a doubled device finds the doubled current again
    scaled = [fit.Point(p.amplitude, p.vraw, value, p.conductance, p.capacitance) for p, value in zip(points, idc)]
    result, _ = fit.fit_multiplier(scaled, [known["cout"]], known["stages"])
    fitted = [result[name] for name in ("kd_w_l", "vt", "body", "gleak", "theta")]
    again, _ = fit.multiplier_currents(fitted, amplitude, vraw, known["stages"])
    assert again[largest] == pytest.approx(idc[largest], rel=0.01)


def test_multiplier_without_current_fails():
    known = case("multiplier_known.json")
    points, _ = multiplier_points(known)
    dead = [fit.Point(p.amplitude, p.vraw, -1e-9, p.conductance, p.capacitance) for p in points]
    with pytest.raises(fit.FitError):
        fit.fit_multiplier(dead, [known["cout"]], known["stages"])


def test_zero_conduction_gives_zero_current():
    idc, conductance = fit.multiplier_currents([4e-3, 0.5, 0.0, 0.0, 0.0], [0.1, 0.2], [1.2, 1.2], 2)
    assert np.all(idc == 0) and np.all(conductance == 0)


def test_admittance_of_known_load():
    time = np.linspace(0, 400e-9, 400 * 40 + 1)
    omega = 2 * math.pi * fit.FREQUENCY
    voltage = 0.8 * np.cos(omega * time)
    current = 300e-6 * voltage - 80e-15 * 0.8 * omega * np.sin(omega * time)
    amplitude, conductance, capacitance = fit.admittance(time, voltage, current, 100e-9, 300e-9)
    assert amplitude == pytest.approx(0.8, rel=1e-3)
    assert conductance == pytest.approx(300e-6, rel=1e-3)
    assert capacitance == pytest.approx(80e-15, rel=1e-3)

    # a current leading the other way is an inductance, read as a negative capacitance
    _, _, swapped = fit.admittance(time, voltage, 300e-6 * voltage + 80e-15 * 0.8 * omega * np.sin(omega * time),
                                   100e-9, 300e-9)
    assert swapped == pytest.approx(-80e-15, rel=1e-3)


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def limiter_sweep(known):
    params = [known["params"][name] for name in ("gleak", "isense", "vsense", "gon", "vknee", "vslope")]
    rail = np.arange(*known["rail_sweep"])
    current = np.arange(*known["current_sweep"])

    # the forced-current branch is the inverse of the curve, found by bisection
    low, high = np.full(len(current), 0.5), np.full(len(current), 2.5)
    for _ in range(80):
        middle = 0.5 * (low + high)
        above = fit.limiter_current(params, middle) > current
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    vraw = np.concatenate([rail, 0.5 * (low + high)])
    return vraw, np.concatenate([fit.limiter_current(params, rail), current]), params


def test_limiter_known_curve_recovered():
    known = case("limiter_known.json")
    vraw, current, params = limiter_sweep(known)
    result, rms = fit.fit_limiter(vraw, current)
    assert rms < 0.02
    assert result["vknee"] == pytest.approx(known["params"]["vknee"], abs=0.3e-3)
    assert result["gon"] == pytest.approx(known["params"]["gon"], rel=0.05)
    fitted = [result[name] for name in ("gleak", "isense", "vsense", "gon", "vknee", "vslope")]
    assert fit.limiter_current(fitted, 1.40) == pytest.approx(fit.limiter_current(params, 1.40), rel=0.05)


def test_limiter_factor_of_two_is_caught():
    known = case("limiter_known.json")
    vraw, current, _ = limiter_sweep(known)
    result, _ = fit.fit_limiter(vraw, 2 * current)
    assert result["gon"] == pytest.approx(2 * known["params"]["gon"], rel=0.05)


def test_limiter_garbled_or_missing_input_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "limiter_garbled.txt", ["current"])
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "no_such_sweep.txt", ["current"])
    with pytest.raises(fit.FitError):
        fit.fit_limiter([0.6, 0.7, 0.8], [1e-8, 2e-8, 3e-8])
    known = case("limiter_known.json")
    vraw, current, _ = limiter_sweep(known)
    current[5] = math.nan
    with pytest.raises(fit.FitError):
        fit.fit_limiter(vraw, current)


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def test_storage_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert fit.storage_capacitance(time, 1e-4 * time / 100e-12, 1e-4) == pytest.approx(100e-12, rel=1e-6)

    # twice the slope is half the capacitance
    assert fit.storage_capacitance(time, 2e-4 * time / 100e-12, 1e-4) == pytest.approx(50e-12, rel=1e-6)


def test_storage_falling_short_or_garbled_ramp_fails():
    time = np.linspace(0, 1e-6, 1001)
    for vraw in (1.0 - time * 1e6, np.full_like(time, 0.5), np.where(time > 5e-7, np.nan, time * 1e6)):
        with pytest.raises(fit.FitError):
            fit.storage_capacitance(time, vraw, 1e-4)
    with pytest.raises(fit.FitError):
        fit.storage_capacitance(time[:2], time[:2], 1e-4)


def test_model_cards_carry_the_storage():
    cards = fit.model_cards(fit.Fit(storage=1.02e-10, multiplier={"a": 1}, limiter={"b": 2}, regulator={"c": 3},
                                    por={"d": 4}))
    assert ".subckt storage_fit vraw vss" in cards
    assert "cstore  vraw  vss  1.02e-10" in cards


# ------------------------------------------------------------------------------
# Regulator and reset
# ------------------------------------------------------------------------------

def first_order(known, tau):
    time = np.linspace(0, known["stop"], 20001)
    return time, known["vset"] * (1 - np.exp(-time / tau))


def test_regulator_step_known_answer():
    known = case("regulator_step.json")
    time, vreg = first_order(known, known["tau"])
    slew, settle = fit.startup_figures(time, vreg, known["vset"])
    assert slew == pytest.approx(0.6 * known["vset"] / (known["tau"] * math.log(4)), rel=2e-3)
    assert settle == pytest.approx(known["tau"] * math.log(known["vset"] / fit.SETTLE_BAND), rel=2e-3)

    # a first-order loop gives back its own bandwidth
    supply = {name: known[name] for name in ("vset", "vreg_noload", "dropout", "quiescent")}
    result = fit.fit_regulator(supply, slew, settle, known["vref"])
    assert result["bandwidth"] == pytest.approx(1 / (2 * math.pi * known["tau"]), rel=2e-3)
    assert result["gain"] == pytest.approx(known["vset"] / known["vref"])
    assert result["rdrop"] == pytest.approx(known["dropout"] / fit.ILOAD)


def test_regulator_factor_of_two_is_caught():
    known = case("regulator_step.json")
    supply = {name: known[name] for name in ("vset", "vreg_noload", "dropout", "quiescent")}
    bandwidths = []
    for tau in (known["tau"], 2 * known["tau"]):
        time, vreg = first_order(known, tau)
        slew, settle = fit.startup_figures(time, vreg, known["vset"])
        bandwidths.append(fit.fit_regulator(supply, slew, settle, known["vref"])["bandwidth"])
    assert bandwidths[0] / bandwidths[1] == pytest.approx(2, rel=0.01)


def test_regulator_that_never_settles_fails():
    known = case("regulator_step.json")
    time, vreg = first_order(known, known["stop"])
    with pytest.raises(fit.FitError):
        fit.startup_figures(time, vreg, known["vset"])
    with pytest.raises(fit.FitError):
        fit.startup_figures(time[:2], vreg[:2], known["vset"])


def reset_ramp(known, release, assertion):
    """vreg ramped up and down, por_n following with hysteresis."""
    time = np.linspace(0, 2 * known["ramp"], 40001)
    vreg = known["vmax"] * (1 - np.abs(time - known["ramp"]) / known["ramp"])
    rising = time <= known["ramp"]
    released = np.where(rising, vreg >= release, vreg >= assertion)
    return time, vreg, np.where(released, vreg, 0.0)


def test_reset_levels_known_answer():
    known = case("reset_ramp.json")
    time, vreg, por_n = reset_ramp(known, known["vrise"], known["vfall"])
    vrise, vfall = fit.reset_levels(time, vreg, por_n)
    assert vrise == pytest.approx(known["vrise"], abs=1e-3)
    assert vfall == pytest.approx(known["vfall"], abs=1e-3)
    result = fit.fit_por({"vrise": vrise, "vfall": vfall}, 0.6)
    assert result["rise_ratio"] > result["fall_ratio"]


def test_reset_swapped_levels_fail():
    with pytest.raises(fit.FitError):
        fit.fit_por({"vrise": 0.98, "vfall": 1.05}, 0.6)
    known = case("reset_ramp.json")
    time, vreg, _ = reset_ramp(known, known["vrise"], known["vfall"])
    with pytest.raises(fit.FitError):
        fit.reset_levels(time, vreg, np.zeros_like(vreg))


def test_operating_points_missing_or_garbled_fail():
    names = ("vset", "vreg_noload", "quiescent", "dropout")
    for log in ("operating_missing.log", "operating_garbled.log", "no_such.log"):
        with pytest.raises((fit.FitError, OSError)):
            fit.read_values(CASES / log, names)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_onset_figures_and_failures():
    time = np.linspace(0, 10e-6, 10001)
    vreg = 1.19 * (1 - np.exp(-time / 1e-6))
    por_n = np.where(vreg > 1.05, vreg, 0.0)
    waves = {"vreg": vreg, "por_n": por_n, "vraw": np.full_like(time, 1.55)}
    onset = model.onset_figures(time, waves)
    assert onset.t_rail == pytest.approx(1e-6 * math.log(1.19 / 0.05), rel=1e-3)
    assert onset.t_por == pytest.approx(1e-6 * math.log(1.19 / 0.14), rel=2e-3)
    assert onset.vraw == pytest.approx(1.55)
    with pytest.raises(fit.FitError):
        model.onset_figures(time, {**waves, "vreg": 0.9 * vreg})
    with pytest.raises(fit.FitError):
        model.onset_figures(time, {**waves, "por_n": np.zeros_like(time)})


def test_bounded_onset_gives_the_run_length_for_an_edge_never_reached():
    time = np.linspace(0, 12e-6, 1201)
    vreg = 1.0 * (1 - np.exp(-time / 1e-6))
    waves = {"vreg": vreg, "por_n": np.zeros_like(time), "vraw": np.full_like(time, 1.55)}
    said = []
    onset = model.onset_figures(time, waves, settle=False, bounded=True, report=said.append)
    assert onset.t_rail == pytest.approx(12e-6) and onset.t_por == pytest.approx(12e-6)
    assert len(said) == 2 and all("lower bound" in line for line in said)


def test_agreement_runs_the_onset_deck_on_the_corner_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    setup = fit.Setup(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, 1.6, 0.6)
    deck = model.onset_deck(setup).splitlines()
    assert deck[1:3] == [f".include {setup.header}", f".include {setup.netlist}"]
    assert f".include {tmp_path / 'logic.spice'}" in deck
    assert not any(line.split()[1:] == ["logic.spice"] for line in deck if line.startswith(".include"))
    assert "tran 1p 8u 0 27.3p uic" in deck and "wrdata onset.txt v(vraw) v(vreg) v(por_n)" in deck
    includes = [line.split()[1] for line in deck if line.startswith(".include")]
    assert all(name.startswith("/") for name in includes)


def test_transistor_settled_run_starts_near_the_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    setup = fit.Setup(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, 1.6, 0.6)
    deck = model.settled_deck(setup, "transistor_settled").splitlines()
    assert "ipre    0  vraw  pwl(0 4.5e-05 20n 0)" in deck
    assert "vok     ok_src  0  pwl(0 0 200n 0 210n 1.2)" in deck
    tran = next(line for line in deck if line.startswith("tran"))
    assert tran.split()[2] == "2.5e-06" and "uic" not in tran
    assert not any(line.startswith("stop") for line in deck)


def test_percent_error_is_a_magnitude_in_both_orders():
    assert model.percent_error(1.50, 1.56) == pytest.approx(100 * 0.06 / 1.56)
    assert model.percent_error(1.62, 1.56) == pytest.approx(100 * 0.06 / 1.56)
    assert model.percent_error(1.56, 1.50) != model.percent_error(1.50, 1.56)


def test_sweep_file_format(tmp_path):
    path = tmp_path / "sweep_tt.csv"
    model.write_sweep([(-6.0, 1.556, 1.19, 52.1, 32.4, 1.4213)], path)
    lines = path.read_text().splitlines()
    assert lines[0] == "pav_dbm,vraw_v,vreg_v,idc_ua,dc_power_pct,efficiency_pct"
    assert lines[1] == "-6,1.5560,1.1900,52.1000,32.400,1.4213"


def test_sweep_efficiency_is_the_load_power():
    # -6 dBm is 251.2 uW; 1.2 V at 3 uA is 3.6 uW, and 1.5 V at 40 uA is 60 uW
    level, vraw, vreg, idc_ua, dc_power, efficiency = model.sweep_row(-6.0, 1.5, 1.2, 40e-6)
    assert efficiency == pytest.approx(100 * 3.6e-6 / 251.19e-6, rel=1e-3)
    assert dc_power == pytest.approx(100 * 60e-6 / 251.19e-6, rel=1e-3)
    assert idc_ua == pytest.approx(40)

    # a rail at half the level gives half the load power, and an empty one none
    assert model.sweep_row(-6.0, 1.5, 0.6, 40e-6)[5] == pytest.approx(efficiency / 2, rel=1e-3)
    assert model.sweep_row(-6.0, 0.0, 0.0, 0.0)[5] == 0


def test_commands_outside_signoff_fail(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main([]) == 1
    assert model.main(["onset"]) == 1


# ------------------------------------------------------------------------------
# Verilog-A against the fit's closed forms
# ------------------------------------------------------------------------------

def test_verilog_a_multiplier_matches_closed_form(tmp_path):
    """Held rail and sine source on the compiled model, Idc against multiplier_currents. A step
    of 1/200 of the period keeps the amplitude within a few parts in a thousand, and 20 periods
    let the envelope settle."""
    known = case("multiplier_known.json")
    params = known["params"]
    values = " ".join(f"{name}={value}" for name, value in params.items())
    deck = "\n".join([
        "* closed form",
        f".model mfit multiplier (stages=2 {values} cin=0 cin_slope=0 cout=0)",
        "vsrc  rf    0  sin(0 0.9 915e6)",
        "nmult rf    vraw  0  mfit",
        "vraw  vraw  0  1.4",
        ".control",
        "set num_threads=1",
        "tran 5p 70n 0 5p",
        "meas tran idc avg i(vraw) from=21.86n to=65.57n",
        'echo "idc = $&idc"',
        ".endc",
        ".end",
    ])
    (tmp_path / "closed.spice").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi {ROOT / 'build' / 'model' / 'multiplier.osdi'}\n")
    log = subprocess.run(["ngspice", "-b", "closed.spice"], cwd=tmp_path, capture_output=True, text=True).stdout
    simulated = fit.read_values_text(log, ["idc"])["idc"]
    expected, _ = fit.multiplier_currents([params[name] for name in ("kd_w_l", "vt", "body", "gleak", "theta")],
                                          [0.9], [1.4], 2)
    assert simulated == pytest.approx(float(expected[0]), rel=5e-3)


def test_rail_steps_hold_each_level():
    text = fit.rail_steps()
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(token) for token in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for index, rail in enumerate(fit.RAILS):
        stop = (index + 1) * fit.HOLD
        assert np.interp(stop - 1e-9, times, levels) == pytest.approx(rail)
