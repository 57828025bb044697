# ==============================================================================
# datasheet.py : writes doc/datasheet.md and its doc/datasheet_*.png plots
# ==============================================================================

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from daelix import fit, results, ridethrough
from daelix.crossings import CrossingError, read_table

CORNERS = results.CORNERS
SWEEP_COLUMNS = ["pav_dbm", "vraw_v", "vreg_v", "idc_ua", "dc_power_pct", "efficiency_pct"]
# plot: bench, its waveform and log at tt, the row that names the netlist, and
# the figures printed into that log; the agreement bench runs the onset deck
WAVE_BENCHES = {"reset": ("por", "por", "run.log", "por_release", ["vrise", "vfall"]),
                "onset": ("agreement", "onset", "onset.log", "onset_vreg_high", ["t_rail_us", "t_por_us"])}
WAVE_NAMES = ["vraw", "vreg", "por_n"]
LAYOUTS = ["multiplier", "limiter"]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CVREG_PF = 10               # pF that every bench puts on vreg beside the load and the logic's leakage

PINS = {
    "rf":        ("input",  "antenna feed against vss, at {frequency} MHz"),
    "vss":       ("ground", "antenna return and substrate"),
    "vraw":      ("supply", "raw rail, held at or below {vraw_max} V by the limiter and forced by the "
                            "tester ({vdd_low} to {vdd_high} V) in test mode"),
    "vreg":      ("output", "regulated rail of the tag, {vreg_low} to {vreg_high} V at {iload} uA"),
    "vref":      ("input",  "{vref} V reference from the die's bandgap"),
    "vref_ok":   ("input",  "the bandgap's ready flag at vraw level, which holds the reset asserted while low. "
                            "It must fall once vraw drops below 1.0 V, since the reset follows a fast brown-out "
                            "through it. With the flag held high, a 4 us fall of vraw to 0 V leaves the reset "
                            "released while vreg falls through 0.90 V (failing)"),
    "por_n":     ("output", "reset of the tag's logic at vreg level, low until vreg passes the release level"),
    "test_clk":  ("input",  "tester strobe at vreg level, with a weak pull-down"),
    "test_data": ("input",  "serial unlock key and commands at vreg level, with a weak pull-down"),
    "probe":     ("output", "probe pad, driven by the channel chosen in test mode"),
    "sel0":      ("input",  "probe channel, lower bit, from the test-mode controller"),
    "sel1":      ("input",  "probe channel, upper bit, from the test-mode controller"),
    "load_en":   ("input",  "test load on vreg, from the test-mode controller"),
}

DIAGRAM = """\
 antenna -- rf --[multiplier]--+-- vraw --+-----------+--------------+
                               |          |           |              |
                            storage   [limiter]    [bias]--ib--[regulator]-- vreg -- tag logic
                                                      |        vfb | vtap
 vref, vref_ok ---------------------------------------+------------[por]---- por_n
 test_clk, test_data --[testmode]-- sel, load_en --[testif]-- probe
"""


class DatasheetError(Exception):
    """An input of the datasheet is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------------------

def read_run_table(path):
    """Rows of a run's spec/table.md, keyed by their description."""
    try:
        lines = read_table(path)
    except CrossingError as error:
        raise DatasheetError(str(error)) from error
    table = {}
    for line in lines:
        if line["Row"] in table:
            raise DatasheetError(f"{path}: two rows read '{line['Row']}'")
        if line["Worst"]:
            try:
                float(line["Worst"])
            except ValueError as error:
                raise DatasheetError(f"{path}: cannot read the figure '{line['Worst']}'") from error
        table[line["Row"]] = line
    return table


def read_values(path):
    try:
        return results.read_values(path)
    except results.ResultsError as error:
        raise DatasheetError(str(error)) from error


