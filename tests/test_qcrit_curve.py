import pytest

from scripts import ROOT, load

qcrit_curve = load("qcrit_curve", "plots/qcrit_curve.py")

CASES = ROOT / "tests" / "cases"
SWEEP = (CASES / "qcrit_sweep.csv").read_text()


def test_reads_known_curve():
    curve = qcrit_curve.read_sweep(CASES / "qcrit_sweep.csv")
    assert curve.supplies == [1.46, 1.48, 1.80]
    assert curve.worst == [9.5, 12.0, 16.0]
    assert curve.at(1.48) == pytest.approx(12.0, rel=1e-9, abs=0)
    assert curve.at(1.80) == pytest.approx(16.0, rel=1e-9, abs=0)
    assert curve.ratio() == pytest.approx(0.75, rel=1e-9, abs=0)


@pytest.mark.parametrize("row", [
    "1.4800,40.00000,12.00000,40.00000",
    "1.4800,12.00000,40.00000,40.00000",
])
def test_worst_that_is_not_the_lower_polarity_fails(row):
    text = SWEEP.replace("1.4800,40.00000,12.00000,12.00000", row)
    with pytest.raises(qcrit_curve.CurveError):
        qcrit_curve.parse_sweep(text)


def test_lower_polarity_is_taken_in_either_column():
    text = SWEEP.replace("1.4800,40.00000,12.00000,12.00000", "1.4800,12.00000,40.00000,12.00000")
    curve = qcrit_curve.parse_sweep(text)
    assert curve.at(1.48) == pytest.approx(12.0, rel=1e-9, abs=0)
    assert curve.down[1] == 12.0 and curve.up[1] == 40.0


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(qcrit_curve.CurveError):
        qcrit_curve.read_sweep(tmp_path / "qcrit_curve.csv")


def test_garbled_sweep_fails():
    with pytest.raises(qcrit_curve.CurveError):
        qcrit_curve.read_sweep(CASES / "qcrit_sweep_garbled.csv")


@pytest.mark.parametrize("text", [
    "",
    SWEEP.replace("qcrit_fc", "qcrit"),
    SWEEP.replace("9.50000,30.00000,9.50000", "nan,30.00000,nan"),
    SWEEP.replace("9.50000,30.00000,9.50000", "-9.50000,30.00000,-9.50000"),
    SWEEP.replace("1.4600", "1.9000"),
    SWEEP.splitlines()[0] + "\n" + SWEEP.splitlines()[1] + "\n",
])
def test_malformed_sweep_fails(text):
    with pytest.raises(qcrit_curve.CurveError):
        qcrit_curve.parse_sweep(text)


def test_ratio_without_its_supply_fails():
    text = SWEEP.replace("1.4800", "1.4900")
    curve = qcrit_curve.parse_sweep(text)
    with pytest.raises(qcrit_curve.CurveError):
        curve.ratio()


def test_figures_hold_the_ratio(tmp_path):
    curve = qcrit_curve.parse_sweep(SWEEP)
    path = tmp_path / "figures.csv"
    qcrit_curve.write_figures({"tt": curve}, path)
    assert "tt,12.00000,16.00000,0.75000" in path.read_text().splitlines()


def test_limits_give_the_ratio_row():
    temperatures, ratio_limit = qcrit_curve.read_limits()
    assert ratio_limit == 0.65
    assert temperatures["ss_cold"] == -20 and temperatures["ff_hot"] == 85


def test_draws_a_small_picture(tmp_path):
    curve = qcrit_curve.parse_sweep(SWEEP)
    curves = {corner: curve for corner in qcrit_curve.CORNERS}
    temperatures = {"tt": 27, "ss_cold": -20, "ff_hot": 85}
    path = tmp_path / "qcrit_curve.png"
    qcrit_curve.draw(curves, temperatures, 0.65, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
