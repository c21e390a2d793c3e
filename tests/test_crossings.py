import pytest

from scripts import ROOT, load

crossings = load("crossings", "crossings/run.py")

TABLE = (ROOT / "tests" / "cases" / "crossing_table.md").read_text()


def test_reads_known_row():
    rows = crossings.read_table(TABLE)
    assert len(rows) == 1
    assert rows[0]["Worst"] == "45.017"
    assert rows[0]["Where"] == "ff_hot_low_vdd_high_rc"
    assert rows[0]["Status"].startswith("met")


def test_row_with_a_missing_cell_fails():
    text = TABLE.replace("| 28.572 ", "")
    with pytest.raises(crossings.TableError):
        crossings.read_table(text)


def test_empty_table_fails():
    with pytest.raises(crossings.TableError):
        crossings.read_table("")