def read_pending(path):
    """Keys and reasons of a pending list, in order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    items = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}: the item '{line.strip()}' gives no reason")
        items.append((parts[0], parts[1].strip()))
    return items


class Run:
    """Figures of one run, looked up by row name."""

    def __init__(self, rows, table, values, pending=()):
        self.rows = {row["name"]: row for row in rows}
        self.table = table
        self.values = values
        self.pending = {key.split(":")[-1] for key, _ in pending if key.count(":") == 2}

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"the configuration has no row {name}")
        return self.rows[name]

    def line(self, name):
        """The row's line in table.md, or None for a pending row that the run left out."""
        row = self.row(name)
        line = self.table.get(row.get("about", name))
        if line is None and name not in self.pending:
            raise DatasheetError(f"the run's table has no line for {name}, and it is not pending")
        return line

    def has_figure(self, name):
        line = self.line(name)
        return line is not None and line["Worst"] != ""

    def worst(self, name):
        line = self.line(name)
        if line is None or not line["Worst"]:
            raise DatasheetError(f"the run gave no figure for {name}")
        return float(line["Worst"])

    def unit(self, name):
        unit = self.row(name).get("unit", "")
        return unit if unit in ("", "%") else f" {unit}"

    def value(self, name):
        """Worst figure with its unit."""
        if not self.has_figure(name):
            return "no figure yet (section 11)"
        return f"{number(self.worst(name))}{self.unit(name)}"

    def quote(self, name):
        """Worst figure with its unit and where it was found."""
        if not self.has_figure(name):
            return "no figure yet (section 11)"
        line = self.line(name)
        return f"{number(float(line['Worst']))}{self.unit(name)} ({line['Where']})"

    def span(self, name):
        """Least to greatest figure over the corners and conditions, with its unit."""
        if not self.has_figure(name):
            return "no figure yet (section 11)"
        line = self.line(name)
        least, greatest = float(line["Least"]), float(line["Greatest"])
        if least == greatest:
            return f"{number(least)}{self.unit(name)}"
        return f"{number(least)} to {number(greatest)}{self.unit(name)}"

    def status(self, name):
        row, line = self.row(name), self.line(name)
        if line is None:
            text = "no figure"
        else:
            text = re.sub(r" on the [\w ]+$", "", re.sub(r" \(stretch\)$", "", line["Status"]))
        if name in self.pending:
            text += " (section 11)"
        if row.get("stretch"):
            text += " (stretch)"
        return text

    def source(self, name):
        found = self.values.get(name)
        if found is None:
            return "none"
        return results.source(self.row(name), found["netlists"])


def number(value):
    return results.number(value)


def plain(value):
    """A limit or setting as the configuration gives it."""
    return f"{value:g}"


def dbm(value):
    return f"{value:+g} dBm"


# ------------------------------------------------------------------------------
# Model sweeps and waveforms
# ------------------------------------------------------------------------------

def read_sweep(path):
    """Columns of a model sweep, with available power rising."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the model left no sweep")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != SWEEP_COLUMNS:
            raise DatasheetError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")
        records = []
        for record in reader:
            if not record:
                continue
            if len(record) != len(SWEEP_COLUMNS):
                raise DatasheetError(f"{path}: cannot read the line '{','.join(record)}'")
            try:
                records.append([float(cell) for cell in record])
            except ValueError as error:
                raise DatasheetError(f"{path}: cannot read the line '{','.join(record)}'") from error
    data = np.array(records)
    if len(data) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a figure is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise DatasheetError(f"{path}: available power does not rise from line to line")
    return {name: data[:, index] for index, name in enumerate(SWEEP_COLUMNS)}


def read_wave(path, names):
    """Time and the named vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the waveform run did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if data.shape[1] != 2 * len(names) or len(data) < 2:
        raise DatasheetError(f"{path}: expected {2 * len(names)} columns and two lines or more")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or not np.all(np.diff(time) > 0):
        raise DatasheetError(f"{path}: the time columns disagree or do not rise")
    wave = {"time": time}
    for index, name in enumerate(names):
        wave[name] = data[:, 2 * index + 1]
    return wave


def find_wave(folder, bench, stem=None):
    """The waveform file STEM.txt (BENCH.txt by default) that the run of BENCH
    at tt left, mismatch samples aside."""
    stem = stem or bench
    found = [path for path in sorted((Path(folder) / "spec" / bench).glob(f"tt*/{stem}.txt"))
             if "_sample_" not in path.parent.name]
    if len(found) != 1:
        raise DatasheetError(f"{folder}: expected one {stem}.txt of {bench} at tt, found {len(found)}")
    return found[0]


def read_printed(folder, names, log="run.log"):
    """Figures that a run printed into its log, as name = number."""
    path = Path(folder) / log
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return fit.read_values(path, names)
    except fit.FitError as error:
        raise DatasheetError(str(error)) from error


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def threshold_power(power, level, bound):
    """Lowest power from which level stays at or above bound, or None."""
    above = level >= bound
    if not above[-1]:
        return None
    below = np.flatnonzero(~above)
    if len(below) == 0:
        return power[0]
    i = below[-1]
    share = (bound - level[i]) / (level[i + 1] - level[i])
    return power[i] + share * (power[i + 1] - power[i])


def at_power(power, level, point):
    if not power[0] <= point <= power[-1]:
        raise DatasheetError(f"the sweep does not reach {point:g} dBm")
    return float(np.interp(point, power, level))


def split_transfer(wave):
    """Rising and falling halves of a ramp up and down, split at the raw rail's peak."""
    top = int(np.argmax(wave["vraw"]))
    if top == 0 or top == len(wave["vraw"]) - 1:
        raise DatasheetError("the reset run's raw rail does not rise and fall")
    rising = {name: values[:top + 1] for name, values in wave.items()}
    falling = {name: values[top:] for name, values in wave.items()}
    return rising, falling


# ------------------------------------------------------------------------------
# Project facts
# ------------------------------------------------------------------------------

