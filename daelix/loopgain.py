# ==============================================================================
# loopgain.py : loop gain opened at one device's gate, two injections
# ==============================================================================
"""Loop gain of a feedback circuit opened at the gate of one device.

The cell's netlist is copied with that device's gate moved to a node of its
own, and the deck joins the two again through a series voltage source vinj
(from the gate to its driver) with a current source iinj into the gate. One
AC run drives vinj, the other iinj. The voltage injection gives
Tv = -V(driver)/V(gate), the current injection Ti = I(driver)/I(gate) from
the shares of the injected current that enter each side, and the loop gain is Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), which holds
with both sides of the break loaded and every loop through the device open.
"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daelix.fit import FitError, read_values_text
from daelix.search import SPICEINIT, resolve_includes

LEVELS = (1.3, 1.95)                 # V, the tester's raw-rail range
SWEEP = "dec 40 10 100meg"
LEVEL_PARAM = "vraw_loop"
MAX_START_PHASE = 90.0               # deg, a negative loop starts near 0


class LoopError(Exception):
    """The loop could not be opened, simulated or read."""


@dataclass
class Margin:
    pm_deg: float
    ugf_hz: float


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_gate(netlist, cell, device, node):
    """Netlist with the gate of device in cell moved to node, and the gate's
    old net. A MOS instance lists drain, gate, source and bulk first."""
    lines = logical_lines(netlist)
    inside = False
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == device.lower():
            found.append(index)
    if not found:
        raise LoopError(f"no {device} in cell {cell}")
    if len(found) > 1:
        raise LoopError(f"{device} appears {len(found)} times in cell {cell}")

    words = lines[found[0]].split()
    if len(words) < 6:
        raise LoopError(f"{device} has fewer than four terminals and a model: {lines[found[0]]}")
    gate = words[2]
    if any(word.lower() == node.lower() for word in words[1:5]):
        raise LoopError(f"{device} already has a terminal on {node}")
    words[2] = node
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n", gate


def injection_nodes(deck):
    """Gate and driver nodes of the deck's vinj, checked against its iinj."""
    nodes = {}
    for line in logical_lines(deck):
        words = line.split()
        if words and words[0].lower() in ("vinj", "iinj"):
            if words[0].lower() in nodes:
                raise LoopError(f"the deck has two elements named {words[0]}")
            if len(words) < 3:
                raise LoopError(f"{words[0]} has no two nodes: {line}")
            nodes[words[0].lower()] = (words[1], words[2])
    for name in ("vinj", "iinj"):
        if name not in nodes:
            raise LoopError(f"the deck has no {name}")
    gate, driver = nodes["vinj"]
    if nodes["iinj"] != ("0", gate):
        raise LoopError(f"iinj must drive from 0 into {gate}")
    return gate, driver


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def loop_gain(driver_v, gate_v, source_i):
    """Middlebrook's T from the driver and gate voltages of the voltage
    injection and the current through vinj of the current injection."""
    driver_v, gate_v, source_i = (np.asarray(wave, dtype=complex) for wave in (driver_v, gate_v, source_i))
    if not driver_v.shape == gate_v.shape == source_i.shape or driver_v.ndim != 1:
        raise LoopError("the injection runs differ in length")
    if not all(np.all(np.isfinite(wave)) for wave in (driver_v, gate_v, source_i)):
        raise LoopError("an injection run holds a value that is not a number")
    if np.any(gate_v == 0) or np.any(source_i == 1):
        raise LoopError("an injection run gives no signal at the gate")

    # vinj's current i runs from the gate into the driver, so of the injected
    # ampere the driver side takes i and the gate side 1 - i.
    tv = -driver_v / gate_v
    ti = source_i / (1 - source_i)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over every fall of |T| through one."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopError("need matching frequency and gain arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and rising")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > MAX_START_PHASE:
        raise LoopError(f"T starts at {phase[0]:.1f} deg, so the loop is not negative at {frequency[0]:.3g} Hz")

    level = np.log(magnitude)
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(falls) == 0:
        raise LoopError(f"|T| stays above one up to {frequency[-1]:.3g} Hz")
    margins = []
    for k in falls:
        share = level[k] / (level[k] - level[k + 1])
        crossing = np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k]))
        margins.append(Margin(180.0 + phase[k] + share * (phase[k + 1] - phase[k]), float(crossing)))
    return min(margins, key=lambda margin: margin.pm_deg)


