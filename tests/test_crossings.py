# ==============================================================================
# test_crossings.py : table of the crossing runs
# ==============================================================================

from pathlib import Path

import pytest

from daelix import crossings

CASES = Path(__file__).parent / "cases" / "crossings"


def test_rows_read_in_order():
    rows = crossings.read_table(CASES / "sf_cold" / "limloop" / "spec" / "table.md")
    assert [row["Worst"] for row in rows] == ["83.936", "1.608"]
    assert rows[1]["Limit"] == "at most 1.85"


def test_document_names_run_and_command():
    text = crossings.document(crossings.entries(CASES), "tests")
    assert "signoff sim benches/crossings.toml limloop --corner sf_cold --samples 0" in text
    assert "| 1.608 V" in text
    assert text.count("sf_cold  ") >= 2


def test_missing_table_fails(tmp_path):
    (tmp_path / "sf_hot" / "limloop").mkdir(parents=True)
    with pytest.raises(crossings.CrossingError, match="no table"):
        crossings.entries(tmp_path)


def test_no_run_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no crossing run"):
        crossings.entries(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "| Row | Worst |\n|---|---|\n| a | 1 |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| short | row |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_main_writes_nothing_on_failure(tmp_path):
    output = tmp_path / "crossings.rst"
    assert crossings.main([str(tmp_path), "--output", str(output)]) == 1
    assert not output.exists()
