import pytest

from scripts import ROOT, load

qcrit_oxide = load("qcrit_oxide", "plots/qcrit_oxide.py")

CASES = ROOT / "tests" / "cases"
CURVE = (CASES / "qcrit_oxide_curve.csv").read_text()
SEARCH = (CASES / "qcrit_oxide_search.csv").read_text()


def test_reads_known_record():
    record = qcrit_oxide.read_record_files(CASES / "qcrit_oxide_curve.csv", CASES / "qcrit_oxide_search.csv",
                                           CASES / "qcrit_oxide_margin.csv")
    assert record.curve.at("aged", 1.48) == pytest.approx(10.7, rel=1e-9, abs=0)
    assert record.ratio() == pytest.approx(10.7 / 16.0, rel=1e-9, abs=0)
    assert record.curve.peak("aged") == (1.96, False)
    assert record.curve.peak("fresh") == (2.12, True)
    assert record.margin_curve.peak("margin") == (2.12, True)
    assert record.search.margin(0.65) == (pytest.approx(7.498942e-06, rel=1e-9, abs=0),
                                          pytest.approx(1.154782e-05, rel=1e-9, abs=0))


def test_ratio_takes_fresh_qcrit_at_1p80_below_the_lowest_aged():
    curve = qcrit_oxide.parse_curve(CURVE.replace("1.8000,16.00000,14.20000", "1.8000,14.20000,16.00000"),
                                    ("fresh", "aged"))
    record = qcrit_oxide.Record(curve, qcrit_oxide.parse_search(SEARCH), curve)
    assert record.ratio() == pytest.approx(10.7 / 14.2, rel=1e-9, abs=0)


def test_peak_ignores_points_outside_the_window():
    text = CURVE.replace("2.1600,20.00000,14.00000", "2.1600,20.00000,40.00000")
    assert qcrit_oxide.parse_curve(text, ("fresh", "aged")).peak("aged") == (1.96, False)


@pytest.mark.parametrize("order", [1, -1])
def test_margin_is_read_in_either_order_of_trials(order):
    lines = SEARCH.splitlines()
    search = qcrit_oxide.parse_search("\n".join([lines[0]] + lines[1:][::order]))
    held, failed = search.margin(0.65)
    assert held == pytest.approx(7.498942e-06, rel=1e-9, abs=0)
    assert failed == pytest.approx(1.154782e-05, rel=1e-9, abs=0)


def test_margin_moves_with_the_trial_that_holds():
    search = qcrit_oxide.parse_search(SEARCH.replace("7.498942e-06,0.65500", "7.498942e-06,0.64000"))
    held, failed = search.margin(0.65)
    assert held == pytest.approx(3.162278e-06, rel=1e-9, abs=0)
    assert failed == pytest.approx(7.498942e-06, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    SEARCH.replace("1.778279e-05,0.60000", "1.778279e-05,0.70000"),
    SEARCH.replace("1.000000e-04,0.00000\n", "").replace("1.778279e-05,0.60000\n", "").replace(
        "1.154782e-05,0.63000\n", ""),
    SEARCH.replace("3.162278e-06,0.69000", "3.162278e-06,0.60000"),
])
def test_search_that_does_not_bracket_the_limit_once_fails(text):
    with pytest.raises(qcrit_oxide.OxideRecordError):
        qcrit_oxide.parse_search(text).margin(0.65)


def test_missing_record_fails(tmp_path):
    with pytest.raises(qcrit_oxide.OxideRecordError):
        qcrit_oxide.read_record_files(tmp_path / "qcrit_oxide_curve.csv", CASES / "qcrit_oxide_search.csv",
                                      CASES / "qcrit_oxide_margin.csv")


def test_garbled_curve_fails():
    with pytest.raises(qcrit_oxide.OxideRecordError):
        qcrit_oxide.read_record_files(CASES / "qcrit_oxide_curve_garbled.csv", CASES / "qcrit_oxide_search.csv",
                                      CASES / "qcrit_oxide_margin.csv")


@pytest.mark.parametrize("text", [
    "",
    CURVE.replace("aged_fc", "aged"),
    CURVE.replace("1.4800,11.00000,10.70000", "1.4800,11.00000,nan"),
    CURVE.replace("1.4800,11.00000,10.70000", "1.4800,11.00000,-10.70000"),
    CURVE.replace("1.4400", "1.9000"),
    CURVE.replace("1.4800,11.00000,10.70000\n", ""),
    CURVE.splitlines()[0] + "\n" + CURVE.splitlines()[1] + "\n",
])
def test_malformed_curve_fails(text):
    with pytest.raises(qcrit_oxide.OxideRecordError):
        record = qcrit_oxide.Record(qcrit_oxide.parse_curve(text, ("fresh", "aged")),
                                    qcrit_oxide.parse_search(SEARCH), None)
        record.ratio()
        record.curve.peak("aged")


def test_settings_give_the_row_and_every_temperature():
    temperatures, limit = qcrit_oxide.read_settings()
    assert limit == 0.65
    assert [temperatures[corner] for corner in qcrit_oxide.CORNERS] == [27, -20, 85, 85]


def test_summary_holds_the_margin_and_peak():
    record = qcrit_oxide.read_record_files(CASES / "qcrit_oxide_curve.csv", CASES / "qcrit_oxide_search.csv",
                                           CASES / "qcrit_oxide_margin.csv")
    lines = qcrit_oxide.summary({"tt": record}, 0.65).splitlines()
    assert lines[1] == "tt,0.66875,7.4989e-06,1.1548e-05,1.96,0,2.12,1"


def test_draws_a_small_picture(tmp_path):
    record = qcrit_oxide.read_record_files(CASES / "qcrit_oxide_curve.csv", CASES / "qcrit_oxide_search.csv",
                                           CASES / "qcrit_oxide_margin.csv")
    records = {corner: record for corner in qcrit_oxide.CORNERS}
    temperatures = {"tt": 27, "ss_cold": -20, "ff_hot": 85, "fs_hot": 85}
    path = tmp_path / "qcrit_oxide.png"
    qcrit_oxide.draw(records, temperatures, 0.65, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 150_000
