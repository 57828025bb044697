# ==============================================================================
# sizing.py : class-C square-law sizing of the voltage multiplier
# ==============================================================================
"""Square-law class-C model of the MOS voltage multiplier.

The model is that of "Modeling and Design of CMOS UHF Voltage Multiplier for
RFID in an EEPROM Compatible Process" (Bergeret et al.), Section II. Two
departures are deliberate. The first harmonic is the integral of its equation 8,
whose prefactor is Kd W |Vrf|^2 / (2 pi L), twice the printed equation 10,
because only that form conserves energy. The input power is |Vrf|^2 / (2 R_IC),
with the square that equation 16 lacks. Substrate loss (R_s, C_s of its
equation 13) is left out, so R_IC is an upper bound. Reverse conduction, which
the paper neglects, is added from the simulated diode current, because the
native device leaks microamperes while reverse biased.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

FREQUENCY = 915e6
Q_LIMIT = 20.0               # highest chip Q the bench antenna can match with margin
Q_INDUCTOR = 30.0            # lumped inductor of the bench antenna
OVERDRIVE = 10e-3            # W, +10 dBm available
CLAMP = 1.95                 # V, raw rail held by the limiter at +10 dBm

# The square law overstates the current at 2 to 3 V of gate drive, and the first
# stage's diodes share the drop unequally, so a transient run of the cell at
# +10 dBm read 1.2 to 1.4 times the model's reverse peak with 7 um upper diodes
# (1.04 times at tt with 16 um ones). Sizes are held to this fraction of the
# device rating.
STRESS_MARGIN = 0.75

# Bulks sit on vss, so the last pump node peaks at the raw rail plus the upper
# diode's forward drop against the substrate. In transient runs from RF onset
# that drop read 1 to 5% above the model's with upper diodes of 14 to 20 um, but
# 18% above at 7 um, where the square law fails at 2 V of drive. Upper diodes
# are held to this fraction of the rating.
NODE_MARGIN = 0.95

# Coupling capacitor of every stage, bottom plate (met3) on rf
COUPLING_SIDE = 22.0         # um, W and L of cap_mim_m3_1, about 1 pF
MET3_AREA = 12.37e-18        # F/um^2 to substrate
MET3_FRINGE = 40.99e-18      # F/um
PLATE_MARGIN = 1.0           # um, met3 beyond the capm edge

# Wire estimate: rf trunk plus one rf branch and one stage node per stage
WIRE_TRUNK = 10e-15
WIRE_STAGE = 8e-15

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def conduction(vt, vbias, vrf):
    """x and the conduction angle y of a diode biased at vbias."""
    if vrf <= 0:
        raise ValueError("RF amplitude must be positive")
    x = (vt - vbias) / vrf
    if x >= 1:
        return x, 0.0
    if x <= -1:
        return x, 2 * math.pi
    return x, 2 * math.acos(x)


# Below x = -1 the diode conducts over the whole cycle and both shapes continue
# as the full-cycle integrals.
def idc_shape(x):
    if x >= 1:
        return 0.0
    if x <= -1:
        return math.pi * (1 + 2 * x * x)
    return math.acos(x) * (1 + 2 * x * x) - 3 * x * math.sqrt(1 - x * x)


def id1_shape(x):
    if x >= 1:
        return 0.0
    if x <= -1:
        return -2 * math.pi * x
    return math.sqrt(1 - x * x) * (2 * x * x / 3 + 4 / 3) - 2 * x * math.acos(x)


def idc_closed(kd, w, l, vrf, x):
    """Equation 9."""
    return kd * w * vrf ** 2 / (4 * math.pi * l) * idc_shape(x)


def id1_closed(kd, w, l, vrf, x):
    """Fundamental of the pulse, equation 8 integrated."""
    return kd * w * vrf ** 2 / (2 * math.pi * l) * id1_shape(x)


def pulse(kd, w, l, vrf, x, theta):
    """Equation 6, the square-law current at angle theta."""
    drive = vrf * (math.cos(theta) - x)
    return kd * w / (2 * l) * drive ** 2 if drive > 0 else 0.0


def bottom_plate(side=COUPLING_SIDE):
    plate = side + PLATE_MARGIN
    return MET3_AREA * plate ** 2 + MET3_FRINGE * 4 * plate


def wire(stages):
    return WIRE_TRUNK + WIRE_STAGE * stages


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@dataclass
class Point:
    stages: int
    vrf: float
    x: float
    angle: float
    idc: float
    id1: float
    reverse: float
    r_ic: float
    c_ic: float
    p_in: float
    vdc: float
    reverse_peak: float = math.nan
    stressed: bool = False
    antenna_current: float = math.nan
    upper_width: float = math.nan

    @property
    def q(self):
        return 2 * math.pi * FREQUENCY * self.r_ic * self.c_ic

    @property
    def efficiency(self):
        return self.vdc * self.idc / self.p_in

    @property
    def p_available(self):
        """Available power behind a matched antenna whose inductor has Q 30."""
        return self.p_in * (1 + self.q / Q_INDUCTOR)


def bisect(function, low, high, steps=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        return None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def solve(kd, vt, w, l, stages, idc, vdc, cap=None, reverse=None, vrf_max=5.0):
    """Operating point at (vdc, idc), or None where the model has no solution.

    cap(vbias, vrf) gives one diode's fundamental capacitance and reverse(vbias, vrf)
    its reverse current averaged over the cycle; both default to zero.
    """
    vbias = -vdc / (2 * stages)
    reverse = reverse or (lambda vb, v: 0.0)
    cap = cap or (lambda vb, v: 0.0)

    def excess(vrf):
        x = (vt - vbias) / vrf
        return idc_closed(kd, w, l, vrf, x) - idc - reverse(vbias, vrf)

    # A diode that carries the load at rest cannot hold its bias, so it has no point.
    vrf = bisect(excess, 1e-6, vrf_max)
    if vrf is None:
        return None

    x, angle = conduction(vt, vbias, vrf)
    id1 = id1_closed(kd, w, l, vrf, x)
    r_ic = vrf / id1 / (2 * stages)
    c_ic = 2 * stages * cap(vbias, vrf) + stages * bottom_plate() + wire(stages)
    return Point(stages, vrf, x, angle, idc, id1, reverse(vbias, vrf), r_ic, c_ic,
                 vrf ** 2 / (2 * r_ic), vdc)


def overdrive_reverse(kd, vt, w, l, stages, point, power=OVERDRIVE, clamp=CLAMP):
    """Peak reverse voltage of a diode at +10 dBm, antenna matched at point.

    The antenna is the series R and L that match the chip at its operating point.
    At +10 dBm the limiter holds the rail at clamp, and the chip's parallel R falls
    with the RF amplitude as equation 10 gives. The amplitude is the one at which
    the antenna and that R agree, and a diode's reverse voltage is that amplitude
    plus its bias.
    """
    omega = 2 * math.pi * FREQUENCY
    q = point.q
    r_series = point.r_ic / (1 + q * q)
    antenna = complex(r_series, point.r_ic * q / (1 + q * q))
    source = math.sqrt(8 * r_series * power)
    vbias = -clamp / (2 * stages)

    def chip(vrf):
        x = (vt - vbias) / vrf
        id1 = id1_closed(kd, w, l, vrf, x) if x < 1 else 0.0
        admittance = complex(2 * stages * id1 / vrf, omega * point.c_ic)
        return 1 / admittance

    def mismatch(vrf):
        z = chip(vrf)
        return vrf - source * abs(z) / abs(antenna + z)

    vrf = bisect(mismatch, 1e-3, source * (2 + q))
    if vrf is None:
        raise ValueError("no amplitude balances the antenna at +10 dBm")
    return vrf - vbias, vrf


def antenna_current(r_match, power=OVERDRIVE):
    """Peak antenna current into a shorted chip, the antenna matched to r_match.

    A conjugate match to a chip of parallel resistance R and quality factor Q has
    Re(Z) = R / (1 + Q^2) and |Z| = R / sqrt(1 + Q^2), so the short-circuit current
    sqrt(8 P Re(Z)) / |Z| is sqrt(8 P / R) for every Q. At +10 dBm the diodes
    conduct hard and the chip is close to that short.
    """
    if not r_match > 0:
        raise ValueError("matched chip resistance must be positive")
    return math.sqrt(8 * power / r_match)


def threshold_at(body, vsb):
    """Threshold at source-bulk voltage vsb from a {vsb: vt} table.

    Beyond the table's last point the last segment is extended, because the
    upper diode of the last stage sits at the clamp, above the characterised range.
    """
    keys = sorted(body)
    if len(keys) < 2:
        raise ValueError("body-effect table needs two points")
    index = 1
    while index < len(keys) - 1 and keys[index] < vsb:
        index += 1
    low, high = keys[index - 1], keys[index]
    slope = (body[high] - body[low]) / (high - low)
    return body[low] + slope * (vsb - low)


def node_peak(kd, vt_clamp, w, l, stages, current, clamp=CLAMP):
    """Peak of the last pump node against the substrate at +10 dBm.

    Each coupling capacitor carries current / stages, and at its peak the last
    upper diode (width w, bulk on vss, source at the clamp) conducts all of it.
    """
    drive = math.sqrt(2 * (current / stages) * l / (kd * w))
    return clamp + vt_clamp + drive


def upper_width(kd, vt_clamp, l, stages, current, limit, clamp=CLAMP):
    """Narrowest upper diode that holds the last pump node at limit."""
    headroom = limit - clamp - vt_clamp
    if headroom <= 0:
        return math.inf
    return 2 * (current / stages) * l / (kd * headroom ** 2)


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def si_value(text, name):
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([fpnumk]?)\s*", text or "")
    if not match:
        raise ValueError(f"{name}: '{text}' is not a number with an optional f p n u m k suffix")
    value = float(match.group(1)) * SI.get(match.group(2), 1.0)
    if not value > 0 or not math.isfinite(value):
        raise ValueError(f"{name}: {text} must be positive")
    return value


def stage_range(text):
    match = re.fullmatch(r"\s*(\d+)\s*(?:\.\.\s*(\d+)\s*)?", text or "")
    if not match:
        raise ValueError(f"stages: '{text}' is neither a count like 3 nor a range like 1..5")
    first = int(match.group(1))
    last = int(match.group(2)) if match.group(2) else first
    if first < 1 or last < first or last > 10:
        raise ValueError(f"stages: {text} must run upward within 1..10")
    return list(range(first, last + 1))


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m daelix.sizing",
                                     description="Size the class-C MOS voltage multiplier.")
    parser.add_argument("--stages", required=True, help="stage count or range, e.g. 3 or 1..5")
    parser.add_argument("--idc", required=True, help="DC load current, e.g. 3u")
    parser.add_argument("--vdc", required=True, help="DC output voltage, e.g. 1.2")
    parser.add_argument("--devices", default="nfet_01v8_lvt,nfet_03v3_nvt")
    parser.add_argument("--match-r", help="chip resistance the bench antenna is matched to, "
                                          "e.g. 4.29k (default: each size's own R_IC)")
    parser.add_argument("--folder", default="build/sizing", help="ngspice run folder")
    args = parser.parse_args(argv)
    try:
        args.stages = stage_range(args.stages)
        args.idc = si_value(args.idc, "idc")
        args.vdc = si_value(args.vdc, "vdc")
        if args.match_r is not None:
            args.match_r = si_value(args.match_r, "match-r")
    except ValueError as error:
        parser.error(str(error))
    from daelix.devices import DEVICES
    args.devices = [name.strip() for name in args.devices.split(",") if name.strip()]
    unknown = [name for name in args.devices if name not in DEVICES]
    if unknown or not args.devices:
        parser.error(f"devices: choose from {', '.join(DEVICES)}")
    return args


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def evaluate(fit, stages, idc, vdc, rating, match_r=None):
    point = solve(fit.kd, fit.vt, fit.w, fit.l, stages, idc, vdc,
                  cap=fit.cap_effective, reverse=fit.reverse_current)
    if point is None:
        return None, None
    reverse_peak, _ = overdrive_reverse(fit.kd, fit.vt, fit.w, fit.l, stages, point)
    point.reverse_peak = reverse_peak
    point.stressed = reverse_peak > STRESS_MARGIN * rating

    point.antenna_current = antenna_current(match_r or point.r_ic)
    point.upper_width = upper_width(fit.kd, threshold_at(fit.body, CLAMP), fit.l, stages,
                                    point.antenna_current, NODE_MARGIN * rating)
    return point, point.q < Q_LIMIT and not point.stressed and math.isfinite(point.upper_width)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def print_grid(device, fits, stages, results):
    widths = sorted({fit.w for fit in fits})
    lengths = sorted({fit.l for fit in fits})
    print(f"\n{device.name}, {stages} stage{'s' if stages > 1 else ''}: P_in in uW "
          f"(q: chip Q over 20, s: over {STRESS_MARGIN:g} of the rating at +10 dBm, -: no solution)")
    print("  L \\ W " + "".join(f"{w:>8g}" for w in widths))
    for l in lengths:
        cells = []
        for w in widths:
            point, ok = results[(device.name, stages, w, l)]
            if point is None:
                cells.append(f"{'-':>8}")
                continue
            flag = "s" if point.stressed else ("q" if point.q >= Q_LIMIT else " ")
            cells.append(f"{point.p_in * 1e6:7.1f}{flag}")
        print(f"  {l:5g} " + "".join(cells))


def report_point(title, fit, point, device):
    print(f"\n{title}")
    rows = [
        ("device", device.name, ""),
        ("stages", point.stages, ""),
        ("W / L", f"{fit.w:g} / {fit.l:g}", "um"),
        ("Kd", f"{fit.kd * 1e6:.1f}", "uA/V^2"),
        ("vt", f"{fit.vt:.3f}", "V"),
        ("|Vrf|", f"{point.vrf:.3f}", "V"),
        ("x", f"{point.x:.3f}", ""),
        ("conduction angle", f"{math.degrees(point.angle):.1f}", "deg"),
        ("Id1 per diode", f"{point.id1 * 1e6:.2f}", "uA"),
        ("reverse current", f"{point.reverse * 1e9:.3g}", "nA"),
        ("R_IC", f"{point.r_ic / 1e3:.2f}", "kohm"),
        ("C_IC", f"{point.c_ic * 1e15:.1f}", "fF"),
        ("chip Q", f"{point.q:.2f}", ""),
        ("P_in", f"{point.p_in * 1e6:.2f} ({dbm(point.p_in):.2f} dBm)", "uW"),
        ("P_av, Q 30 inductor", f"{point.p_available * 1e6:.2f} ({dbm(point.p_available):.2f} dBm)", "uW"),
        ("efficiency", f"{point.efficiency * 100:.1f}", "%"),
        ("reverse peak +10 dBm", f"{point.reverse_peak:.2f} (limit {STRESS_MARGIN * device.rating:.2f})", "V"),
        ("antenna current", f"{point.antenna_current * 1e3:.2f} at +10 dBm", "mA"),
        ("upper diodes", f"W {point.upper_width:.1f} or wider", "um"),
    ]
    for name, value, unit in rows:
        print(f"  {name:<22}{value!s:<26}{unit}")


def report_node(fit, point, device):
    """Last pump node against the substrate at +10 dBm for a few upper diode widths."""
    vt_clamp = threshold_at(fit.body, CLAMP)
    limit = NODE_MARGIN * device.rating
    print(f"\nlast pump node at +10 dBm, raw rail {CLAMP:g} V, upper diode vt {vt_clamp:.3f} V, "
          f"limit {limit:.2f} V ({NODE_MARGIN:g} of the rating)")
    print(f"  {'W (um)':<8}{'peak (V)':>9}")
    widths = {w for w in device.widths if w >= fit.w}
    if math.isfinite(point.upper_width):
        widths.add(math.ceil(point.upper_width))
    for w in sorted(widths):
        peak = node_peak(fit.kd, vt_clamp, w, fit.l, point.stages, point.antenna_current)
        print(f"  {w:<8g}{peak:>9.2f}{'' if peak <= limit else '  over'}")


def report_body(fit, point, vdc, idc):
    """Threshold of each diode with its bulk on vss.

    Diode j, counted from vss (j = 1 .. 2N), has its source at j Vdc / 2N in DC.
    """
    stages = point.stages
    print(f"\nbody effect, bulk on vss ({fit.device} {fit.w:g}/{fit.l:g}, diode j source at j*Vdc/2N)")
    print(f"  {'diode':<7}{'Vsb (V)':>9}{'vt (V)':>9}{'shift (mV)':>12}")
    shifted = []
    for j in range(1, 2 * stages + 1):
        vsb = j * vdc / (2 * stages)
        vt = fit.vt_at(vsb)
        shifted.append(vt)
        print(f"  {j:<7}{vsb:>9.3f}{vt:>9.3f}{(vt - fit.vt) * 1e3:>12.0f}")
    mean = sum(shifted) / len(shifted)
    body = solve(fit.kd, mean, fit.w, fit.l, stages, idc, vdc,
                 cap=fit.cap_effective, reverse=fit.reverse_current)
    if body is None:
        print(f"  mean vt {mean:.3f} V: the model has no solution")
    else:
        print(f"  mean vt {mean:.3f} V: P_in {body.p_in * 1e6:.2f} uW "
              f"({dbm(body.p_in) - dbm(point.p_in):+.2f} dB), |Vrf| {body.vrf:.3f} V")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    args = parse(argv)
    from daelix.devices import DEVICES, characterise

    fits = {}
    for name in args.devices:
        try:
            fits[name] = characterise(DEVICES[name], Path(args.folder) / name)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"error: characterisation of {name} failed: {error}", file=sys.stderr)
            return 1

    print(f"multiplier sizing at Vdc {args.vdc:g} V, Idc {args.idc * 1e6:g} uA, {FREQUENCY / 1e6:g} MHz, tt")
    print("device fit from ngspice, diode-connected, bulk on source, 27 C")
    print(f"  {'device':<16}{'W':>6}{'L':>6}{'Kd (uA/V^2)':>13}{'vt (V)':>9}")
    for name in args.devices:
        for fit in fits[name]:
            if fit.w in (1, 5) or fit.w == min(f.w for f in fits[name]):
                print(f"  {name:<16}{fit.w:>6g}{fit.l:>6g}{fit.kd * 1e6:>13.1f}{fit.vt:>9.3f}")

    results = {}
    for name in args.devices:
        for stages in args.stages:
            for fit in fits[name]:
                results[(name, stages, fit.w, fit.l)] = evaluate(fit, stages, args.idc, args.vdc,
                                                                 DEVICES[name].rating, args.match_r)
    for name in args.devices:
        for stages in args.stages:
            print_grid(DEVICES[name], fits[name], stages, results)

    candidates = [(point.p_in, key) for key, (point, ok) in results.items() if ok]
    if not candidates:
        print("\nno size meets chip Q under 20 within the device rating", file=sys.stderr)
        return 1
    _, key = min(candidates)
    name, stages, w, l = key
    fit = next(f for f in fits[name] if f.w == w and f.l == l)
    point = results[key][0]
    report_point(f"chosen: least P_in with chip Q under {Q_LIMIT:g} and within {STRESS_MARGIN:g} of the rating at +10 dBm",
                 fit, point, DEVICES[name])
    print(f"  {'of which wire, plates':<22}{(wire(stages) + stages * bottom_plate()) * 1e15:<26.1f}fF")
    report_node(fit, point, DEVICES[name])
    report_body(fit, point, args.vdc, args.idc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
