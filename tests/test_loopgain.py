# ==============================================================================
# test_loopgain.py : loop gain opened at a gate, two injections
# ==============================================================================

import math

import numpy as np
import pytest

from daelix import loopgain


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    """Crossover by bisection on |T| = 1, and its phase margin."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


def injection_runs(y11, y12, y21, y22):
    """Both runs of a two-port cut at the gate. y11 and y12 give the current
    into the driver side, y21 and y22 that into the gate side."""
    total = y11 + y12 + y21 + y22
    driver_v = -(y12 + y22) / total
    gate_v = (y11 + y21) / total
    source_i = (y11 + y12) / total
    return driver_v, gate_v, source_i


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second", [3e5, 6e5, 2e6])
def test_two_pole_margin(second):
    frequency = np.logspace(1, 8, 1401)
    margin = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, second))
    pm, crossover = exact_margin(1e4, 100.0, second)
    assert margin.pm_deg == pytest.approx(pm, abs=0.05)
    assert margin.ugf_hz == pytest.approx(crossover, rel=2e-3)


def test_second_pole_moves_the_margin():
    frequency = np.logspace(1, 8, 1401)
    near = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 6e5)).pm_deg
    far = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 100.0, 1.2e6)).pm_deg
    assert near < 45 < far


def test_unilateral_loop_with_a_loaded_gate():
    # A transconductance gm from the gate into a driver of output conductance
    # g and capacitance c, loaded by a gate of capacitance cg: the return
    # ratio is gm / (g + s (c + cg)).
    frequency = np.logspace(2, 8, 601)
    s = 2j * math.pi * frequency
    gm, g, c, cg = 1e-5, 1e-9, 0.2e-12, 1.0e-12
    runs = injection_runs(g + s * c, gm, 0 * s, s * cg)
    expected = gm / (g + s * (c + cg))
    assert np.allclose(loopgain.loop_gain(*runs), expected, rtol=1e-9)

    # The voltage injection alone misses the gate's load by a factor of six.
    driver_v, gate_v, _ = runs
    assert np.abs(-driver_v / gate_v)[-1] > 5 * np.abs(expected)[-1]


def test_bilateral_loop_zeros_are_the_joined_circuit():
    frequency = np.logspace(2, 8, 601)
    s = 2j * math.pi * frequency
    y11, y12, y21, y22 = 2e-9 + s * 0.3e-12, 8e-6 - s * 0.1e-12, -s * 0.1e-12, 1e-8 + s * 1.2e-12
    gain = loopgain.loop_gain(*injection_runs(y11, y12, y21, y22))
    joined = y11 + y12 + y21 + y22
    assert np.allclose(1 + gain, joined / (y11 + 2 * y21 + y22), rtol=1e-9)


def test_worst_of_two_crossings_in_either_order():
    frequency = np.logspace(2, 7, 6)
    magnitude = np.array([10.0, 5.0, 0.5, 3.0, 0.2, 0.1])
    later = loopgain.phase_margin(frequency, magnitude * np.exp(1j * np.radians([-10, -90, -100, -120, -160, -170])))
    assert later.pm_deg == pytest.approx(180 - 120 - 40 * math.log(3) / math.log(15))
    assert 1e5 < later.ugf_hz < 1e6

    earlier = loopgain.phase_margin(frequency, magnitude * np.exp(1j * np.radians([-10, -150, -160, -120, -100, -170])))
    assert earlier.pm_deg == pytest.approx(180 - 150 - 10 * math.log(5) / math.log(10))
    assert 1e3 < earlier.ugf_hz < 1e4


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_gain_below_one_at_the_start_fails():
    frequency = np.logspace(1, 8, 101)
    with pytest.raises(loopgain.LoopError, match="below one"):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 100.0, 1e6))


def test_no_crossing_fails():
    frequency = np.logspace(1, 3, 101)
    with pytest.raises(loopgain.LoopError, match="stays above one"):
        loopgain.phase_margin(frequency, two_pole(frequency, 1e6, 1e5, 1e6))


def test_positive_loop_fails():
    frequency = np.logspace(1, 8, 101)
    with pytest.raises(loopgain.LoopError, match="not negative"):
        loopgain.phase_margin(frequency, -two_pole(frequency, 1e4, 100.0, 1e6))


def test_garbled_runs_fail():
    frequency = np.logspace(1, 8, 11)
    gain = two_pole(frequency, 1e4, 100.0, 1e6)
    gain[3] = np.nan
    with pytest.raises(loopgain.LoopError, match="not a number"):
        loopgain.phase_margin(frequency, gain)
    with pytest.raises(loopgain.LoopError, match="matching"):
        loopgain.phase_margin(frequency[:-1], two_pole(frequency, 1e4, 100.0, 1e6))
    with pytest.raises(loopgain.LoopError, match="differ in length"):
        loopgain.loop_gain(np.ones(3), np.ones(3), np.ones(2))
    with pytest.raises(loopgain.LoopError, match="no signal"):
        loopgain.loop_gain(np.ones(3), np.zeros(3), np.zeros(3))


def test_read_ac_checks_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(a) v(a)\n 1e3 1 2\n 1e4 3 -4\n")
    frequency, (wave,) = loopgain.read_ac(good, 1)
    assert list(frequency) == [1e3, 1e4]
    assert wave[1] == 3 - 4j
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read_ac(good, 2)
    with pytest.raises(loopgain.LoopError):
        loopgain.read_ac(tmp_path / "missing.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency v(a) v(a)\n 1e3 one 2\n")
    with pytest.raises(loopgain.LoopError):
        loopgain.read_ac(bad, 1)


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

NETLIST = """* two cells
.subckt probe vraw vreg vss
XMPASS vreg pg vraw vraw sky130_fd_pr__pfet_01v8 l=1 w=1
.ends probe
.subckt regulator vraw vreg vref ib vss
XM4 pg nd vraw vraw sky130_fd_pr__pfet_01v8_lvt l=2 w=2
XMPASS vreg pg vraw vraw sky130_fd_pr__pfet_01v8 l=0.35 w=100 nf=10
+ mult=1 m=1
XMDC pg pg vreg vraw sky130_fd_pr__pfet_01v8 l=0.35 w=2
.ends regulator
"""


def test_open_gate_moves_only_that_gate():
    opened, gate = loopgain.open_gate(NETLIST, "regulator", "XMPASS", "pass_gate")
    assert gate == "pg"
    lines = opened.splitlines()
    assert "XMPASS vreg pass_gate vraw vraw sky130_fd_pr__pfet_01v8 l=0.35 w=100 nf=10 mult=1 m=1" in lines
    assert "XMPASS vreg pg vraw vraw sky130_fd_pr__pfet_01v8 l=1 w=1" in lines
    assert "XMDC pg pg vreg vraw sky130_fd_pr__pfet_01v8 l=0.35 w=2" in lines


def test_open_gate_refusals():
    with pytest.raises(loopgain.LoopError, match="no XMISSING"):
        loopgain.open_gate(NETLIST, "regulator", "XMISSING", "pass_gate")
    with pytest.raises(loopgain.LoopError, match="no XMPASS in cell bias"):
        loopgain.open_gate(NETLIST, "bias", "XMPASS", "pass_gate")
    twice = NETLIST.replace("XMDC pg pg", "XMPASS pg pg")
    with pytest.raises(loopgain.LoopError, match="2 times"):
        loopgain.open_gate(twice, "regulator", "XMPASS", "pass_gate")
    with pytest.raises(loopgain.LoopError, match="already"):
        loopgain.open_gate(NETLIST, "regulator", "XMPASS", "vraw")
    with pytest.raises(loopgain.LoopError, match="fewer than four"):
        loopgain.open_gate(NETLIST.replace("XM4 pg nd vraw vraw", "XM4 pg"), "regulator", "XM4", "x")


def test_injection_nodes():
    deck = "vinj  x.pass_gate  x.pg  dc 0 ac 0\niinj  0  x.pass_gate  dc 0 ac 0\n"
    assert loopgain.injection_nodes(deck) == ("x.pass_gate", "x.pg")
    with pytest.raises(loopgain.LoopError, match="no iinj"):
        loopgain.injection_nodes(deck.splitlines()[0])
    with pytest.raises(loopgain.LoopError, match="from 0 into"):
        loopgain.injection_nodes(deck.replace("iinj  0  x.pass_gate", "iinj  x.pass_gate  0"))
    with pytest.raises(loopgain.LoopError, match="two elements"):
        loopgain.injection_nodes(deck + deck.splitlines()[0])
