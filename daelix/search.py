# ==============================================================================
# search.py : threshold power search of the whole circuit
# ==============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daelix.settle import average, clip, read_wrdata

# ------------------------------------------------------------------------------
# Operating point and run settings
# ------------------------------------------------------------------------------

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
VREG_MIN = 1.14             # V
VREG_SPREAD = 5e-3          # V, held rail's vreg about VREG_MIN
ILOAD = 3e-6                # A
POUT = VREG_MIN * ILOAD     # W

MAX_STEP = "27.3p"          # 1/40 of the RF period
CALIBRATION_HOLD = 1.15     # V, below the regulated level, so in dropout
CALIBRATION_STOP = 40e-6
CALIBRATION_STEPS = 4
CALIBRATION_TOLERANCE = 1e-3 # V
TRIAL_STOP = 1.5e-6
TRIAL_WINDOW = 0.5e-6
CONFIRM_STOP = 3.0e-6
CONFIRM_WINDOW = 0.5e-6
MAX_TRIALS = 4
TOLERANCE = 0.01            # share of the load current taken as zero
MARGIN_DB = 0.1             # confirmation above the threshold
START_DBM = -15.0

ROOT = Path(__file__).resolve().parent.parent
MULTIPLIER = "xdut.xmult"

# Against 1e-4, a reltol of 1e-3 moved the held-rail current by 0.01 uA and
# the core impedance by 0.2% at -10 dBm, at half the run time.
RELTOL = 1e-3


class SearchError(Exception):
    """A trial failed or the search found no threshold."""


@dataclass
class Antenna:
    resistance: float       # ohm, Re(Z) with the inductor's loss
    inductance: float       # H
    quality: float = 30.0
    start_dbm: float = START_DBM

    @property
    def impedance(self):
        return complex(self.resistance, 2 * math.pi * FREQUENCY * self.inductance)


@dataclass
class Trial:
    pav_dbm: float
    net_current: float      # A into vraw from the circuit, hold current
    vreg: float
    impedance: complex      # core input at the pad, first harmonic
    pad_voltage: float      # first-harmonic amplitude at the pad
    pumps: dict             # mean voltage of each pump node

    @property
    def power(self):
        return watts(self.pav_dbm)


@dataclass
class Confirmation:
    pav_dbm: float
    vreg: float
    vraw_slope: float       # V/s over the last two windows
    impedance: complex


@dataclass
class Result:
    threshold_dbm: float
    impedance: complex
    vraw_hold: float
    load_current: float
    trials: list
    pumps: dict


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def watts(level_dbm):
    return 1e-3 * 10 ** (level_dbm / 10)


def dbm(power):
    if not power > 0:
        raise ValueError(f"power {power} W is not positive")
    return 10 * math.log10(power / 1e-3)


def efficiency_pct(pav_dbm):
    return 100 * POUT / watts(pav_dbm)


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def period_window(time, span, stop=None):
    """Whole RF periods, at least span long, that end at stop."""
    time = np.asarray(time, dtype=float)
    stop = time[-1] if stop is None else stop
    periods = math.ceil(span / PERIOD - 1e-9)
    start = stop - periods * PERIOD
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return start, stop


def phasor(time, value, start, stop, frequency=FREQUENCY):
    """First-harmonic amplitude as a complex number, cosine reference."""
    grid, wave = clip(time, value, start, stop)
    product = wave * np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(product, grid) / (stop - start)


def impedance(time, voltage, current, start, stop, frequency=FREQUENCY):
    current_phasor = phasor(time, current, start, stop, frequency)
    if abs(current_phasor) == 0:
        raise ValueError("no RF current at the pad")
    return phasor(time, voltage, start, stop, frequency) / current_phasor


def return_loss_db(core, antenna):
    """Return loss of the core against the antenna's conjugate (power waves)."""
    if antenna.real <= 0 or core.real <= 0:
        raise ValueError("antenna and core need a positive resistance")
    reflection = abs((core - antenna.conjugate()) / (core + antenna))
    if reflection == 0:
        return math.inf
    return -20 * math.log10(reflection)


# ------------------------------------------------------------------------------
# Secant steps
# ------------------------------------------------------------------------------

def _interpolate(low, high):
    (p_low, i_low), (p_high, i_high) = low, high
    return p_low + (p_high - p_low) * (0 - i_low) / (i_high - i_low)


def bracket(points):
    """Closest points below and at or above zero net current, or None."""
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] >= 0]
    if not below or not above:
        return None
    low = max(below, key=lambda point: point[1])
    high = min(above, key=lambda point: point[1])
    return low, high


