import pytest

from scripts import ROOT
from lagrailwatch import wiring

NETLIST = (ROOT / "tests" / "cases" / "wiring_core.spice").read_text()
OVCORE = (ROOT / "tests" / "cases" / "wiring_ovcore.spice").read_text()


def test_sums_each_net_in_its_cell_only():
    total = wiring.wiring_farads(NETLIST)
    assert total["tap"] == pytest.approx(2.2e-15)
    assert total["vref"] == pytest.approx(1.7e-15)


def test_mismatch_is_a_share_of_the_smaller_in_both_orders():
    assert wiring.mismatch(2.2, 1.7) == pytest.approx(0.5 / 1.7)
    assert wiring.mismatch(1.7, 2.2) == pytest.approx(0.5 / 1.7)
    assert wiring.mismatch(1.0, 1.05) < wiring.LIMIT < wiring.mismatch(1.0, 1.2)


def test_reads_suffixes():
    assert wiring.value("0.5f") == pytest.approx(0.5e-15)
    assert wiring.value("2meg") == pytest.approx(2e6)
    assert wiring.value("3.87823e-15") == pytest.approx(3.87823e-15)


def test_missing_cell_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring_farads(NETLIST.replace("lgw_core", "lgw_other"))


def test_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring_farads(NETLIST.replace("Cw1 vref vss", "Cw1 vdd vss").replace("tap vref\n+", "tap vdd\n+"))


def test_garbled_value_fails():
    with pytest.raises(wiring.WiringError):
        wiring.wiring_farads(NETLIST.replace("1.2e-15", "1.2e-1x"))


def test_main_fails_without_a_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wiring.main() == 1


def test_main_fails_beyond_the_limit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert wiring.main() == 1
    assert "tap_vref_mismatch_pct = 29.4" in capsys.readouterr().out
    (tmp_path / "cells.spice").write_text(NETLIST.replace("1.2e-15", "1.6e-15"))
    assert wiring.main() == 0


def test_sums_the_named_cell():
    total = wiring.wiring_farads(OVCORE, cell="lgw_ovcore")
    assert total["tap"] == pytest.approx(1.9e-15)
    assert total["vref"] == pytest.approx(1.85e-15)


def test_main_judges_the_cell_it_is_given(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cells.spice").write_text(OVCORE)
    assert wiring.main("lgw_ovcore") == 0
    assert "tap_wiring_ff = 1.900" in capsys.readouterr().out
    assert wiring.main() == 1
