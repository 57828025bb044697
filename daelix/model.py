# ==============================================================================
# model.py : model benches, onset, agreement and power sweep
# ==============================================================================

import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daelix.fit import (MAX_STEP, ROOT, FitError, control, crossing, environment_setup, fit_all, model_cards,
                        read_values, run, simulate)
from daelix.search import PERIOD, controller_copy, resolve_includes, watts
from daelix.settle import Unsettled, average, extrapolate

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

PAV_DBM = -6.0
ILOAD = 3e-6                # A
VRAIL = 1.14                # V, regulated rail reached
VRELEASE = 0.6              # V on por_n, as in the onset deck
ONSET_STOP = 12e-6          # s of the model from RF onset
AGREEMENT_STOP = 14e-6      # s of the model from RF onset, settled on the clamp
SETTLED_STOP = 2.5e-6       # s of the transistors from near the operating point
SETTLED_SPAN = 1e-6         # s, tail of that run, which has settled within 1.5 us
ONSET_DECK = ROOT / "benches" / "onset.spice"
ONSET_FIGURES = ("t_rail_us", "t_por_us", "vreg_max", "vreg_min", "vraw_max")
SETTLE_SPAN = 2e-6          # s, tail that the settled rail is taken from
IPRE = 45e-6                # A, about the pumps' current at -6 dBm, as in the rf deck

HELD_DBM = -10.0
HELD_RAIL = 1.2             # V
HELD_STOP = 1.5e-6          # s
HELD_WINDOW = 200 * PERIOD
HELD_DRIFT = 0.01           # share between the last two windows

SWEEP_DBM = np.arange(-25, 11, 1.0)
SWEEP_STEP = 6e-6           # s at each level
SWEEP_ATTEMPTS = 30         # runs at one level before it counts as unsettled
SWEEP_HEADER = ("pav_dbm", "vraw_v", "vreg_v", "idc_ua", "dc_power_pct", "efficiency_pct")

CARDS = "model_cards.spice"
ANTENNA = ROOT / "benches" / "antenna.spice"


@dataclass
class Onset:
    t_rail: float
    t_por: float
    vraw: float             # settled, V


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def die_lines(vref, load=ILOAD):
    """Storage, reference and tag load, as in the onset deck."""
    return [
        "cstore  vraw      0         20p",
        f"vref    vref_src  0         {vref}",
        "rref    vref_src  vref_die  10k",
        "cvreg   vreg      0         10p",
        f"bload   vreg      0         i = {load} * tanh(max(v(vreg), 0) / 0.05)",
    ]


def model_deck(setup, name, pav_dbm, stop, vectors, blocks=None, uic=True):
    """The model behind the antenna, as the front end or as the given blocks."""
    lines = [
        f"* model {name}",
        f".include {setup.folder / CARDS}",
        f".include {ROOT / 'spice' / 'frontend_model.spice'}",
        f".include {ANTENNA}",
        f".param pav_dbm = {pav_dbm}",
        ".option reltol=1e-4",
        "xant    rf        0         antenna",
    ] + (blocks or ["xdut    rf 0 vraw vreg vref_die por_n frontend_model"]) + die_lines(setup.vref)
    analysis = f"tran 1p {stop:.6g} 0 {MAX_STEP}" + (" uic" if uic else "")
    return "\n".join(lines + control(vectors, analysis, name))


def transistor_lines(setup, name, vok):
    """Whole circuit behind the antenna at -6 dBm, as in the rf deck."""
    logic = controller_copy(setup.folder)
    return [
        f"* transistors {name}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice' / 'frontend.spice'}",
        f".include {logic}",
        f".include {ANTENNA}",
        f".param pav_dbm = {PAV_DBM}",
        f".param iload   = {ILOAD}",
        ".option reltol=1e-3",
        ".option rshunt=1e15 method=gear",
        "xant    rf  0  antenna",
        "xdut    rf  0  vraw  vreg  vref_die  vref_ok  por_n  test_clk  test_data  probe  sel0  sel1  load_en  frontend",
        "xlogic  vreg  0  por_n  test_clk  test_data  sel0  sel1  load_en  logic",
        f"vok     ok_src  0  {vok}",
        "rok     ok_src  vref_ok  10k",
        "rclk    test_clk   0  50",
        "rdata   test_data  0  50",
        "rprobe  probe  0  1meg",
        "cprobe  probe  0  10p",
    ] + die_lines(setup.vref)


