# ==============================================================================
# test_ridethrough.py : ride-through table of the reader's long lows
# ==============================================================================

import pytest

from daelix import ridethrough

GOOD = {"vraw_max": 1.80, "vreg_min": 1.17, "vreg_max": 1.22, "porn_ratio_min": 0.98}


def test_a_tag_that_rides_through():
    assert ridethrough.verdict(GOOD) == ["1.800", "1.170", "1.220", "yes", "rides through"]


@pytest.mark.parametrize("change, status", [
    ({"vraw_max": 1.96}, "vraw above 1.95 V"),
    ({"vreg_min": 1.139}, "vreg below 1.14 V"),
    ({"vreg_max": 1.261}, "vreg above 1.26 V"),
    ({"porn_ratio_min": 0.49}, "reset asserted"),
])
def test_each_miss_is_named(change, status):
    assert ridethrough.verdict({**GOOD, **change})[-1] == status


def test_reset_reads_against_half_of_vreg_in_both_orders():
    assert ridethrough.verdict({**GOOD, "porn_ratio_min": 0.51})[3] == "yes"
    assert ridethrough.verdict({**GOOD, "porn_ratio_min": 0.49})[3] == "no"


def test_a_run_without_figures_is_a_failure():
    assert ridethrough.verdict(None)[-1] == "no figure, the run stopped"


def test_table_round_trip(tmp_path):
    path = tmp_path / "ridethrough.csv"
    ridethrough.write_table([(("tt", 3.3e-6), GOOD), (("ff_hot", 13.1e-6), None)], path, "abc1234")
    source, rows = ridethrough.read_table(path)
    assert source == "abc1234"
    assert rows[0]["corner"] == "tt" and rows[0]["pw_us"] == "3.3" and rows[0]["status"] == "rides through"
    assert rows[1]["pw_us"] == "13.1" and rows[1]["status"] == "no figure, the run stopped"


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ridethrough.RideError, match="missing"):
        ridethrough.read_table(tmp_path / "none.csv")
    path = tmp_path / "ridethrough.csv"
    ridethrough.write_table([(("tt", 3.3e-6), GOOD)], path, "abc1234")
    text = path.read_text()
    lines = text.split("\n")
    for garbled in (text.split("\n", 1)[1], text.replace("vreg_min_v", "vreg_low"), text + "tt,3.3\n",
                    "\n".join(lines[:3]) + "\n", "\n".join([lines[0]] + lines[2:])):
        path.write_text(garbled)
        with pytest.raises(ridethrough.RideError):
            ridethrough.read_table(path)


def test_figures_of_a_missing_run_are_none(tmp_path):
    assert ridethrough.figures_of(tmp_path, "tt", 3.3e-6) is None
    log = tmp_path / "tt_pw3.3us" / "spec" / "reader" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("vraw_max = 1.8\nvreg_min = 1.17\nvreg_max = 1.22\n")
    assert ridethrough.figures_of(tmp_path, "tt", 3.3e-6) is None
    log.write_text("vraw_max = 1.8\nvreg_min = 1.17\nvreg_max = 1.22\nporn_ratio_min = 0.98\n")
    assert ridethrough.figures_of(tmp_path, "tt", 3.3e-6) == GOOD
