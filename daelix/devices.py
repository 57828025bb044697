# ==============================================================================
# devices.py : multiplier diode characterisation by ngspice
# ==============================================================================

import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Candidate diode devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    lengths: tuple
    widths: tuple
    rating: float


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", (0.15, 0.25, 0.35, 0.5),
                            (0.42, 1, 2, 3, 5, 7, 10, 15, 20), 1.95),
    # The kit bins the native device only up to L 0.908 um.
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", (0.5, 0.6, 0.8, 0.9),
                            (0.42, 1, 2, 3, 5, 7, 10, 15, 20), 3.6),
}

FREQUENCY = 915e6
DIFFUSION = 0.29             # um, drain and source extension beyond the gate
SWEEP = (-2.0, 1.2, 0.01)    # V, diode voltage sweep
BODY = tuple(round(0.1 * k, 1) for k in range(14))   # V, source above bulk
CAP_BIAS = tuple(round(-2.0 + 0.1 * k, 1) for k in range(33))
FIT_TOP = 0.9                # V, highest gate voltage of the fit
FIT_FLOOR = 0.25             # fraction of sqrt(Id) at FIT_TOP where the fit starts


@dataclass
class Fit:
    device: str
    w: float
    l: float
    kd: float                                # A/V^2, mu Cox
    vt: float                                # V
    voltage: np.ndarray = field(repr=False)  # diode voltage grid
    current: np.ndarray = field(repr=False)  # diode current, bulk on the lower terminal
    body: dict = field(repr=False, default_factory=dict)   # Vsb -> vt
    cap_bias: np.ndarray = field(repr=False, default=None)
    cap: np.ndarray = field(repr=False, default=None)      # F, anode to cathode

    def vt_at(self, vsb):
        keys = np.array(sorted(self.body))
        return float(np.interp(vsb, keys, [self.body[k] for k in keys]))

    def cap_effective(self, vbias, vrf):
        """Fundamental capacitance of the diode over one RF cycle."""
        theta = np.linspace(0, 2 * math.pi, 721)
        c = np.interp(vbias + vrf * np.cos(theta), self.cap_bias, self.cap)
        return float(np.trapezoid(c * np.sin(theta) ** 2, theta) / math.pi)

    def reverse_current(self, vbias, vrf):
        """Cycle average of the simulated current while the diode is reverse biased."""
        theta = np.linspace(0, 2 * math.pi, 721)
        v = vbias + vrf * np.cos(theta)
        i = np.where(v < 0, -np.interp(v, self.voltage, self.current), 0.0)
        return float(np.trapezoid(i, theta) / (2 * math.pi))


# ------------------------------------------------------------------------------
# Square-law fit
# ------------------------------------------------------------------------------

def fit_square_law(vgs, ids, w, l, top=FIT_TOP, floor=FIT_FLOOR):
    """Kd and vt from a straight line through sqrt(Id) against Vgs."""
    vgs = np.asarray(vgs, dtype=float)
    root = np.sqrt(np.clip(np.asarray(ids, dtype=float), 0, None))
    peak = np.interp(top, vgs, root)
    if not peak > 0:
        raise ValueError(f"no conduction up to {top} V")
    window = (vgs <= top + 1e-9) & (root >= floor * peak)
    if window.sum() < 5:
        raise ValueError("too few points in the conduction range")
    slope, intercept = np.polyfit(vgs[window], root[window], 1)
    return 2 * slope ** 2 * l / w, -intercept / slope


def vt_shift(vgs, ids_zero, ids_body, vt0):
    """Gate voltage shift from body bias at a fixed forward current."""
    # A native device has vt0 below zero, where a diode sweep reads reverse current,
    # so the reference point stays at a forward voltage.
    reference = max(vt0, 0.0) + 0.15
    forward = vgs > 0
    target = np.interp(reference, vgs, ids_zero)
    rising = np.maximum.accumulate(ids_body[forward])
    return float(np.interp(target, rising, vgs[forward])) - reference


# ------------------------------------------------------------------------------
# ngspice deck
# ------------------------------------------------------------------------------

def sizes_of(device):
    return [(w, l) for l in device.lengths for w in device.widths]