def onset_deck(setup):
    """The onset bench's deck on the corner's netlist: the whole circuit from
    RF onset at -6 dBm for 8 us, which echoes its figures and writes onset.txt."""
    text = ONSET_DECK.read_text()
    logic = controller_copy(setup.folder)
    text, count = re.subn(r"^\.include\s+logic\.spice\s*$", f".include {logic}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise FitError(f"{ONSET_DECK} does not include logic.spice once")
    return "\n".join(["* onset deck on the corner's netlist", f".include {setup.header}",
                      f".include {setup.netlist}", resolve_includes(text, ONSET_DECK.parent)])


def settled_deck(setup, name, stop=SETTLED_STOP):
    """Whole circuit at -6 dBm started near its operating point, as the rf
    deck: a current about that of the pumps holds vraw on the limiter in the
    operating point and fades as the antenna rings up, and the reset is held
    by vref_ok for the first 0.2 us."""
    lines = transistor_lines(setup, name, "pwl(0 0 200n 0 210n 1.2)")
    lines.append(f"ipre    0  vraw  pwl(0 {IPRE} 20n 0)")
    return "\n".join(lines + control(["v(vraw)", "v(vreg)", "v(por_n)"],
                                     f"tran {MAX_STEP} {stop:.6g} 0 {MAX_STEP}", name))


def held_deck(setup, name, model):
    """Multiplier behind the antenna at -10 dBm into a held 1.2 V."""
    if model:
        head = [f".include {setup.folder / CARDS}", "nmult   rf  vraw  0  multiplier_fit"]
    else:
        head = [f".include {setup.header}", f".include {setup.netlist}", "xmult   rf  vraw  0  multiplier"]
    lines = [f"* held rail {name}"] + head + [
        f".include {ANTENNA}",
        f".param pav_dbm = {HELD_DBM}",
        ".option reltol=1e-4",
        "xant    rf     0     antenna",
        f"vforce  force  0     {HELD_RAIL}",
        "rforce  force  vraw  1",
    ]
    return "\n".join(lines + control(["i(vforce)"], f"tran 1p {HELD_STOP:.6g} 0 {MAX_STEP}", name))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def onset_figures(time, waves, settle=True, bounded=False, report=None):
    """Times to the rail and to release, and the settled raw rail.

    With bounded, an edge that the run never reaches is given as the run's
    length, a lower bound that fails the 10 us rows, so that a slow start-up
    prints a failing figure rather than none."""
    times = {}
    for key, wave, level, what in (("t_rail", "vreg", VRAIL, f"vreg never reached {VRAIL} V"),
                                   ("t_por", "por_n", VRELEASE, "the reset was never released")):
        times[key] = crossing(time, waves[wave], level, rising=True)
        if times[key] is None:
            if not bounded:
                raise FitError(f"{what} in {time[-1] * 1e6:.1f} us")
            times[key] = time[-1]
            if report:
                report(f"{what} in the {time[-1] * 1e6:.1f} us run, so {key}_us is the run's length, "
                       f"a lower bound")
    vraw = math.nan
    if settle:
        try:
            vraw = extrapolate(time, waves["vraw"], SETTLE_SPAN).final
        except Unsettled as error:
            raise FitError(f"vraw has not settled: {error}") from None
    return Onset(times["t_rail"], times["t_por"], vraw)


def run_model_onset(setup, stop=ONSET_STOP, settle=True, bounded=False, report=None):
    columns = {"vraw": "v(vraw)", "vreg": "v(vreg)", "por_n": "v(por_n)"}
    time, waves = run(setup.folder, "model_onset",
                      model_deck(setup, "model_onset", PAV_DBM, stop, list(columns.values())), columns, stop=stop)
    return onset_figures(time, waves, settle, bounded, report)


def run_transistor_onset(setup):
    """The onset deck's figures, and the transistors' onset times and settled
    raw rail, the last from the run started near the operating point."""
    log = simulate(setup.folder, "onset", onset_deck(setup))
    figures = read_values(log, ONSET_FIGURES)
    columns = {"vraw": "v(vraw)", "vreg": "v(vreg)", "por_n": "v(por_n)"}
    time, waves = run(setup.folder, "transistor_settled", settled_deck(setup, "transistor_settled"), columns,
                      stop=SETTLED_STOP)
    try:
        vraw = extrapolate(time, waves["vraw"], SETTLED_SPAN).final
    except Unsettled as error:
        raise FitError(f"vraw has not settled: {error}") from None
    return Onset(figures["t_rail_us"] * 1e-6, figures["t_por_us"] * 1e-6, vraw), figures


def held_current(setup, model):
    name = "held_model" if model else "held_transistors"
    time, waves = run(setup.folder, name, held_deck(setup, name, model), {"current": "i(vforce)"},
                      stop=HELD_STOP)
    last = average(time, waves["current"], HELD_STOP - HELD_WINDOW, HELD_STOP)
    before = average(time, waves["current"], HELD_STOP - 2 * HELD_WINDOW, HELD_STOP - HELD_WINDOW)
    if not last > 0 or abs(last - before) > HELD_DRIFT * abs(last):
        raise FitError(f"{name}: current {last:.4g} A against {before:.4g} A a window earlier has not settled")
    return last


def percent_error(model, reference):
    return 100 * abs(model - reference) / abs(reference)


# ------------------------------------------------------------------------------
# Power sweep
# ------------------------------------------------------------------------------

def sweep_deck(setup, name, level, vraw, vreg):
    """Model at one level, started from the previous level's rails."""

    # The blocks are placed one by one, so that the multiplier's output current
    # passes a 0 V source. Without uic the regulator's and the reset's states
    # start at their operating points.
    blocks = [
        "nmult   rf    vmult  0           multiplier_fit",
        "vout    vmult vraw   0",
        "nlim    vraw  0                  limiter_fit",
        "xstore  vraw  0                  storage_fit",
        "nreg    vraw  vreg   vref_die  0 regulator_fit",
        "npor    vreg  vref_die  por_n  0 por_fit",
        f".ic v(vraw)={vraw:.6f} v(vreg)={vreg:.6f}",
    ]
    return model_deck(setup, name, level, SWEEP_STEP, ["v(vraw)", "v(vreg)", "i(vout)"], blocks=blocks, uic=False)


def restart(time, wave):
    """Start of the next run at a level: the tail's geometric limit where it
    has one, since near the turn-on level the 120 pF storage settles over
    hundreds of microseconds, else the last sample."""
    try:
        return max(extrapolate(time, wave, SETTLE_SPAN, max_correction=math.inf).final, 0.0)
    except Unsettled:
        return wave[-1]


def sweep_level(setup, index, level, vraw, vreg):
    columns = {"vraw": "v(vraw)", "vreg": "v(vreg)", "idc": "i(vout)"}
    for attempt in range(SWEEP_ATTEMPTS):
        name = f"sweep{index}"
        time, waves = run(setup.folder, name, sweep_deck(setup, name, level, vraw, vreg), columns, stop=SWEEP_STEP)
        try:
            settled = {key: extrapolate(time, wave, SETTLE_SPAN).final for key, wave in waves.items()}
            return settled
        except Unsettled as error:
            reason = error
        vraw, vreg = restart(time, waves["vraw"]), restart(time, waves["vreg"])
    raise FitError(f"the model has not settled at {level:+.0f} dBm after {SWEEP_ATTEMPTS} runs: {reason}")


def sweep_rows(setup, levels=SWEEP_DBM, report=None):
    rows = []
    for index, level in enumerate(levels):
        # start from the rails of the last level, moved on along the last step
        if index == 0:
            vraw = vreg = 0.0
        elif index == 1:
            vraw, vreg = rows[-1][1:3]
        else:
            vraw, vreg = (max(2 * now - before, 0.0) for now, before in zip(rows[-1][1:3], rows[-2][1:3]))
        settled = sweep_level(setup, index, level, vraw, vreg)
        vraw, vreg = settled["vraw"], settled["vreg"]
        rows.append(sweep_row(level, vraw, vreg, settled["idc"]))
        if report:
            report(f"{level:+.0f} dBm: vraw {vraw:.4f} V, vreg {vreg:.4f} V, idc {settled['idc'] * 1e6:.3f} uA")
    return rows


def sweep_row(level, vraw, vreg, idc):
    """One level of the sweep. The efficiency is the tag's load power over the
    available power. The multiplier's DC power into vraw includes the shunt's
    current and is given beside it."""
    available = watts(level)
    load = ILOAD * math.tanh(max(vreg, 0.0) / 0.05)
    return (level, vraw, vreg, idc * 1e6, 100 * vraw * idc / available, 100 * vreg * load / available)


def lowest_level(rows, vreg=VRAIL):
    """Available power at which vreg first reaches its level, interpolated in dBm."""
    for before, after in zip(rows, rows[1:]):
        if before[2] < vreg <= after[2]:
            return before[0] + (vreg - before[2]) * (after[0] - before[0]) / (after[2] - before[2])
    raise FitError(f"vreg does not pass {vreg} V in the sweep")


def write_sweep(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(SWEEP_HEADER)
        for row in rows:
            writer.writerow([f"{row[0]:.0f}", f"{row[1]:.4f}", f"{row[2]:.4f}", f"{row[3]:.4f}", f"{row[4]:.3f}",
                             f"{row[5]:.4f}"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def fitted_setup(report):
    setup = environment_setup()
    (setup.folder / CARDS).write_text(model_cards(fit_all(setup, report=report)))
    return setup


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.model",
                                     description="Fit the model at the signoff corner, then run one model bench.")
    parser.add_argument("bench", choices=("onset", "agreement", "sweep"))
    parser.add_argument("--output", help="sweep: CSV file to write (default build/model/sweep_CORNER.csv)")
    args = parser.parse_args(argv)

    def report(text):
        print(text, file=sys.stderr)

    try:
        setup = fitted_setup(report)
        if args.bench == "onset":
            onset = run_model_onset(setup, settle=False, bounded=True, report=report)
            figures = {"t_rail_us": onset.t_rail * 1e6, "t_por_us": onset.t_por * 1e6}
        elif args.bench == "agreement":
            model = run_model_onset(setup, stop=AGREEMENT_STOP)
            transistors, onset = run_transistor_onset(setup)
            report(f"model: vraw {model.vraw:.4f} V, rail {model.t_rail * 1e6:.3f} us, "
                   f"release {model.t_por * 1e6:.3f} us")
            report(f"transistors: vraw {transistors.vraw:.4f} V, rail {transistors.t_rail * 1e6:.3f} us, "
                   f"release {transistors.t_por * 1e6:.3f} us")
            held_model, held_transistors = held_current(setup, True), held_current(setup, False)
            report(f"held rail at {HELD_DBM} dBm: model {held_model * 1e6:.3f} uA, "
                   f"transistors {held_transistors * 1e6:.3f} uA")
            figures = {
                "vraw_err_pct": percent_error(model.vraw, transistors.vraw),
                "idc_err_pct": percent_error(held_model, held_transistors),
                "t_rail_err_us": abs(model.t_rail - transistors.t_rail) * 1e6,
                "t_por_err_us": abs(model.t_por - transistors.t_por) * 1e6,
                **onset,
            }
        else:
            corner = os.environ.get("SIGNOFF_CORNER")
            if not (args.output or corner):
                raise FitError("no output file and no SIGNOFF_CORNER")
            output = Path(args.output or ROOT / "build" / "model" / f"sweep_{corner}.csv")
            rows = sweep_rows(setup, report=report)
            write_sweep(rows, output)
            report(f"wrote {output}")
            figures = {"points": len(rows), "pmin_dbm": lowest_level(rows)}
    except (FitError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
