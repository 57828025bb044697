# ==============================================================================
# fit.py : model parameters from block runs at one corner
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from daelix.search import FREQUENCY, PERIOD, SPICEINIT, phasor
from daelix.settle import average, read_wrdata
from daelix.sizing import id1_shape, idc_shape

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("multiplier", "limiter", "regulator", "por")
MAX_STEP = "27.3p"          # 1/40 of the RF period

# ------------------------------------------------------------------------------
# Block conditions
# ------------------------------------------------------------------------------

# The amplitudes span the rf pad from -10 dBm into a held 1.2 V (0.65 to
# 0.8 V over the corners) to -6 dBm on the clamped rail, and the rails reach
# down to where the pumps fill at RF onset. Beyond them the square law is
# extrapolated.
AMPLITUDES = (0.6, 0.7, 0.8, 0.95, 1.1, 1.3)     # V at rf
RAILS = (0.8, 1.2, 1.6)                          # V, forced raw rail
SOURCE_RESISTANCE = 10.0                         # ohm
HOLD = 0.6e-6                                    # s at each rail
WINDOW_PERIODS = 200
MULTIPLIER_VT_STARTS = (0.0, 0.1, 0.2, 0.3)             # V
MULTIPLIER_THETA_STARTS = (0.2, 1.0)                    # 1/V

ILOAD = 3e-6                # A
CLOAD = 10e-12              # F on vreg
CSTORE = 20e-12             # F on vraw
DROPOUT_RAIL = 1.1          # V, below the regulated level
SETTLE_BAND = 0.05          # V about the regulated level
STARTUP_RAMP = 1e-6         # s, raw rail from 0 to vdd
STARTUP_STOP = 2e-3         # s
RESET_RAMP = 1e-3           # s, forced vreg from 0 to RESET_TOP
RESET_TOP = 1.25            # V, above the release level at every corner
RESET_FLOOR = 0.5           # V of vreg

STORAGE_CURRENT = 100e-6    # A into the storage cell
STORAGE_STOP = 1e-6         # s, about 1 V on 100 pF

LIMITER_FLOOR = 1e-9        # A, smallest current fitted
LIMITER_START = 1e-6        # A, first forced current
LIMITER_TOP = 3e-3          # A, the limiter's working range


class FitError(Exception):
    """A block run failed or a fit did not converge."""


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    vref: float


@dataclass
class Point:
    amplitude: float        # V at rf, first harmonic
    vraw: float
    idc: float              # A into the raw rail
    conductance: float      # S at the fundamental
    capacitance: float      # F at the fundamental


@dataclass
class Fit:
    storage: float = 0.0    # F
    multiplier: dict = field(default_factory=dict)
    limiter: dict = field(default_factory=dict)
    regulator: dict = field(default_factory=dict)
    por: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def osdi_lines():
    lines = []
    for name in MODELS:
        path = ROOT / "build" / "model" / f"{name}.osdi"
        if not path.is_file():
            raise FitError(f"{path} is missing; run make all")
        lines.append(f"osdi {path}")
    return lines