def next_power(points):
    """Next trial power (W) from (power, net current) pairs, oldest first."""
    if len(points) < 2:
        raise ValueError("a secant step needs two points")
    for power, current in points:
        if not (math.isfinite(power) and math.isfinite(current)) or power < 0:
            raise ValueError(f"bad point ({power}, {current})")

    # A secant step through the two latest points is kept while it stays
    # inside the bracket. Otherwise regula falsi on the bracket avoids the
    # stall of a one-sided secant on a convex curve.
    (p_old, i_old), (p_new, i_new) = points[-2], points[-1]
    secant = None
    if i_new != i_old:
        secant = p_new - i_new * (p_new - p_old) / (i_new - i_old)

    pair = bracket(points)
    if pair:
        low, high = pair
        lower, upper = sorted((low[0], high[0]))
        if secant is not None and lower < secant < upper:
            return secant
        return _interpolate(low, high)

    if secant is None or (i_new - i_old) * (p_new - p_old) <= 0:
        raise SearchError("net current does not rise with power")
    nearest = min(points, key=lambda point: abs(point[1]))[0]
    return min(max(secant, nearest / 4), nearest * 4)


def threshold_power(points, tolerance=0.0):
    """Zero of the net current, from the bracket or from a point within tolerance."""
    pair = bracket(points)
    if pair:
        return _interpolate(*pair)
    if abs(points[-1][1]) <= tolerance:
        return next_power(points)
    raise SearchError("no trial lies on each side of the threshold")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass
class Setup:
    """Files that every trial includes, and the folder it runs in."""
    header: Path
    netlist: Path
    deck: Path
    folder: Path
    antenna: Path


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def resolve_includes(text, folder):
    """Relative .include paths made absolute from folder."""
    return re.sub(r"^(\.include\s+)(?![/$])(\S+)", lambda found: found[1] + str(Path(folder) / found[2]),
                  text, flags=re.MULTILINE | re.IGNORECASE)


def controller_copy(folder):
    """Controller netlist with the paths that ngspice can't expand resolved."""
    text = (ROOT / "benches" / "logic.spice").read_text()
    text = text.replace("$ROOT", str(ROOT))
    text = os.path.expandvars(text)
    text = resolve_includes(text, ROOT / "benches")
    if "$" in re.sub(r"\$ .*", "", text):
        raise SearchError("benches/logic.spice names an unset variable")
    path = folder / "logic.spice"
    path.write_text(text)
    return path


