import re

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


HOLDS = (ROOT / "tests" / "cases" / "trim_holds.txt").read_text()
HOLD_NAMES = trim_bench.hold_names(-20) + trim_bench.hold_names(85)


def hysteresis_of(held, preset):
    return trim_bench.static_hysteresis_mv(held["rail_off"], held["tap_off"], held["rail_on"], held[f"tap_on{preset}"])


def test_reads_each_hold_under_its_temperature():
    found = trim_bench.read_values(HOLDS, HOLD_NAMES)
    cold = trim_bench.held_readings(found, -20)
    hot = trim_bench.held_readings(found, 85)
    assert cold["trip_fall_v"] == pytest.approx(1.50142, abs=1e-6)
    assert hot["trip_fall_v"] == pytest.approx(1.50398, abs=1e-6)
    assert [hysteresis_of(cold, 0), hysteresis_of(cold, 1)] == pytest.approx([30.0, 39.0], abs=0.01)
    assert [hysteresis_of(hot, 0), hysteresis_of(hot, 1)] == pytest.approx([33.0, 42.0], abs=0.01)
    for held in (cold, hot):
        assert trim_bench.code_from_bits([held[name] for name in trim_bench.BIT_NAMES], 1.53) == 5


def test_missing_hold_figure_fails():
    text = HOLDS.replace("tap_on1_p85", "tap_on1_p86")
    with pytest.raises(trim_bench.MeasurementError, match="tap_on1_p85"):
        trim_bench.read_values(text, HOLD_NAMES)


def test_failed_hold_measure_fails():
    text = HOLDS + "\nError: measure  trip_fall_v_m20  when(WHEN) : out of interval\n"
    with pytest.raises(trim_bench.MeasurementError, match="trip_fall_v_m20"):
        trim_bench.read_values(text, HOLD_NAMES)


def test_repeated_figure_fails():
    with pytest.raises(trim_bench.MeasurementError, match="printed twice"):
        trim_bench.read_values(LOG + "trip_fall_v         =  1.498000e+00\n", ["trip_fall_v"])


def test_hold_endings_keep_signs_apart():
    assert trim_bench.suffix(-20) == "_m20"
    assert trim_bench.suffix(85) == "_p85"
    assert trim_bench.suffix(-20) != trim_bench.suffix(20)


def test_hold_deck_measures_the_figures_it_is_read_for():
    deck = trim_bench.hold_deck("header.spice", "cells.spice", 1.8, 5, -4, (-20, 85))
    runs = deck.split("option temp=")[1:]
    assert [run.splitlines()[0] for run in runs] == ["-20", "85"]
    for temperature, run in zip((-20, 85), runs):
        assert re.findall(r"(?m)^meas tran (\w+)", run) == trim_bench.hold_names(temperature)
    levels = dict(re.findall(r"(?m)^Vstore(\d) store\d 0 (\S+)", deck))
    assert {bit: float(level) for bit, level in levels.items()} == {"4": 0, "3": 0, "2": 1.8, "1": 0, "0": 1.8}
    levels = dict(re.findall(r"(?m)^Vovstore(\d) ovstore\d 0 (\S+)", deck))
    assert {bit: float(level) for bit, level in levels.items()} == {"4": 1.8, "3": 1.8, "2": 1.8, "1": 0, "0": 0}
    assert "d_cosim" not in deck


def test_overvoltage_hysteresis_from_the_tap_shift():
    assert trim_bench.static_ov_hysteresis_mv(2.1, 0.6, 0.61) == pytest.approx(35.0)


def test_overvoltage_hysteresis_keeps_the_sign_of_a_sinking_source():
    assert trim_bench.static_ov_hysteresis_mv(2.1, 0.6, 0.59) == pytest.approx(-35.0)


def test_overvoltage_hysteresis_refuses_a_tap_above_the_rail():
    with pytest.raises(trim_bench.MeasurementError):
        trim_bench.static_ov_hysteresis_mv(2.1, 0.6, 2.2)


def test_reads_the_held_overvoltage_code_and_shift():
    found = trim_bench.read_values(HOLDS, HOLD_NAMES)
    cold = trim_bench.held_readings(found, -20)
    hot = trim_bench.held_readings(found, 85)
    assert trim_bench.code_from_bits([cold[name] for name in trim_bench.OV_BIT_NAMES], 1.53) == -4
    assert cold["ov_trip_v"] == pytest.approx(2.10412) and hot["ov_trip_v"] == pytest.approx(2.10655)
    cold_shift = trim_bench.static_ov_hysteresis_mv(cold["ov_rail"], cold["ov_tap_off"], cold["ov_tap_on"])
    hot_shift = trim_bench.static_ov_hysteresis_mv(hot["ov_rail"], hot["ov_tap_off"], hot["ov_tap_on"])
    assert cold_shift == pytest.approx(33.60, abs=0.01) and hot_shift == pytest.approx(32.55, abs=0.01)
