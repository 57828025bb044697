# ==============================================================================
# test_results.py : results table and margins of a sign-off run
# ==============================================================================

from pathlib import Path

import pytest

from daelix import results

CASES = Path(__file__).parent / "cases" / "results"


# ------------------------------------------------------------------------------
# Margins and worst figures
# ------------------------------------------------------------------------------

def test_two_sided_margin_is_share_of_window():
    assert results.margin(1.15, 1.14, 1.26) == pytest.approx(0.01 / 0.12)
    assert results.margin(1.25, 1.14, 1.26) == pytest.approx(0.01 / 0.12)


def test_one_sided_margin_is_share_of_bound():
    assert results.margin(1.90, None, 1.95) == pytest.approx(0.05 / 1.95)
    assert results.margin(3.0, 1.5, None) == pytest.approx(1.0)
    assert results.margin(1.0, 1.5, None) == pytest.approx(-1 / 3)


@pytest.mark.parametrize("values", [[1.15, 1.25, 1.20], [1.25, 1.20, 1.15]])
def test_worst_is_nearest_bound_in_either_order(values):
    assert results.worst(values, 1.14, 1.26) in (1.15, 1.25)
    assert results.worst(values, None, 1.95) == 1.25
    assert results.worst(values, 1.14, None) == 1.15


def test_zero_bound_has_no_share():
    assert results.margin(0, None, 0) is None
    assert results.worst([0, 2, 1], None, 0) == 2


# ------------------------------------------------------------------------------
# Table from a run
# ------------------------------------------------------------------------------

def test_table_from_case_run():
    rows = results.read_rows(CASES / "config.toml")
    values = results.read_values(CASES / "run" / "spec" / "values.csv")
    status, verdict = results.read_status(CASES / "run" / "report.json")
    text = results.table(rows, values, status)
    assert verdict == "OPEN"
    assert "| vreg (V) | 1.200 | 1.150 | 1.250 | 1.14 to 1.26 | extracted, schematic | 8% | pass |" in text
    assert "| vraw_limit (V) | 1.700 | 1.900 | 1.600 | at most 1.95 | extracted core | 3% | open |" in text
    assert "| logic_bench | 0 |  |  | at most 0 | RTL | n/a | pass |" in text
    assert "| vraw_limit" in text and "| fail |" not in text


def test_whole_circuit_rows_name_the_extracted_core():
    rows = [{"name": "vreg", "figure": "rf.vreg", "min": 1.14, "max": 1.26}]
    values = {"vreg": {"unit": "V", "netlists": {"schematic"}, "corners": {"tt": [1.2]}}}
    assert "| extracted core |" in results.table(rows, values, {"vreg": "pass"})


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "row,where,value\nvreg,tt,1.2\n",
    "row,where,value,unit,netlist\nvreg,tt,high,V,layout\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_report_without_spec_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "checks": {}}')
    with pytest.raises(results.ResultsError, match="no spec"):
        results.read_status(path)


def test_main_fails_without_run(tmp_path):
    assert results.main([str(CASES / "config.toml"), "--run", str(tmp_path)]) == 1


def test_model_and_flow_rows_name_their_source():
    assert results.source({"figure": "model.t_rail_us"}, {"schematic"}) == "model"
    assert results.source({"figure": "agreement.vraw_err_pct"}, {"extracted"}) == "model against extracted core"
    assert results.source({"figure": "agreement.vreg_min"}, {"extracted"}) == "extracted core"
    assert results.source({"figure": "logic_flow.violations"}, {"schematic"}) == "routed layout"