def multiplier_nodes(netlist):
    """Inner nets of the multiplier subcircuit, sorted."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(r"^\.subckt\s+multiplier\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SearchError(f"{netlist} holds no multiplier subcircuit")
    ports = set(found.group(1).split())
    nodes = set()
    for line in found.group(2).splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.$":
            continue
        if tokens[0][0] in "xX":
            # nodes run up to the subcircuit name, which comes before the first parameter
            plain = [token for token in tokens[1:] if "=" not in token]
            nodes.update(plain[:-1])
        else:
            nodes.update(tokens[1:3])
    inner = sorted(nodes - ports - {"0"})
    if not inner:
        raise SearchError(f"the multiplier in {netlist} has no inner nets")
    return inner


def read_antenna(path):
    text = Path(path).read_text()
    values = {}
    for name in ("ant_re", "ant_l", "ant_q", "ant_pmin_dbm"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if found:
            values[name] = float(found.group(1))
    if "ant_re" not in values or "ant_l" not in values:
        raise SearchError(f"{path} holds no ant_re and ant_l")
    return Antenna(values["ant_re"], values["ant_l"], values.get("ant_q", 30.0),
                   values.get("ant_pmin_dbm", START_DBM))


def write_deck(setup, name, pav_dbm, vraw, hold, stop, save_from, max_step, vectors, pumps=None):
    logic = controller_copy(setup.folder)
    lines = [
        f"* efficiency {name}",
        f".include {setup.header}",
        f".option reltol={RELTOL}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice' / 'frontend.spice'}",
        f".include {logic}",
        f".include {setup.antenna}",
        f".include {setup.deck.resolve()}",
        f".param pav_dbm = {pav_dbm:.6f}",
        f".param iload   = {ILOAD}",
        f".param vhold   = {vraw:.6f}",
    ]
    if hold:
        lines += ["vhold   hold  0  {vhold}", "rhold   hold  vraw  1"]
    start = ["v(vraw)={vhold}", "v(vreg)=1.14"]
    start += [f"v({MULTIPLIER}.{node})={value:.6f}" for node, value in (pumps or {}).items()]
    lines += [
        ".ic " + " ".join(start),
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"tran {max_step} {stop:.6g} {save_from:.6g} {max_step}",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    path = setup.folder / f"{name}.spice"
    path.write_text("\n".join(lines))
    return path


def simulate(setup, name, columns, stop, **deck):
    """Run one deck and return its time and named waveforms."""
    vectors = list(columns.values())
    path = write_deck(setup, name, stop=stop, vectors=vectors, **deck)
    (setup.folder / ".spiceinit").write_text(SPICEINIT)

    # A waveform left from an earlier run would pass for this one.
    output = setup.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    with open(setup.folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not output.exists():
        raise SearchError(f"ngspice failed on {path} (exit {status}), see {name}.log")
    time, waves = read_wrdata(output, list(columns))
    if time[-1] < stop * (1 - 1e-6):
        raise SearchError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time, waves


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def calibration_run(setup, index, hold):
    columns = {"hold": "i(vhold)", "vreg": "v(vreg)"}
    time, waves = simulate(setup, f"calibration{index}", columns, CALIBRATION_STOP, pav_dbm=-200.0,
                           vraw=hold, hold=True, save_from=0.0, max_step="20n")
    start, stop = CALIBRATION_STOP - 10e-6, CALIBRATION_STOP
    return average(time, waves["vreg"], start, stop), -average(time, waves["hold"], start, stop)


def calibrate(setup):
    """Threshold raw rail and load current with the RF off."""
    hold = CALIBRATION_HOLD
    vreg, load = calibration_run(setup, 0, hold)
    dropout = hold - vreg
    if not 0 < dropout < 0.1:
        raise SearchError(f"vreg {vreg:.4f} V from a {hold} V raw rail is not in dropout")

    # The drop grows as the rail nears the regulated level, where the pass
    # gate leaves its clamp, so the hold is moved by secant steps until vreg
    # sits at VREG_MIN.
    points = [(hold, vreg)]
    hold = VREG_MIN + dropout
    for index in range(1, CALIBRATION_STEPS + 1):
        vreg, load = calibration_run(setup, index, hold)
        points.append((hold, vreg))
        if abs(vreg - VREG_MIN) <= CALIBRATION_TOLERANCE:
            break
        (hold_a, vreg_a), (hold_b, vreg_b) = points[-2:]
        if vreg_b == vreg_a:
            break
        hold = _interpolate((hold_a, vreg_a - VREG_MIN), (hold_b, vreg_b - VREG_MIN))
    hold, vreg = points[-1]
    if abs(vreg - VREG_MIN) > CALIBRATION_TOLERANCE:
        raise SearchError(f"no raw rail found that holds vreg at {VREG_MIN} V: {hold:.4f} V gave {vreg:.4f} V")
    if not load > 0:
        raise SearchError(f"raw rail load {load:.3g} A with the RF off")
    return hold, load


def released(time, por_n, vreg, start, stop):
    inside = (time >= start) & (time <= stop)
    return bool(np.all(por_n[inside] > 0.5 * vreg[inside]))


def run_trial(setup, index, pav_dbm, vraw):
    columns = {"hold": "i(vhold)", "rf": "v(rf)", "pad": "i(vpad)", "vreg": "v(vreg)", "por_n": "v(por_n)"}
    nodes = multiplier_nodes(setup.netlist)
    columns.update({f"pump {node}": f"v({MULTIPLIER}.{node})" for node in nodes})
    time, waves = simulate(setup, f"trial{index}", columns, TRIAL_STOP, pav_dbm=pav_dbm, vraw=vraw,
                           hold=True, save_from=TRIAL_STOP - TRIAL_WINDOW - 50e-9, max_step=MAX_STEP)
    start, stop = period_window(time, TRIAL_WINDOW)
    if not released(time, waves["por_n"], waves["vreg"], start, stop):
        raise SearchError(f"trial {index}: reset still asserted in the measuring window")
    pad = phasor(time, waves["rf"], start, stop)
    return Trial(pav_dbm=pav_dbm,
                 net_current=average(time, waves["hold"], start, stop),
                 vreg=average(time, waves["vreg"], start, stop),
                 impedance=impedance(time, waves["rf"], waves["pad"], start, stop),
                 pad_voltage=abs(pad),
                 pumps={node: average(time, waves[f"pump {node}"], start, stop) for node in nodes})


def confirm_figures(time, vraw, vreg, rf, pad, window=CONFIRM_WINDOW):
    start, stop = period_window(time, window)
    earlier, _ = period_window(time, window, stop=start)
    before = average(time, vraw, earlier, start)
    after = average(time, vraw, start, stop)
    slope = (after - before) / (stop - start)
    wide, _ = period_window(time, 2 * window)
    return (average(time, vreg, start, stop), slope, impedance(time, rf, pad, wide, stop))


def run_confirmation(setup, pav_dbm, vraw, pumps):
    """Free rail from the threshold state, pumps charged as in the nearest trial."""
    columns = {"vraw": "v(vraw)", "vreg": "v(vreg)", "rf": "v(rf)", "pad": "i(vpad)", "por_n": "v(por_n)"}
    time, waves = simulate(setup, "confirmation", columns, CONFIRM_STOP, pav_dbm=pav_dbm, vraw=vraw,
                           hold=False, save_from=CONFIRM_STOP - 2 * CONFIRM_WINDOW - 50e-9,
                           max_step=MAX_STEP, pumps=pumps)
    start, stop = period_window(time, 2 * CONFIRM_WINDOW)
    if not released(time, waves["por_n"], waves["vreg"], start, stop):
        raise SearchError("confirmation: reset asserted in the measuring window")
    vreg, slope, core = confirm_figures(time, waves["vraw"], waves["vreg"], waves["rf"], waves["pad"])
    return Confirmation(pav_dbm, vreg, slope, core)


def search(setup, start_dbm, report=print):
    """Threshold power and core impedance at the threshold state."""
    vraw, load = calibrate(setup)
    report(f"threshold state: vraw {vraw:.4f} V, load {load * 1e6:.3f} uA")

    # Zero power draws the whole load, which gives the first secant point free.
    points = [(0.0, -load)]
    trials = []
    power = watts(start_dbm)
    for index in range(1, MAX_TRIALS + 1):
        trial = run_trial(setup, index, dbm(power), vraw)
        trials.append(trial)
        points.append((trial.power, trial.net_current))
        report(f"trial {index}: {trial.pav_dbm:.3f} dBm, net {trial.net_current * 1e6:+.3f} uA, "
               f"vreg {trial.vreg:.4f} V, pad {trial.pad_voltage:.3f} V, Z {trial.impedance:.1f} ohm")
        if abs(trial.vreg - VREG_MIN) > VREG_SPREAD:
            raise SearchError(f"trial {index}: vreg {trial.vreg:.4f} V is not at the threshold state")
        if abs(trial.net_current) <= TOLERANCE * load:
            break
        if index < MAX_TRIALS:
            power = next_power(points)
    threshold = threshold_power(points, TOLERANCE * load)
    nearest = min(trials, key=lambda trial: abs(trial.net_current))

    # Impedance interpolated between the bracketing trials, or that of the
    # trial nearest the threshold when the zero-power point is one side.
    pair = bracket(points) or ()
    sides = [trial for trial in trials if trial.power in [point[0] for point in pair]]
    if len(sides) == 2:
        (p_low, z_low), (p_high, z_high) = sorted((t.power, t.impedance) for t in sides)
        core = z_low + (z_high - z_low) * (threshold - p_low) / (p_high - p_low)
    else:
        core = nearest.impedance
    return Result(dbm(threshold), core, vraw, load, trials, nearest.pumps)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def environment_setup(deck, antenna):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SearchError(f"{', '.join(missing)} not set; run through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (deck, antenna):
        if not Path(path).is_file():
            raise SearchError(f"{path} is missing")
    return Setup(Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                 Path(deck).resolve(), folder, Path(antenna).resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.search",
                                     description="Efficiency, sensitivity and return loss of the whole circuit.")
    parser.add_argument("deck", help="whole-circuit deck, benches/efficiency.spice")
    parser.add_argument("--antenna", default=str(ROOT / "benches" / "antenna.spice"))
    args = parser.parse_args(argv)

    try:
        setup = environment_setup(args.deck, args.antenna)
        antenna = read_antenna(setup.antenna)
        result = search(setup, antenna.start_dbm, report=lambda text: print(text, file=sys.stderr))
        confirmed_dbm = result.threshold_dbm + MARGIN_DB
        check = run_confirmation(setup, confirmed_dbm, result.vraw_hold, result.pumps)
    except (SearchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"confirmation: {confirmed_dbm:.3f} dBm, vreg {check.vreg:.4f} V, "
          f"vraw slope {check.vraw_slope * 1e-6 * 1e3:+.3f} mV/us", file=sys.stderr)
    print(f"vraw_threshold_v = {result.vraw_hold:.4f}")
    print(f"threshold_dbm = {result.threshold_dbm:.3f}")
    print(f"trials = {len(result.trials)}")
    print(f"cpu_s = {child_cpu():.0f}")

    # The confirmation must hold the rail, or the search answer is not a sensitivity.
    if check.vreg < VREG_MIN or check.vraw_slope < 0:
        print(f"error: {confirmed_dbm:.3f} dBm does not hold vreg at {VREG_MIN} V", file=sys.stderr)
        return 1
    print(f"pmin_dbm = {confirmed_dbm:.3f}")
    print(f"pct = {efficiency_pct(confirmed_dbm):.3f}")
    print(f"rl_db = {return_loss_db(check.impedance, antenna.impedance):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