def read_params(path):
    """Values of the .param lines of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", path.read_text(), re.MULTILINE):
        try:
            params[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return params


def read_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} has no subcircuit {cell}")
    return match.group(1).split()


def read_controller(path):
    """Unlock key, idle and synchroniser clocks and probe channels of the controller."""
    text = Path(path).read_text()
    key = re.search(r"localparam\s+logic\s+\[(\d+):0\]\s+UNLOCK_KEY\s*=\s*\d+'h([0-9A-Fa-f]+)", text)
    idle = re.search(r"localparam\s+int\s+IDLE_CLOCKS\s*=\s*(\d+)", text)
    sync = re.search(r"localparam\s+int\s+SYNC_CLOCKS\s*=\s*(\d+)", text)
    channels = re.findall(r"^//\s*\|\s*(\d+)\s*\|\s*([^|]+?)\s*\|\s*$", text, re.MULTILINE)
    if not (key and idle and sync and channels):
        raise DatasheetError(f"{path}: cannot read the key, the clocks or the channel table")
    return {"key_bits": int(key.group(1)) + 1, "key": key.group(2).upper(),
            "idle": int(idle.group(1)), "sync": int(sync.group(1)), "channels": channels}


def slowest_liberty(pdk_root):
    """The lowest supply among the slow Liberty files of sky130_fd_sc_hd."""
    folder = Path(pdk_root) / LIBERTY
    found = []
    for path in folder.glob("sky130_fd_sc_hd__ss_*.lib"):
        match = re.fullmatch(r"sky130_fd_sc_hd__(ss_(n?\d+)C_(\d)v(\d\d))\.lib", path.name)
        if match:
            found.append((float(f"{match.group(3)}.{match.group(4)}"), match.group(1)))
    if not found:
        raise DatasheetError(f"{folder} holds no slow Liberty file")
    return min(found)


def corner_text(corner, key):
    value = corner.get(key)
    return "typical" if value is None else value


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    plt.rcdefaults()
    plt.rcParams.update({"font.family": "DejaVu Sans", "font.size": 8, "axes.titlesize": 9,
                         "lines.linewidth": 1.2, "figure.dpi": 100, "savefig.dpi": 100,
                         "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5})
    return plt


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def save(plt, figure, path, credit):
    figure.text(0.01, 0.01, credit, fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_rails(sweeps, path, credit):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["pav_dbm"], sweep["vraw_v"], color=COLOURS[corner], label=f"vraw {corner}")
        axes.plot(sweep["pav_dbm"], sweep["vreg_v"], color=COLOURS[corner], linestyle="--",
                  label=f"vreg {corner}")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("rail (V)")
    axes.set_title("Raw and regulated rails against available power (model)")
    axes.legend(ncol=3, loc="lower right", fontsize=7)
    save(plt, figure, path, credit)


def regulated(sweep, bound):
    """The specification's efficiency where vreg holds its bound, else nan."""
    return np.where(sweep["vreg_v"] >= bound, sweep["efficiency_pct"], np.nan)


def plot_efficiency(sweeps, path, credit, bound):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    for corner, sweep in sweeps.items():
        axes.plot(sweep["pav_dbm"], regulated(sweep, bound), color=COLOURS[corner], label=f"efficiency {corner}")
        axes.plot(sweep["pav_dbm"], sweep["dc_power_pct"], color=COLOURS[corner], linestyle="--",
                  label=f"DC power into vraw {corner}")
    axes.set_xlabel("available power (dBm)")
    axes.set_ylabel("share of available power (%)")
    axes.set_title("Load power and multiplier DC power over available power (model)")
    axes.legend(ncol=2, loc="upper right", fontsize=7)
    save(plt, figure, path, credit)


def plot_reset(wave, path, credit, source):
    rising, falling = split_transfer(wave)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    axes.plot(rising["vreg"], rising["por_n"], color="tab:blue", label="vreg rising")
    axes.plot(falling["vreg"], falling["por_n"], color="tab:red", linestyle="--", label="vreg falling")
    # The bench's constant load pulls the empty rail below ground at the end
    # of the ramp down, which says nothing of the reset.
    axes.set_xlim(left=0)
    axes.set_xlabel("vreg (V)")
    axes.set_ylabel("por_n (V)")
    axes.set_title(f"Power-on reset transfer at tt ({source})")
    axes.legend(loc="upper left", fontsize=7)
    save(plt, figure, path, credit)