def read_ac(path, columns):
    """Frequency and complex columns of an ngspice wrdata file written with
    wr_singlescale, real and imaginary parts side by side."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if table.shape[1] != 1 + 2 * columns or len(table) < 2:
        raise LoopError(f"{path}: {table.shape[1]} columns, expected {1 + 2 * columns}")
    waves = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(columns)]
    return table[:, 0], waves


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def control_lines(levels, gate, driver):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = f"v({driver}) v({gate}) i(vinj)"
    for index, level in enumerate(levels):
        lines += [
            f"alterparam {LEVEL_PARAM} = {level}",
            "reset",
            "op",
            f"echo \"level_{index}_vreg = $&v(vreg)\"",
            f"echo \"level_{index}_por_n = $&v(por_n)\"",
            "alter vinj acmag = 1",
            "alter iinj acmag = 0",
            f"ac {SWEEP}",
            f"wrdata level_{index}_voltage.txt {vectors}",
            "alter vinj acmag = 0",
            "alter iinj acmag = 1",
            f"ac {SWEEP}",
            f"wrdata level_{index}_current.txt {vectors}",
        ]
    return lines + [".endc", ".end", ""]


def write_deck(folder, header, netlist, deck, levels, gate, driver):
    lines = [
        "* loop gain at the pass gate",
        f".include {header}",
        f".include {netlist}",
        f".param {LEVEL_PARAM} = {levels[0]}",
    ]
    lines += [deck]
    lines += control_lines(levels, gate, driver)
    path = Path(folder) / "loop.spice"
    path.write_text("\n".join(lines))
    return path


def level_margin(folder, index):
    frequency, (driver_v, gate_v, _) = read_ac(Path(folder) / f"level_{index}_voltage.txt", 3)
    other, (_, _, source_i) = read_ac(Path(folder) / f"level_{index}_current.txt", 3)
    if not np.array_equal(frequency, other):
        raise LoopError(f"level {index}: the two injection runs have different frequencies")
    return phase_margin(frequency, loop_gain(driver_v, gate_v, source_i))


def measure(deck_path, cell, device, node, levels):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise LoopError(f"{', '.join(missing)} not set; run through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = Path(deck_path).resolve()
    deck = resolve_includes(deck_path.read_text(), deck_path.parent)
    gate, driver = injection_nodes(deck)

    opened, old_gate = open_gate(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), cell, device, node)
    if gate.split(".")[-1] != node or driver.split(".")[-1] != old_gate:
        raise LoopError(f"vinj joins {gate} to {driver}, but {device}'s gate moved from {old_gate} to {node}")
    netlist = folder / "opened.spice"
    netlist.write_text(opened)

    path = write_deck(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), netlist, deck, levels, gate, driver)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for stale in folder.glob("level_*.txt"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LoopError(f"ngspice failed on {path} (exit {result.returncode}), see loop.log")

    names = [f"level_{index}_{net}" for index in range(len(levels)) for net in ("vreg", "por_n")]
    try:
        values = read_values_text(result.stdout, names)
    except FitError as error:
        raise LoopError(f"loop.log: {error}") from None
    return [(level, level_margin(folder, index), values[f"level_{index}_vreg"], values[f"level_{index}_por_n"])
            for index, level in enumerate(levels)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.loopgain",
                                     description="Loop gain opened at a device's gate, at several raw-rail levels.")
    parser.add_argument("deck", help="loop deck with vinj and iinj, benches/regloop.spice")
    parser.add_argument("--cell", default="regulator")
    parser.add_argument("--device", default="XMPASS")
    parser.add_argument("--node", default="pass_gate", help="new net of the opened gate")
    args = parser.parse_args(argv)

    try:
        levels = list(LEVELS)
        vdd = os.environ.get("SIGNOFF_VDD")
        if vdd is None:
            raise LoopError("SIGNOFF_VDD not set; run through signoff")
        if all(abs(float(vdd) - level) > 1e-6 for level in levels):
            levels.append(float(vdd))
        levels.sort()
        rows = measure(args.deck, args.cell, args.device, args.node, levels)
    except (LoopError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for level, margin, vreg, por_n in rows:
        tag = f"{level:.2f}".replace(".", "v")
        print(f"pm_{tag}_deg = {margin.pm_deg:.4f}")
        print(f"ugf_{tag}_khz = {margin.ugf_hz / 1e3:.4f}")
        print(f"vreg_{tag} = {vreg:.5f}")
        print(f"porn_{tag} = {por_n:.5f}")
    level, worst, _, _ = min(rows, key=lambda row: row[1].pm_deg)
    print(f"pm_deg = {worst.pm_deg:.4f}")
    print(f"ugf_khz = {worst.ugf_hz / 1e3:.4f}")
    print(f"vraw_worst = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
