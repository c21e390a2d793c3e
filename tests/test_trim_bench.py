import pytest

from scripts import ROOT, load

trim_bench = load("trim_bench", "benches/trim.py")

LOG = (ROOT / "tests" / "cases" / "trim_hold.txt").read_text()


def test_reads_known_figures():
    found = trim_bench.read_values(LOG, ["trip_fall_v", "bit4", "bit0"])
    assert found["trip_fall_v"] == pytest.approx(1.50312)
    assert found["bit4"] == pytest.approx(1.53)
    assert found["bit0"] == pytest.approx(0.0)


def test_missing_figure_fails():
    text = LOG.replace("trip_fall_v", "other_v")
    with pytest.raises(trim_bench.MeasurementError, match="trip_fall_v"):
        trim_bench.read_values(text, ["trip_fall_v"])


def test_failed_measure_fails():
    text = LOG + "\nError: measure  trip_fall_v  when(WHEN) : out of interval\n"
    with pytest.raises(trim_bench.MeasurementError, match="trip_fall_v"):
        trim_bench.read_values(text, ["trip_fall_v"])


def test_garbled_figure_fails():
    text = LOG.replace("1.503120e+00", "1.50#3e+00")
    with pytest.raises(trim_bench.MeasurementError, match="not a number"):
        trim_bench.read_values(text, ["trip_fall_v"])


@pytest.mark.parametrize(
    "bits, code",
    [((0, 0, 0, 0, 0), 0), ((1, 1, 1, 1, 1), -1), ((0, 1, 1, 1, 1), 15), ((1, 0, 0, 0, 0), -16), ((0, 0, 1, 0, 1), 5), ((1, 1, 0, 0, 0), -8)],
)
def test_code_from_pin_levels(bits, code):
    levels = [1.5 * bit for bit in bits]
    assert trim_bench.code_from_bits(levels, 1.5) == code
    assert trim_bench.bits_from_code(code) == list(bits)


def test_bit_order_is_msb_first():
    assert trim_bench.code_from_bits([0, 0, 0, 0, 1.5], 1.5) == 1
    assert trim_bench.code_from_bits([0, 1.5, 0, 0, 0], 1.5) == 8


def test_level_between_rails_fails():
    with pytest.raises(trim_bench.MeasurementError, match="no logic level"):
        trim_bench.code_from_bits([0, 0, 0.75, 0, 0], 1.5)


def test_wrong_bit_count_fails():
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.code_from_bits([0, 0, 0, 0], 1.5)


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        trim_bench.bits_from_code(16)


def test_static_hysteresis_known_answer():
    # divider ratio 0.4 and a sink that pulls the tap 12 mV down, which is 30 mV at the rail
    hysteresis = trim_bench.static_hysteresis_mv(1.53, 0.612, 1.47, 0.4 * 1.47 - 0.012)
    assert hysteresis == pytest.approx(30.0, abs=0.01)


def test_static_hysteresis_sign_follows_the_sink():
    raised = trim_bench.static_hysteresis_mv(1.53, 0.612, 1.47, 0.4 * 1.47 + 0.012)
    assert raised == pytest.approx(-30.0, abs=0.01)


def test_static_hysteresis_off_and_on_not_interchangeable():
    forward = trim_bench.static_hysteresis_mv(1.53, 0.612, 1.47, 0.576)
    swapped = trim_bench.static_hysteresis_mv(1.47, 0.576, 1.53, 0.612)
    assert forward == pytest.approx(30.0, abs=0.01)
    assert swapped == pytest.approx(-31.875, abs=0.01)


@pytest.mark.parametrize("tap_off, tap_on", [(0.0, 0.576), (-0.6, 0.576), (0.612, 0.0), (1.6, 0.576)])
def test_static_hysteresis_garbled_reading_fails(tap_off, tap_on):
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.static_hysteresis_mv(1.53, tap_off, 1.47, tap_on)