def plot_onset(wave, path, credit, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    figure.subplots_adjust(left=0.09, right=0.98, top=0.92, bottom=0.17)
    time = 1e6 * wave["time"]
    # por_n follows vreg once released, so it is dashed to leave vreg visible
    for name, colour, style in (("vraw", "tab:orange", "-"), ("vreg", "tab:blue", "-"),
                                ("por_n", "tab:green", "--")):
        axes.plot(time, wave[name], color=colour, linestyle=style, linewidth=0.9, label=name)
    axes.set_xlabel("time from RF onset (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"RF onset at tt ({source})")
    axes.legend(loc="lower right", fontsize=7)
    save(plt, figure, path, credit)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def row_table(run, names):
    lines = ["| Row | Parameter | Limit | Worst | Unit | Where | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name in names:
        row = run.row(name)
        if run.has_figure(name):
            worst, where = number(run.worst(name)), run.line(name)["Where"]
        else:
            worst, where = "none", "none"
        lines.append(f"| {name} | {row.get('about', name)} | {results.limit_text(row)} | {worst} | "
                     f"{row.get('unit', '')} | {where} | {run.source(name)} | {run.status(name)} |")
    return "\n".join(lines)


def model_times(run):
    if not (run.has_figure("startup_rail") or run.has_figure("startup_release")):
        return "The specification's start-up times are judged on the model, whose rows have no figure yet " \
               "(section 11)."
    return (f"The specification's start-up times are judged on the model, where the time to the rail reads "
            f"{run.quote('startup_rail')} and the time to release {run.quote('startup_release')}.")


def figure_line(number_, image, caption):
    return f"![Figure {number_}]({image})\n\n*Figure {number_}. {caption}*"


class Inputs:
    """Everything that the datasheet reads, named as the header quotes it."""

    def __init__(self, args):
        self.args = args
        self.config = Path(args.config)
        rows = results.read_rows(self.config)
        own_names = {row["name"] for row in tomllib.loads(self.config.read_text()).get("spec", [])}
        self.own = [row["name"] for row in rows if row["name"] in own_names]
        self.locked = [row["name"] for row in rows if row["name"] not in own_names]
        self.corners = {corner["name"]: corner for corner in results.read_entries(self.config, "corner")}
        if list(self.corners) != CORNERS:
            raise DatasheetError(f"{self.config}: corners are {list(self.corners)}, not {CORNERS}")

        spec = Path(args.run) / "spec"
        self.pending = read_pending(args.pending)
        self.run = Run(rows, read_run_table(spec / "table.md"), read_values(spec / "values.csv"),
                       self.pending)

        self.sweeps = {corner: read_sweep(Path(args.sweeps) / f"sweep_{corner}.csv") for corner in CORNERS}
        grids = {tuple(sweep["pav_dbm"]) for sweep in self.sweeps.values()}
        if len(grids) != 1:
            raise DatasheetError(f"{args.sweeps}: the corners' sweeps use different powers")

        self.waves, self.printed = {}, {}
        for plot, (bench, stem, log, _, names) in WAVE_BENCHES.items():
            path = find_wave(args.run, bench, stem)
            self.waves[plot] = read_wave(path, WAVE_NAMES)
            self.printed[plot] = read_printed(path.parent, names, log)
        split_transfer(self.waves["reset"])

        self.antenna = read_params(args.antenna)
        self.ports = read_ports(args.top, "frontend")
        if set(self.ports) != set(PINS):
            raise DatasheetError(f"{args.top}: ports {self.ports} differ from the pin table")
        try:
            self.ride_source, self.ride = ridethrough.read_table(args.ridethrough)
        except ridethrough.RideError as error:
            raise DatasheetError(str(error)) from None
        self.controller = read_controller(args.controller)
        self.liberty = slowest_liberty(args.pdk_root)
        for cell in LAYOUTS:
            if not (Path(args.output).parent / f"{cell}_layout.png").is_file():
                raise DatasheetError(f"{cell}_layout.png is missing beside the datasheet (make layout)")


def write(inputs, output):
    args, run = inputs.args, inputs.run
    output = Path(output)
    folder = output.parent
    vreg = run.row("vreg")
    at = vreg.get("at", {})
    if "pav_dbm" not in at or "iload" not in at:
        raise DatasheetError("the row vreg names no available power or load")
    pav, iload = at["pav_dbm"], at["iload"]
    vraw_max = run.row("vraw_limit")["max"]
    vdd = [corner["vdd"] for corner in inputs.corners.values()]
    vrefs = {corner.get("params", {}).get("vref") for corner in inputs.corners.values()}
    if len(vrefs) != 1 or None in vrefs:
        raise DatasheetError("the corners do not share one vref")
    facts = {"frequency": plain(inputs.antenna["ant_f"] / 1e6), "vraw_max": plain(vraw_max),
             "vdd_low": plain(min(vdd)), "vdd_high": plain(max(vdd)),
             "vreg_low": plain(vreg["min"]), "vreg_high": plain(vreg["max"]),
             "iload": plain(round(iload * 1e6, 6)), "vref": plain(vrefs.pop()), "cvreg": plain(CVREG_PF)}

    sources = {plot: run.source(row) for plot, (_, _, _, row, _) in WAVE_BENCHES.items()}
    text = document(inputs, facts, sources, pav)

    # plots, once the text has found every figure
    sweep_names = ", ".join(f"sweep_{corner}.csv" for corner in CORNERS)
    model_credit = f"model (make model): {args.sweeps}/{sweep_names}"
    plot_rails(inputs.sweeps, folder / "datasheet_rails.png", model_credit)
    plot_efficiency(inputs.sweeps, folder / "datasheet_efficiency.png", model_credit, vreg["min"])
    credits = {plot: f"{sources[plot]} at tt: bench {bench} of signoff run {args.config} ({args.run})"
               for plot, (bench, _, _, _, _) in WAVE_BENCHES.items()}
    plot_reset(inputs.waves["reset"], folder / "datasheet_reset.png", credits["reset"], sources["reset"])
    plot_onset(inputs.waves["onset"], folder / "datasheet_onset.png", credits["onset"], sources["onset"])

    output.write_text(text)


def document(inputs, facts, sources, pav):
    args, run = inputs.args, inputs.run
    vreg = run.row("vreg")
    text = []
    text.append("# daelix-rectifier datasheet\n")
    text.append(f"Written by `make datasheet` (`python3 -m daelix.datasheet`) from the sign-off run "
                f"`signoff run {args.config}` in {args.run}, the model's sweeps in {args.sweeps} "
                f"(`make model`), and the waveforms that its por and agreement benches wrote at tt. "
                f"Edit the generator, not this file.\n")

    # description
    text.append("## 1 Description\n")
    text.append(f"daelix-rectifier is the RF power front end of a passive UHF tag die in SKY130, working at "
                f"{facts['frequency']} MHz. A class-C MOS voltage multiplier of diode-connected native NMOS "
                f"turns the antenna's power into a raw rail (vraw) on the die's storage capacitor, and a "
                f"shunt limiter keeps vraw at or below {facts['vraw_max']} V. A series regulator makes the "
                f"tag's rail (vreg) of {facts['vreg_low']} to {facts['vreg_high']} V at {facts['iload']} uA "
                f"from {dbm(pav)} available, and a power-on reset holds the tag's logic (por_n) until "
                f"vreg is valid. With the RF off, a wafer tester forces vraw, unlocks test mode through a "
                f"serial sequence on two pins, reads vraw, vreg or ground on a probe pad and switches a test "
                f"load onto vreg.\n")
    text.append("The blocks are joined as shown below. The multiplier and the limiter are drawn in layout, "
                "and the bias, regulator, reset and test interface are schematics.\n")
    text.append("```\n" + DIAGRAM + "```\n")

    # pins
    text.append("## 2 Pins\n")
    text.append("The top cell `frontend` has the pins below, in the order of its subcircuit.\n")
    pins = ["| Pin | Type | Function |", "|---|---|---|"]
    for port in inputs.ports:
        kind, function = PINS[port]
        pins.append(f"| {port} | {kind} | {function.format(**facts)} |")
    text.append("\n".join(pins) + "\n")

    # operating conditions
    text.append("## 3 Operating conditions\n")
    text.append("The design is specified at the three corners below. A corner's vdd is the raw rail wherever "
                "a bench forces it, as the tester does in test mode, while benches fed by the antenna set "
                "their own raw rail.\n")
    corners = ["| Corner | Process | Resistors and capacitors | Temperature (C) | vdd (V) | vref (V) |",
               "|---|---|---|---|---|---|"]
    for name, corner in inputs.corners.items():
        passives = corner_text(corner, "res")
        corners.append(f"| {name} | {corner['process']} | {passives} | {corner['temp']:g} | "
                       f"{corner['vdd']:g} | {corner['params']['vref']:g} |")
    text.append("\n".join(corners) + "\n")
    text.append(f"The bench antenna is a Thevenin source behind a series resistor and an inductor of Q "
                f"{plain(inputs.antenna['ant_q'])}. It is conjugate-matched to the extracted core at the "
                f"typical corner at {dbm(inputs.antenna['ant_pmin_dbm'])} available and held fixed "
                f"over the corners. The tag's load on vreg is {facts['iload']} uA and {facts['cvreg']} pF, "
                f"with the logic's leakage, and every figure holds for that load.\n")

    # electrical characteristics
    text.append("## 4 Electrical characteristics\n")
    text.append("Every figure in this section comes from the sign-off run named at the top. Worst is the "
                "figure nearest its limit over the corners and conditions, Where names that corner and "
                "condition. Extracted core marks whole-circuit benches, which simulate the extracted "
                "multiplier and limiter with the other cells as schematics with estimated wire loads. "
                "Extracted marks a drawn block alone, schematic marks benches without a drawn block, model "
                "marks the Verilog-A model fitted at the corner, model against extracted core marks its "
                "comparison with the transistors, RTL marks the controller's bench in Icarus and routed "
                "layout marks the controller after the OpenROAD flow. Mismatch rows give the 3-sigma bounds "
                "of their samples.\n")
    text.append("### 4.1 Rows of the specification\n")
    text.append("The specification's rows are listed below.\n")
    text.append(row_table(run, inputs.locked) + "\n")
    text.append(f"model_agreement compares the settled raw rails at {dbm(pav)}, where the model's rail and the "
                "transistors' both sit on the limiter's clamp, and the model's clamp is fitted to the same "
                "extracted limiter, so its figure is small for that reason. The multiplier's own agreement is "
                "the design row model_held_current below.\n")
    text.append("regulator_stability opens the regulator's loop at the pass device's gate, which the amplifier "
                "loop and the compensation loop both pass through, and reads the loop gain from a voltage and "
                "a current injection there. Its figure is the worst of vraw at 1.3 V, the corner's vdd and "
                "1.95 V, with 10 pF and the logic's leakage on vreg.\n")
    text.append("### 4.2 Rows of the design\n")
    text.append("The design adds the rows below on device stress, the limiter's clamp, the reset's edges, "
                "load and power steps and the test interface.\n")
    text.append(row_table(run, inputs.own) + "\n")

    # typical characteristics
    text.append("## 5 Typical characteristics\n")
    text.append(f"The rails and the efficiency against available power come from the model, fitted at each "
                f"corner by `make model`. The efficiency is the tag's load power (vreg at {facts['iload']} uA) "
                f"over the available power, and it is given only where vreg holds {plain(vreg['min'])} V. The "
                f"multiplier's DC power into vraw, over the same available power, includes the shunt's current "
                f"and is given beside it. The table below gives the lowest available power that holds vreg at "
                f"{plain(vreg['min'])} V, the rails, the efficiency and the DC power into vraw at {dbm(pav)}, and "
                f"each corner's peak efficiency.\n")
    model = [f"| Corner | Lowest power for {plain(vreg['min'])} V (dBm) | vraw at {dbm(pav)} (V) | "
             f"vreg at {dbm(pav)} (V) | Efficiency at {dbm(pav)} (%) | DC power into vraw at {dbm(pav)} (%) | "
             f"Peak efficiency (%) | Peak at (dBm) |", "|---|---|---|---|---|---|---|---|"]
    for corner, sweep in inputs.sweeps.items():
        power = sweep["pav_dbm"]
        lowest = threshold_power(power, sweep["vreg_v"], vreg["min"])
        if lowest is None:
            lowest_text = "not reached in the sweep"
        elif lowest == power[0]:
            lowest_text = f"{number(lowest)} or less"
        else:
            lowest_text = number(lowest)
        efficiency = regulated(sweep, vreg["min"])
        if np.all(np.isnan(efficiency)):
            peak_text = "none, vreg never holds"
            peak_power = "n/a"
        else:
            peak = int(np.nanargmax(efficiency))
            peak_text, peak_power = number(efficiency[peak]), plain(power[peak])
        at_level = at_power(power, efficiency, pav)
        model.append(f"| {corner} | {lowest_text} | {number(at_power(power, sweep['vraw_v'], pav))} | "
                     f"{number(at_power(power, sweep['vreg_v'], pav))} | "
                     f"{'n/a' if np.isnan(at_level) else number(at_level)} | "
                     f"{number(at_power(power, sweep['dc_power_pct'], pav))} | {peak_text} | {peak_power} |")
    text.append("\n".join(model) + "\n")
    text.append(f"On transistors, with the extracted core at the typical corner, the efficiency row reads "
                f"{run.value('efficiency')} and the sensitivity row {run.value('sensitivity')}.\n")
    text.append("The model's multiplier is fitted over the rf amplitudes of the sensitivity and -6 dBm points, so "
                "its curves above about -6 dBm extrapolate the fit, and there its delivered current and "
                "efficiency read high against the extracted multiplier. The raw rail there sits on the limiter, "
                "whose fitted clamp does not depend on the multiplier.\n")
    text.append(figure_line(1, "datasheet_rails.png",
                            f"vraw (solid) and vreg (dashed) against available power at tt, ss_cold and ff_hot, "
                            f"from the model ({args.sweeps}/sweep_CORNER.csv, `make model`).") + "\n")
    text.append(figure_line(2, "datasheet_efficiency.png",
                            f"Efficiency (solid, where vreg holds {plain(vreg['min'])} V) and the multiplier's DC "
                            f"power into vraw, shunt included (dashed), over available power at tt, ss_cold and "
                            f"ff_hot, from the model "
                            f"({args.sweeps}/sweep_CORNER.csv, `make model`).") + "\n")

    # start-up and reset
    reset, onset = inputs.printed["reset"], inputs.printed["onset"]
    onset_row = run.row("onset_vreg_low")
    text.append("## 6 Start-up and power-on reset\n")
    text.append("The regulator's divider is fixed, so the regulator regulates while the reset is still "
                "asserted. The reset comparator compares a tap of that divider with vref, and its hysteresis "
                "comes from a second input device that its own output switches in. The reset stays asserted "
                "while vref_ok is low, and its vraw-level copy holds the level shifters and the test load "
                "off while vreg is low.\n")
    text.append(f"Over the corners the reset is released at {run.span('por_release')} and asserted again at "
                f"{run.span('por_reassertion')}, with a hysteresis of {run.span('por_hysteresis')}, on the "
                f"schematic. Over mismatch at the typical corner the release level lies within "
                f"{run.span('por_release_mismatch')} at 3 sigma. While vreg is low, por_n stays at or below "
                f"{run.quote('reset_while_low')}. After a raw-rail ramp vreg settles at "
                f"{run.span('startup_regulator')} and overshoots to at most {run.quote('vreg_overshoot')} from the "
                f"startup bench's soft source of 1 V/us behind 30 kohm. On a 1 us forced ramp vreg follows "
                f"vraw above 1.26 V after the reset's release (failing).\n")
    text.append(figure_line(3, "datasheet_reset.png",
                            f"por_n against vreg as the raw rail is ramped up and back down at tt, "
                            f"{sources['reset']} (bench por of the sign-off run). In this run the reset is "
                            f"released at {number(reset['vrise'])} V and asserted again at "
                            f"{number(reset['vfall'])} V.") + "\n")
    text.append(f"From RF onset at {dbm(pav)} with {facts['iload']} uA on vreg, every node starts "
                f"empty and the reset is asserted. Once vreg has reached {plain(run.row('onset_vreg_low')['min'])} "
                f"V it stays between {run.value('onset_vreg_low')} and {run.value('onset_vreg_high')} at "
                f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]} with {facts['cvreg']} pF on vreg. With no capacitance or "
                f"with 30 pF on vreg it falls below 1.14 V again at ss_cold, and with none the reset is "
                f"released twice. With fast transistors at -40 C it falls well below 1.14 V after the "
                f"reset's release while vraw is still rising, before it settles (failing). "
                f"{model_times(run)}\n")
    text.append(figure_line(4, "datasheet_onset.png",
                            f"vraw, vreg and por_n from RF onset at {dbm(pav)} and {facts['iload']} uA at "
                            f"tt, {sources['onset']} (the onset deck in bench agreement of the sign-off "
                            f"run). In this run vreg reaches {plain(onset_row['min'])} V after "
                            f"{number(onset['t_rail_us'])} us and the reset is released after "
                            f"{number(onset['t_por_us'])} us.") + "\n")

    # limiter
    text.append("## 7 Limiter and overdrive\n")
    text.append("The limiter senses vraw through a PMOS diode into a resistor pull-down and drives a wide NMOS "
                "shunt through two bias-free inverters on vraw, with a capacitor that carries a fast rise of "
                "vraw to the shunt. It needs no bias current, so it clamps from the first cycle of RF.\n")
    text.append(f"Fed by a current, the limiter clamps at {run.span('clamp_low_current')} at the low end of "
                f"its current range and {run.span('clamp_high_current')} at the high end over the corners "
                f"(clamp_low_current and clamp_high_current in section 4.2), and draws at most "
                f"{run.quote('limiter_tester_current')} when the tester forces the raw rail. From RF onset at "
                f"{dbm(run.row('vraw_limit')['at']['pav_dbm'])}, in a run that lasts until the raw rail has "
                f"settled on the clamp, the raw rail peaks at {run.quote('vraw_limit')}, the rf pad at {run.quote('rf_peak')} and the largest voltage "
                f"across a multiplier device at {run.quote('device_stress')}.\n")
    text.append(f"A step of available power while the tag runs sets the limiter's hardest case. After the "
                f"step from {dbm(pav)}, with the raw rail started 0.1 V below the corner's clamp at 1 uA, it "
                f"peaks at {run.quote('vraw_step_limit')}, and the limiter "
                f"alone on the storage capacitor peaks at {run.quote('limstep_peak')} after a current step. "
                f"Device stress after the step reaches {run.quote('step_device_stress')}.\n")

    # reader's field
    text.append("## 8 Reader's field\n")
    text.append("A reader talks to its tags by dropping its carrier (EPC UHF Gen2, ISO/IEC 18000-63: lows of "
                "80 to 100% depth, 2 to 13 us wide, with edges down to nanoseconds). Through a low the raw rail "
                "carries the load, the front end's own draw and the multiplier's reverse leakage on its storage "
                "alone, and on the carrier's return the multiplier charges it at up to a few milliamperes.\n")
    text.append(f"The sign-off run puts one 100% low of 2 us with 20 ns edges into a settled tag with "
                f"{facts['iload']} uA on vreg (bench reader). From the low to the end of the run vreg stays "
                f"above {run.quote('reader_vreg_low')} and below {run.quote('reader_vreg_high')}, and por_n "
                f"over vreg stays above {run.quote('reader_reset')}, where a reset reads below one half. At "
                f"+10 dBm the raw rail peaks at {run.quote('reader_vraw')} and the largest voltage across a "
                f"multiplier device at {run.quote('reader_device_stress')}.\n")
    ride = inputs.ride
    table = ["| Corner | Low (us) | Depth | Available (dBm) | Highest vraw (V) | Lowest vreg (V) | "
             "Highest vreg (V) | Reset held | Result |", "|---|---|---|---|---|---|---|---|---|"]
    for row in ride:
        table.append(f"| {row['corner']} | {row['pw_us']} | {row['depth']} | {row['pav_dbm']} | "
                     f"{row['vraw_max_v'] or 'n/a'} | {row['vreg_min_v'] or 'n/a'} | {row['vreg_max_v'] or 'n/a'} | "
                     f"{row['reset_held'] or 'n/a'} | {row['status']} |")
    text.append(f"The longest low at Tari 6.25 us (3.3 us) and the longest at Tari 25 us (13.1 us, which also "
                f"stands for the 12.5 us delimiter) are run outside CI by `make reader` at 90% depth, where "
                f"the carrier keeps a hundredth of its power. The table below is {args.ridethrough}, written "
                f"by python3 -m daelix.ridethrough from those runs on commit {inputs.ride_source}, and lists "
                f"every case, failures included.\n")
    text.append("\n".join(table) + "\n")

    # test mode
    controller = inputs.controller
    liberty_volts, liberty_name = inputs.liberty
    text.append("## 9 Test mode\n")
    text.append(f"Test mode is entered with the RF off and the raw rail forced by the tester. After por_n rises "
                f"and at least {controller['idle']} idle clocks, the controller shifts test_data in on each "
                f"rising edge of test_clk, most significant bit first, and the {controller['key_bits']}-bit "
                f"key {controller['key']} (hex) enters test mode. Each command that follows is a start bit "
                f"(high) followed by sel[1], sel[0] and load_en, and idle zeros between commands keep the "
                f"decoder in step. Only por_n leaves test mode. The reset is asserted asynchronously and "
                f"released through a synchroniser of {controller['sync']} flip-flops on test_clk.\n")
    text.append("The probe channels are selected as follows.\n")
    channels = ["| sel | Probe channel |", "|---|---|"]
    channels += [f"| {code} | {channel} |" for code, channel in controller["channels"]]
    text.append("\n".join(channels) + "\n")
    text.append(f"Into the tester's load the probe reads the raw rail within {run.quote('probe_accuracy')} and "
                f"vreg within {run.quote('probe_vreg_err')}. The vreg channel is buffered from vraw, so vreg "
                f"stays between {run.value('probe_vreg_low')} and {run.value('probe_vreg_high')} while it is read "
                f"and por_n stays at or above {run.quote('probe_reset')}. The test load draws "
                f"{run.span('test_load_on')} when on, and {run.quote('test_load_off')} when off again. Over "
                f"mismatch the load reads {run.span('test_load_mismatch')} at 3 sigma.\n")
    text.append(f"The controller runs from vreg, {facts['vreg_low']} to {facts['vreg_high']} V, below the "
                f"{plain(liberty_volts)} V of the slowest Liberty of sky130_fd_sc_hd ({liberty_name}). In the "
                f"transistor benches it runs as RTL in a co-simulation. Its self-checking bench reports "
                f"{run.value('logic_bench')} failed checks and {run.value('logic_reset')} unknown outputs "
                f"after reset in Icarus.\n")
    text.append(f"The controller is placed and routed by the stock OpenROAD flow on sky130hd (flow/run.sh, "
                f"`make testmode`) and timed on the routed design at {liberty_name} and the fastest "
                f"low-voltage Liberty with a 5% derate. The 1 us period of test_clk leaves a worst setup slack "
                f"of {run.value('logic_setup_slack')}, the worst hold slack is {run.value('logic_hold_slack')}, "
                f"and the routed design has {run.value('logic_route')} routing and antenna violations. The kit "
                f"has no Liberty of sky130_fd_sc_hd below {plain(liberty_volts)} V, so the range of vreg is not "
                f"timed. The setup slack at {plain(liberty_volts)} V is the margin that must cover the slower "
                f"cells at {facts['vreg_low']} V.\n")

    # layout
    text.append("## 10 Layout\n")
    text.append("The multiplier and the limiter are drawn by one Magic Tcl script each with the kit's device "
                "generators. Each is checked alone by its own configuration (DRC, LVS and capacitance-only "
                "extraction), and every whole-circuit row simulates their extracted netlists. The pictures "
                "were written by layout/snapshot.py (`make layout`) from the scripts' GDS.\n")
    text.append(figure_line(5, "multiplier_layout.png", "Multiplier layout, from its GDS.") + "\n")
    text.append(figure_line(6, "limiter_layout.png", "Limiter layout, from its GDS.") + "\n")

    # limits not met
    text.append("## 11 Limits not met\n")
    text.append(f"The items below are missed in the run or not built yet, and stand in {args.pending} with "
                f"their best figures.\n")
    pending = ["| Item | Best figure or state |", "|---|---|"]
    pending += [f"| {key} | {reason} |" for key, reason in inputs.pending]
    text.append("\n".join(pending) + "\n")
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet and plots from a sign-off run and model sweeps.")
    parser.add_argument("config", help="the configuration that was run, such as signoff/frontend.toml")
    parser.add_argument("--run", default="build/signoff/frontend", help="the run's folder")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--sweeps", default="build/model", help="folder of sweep_CORNER.csv")
    parser.add_argument("--antenna", default="benches/antenna.spice")
    parser.add_argument("--top", default="spice/frontend.spice")
    parser.add_argument("--controller", default="rtl/testmode.sv")
    parser.add_argument("--ridethrough", default="doc/ridethrough.csv", help="table of make reader")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        if not args.pdk_root:
            raise DatasheetError("PDK_ROOT is not set, so the Liberty files cannot be found")
        inputs = Inputs(args)
        write(inputs, args.output)
    except (DatasheetError, results.ResultsError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
