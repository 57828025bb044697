# ==============================================================================
# settle.py : final value of a settling rail from two slopes
# ==============================================================================
"""Final value of a first-order settling waveform.

The tail of the run is cut into four equal windows whose means remove the RF
ripple. Successive differences of the means give two slope ratios, hence two
time-constant estimates. The final value is the last mean plus the rest of
the geometric series. No value is given when the correction exceeds its limit
or the two time constants disagree, because the rail is then not yet on a
single exponential.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

MAX_CORRECTION = 0.020      # V
MAX_TAU_SPREAD = 0.20       # relative
FLAT = 0.2e-3               # V, window-to-window change taken as settled
WINDOWS = 4


class Unsettled(Exception):
    """The waveform gives no trustworthy final value."""


@dataclass
class Settled:
    final: float
    last: float
    correction: float
    tau_first: float
    tau_second: float


# ------------------------------------------------------------------------------
# Extrapolation
# ------------------------------------------------------------------------------

def clip(time, value, start, stop):
    """Samples inside a window, with the window's edges interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("need matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not stop > start:
        raise ValueError("window is empty")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    wave = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return grid, wave


def average(time, value, start, stop):
    """Mean over a window. The samples themselves are integrated, since a
    coarse grid would alias the RF ripple."""
    grid, wave = clip(time, value, start, stop)
    return np.trapezoid(wave, grid) / (stop - start)


def window_means(time, value, span):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 * WINDOWS:
        raise ValueError("need matching time and value arrays of at least 8 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not span > 0 or time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"waveform covers {time[-1] - time[0]:.3g} s, less than the span {span:.3g} s")

    edges = np.linspace(time[-1] - span, time[-1], WINDOWS + 1)
    means = [average(time, value, start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    return np.array(means), span / WINDOWS


def extrapolate(time, value, span, max_correction=MAX_CORRECTION, max_spread=MAX_TAU_SPREAD):
    means, width = window_means(time, value, span)
    steps = np.diff(means)

    ratios = steps[1:] / steps[:-1] if np.all(steps != 0) else np.zeros(WINDOWS - 2)
    if np.any(ratios <= 0) or np.any(ratios >= 1):
        # A tail within the noise floor has nothing left to extrapolate.
        if np.all(np.abs(steps) < FLAT):
            return Settled(means[-1], means[-1], 0.0, math.inf, math.inf)
        raise Unsettled("the tail is not a single decaying exponential")
    taus = -width / np.log(ratios)

    spread = abs(taus[0] - taus[1]) / max(taus)
    if spread > max_spread:
        # Steps of a few microvolts give time constants from the solver's noise.
        if np.all(np.abs(steps) < FLAT):
            return Settled(means[-1], means[-1], 0.0, math.inf, math.inf)
        raise Unsettled(f"time constants {taus[0]:.3g} s and {taus[1]:.3g} s differ by {spread:.0%}")

    correction = steps[-1] * ratios[-1] / (1 - ratios[-1])
    if abs(correction) > max_correction:
        raise Unsettled(f"correction {correction * 1e3:.1f} mV exceeds {max_correction * 1e3:.0f} mV")
    return Settled(means[-1] + correction, means[-1], correction, taus[0], taus[1])


# ------------------------------------------------------------------------------
# Reading ngspice wrdata
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(columns) or len(data) == 0:
        raise ValueError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)} for {', '.join(columns)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.settle",
                                     description="Print the settled values of waveforms written by ngspice wrdata.")
    parser.add_argument("file")
    parser.add_argument("columns", help="comma-separated names of the vectors in the file, in order")
    parser.add_argument("--span", type=float, default=2e-6, help="tail length in seconds (default 2e-6)")
    parser.add_argument("--prefix", default="", help="prefix of the printed names")
    args = parser.parse_args(argv)

    columns = [name for name in args.columns.split(",") if name]
    if not columns:
        parser.error("no column names")
    try:
        time, waves = read_wrdata(args.file, columns)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, wave in waves.items():
        try:
            result = extrapolate(time, wave, args.span)
        except (Unsettled, ValueError) as error:
            print(f"{args.prefix}{name}: no settled value, {error}")
            continue
        print(f"{args.prefix}{name} = {result.final:.6g}")
        print(f"{args.prefix}{name}_correction_mv = {result.correction * 1e3:.4g}")

    # An unsettled rail prints no figure, so its rows fail as missing rather than pass on a guess.
    return 0


if __name__ == "__main__":
    sys.exit(main())
