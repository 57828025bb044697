# ==============================================================================
# test_probe_measure.py : sign of the testmode probe error
# ==============================================================================
"""Runs the probe-error lines of the testmode bench on a known offset."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "testmode.spice"
NAMES = ("let probe_diff", "meas tran probe_err_volts", "let probe_err_mv", 'echo "probe_err_mv')


def bench_lines():
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    picked = [line for line in lines if line.startswith(NAMES)]
    assert len(picked) == len(NAMES), f"expected {len(NAMES)} probe lines in {BENCH.name}, found {len(picked)}"
    return picked


def probe_error_mv(tmp_path, vraw, offset):
    deck = "\n".join([
        "probe error on a known offset",
        f"vraw   vraw  0  {vraw}",
        "eprobe probe vraw_ref 0 0 1",
        f"vref   vraw_ref 0 {vraw + offset}",
        "rprobe probe 0 1meg",
        ".control",
        "set num_threads=1",
        "tran 100n 50u",
        *bench_lines(),
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "probe.spice"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^probe_err_mv = (\S+)$", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and len(found) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    return float(found[0])


@pytest.mark.parametrize("offset", [-0.020, 0.020, -0.007, 0.011])
def test_error_is_a_magnitude(tmp_path, offset):
    assert probe_error_mv(tmp_path, 1.3, offset) == pytest.approx(abs(offset) * 1e3, abs=0.05)


def test_dead_mux_reads_the_whole_rail(tmp_path):
    assert probe_error_mv(tmp_path, 1.3, -1.3) == pytest.approx(1300, abs=0.5)


def test_bench_without_the_lines_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "BENCH", tmp_path / "empty.spice")
    (tmp_path / "empty.spice").write_text("* no measurement\n")
    with pytest.raises(AssertionError):
        bench_lines()
