# ==============================================================================
# results.py : results table of a sign-off run for the README
# ==============================================================================

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
NETLISTS = {"layout": "extracted", "configured": "extracted", "schematic": "schematic", "model": "model"}

# Benches whose netlist signoff cannot name. The whole-circuit benches run the
# extracted blocks with the other cells as schematics, which signoff reports
# as schematic.
BENCH_SOURCES = {
    "rf":         "extracted core",
    "overdrive":  "extracted core",
    "overstep":   "extracted core",
    "efficiency": "extracted core",
    "testmode":   "extracted core",
    "reader":     "extracted core",
    "logic_sim":  "RTL",
    "logic_flow": "routed layout",
    "model":      "model",
    "agreement":  "model against extracted core",
}

# Figures that a bench prints from the transistors alone: the agreement runs
# the onset deck on the extracted core and passes its figures on.
FIGURE_SOURCES = {
    "agreement.vreg_max": "extracted core",
    "agreement.vreg_min": "extracted core",
}


class ResultsError(Exception):
    """A report or configuration could not be read."""


# ------------------------------------------------------------------------------
# Rows and their limits
# ------------------------------------------------------------------------------

def read_entries(config, key):
    """Every [[key]] entry of a configuration and the files it includes, in order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from error
    entries = []
    for name in includes(data):
        entries += read_entries(Path(name), key)
    entries += data.get(key, [])
    return entries


def includes(data):
    include = data.get("include", [])
    return [include] if isinstance(include, str) else include


def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    return read_entries(config, "spec")


def distance(value, low, high):
    """Distance to the nearer bound, negative outside the limits."""
    inside = []
    if low is not None:
        inside.append(value - low)
    if high is not None:
        inside.append(high - value)
    return min(inside)


def margin(value, low, high):
    """Distance to the nearer bound, as a share of the window or of a lone bound."""
    if low is not None and high is not None:
        return distance(value, low, high) / (high - low)
    bound = low if low is not None else high
    if bound == 0:
        return None
    return distance(value, low, high) / abs(bound)


def worst(values, low, high):
    # A row's margin is its distance over a fixed window, so both give one order.
    return min(values, key=lambda value: distance(value, low, high))


# ------------------------------------------------------------------------------
# Figures of the run
# ------------------------------------------------------------------------------

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing, so the run left no figures")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected columns {reader.fieldnames}")
        found = {}
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise ResultsError(f"{path}: cannot read the value '{record['value']}'") from error
            corner = record["where"].split()[0].rstrip(",") if record["where"].strip() else ""
            entry = found.setdefault(record["row"], {"unit": record["unit"], "netlists": set(), "corners": {}})
            entry["corners"].setdefault(corner, []).append(value)
            entry["netlists"].add(NETLISTS.get(record["netlist"], record["netlist"]))
    return found


def read_status(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise ResultsError(f"{path} holds no spec check")
    status = {}
    for item in spec.get("items", []):
        status[item["name"]] = "open" if item["status"] == "fail" and item.get("pending") else item["status"]
    return status, report.get("verdict")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def source(row, netlists):
    """Netlist behind a row's figures, as the tables name it."""
    figure = row.get("figure", "")
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    return BENCH_SOURCES.get(figure.split(".")[0], ", ".join(sorted(netlists)))


def table(rows, values, status):
    lines = ["| Row | tt | ss_cold | ff_hot | Limit | Netlist | Worst margin | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        low, high = row.get("min"), row.get("max")
        found = values.get(name)
        if found is None:
            lines.append(f"| {name} | | | | {limit_text(row)} | | | {status.get(name, 'no figure')} |")
            continue
        cells, margins = [], []
        for corner in CORNERS:
            figures = found["corners"].get(corner)
            if not figures:
                cells.append("")
                continue
            value = worst(figures, low, high)
            cells.append(number(value))
            share = margin(value, low, high)
            if share is not None:
                margins.append(share)
        unit = f" ({found['unit']})" if found["unit"] else ""
        samples = f", 3 sigma of {row['samples']}" if row.get("samples") else ""
        share = f"{100 * min(margins):.0f}%" if margins else "n/a"
        kind = " (stretch)" if row.get("stretch") else ""
        netlist = source(row, found["netlists"])
        lines.append(f"| {name}{unit}{samples} | {' | '.join(cells)} | {limit_text(row)} | {netlist} | "
                     f"{share} | {status.get(name, 'not judged')}{kind} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of a signoff run, with margins.")
    parser.add_argument("config", help="the configuration that was run, such as signoff/frontend.toml")
    parser.add_argument("--run", help="the run's folder (default build/signoff/NAME)")
    args = parser.parse_args(argv)
    folder = Path(args.run or Path("build/signoff") / Path(args.config).stem)
    try:
        rows = read_rows(args.config)
        values = read_values(folder / "spec" / "values.csv")
        status, verdict = read_status(folder / "report.json")
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"Verdict of the run: SIGNOFF {verdict}\n")
    print(table(rows, values, status), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