def simulate(folder, name, text):
    """Run name.spice in folder with the model loaded, and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT + "\n".join(osdi_lines()) + "\n")

    # A waveform left from an earlier run would pass for this one.
    (folder / f"{name}.txt").unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FitError(f"ngspice failed on {deck} (exit {status}), see {log.name}")
    return log


def run(folder, name, text, columns, stop=None):
    """Run one deck that writes name.txt, and return its sweep and columns."""
    simulate(folder, name, text)
    output = Path(folder) / f"{name}.txt"
    if not output.exists():
        raise FitError(f"{name} wrote no waveform, see {name}.log")
    sweep, waves = read_table(output, list(columns))
    if stop is not None and sweep[-1] < stop * (1 - 1e-6):
        raise FitError(f"{name} stopped at {sweep[-1]:.4g} s of {stop:.4g} s")
    return sweep, waves


def read_table(path, columns):
    """Sweep and columns of an ngspice wrdata file."""
    try:
        sweep, waves = read_wrdata(path, columns)
    except ValueError as error:
        raise FitError(str(error)) from None
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise FitError(f"{path} holds a value that is not a number")
    return sweep, waves


def control(vectors, analysis, name):
    return [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        analysis,
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]


def block_deck(setup, title, body, vectors, analysis, name):
    lines = [f"* fit {title}", f".include {setup.header}", f".include {setup.netlist}"]
    return "\n".join(lines + body + control(vectors, analysis, name))


def stage_count(netlist):
    """Pump capacitors on rf, one for each stage."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"^\.subckt\s+multiplier\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise FitError(f"{netlist} holds no multiplier subcircuit")
    stages = 0
    for line in found.group(2).splitlines():
        tokens = line.split()
        if len(tokens) > 3 and tokens[0][0] in "xX" and "cap_mim" in tokens[3] and "rf" in tokens[1:3]:
            stages += 1
    if stages == 0:
        raise FitError("the multiplier has no pump capacitor on rf")
    return stages


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def least_squares(residual, start, scale, iterations=200, tolerance=1e-10):
    """Levenberg-Marquardt with a forward-difference Jacobian, fixed iteration count."""
    params = np.array(start, dtype=float)
    scale = np.array(scale, dtype=float)
    errors = np.asarray(residual(params), dtype=float)
    if not np.all(np.isfinite(errors)):
        raise FitError("the starting point gives a residual that is not a number")
    cost = errors @ errors
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(errors), len(params)))
        for k in range(len(params)):
            delta = np.zeros(len(params))
            delta[k] = 1e-6 * scale[k]
            jacobian[:, k] = (np.asarray(residual(params + delta)) - errors) / delta[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.asarray(residual(params + step), dtype=float)
            trial_cost = trial @ trial
            if np.all(np.isfinite(trial)) and trial_cost < cost:
                improved = True
                gain = cost - trial_cost
                params, errors, cost = params + step, trial, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved or gain <= tolerance * max(cost, 1e-30):
            break
    return params, math.sqrt(cost / len(errors))


# ------------------------------------------------------------------------------
# Multiplier
# ------------------------------------------------------------------------------

def multiplier_currents(params, amplitude, vraw, stages):
    """Idc and first-harmonic conductance of the class-C square-law model."""
    kd_w_l, vt, body, gleak, theta = params[:5]
    amplitude = np.asarray(amplitude, dtype=float)
    vraw = np.asarray(vraw, dtype=float)
    x = (vt + body * vraw + vraw / (2 * stages)) / amplitude

    # Kd W / L falls with the peak overdrive A (1 - x), as mobility and
    # series resistance take their share at a volt of drive.
    gain = kd_w_l / (1 + theta * amplitude * np.maximum(1 - x, 0))
    dc_shape = np.array([idc_shape(value) for value in np.atleast_1d(x)])
    first_shape = np.array([id1_shape(value) for value in np.atleast_1d(x)])
    idc = gain * amplitude ** 2 / (4 * math.pi) * dc_shape - gleak * vraw
    id1 = gain * amplitude ** 2 / (2 * math.pi) * first_shape
    return idc, 2 * stages * id1 / amplitude


def multiplier_deck(setup, name, amplitude):
    body = [
        f"vsrc    src    0      sin(0 {amplitude} {FREQUENCY})",
        f"rsrc    src    pad    {SOURCE_RESISTANCE}",
        "vpad    pad    rf     0",
        "xdut    rf     vraw   0  multiplier",
        f"vforce  force  0      {rail_steps()}",
        "rforce  force  vraw   1",
        ".option reltol=1e-4",
    ]
    vectors = ["v(rf)", "i(vpad)", "i(vforce)"]
    analysis = f"tran {MAX_STEP} {len(RAILS) * HOLD} 0 {MAX_STEP}"
    return block_deck(setup, f"multiplier at {amplitude} V", body, vectors, analysis, name)


def rail_steps():
    """The forced rail held at each level of RAILS in turn, with 1 ns steps."""
    points = [f"0 {RAILS[0]}"]
    for index, rail in enumerate(RAILS):
        if index:
            points.append(f"{index * HOLD + 1e-9:.6g} {rail}")
        points.append(f"{(index + 1) * HOLD:.6g} {rail}")
    return "pwl(" + " ".join(points) + ")"


def admittance(time, voltage, current, start, stop):
    """Amplitude, conductance and capacitance at the fundamental."""
    phase_voltage = phasor(time, voltage, start, stop)
    if abs(phase_voltage) == 0:
        raise FitError("no RF voltage at the pad")
    value = phasor(time, current, start, stop) / phase_voltage
    return abs(phase_voltage), value.real, value.imag / (2 * math.pi * FREQUENCY)


def measure_multiplier(setup):
    points, charges = [], []
    for index, amplitude in enumerate(AMPLITUDES):
        name = f"multiplier{index}"
        time, waves = run(setup.folder, name, multiplier_deck(setup, name, amplitude),
                          {"rf": "v(rf)", "pad": "i(vpad)", "out": "i(vforce)"}, stop=len(RAILS) * HOLD)
        for index, vraw in enumerate(RAILS):
            stop = (index + 1) * HOLD
            start = stop - WINDOW_PERIODS * PERIOD
            amplitude_rf, conductance, capacitance = admittance(time, waves["rf"], waves["pad"], start, stop)
            idc = average(time, waves["out"], start, stop)
            points.append(Point(amplitude_rf, vraw, idc, conductance, capacitance))

            # charge taken by the output and the pumps after each step up
            if index:
                inside = (time >= index * HOLD) & (time <= start)
                charge = np.trapezoid(waves["out"][inside] - idc, time[inside])
                charges.append(-charge / (vraw - RAILS[index - 1]))
    return points, charges


def fit_multiplier(points, charges, stages):
    amplitude = np.array([point.amplitude for point in points])
    vraw = np.array([point.vraw for point in points])
    idc = np.array([point.idc for point in points])
    conductance = np.array([point.conductance for point in points])
    capacitance = np.array([point.capacitance for point in points])
    if np.any(conductance <= 0) or np.any(idc[amplitude == amplitude.max()] <= 0):
        raise FitError("the multiplier delivers no current at the largest amplitude")

    # Idc by relative error, with a floor for the smallest currents
    floor = 0.02 * np.max(np.abs(idc))

    # The search runs on square roots and a logarithm, so that every
    # parameter stays positive without a wall in the residual.
    def physical(z):
        return np.array([math.exp(z[0]), z[1] ** 2, z[2] ** 2, 1e-7 * z[3] ** 2, z[4] ** 2])

    def residual(z):
        model, _ = multiplier_currents(physical(z), amplitude, vraw, stages)
        return (model - idc) / (np.abs(idc) + floor)

    # Starts on a fixed grid of threshold and degradation, each with the Kd W / L
    # that fits the largest current, and the best end point is kept.
    best = None
    for vt in MULTIPLIER_VT_STARTS:
        for theta in MULTIPLIER_THETA_STARTS:
            trial = np.array([1.0, vt, 0.05, 0.0, theta])
            unit, _ = multiplier_currents(trial, amplitude, vraw, stages)
            largest = np.argmax(idc)
            if not unit[largest] > 0:
                continue
            start = [math.log(idc[largest] / unit[largest]), math.sqrt(vt), math.sqrt(0.05), 1.0, math.sqrt(theta)]
            z, rms = least_squares(residual, start, [0.1, 0.1, 0.1, 0.5, 0.3], iterations=200)
            if best is None or rms < best[1]:
                best = (z, rms)
    if best is None:
        raise FitError("no start of the multiplier fit conducts at the largest amplitude")
    params, rms = physical(best[0]), best[1]
    _, model_conductance = multiplier_currents(params, amplitude, vraw, stages)

    # The first harmonic takes a scale and a loss conductance, for the reverse
    # conduction that the square law leaves out. A negative loss is dropped,
    # since the rf port must not amplify at rest.
    basis = np.column_stack([model_conductance, np.ones(len(amplitude))]) / conductance[:, None]
    harmonic, gloss = np.linalg.lstsq(basis, np.ones(len(amplitude)), rcond=None)[0]
    if gloss < 0:
        harmonic, gloss = float(np.sum(basis[:, 0]) / np.sum(basis[:, 0] ** 2)), 0.0

    # The capacitance grows as the diodes conduct longer, with the amplitude and
    # as the rail falls. The bench antenna resonates it, so the rail term sets
    # how fast the pumps fill from RF onset.
    basis = np.column_stack([np.ones(len(amplitude)), amplitude, vraw, amplitude * vraw])
    (offset, slope, rail, cross), *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
    least = np.min(basis @ [offset, slope, rail, cross])
    cout = float(np.mean(charges))
    if not (rms < 0.05 and harmonic > 0 and least > 0 and cout > 0):
        raise FitError(f"multiplier fit did not converge (rms {rms:.3f}, harmonic {harmonic:.3f}, "
                       f"least cin {least:.3g} F, cout {cout:.3g} F)")
    names = ("kd_w_l", "vt", "body", "gleak", "theta")
    return {"stages": stages, **dict(zip(names, params)), "harmonic": harmonic, "gloss": gloss,
            "cin": offset, "cin_slope": slope, "cin_rail": rail, "cin_cross": cross, "cout": cout}, rms


# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

def limiter_current(params, vraw):
    gleak, isense, vsense, gon, vknee, vslope = params
    vraw = np.asarray(vraw, dtype=float)
    u = (vraw - vknee) / vslope
    soft = np.where(u > 40, u, np.log1p(np.exp(np.minimum(u, 40))))
    return gleak * vraw + isense * np.exp(np.minimum((vraw - vknee) / vsense, 40)) + gon * vslope * soft


def measure_limiter(setup):
    """Current against a forced rail below the knee, rail against a forced current above."""
    body = ["vforce  vraw  0  1.2", "xdut    vraw  0  limiter"]
    text = block_deck(setup, "limiter below the knee", body, ["i(vforce)"], "dc vforce 0.6 1.5 0.005", "limiter_rail")
    below, waves = run(setup.folder, "limiter_rail", text, {"current": "i(vforce)"})
    below_current = -waves["current"]

    # The clamp moves a millivolt from 1 uA to 100 uA, so a forced current resolves it.
    body = ["iforce  0  vraw  1u", "xdut    vraw  0  limiter"]
    analysis = f"dc iforce {LIMITER_START} {LIMITER_TOP} {LIMITER_START}"
    text = block_deck(setup, "limiter above the knee", body, ["v(vraw)"], analysis, "limiter_current")
    above_current, waves = run(setup.folder, "limiter_current", text, {"vraw": "v(vraw)"})
    return np.concatenate([below, waves["vraw"]]), np.concatenate([below_current, above_current])


def fit_limiter(vraw, current):
    vraw = np.asarray(vraw, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vraw) != len(current) or len(vraw) < 20 or np.any(current <= 0):
        raise FitError("the limiter sweep is short or has a current that is not positive")
    gleak = current[0] / vraw[0]
    knee_points = current >= LIMITER_START
    if knee_points.sum() < 10 or current.max() < 1e-4:
        raise FitError("the limiter never reaches its clamp in the sweep")

    # start from the clamp at 10 uA and the slope up to the top current
    top = np.argmax(current)
    knee = float(np.interp(1e-5, current[knee_points], vraw[knee_points]))
    gon = (current[top] - 1e-5) / max(vraw[top] - knee, 1e-4)
    used = current > LIMITER_FLOOR

    def residual(params):
        if np.any(params[[0, 1, 2, 4]] <= 0):
            return np.full(used.sum(), 1e3)
        model = limiter_current([gleak, params[0], params[1], params[2], params[3], params[4]], vraw[used])
        return np.log(np.maximum(model, 1e-30) / current[used])

    params, rms = least_squares(residual, [5e-7, 0.1, gon, knee, 5e-4], [1e-7, 0.02, gon / 10, 1e-3, 1e-4],
                                iterations=400)
    if rms > 0.3:
        raise FitError(f"limiter fit did not converge (rms {rms:.3f} in ln I)")
    names = ("isense", "vsense", "gon", "vknee", "vslope")
    return {"gleak": gleak, **dict(zip(names, params))}, rms


# ------------------------------------------------------------------------------
# Regulator and reset
# ------------------------------------------------------------------------------

def supply_body(setup, vraw_source, load=None):
    """Bias, regulator and reset as in the por deck. Without a fixed load the
    3 uA fades in over the first 50 mV of vreg, so that a regulator without
    bias does not pull vreg below ground."""
    return [
        f".include {ROOT / 'spice' / 'supply.spice'}",
        f".include {ROOT / 'benches' / 'leakage.spice'}",
        f"vsrc    src    0      {vraw_source}",
        "rsrc    src    vraw   1",
        f"cw_vraw vraw   0      {CSTORE}",
        f"vrefs   refs   0      {setup.vref}",
        "rref    refs   vref   10k",
        "rok     vraw   vref_ok 10k",
        "xsup    vraw vreg vref vref_ok por_h por_n 0 supply",
        f"cload   vreg   0      {CLOAD}",
        f"iload   vreg   0      {load}" if load is not None else
        f"bload   vreg   0      i = {ILOAD} * tanh(max(v(vreg), 0) / 0.05)",
        "xleak   vreg   0      leakage",
        "cpor    por_n  0      5f",
    ]


def crossing(time, wave, level, rising):
    """Time of the first crossing of level in the given direction, interpolated."""
    above = wave >= level
    edges = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if len(edges) == 0:
        return None
    k = edges[0]
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def read_values(log, names):
    """Figures echoed as 'name = value' into an ngspice log."""
    try:
        return read_values_text(Path(log).read_text(), names)
    except FitError as error:
        raise FitError(f"{log}: {error}") from None


def read_values_text(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
        try:
            values[name] = float(found[-1])
        except (IndexError, ValueError):
            raise FitError(f"no figure {name}") from None
        if not math.isfinite(values[name]):
            raise FitError(f"figure {name} is not a number")
    return values


def operating_deck(setup, name):
    """Regulated rail, idle current and dropout, each from its own operating point."""
    body = supply_body(setup, setup.vdd, ILOAD)
    lines = [f"* fit {name}", f".include {setup.header}", f".include {setup.netlist}"] + body + [
        ".control",
        "set num_threads=1",
        "op",
        "let value = v(vreg)",
        'echo "vset = $&value"',
        "alter iload dc=0",
        "op",
        "let value = v(vreg)",
        'echo "vreg_noload = $&value"',
        "let value = -i(vsrc)",
        'echo "quiescent = $&value"',
        f"alter iload dc={ILOAD}",
        f"alter vsrc dc={DROPOUT_RAIL}",
        "op",
        "let value = v(vraw) - v(vreg)",
        'echo "dropout = $&value"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reset_deck(setup, name):
    """vreg forced up and down again with the raw rail at vdd, so that the
    comparator's levels do not wait on the regulator's loop."""
    ramp = f"pwl(0 0 {RESET_RAMP} {RESET_TOP} {1.2 * RESET_RAMP} {RESET_TOP} {2.2 * RESET_RAMP} 0)"
    body = supply_body(setup, setup.vdd) + [f"vforce  force  0      {ramp}", "rforce  force  vreg   1"]
    return block_deck(setup, "reset levels", body, ["v(vreg)", "v(por_n)"],
                      f"tran 1u {2.2 * RESET_RAMP} 0 1u uic", name)


def measure_supply(setup):
    log = simulate(setup.folder, "operating", operating_deck(setup, "operating"))
    values = read_values(log, ("vset", "vreg_noload", "quiescent", "dropout"))

    time, waves = run(setup.folder, "reset", reset_deck(setup, "reset"), {"vreg": "v(vreg)", "por_n": "v(por_n)"},
                      stop=2.2 * RESET_RAMP)
    values["vrise"], values["vfall"] = reset_levels(time, waves["vreg"], waves["por_n"])
    return values


def reset_levels(time, vreg, por_n):
    """vreg where por_n passes half of vreg, on the release and then on the re-assertion."""
    time, vreg, por_n = (np.asarray(wave, dtype=float) for wave in (time, vreg, por_n))
    if not (len(time) == len(vreg) == len(por_n) > 2) or not np.all(np.isfinite(vreg + por_n)):
        raise FitError("reset waveforms are short, unequal or not numbers")

    # A rail under RESET_FLOOR counts as asserted, whatever por_n reads there.
    half = por_n - 0.5 * vreg
    released = (half > 0) & (vreg > RESET_FLOOR)
    rises = np.nonzero(released[1:] & ~released[:-1])[0]
    falls = np.nonzero(~released[1:] & released[:-1])[0]
    if len(rises) == 0 or not np.any(falls > rises[0]):
        raise FitError("the reset was not released and asserted again on the raw-rail ramp")
    levels = []
    for k in (rises[0], falls[falls > rises[0]][0]):
        share = half[k] / (half[k] - half[k + 1]) if half[k] != half[k + 1] else 0.0
        levels.append(float(vreg[k] + min(max(share, 0.0), 1.0) * (vreg[k + 1] - vreg[k])))
    return levels[0], levels[1]


def startup_deck(setup, name):
    body = supply_body(setup, f"pwl(0 0 {STARTUP_RAMP} {setup.vdd})")
    return block_deck(setup, "regulator step", body, ["v(vreg)"],
                      f"tran 10n {STARTUP_STOP} 0 50n uic", name)


def measure_startup(setup, vset):
    time, waves = run(setup.folder, "startup", startup_deck(setup, "startup"), {"vreg": "v(vreg)"},
                      stop=STARTUP_STOP)
    return startup_figures(time, waves["vreg"], vset)


def startup_figures(time, vreg, vset):
    """Slew from 20 to 80% of vset on the first rise, and the time vreg enters its band to stay."""
    time, vreg = np.asarray(time, dtype=float), np.asarray(vreg, dtype=float)
    if len(time) != len(vreg) or len(time) < 3 or not np.all(np.isfinite(vreg)):
        raise FitError("the regulator step is short, unequal or not numbers")
    low = crossing(time, vreg, 0.2 * vset, rising=True)
    high = crossing(time, vreg, 0.8 * vset, rising=True)
    if low is None or high is None or not high > low:
        raise FitError("vreg does not rise through 20 and 80% of its level after the raw-rail step")
    slew = 0.6 * vset / (high - low)

    # The band must hold over the last tenth of the record at least.
    outside = np.nonzero(np.abs(vreg - vset) > SETTLE_BAND)[0]
    if len(outside) == 0:
        raise FitError("vreg starts inside its band")
    last = outside[-1]
    if last >= len(time) - 1 or time[-1] - time[last] < 0.1 * (time[-1] - time[0]):
        raise FitError(f"vreg does not settle within {SETTLE_BAND * 1e3:.0f} mV of {vset:.4f} V "
                       f"in {(time[-1] - time[0]) * 1e6:.0f} us")
    return slew, time[last + 1]


def fit_regulator(supply, slew, settle, vref):
    vset = supply["vset"]
    rout = max((supply["vreg_noload"] - vset) / ILOAD, 100.0)
    rdrop = supply["dropout"] / ILOAD
    if not (0.9 < vset < 1.5 and 0 < supply["dropout"] < 0.5 and supply["quiescent"] > 0):
        raise FitError(f"regulator out of range: vset {vset:.4f} V, dropout {supply['dropout']:.4f} V, "
                       f"quiescent {supply['quiescent']:.3g} A")

    # A first-order loop from an empty state enters the band at
    # ln(vset / band) / omega, which is set equal to the block's settling time.
    bandwidth = math.log(vset / SETTLE_BAND) / (2 * math.pi * settle)
    return {"gain": vset / vref, "rout": rout, "rdrop": rdrop, "bandwidth": bandwidth,
            "slew_rate": slew, "iq": supply["quiescent"]}


def fit_por(supply, vref):
    vrise, vfall = supply["vrise"], supply["vfall"]
    if not vrise > vfall > 0:
        raise FitError(f"reset release {vrise:.4f} V is not above its re-assertion {vfall:.4f} V")
    return {"rise_ratio": vrise / vref, "fall_ratio": vfall / vref}


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def storage_deck(setup, name):
    body = [f"istore  0  vraw  {STORAGE_CURRENT}", "xstore  vraw  0  storage"]
    return block_deck(setup, "storage", body, ["v(vraw)"], f"tran 1n {STORAGE_STOP:.6g} 0 1n uic", name)


def measure_storage(setup):
    time, waves = run(setup.folder, "storage", storage_deck(setup, "storage"), {"vraw": "v(vraw)"},
                      stop=STORAGE_STOP)
    return storage_capacitance(time, waves["vraw"], STORAGE_CURRENT)


def storage_capacitance(time, vraw, current):
    """Capacitance from the slope of a constant current's ramp."""
    if len(time) < 3 or len(time) != len(vraw) or not np.all(np.isfinite(vraw)):
        raise FitError("storage ramp is too short or holds a value that is not a number")
    slope = np.polyfit(time, vraw, 1)[0]
    if not slope * (time[-1] - time[0]) > 0.01:
        raise FitError(f"storage ramp has no rising slope ({slope:.4g} V/s)")
    return current / slope


# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

def model_cards(fit):
    lines = ["* model cards fitted at one corner"]
    for name in MODELS:
        params = getattr(fit, name)
        values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
        lines.append(f".model {name}_fit {name} ({values})")
    lines += [".subckt storage_fit vraw vss", f"cstore  vraw  vss  {fit.storage:.6g}", ".ends storage_fit"]
    return "\n".join(lines) + "\n"


def fit_all(setup, report=print):
    fit = Fit()
    fit.storage = measure_storage(setup)
    fit.figures["storage_pf"] = fit.storage * 1e12
    report(f"storage: {fit.storage * 1e12:.4g} pF")

    stages = stage_count(setup.netlist)
    points, charges = measure_multiplier(setup)
    fit.multiplier, fit.figures["multiplier_rms"] = fit_multiplier(points, charges, stages)
    report("multiplier: " + ", ".join(f"{key} {value:.4g}" for key, value in fit.multiplier.items()))

    vraw, current = measure_limiter(setup)
    fit.limiter, fit.figures["limiter_rms"] = fit_limiter(vraw, current)
    report("limiter: " + ", ".join(f"{key} {value:.4g}" for key, value in fit.limiter.items()))

    supply = measure_supply(setup)
    slew, settle = measure_startup(setup, supply["vset"])
    fit.regulator = fit_regulator(supply, slew, settle, setup.vref)
    fit.por = fit_por(supply, setup.vref)
    fit.figures.update({"regulator_settle_us": settle * 1e6, "regulator_slew_v_per_us": slew * 1e-6})
    report("regulator: " + ", ".join(f"{key} {value:.4g}" for key, value in fit.regulator.items()))
    report("por: " + ", ".join(f"{key} {value:.4g}" for key, value in fit.por.items()))
    return fit


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment_setup():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF")
               if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; run through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    except ValueError as error:
        raise FitError(f"corner supply or reference is not a number: {error}") from None
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                 folder, vdd, vref)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.fit",
                                     description="Fit the Verilog-A model to block runs at the signoff corner.")
    parser.add_argument("--cards", default="model_cards.spice", help="file written in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        setup = environment_setup()
        fit = fit_all(setup, report=lambda text: print(text, file=sys.stderr))
    except (FitError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (setup.folder / args.cards).write_text(model_cards(fit))
    for name, value in fit.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