def junction(w):
    return f"ad={w * DIFFUSION:.4g} as={w * DIFFUSION:.4g} pd={2 * (w + DIFFUSION):.4g} ps={2 * (w + DIFFUSION):.4g}"


def write_deck(device, sizes, folder, corner="tt"):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"diode characterisation of {device.name}",
             f".lib {lib} {corner}",
             ".option num_threads=1",
             "Vg g 0 0 ac 1",
             "Vb b 0 0"]
    # Forward copies have the bulk on the source. Reverse copies put gate, source and
    # bulk on the anode, so a negative sweep reads channel leakage, not a forward junction.
    for k, (w, l) in enumerate(sizes):
        model = f"sky130_fd_pr__{device.name} W={w} L={l} nf=1 {junction(w)} nrd={DIFFUSION / w:.4g} nrs={DIFFUSION / w:.4g}"
        lines.append(f"Vm{k} g d{k} 0")
        lines.append(f"X{k} d{k} d{k} 0 b {model}")
        lines.append(f"Vr{k} g r{k} 0")
        lines.append(f"XR{k} 0 r{k} r{k} r{k} {model}")
    currents = " ".join(f"i(Vm{k})" for k in range(len(sizes)))
    reverse = " ".join(f"i(Vr{k})" for k in range(len(sizes)))
    start, stop, step = SWEEP
    lines += [".control", "set wr_singlescale", "set noaskquit"]
    for vsb in BODY:
        lines += [f"alter Vb dc = {-vsb}",
                  f"dc Vg {start} {stop} {step}",
                  f"wrdata dc_{vsb:.1f}.txt {currents}"]
        if vsb == 0:
            lines.append(f"wrdata reverse.txt {reverse}")
    lines.append("alter Vb dc = 0")
    lines += [f"foreach v {' '.join(str(v) for v in CAP_BIAS)}",
              "alter Vg dc = $v",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let c = vector({len(sizes)})"]
    for k in range(len(sizes)):
        lines += ["if $v < 0",
                  f"let c[{k}] = imag(i(Vr{k}))/(2*pi*{FREQUENCY})",
                  "else",
                  f"let c[{k}] = imag(i(Vm{k}))/(2*pi*{FREQUENCY})",
                  "end"]
    lines += ["echo cap $v $&c", "end", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{device.name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=1200)
    (deck.parent / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {deck}, see ngspice.log there")
    return result.stdout


def read_caps(stdout, count):
    bias, rows = [], []
    for line in stdout.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0] == "cap":
            bias.append(float(parts[1]))
            rows.append([float(value) for value in parts[2:]])
    rows = np.array(rows)
    if rows.ndim != 2 or rows.shape != (len(CAP_BIAS), count):
        raise RuntimeError("capacitance sweep incomplete in the ngspice output")
    return np.array(bias), rows


def characterise(device, folder, sizes=None, corner="tt"):
    sizes = sizes or sizes_of(device)
    deck = write_deck(device, sizes, Path(folder), corner)
    stdout = run_deck(deck)
    cap_bias, caps = read_caps(stdout, len(sizes))

    sweeps = {}
    for vsb in BODY:
        data = np.loadtxt(deck.parent / f"dc_{vsb:.1f}.txt", ndmin=2)
        if data.shape[1] != len(sizes) + 1:
            raise RuntimeError(f"dc_{vsb:.1f}.txt has {data.shape[1]} columns")
        sweeps[vsb] = data

    reverse = np.loadtxt(deck.parent / "reverse.txt", ndmin=2)
    if reverse.shape != sweeps[0.0].shape:
        raise RuntimeError("reverse.txt does not match the forward sweep")

    fits = []
    for k, (w, l) in enumerate(sizes):
        vgs = sweeps[0.0][:, 0]
        ids = sweeps[0.0][:, k + 1]
        kd, vt = fit_square_law(vgs, ids, w, l)
        body = {vsb: vt + vt_shift(vgs, ids, sweeps[vsb][:, k + 1], vt) for vsb in BODY}
        both = np.where(vgs < 0, reverse[:, k + 1], ids)
        fits.append(Fit(device.name, w, l, kd, vt, vgs, both, body, cap_bias, caps[:, k]))
    return fits
