from pathlib import Path

import pytest

from scripts import ROOT
from lagrailwatch import model

LOG = (ROOT / "tests" / "cases" / "model_comparator.txt").read_text()
NOMINAL = [(234 + u) / 625 for u in range(32)]


def test_reads_known_figures():
    found = model.read_values(LOG, ["flip_tap", "flip_vref", "tap_on1"])
    assert found["flip_tap"] == pytest.approx(0.601)
    assert found["flip_vref"] == pytest.approx(0.603)
    assert found["tap_on1"] == pytest.approx(0.585)


def test_missing_figure_fails():
    with pytest.raises(model.ModelError, match="tap_off"):
        model.read_values(LOG.replace("tap_off", "tap_other"), ["tap_off"])


def test_failed_measure_fails():
    text = LOG + "\nError: measure  flip_time  when(WHEN) : out of interval\n"
    with pytest.raises(model.ModelError, match="flip_time"):
        model.read_values(text, ["flip_time"])


def test_garbled_figure_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_values(LOG.replace("6.000000e-01", "6.0x0000e-01"), ["tap_off"])


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0]), (-1, [1, 1, 1, 1, 1]), (15, [0, 1, 1, 1, 1]),
                                        (-16, [1, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1])])
def test_code_bits(code, bits):
    assert model.code_bits(code) == bits


def test_nominal_ladder_steps():
    steps = model.trim_steps_mv(NOMINAL, 0.0)
    assert len(steps) == 31
    assert steps[16] == pytest.approx(0.6 * 625 * (1 / 250 - 1 / 251) * 1000, rel=1e-9)
    assert min(steps) == pytest.approx(steps[-1]) and max(steps) == pytest.approx(steps[0])
    assert 5.3 < min(steps) < max(steps) < 6.9


def test_offset_raises_every_trip():
    assert model.falling_trips(NOMINAL, 0.002)[16] == pytest.approx(0.602 / 0.4)
    assert model.falling_trips(NOMINAL, -0.002)[16] == pytest.approx(0.598 / 0.4)


def test_swapped_select_lines_give_a_negative_step():
    swapped = []
    for pair in range(0, 32, 4):
        taps = NOMINAL[pair:pair + 4]
        swapped += [taps[0], taps[2], taps[1], taps[3]]
    steps = model.trim_steps_mv(swapped, 0.0)
    assert min(steps) < -5
    assert max(steps) > 11


def test_tap_ratios_need_every_tap():
    values = {f"ratio_{u}": ratio for u, ratio in enumerate(NOMINAL)}
    assert model.tap_ratios(values) == NOMINAL
    del values["ratio_31"]
    with pytest.raises(model.ModelError, match="tap 31"):
        model.tap_ratios(values)


def test_tap_ratio_out_of_range_fails():
    values = {f"ratio_{u}": ratio for u, ratio in enumerate(NOMINAL)}
    values["ratio_3"] = 1.2
    with pytest.raises(model.ModelError, match="tap 3"):
        model.tap_ratios(values)


def test_static_hysteresis_known_answer():
    assert model.static_hysteresis(1.5, 0.6, 0.588) == pytest.approx(0.030)
    assert model.static_hysteresis(1.5, 0.588, 0.6) == pytest.approx(-0.0306122, rel=1e-5)


def test_edge_delay_needs_the_output_after_the_input():
    assert model.edge_delay(40e-6, 40.3e-6) == pytest.approx(0.3e-6)
    with pytest.raises(model.ModelError):
        model.edge_delay(40.3e-6, 40e-6)


def test_model_trip_known_answer(tmp_path):
    parameters = model.Parameters(NOMINAL, 0.0, (0.030, 0.037), 300e-9)
    file = tmp_path / "parameters.txt"
    file.write_text(parameters.text())
    trip = model.model_trip(tmp_path, file, 1.8, 5)
    # the trip at code 5 less a 300 ns delay on a 1 mV/us ramp
    assert trip == pytest.approx(0.6 * 625 / 255 - 0.0003, abs=0.0001)


def test_model_trip_follows_the_offset(tmp_path):
    file = tmp_path / "parameters.txt"
    file.write_text(model.Parameters(NOMINAL, 0.004, (0.030, 0.037), 300e-9).text())
    assert model.model_trip(tmp_path, file, 1.8, 0) == pytest.approx(0.604 / 0.4 - 0.0003, abs=0.0001)


def test_garbled_parameter_file_fails(tmp_path):
    file = tmp_path / "parameters.txt"
    file.write_text("offset 0.001\nunknown_figure 3\n")
    with pytest.raises(model.ModelError):
        model.model_trip(tmp_path, file, 1.8, 0)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.model_trip(tmp_path, tmp_path / "absent.txt", 1.8, 0)


def test_offset_sign_in_both_orders():
    found = model.read_values(LOG, ["flip_tap", "flip_vref"])
    assert model.comparator_offset(found["flip_tap"], found["flip_vref"]) == pytest.approx(-0.002, abs=1e-9)
    assert model.comparator_offset(found["flip_vref"], found["flip_tap"]) == pytest.approx(0.002, abs=1e-9)


def test_tap_above_vref_at_the_flip_raises_the_trip():
    above = model.comparator_offset(0.601, 0.600)
    below = model.comparator_offset(0.599, 0.600)
    assert model.falling_trips(NOMINAL, above)[16] == pytest.approx(0.601 / 0.4, abs=1e-9)
    assert model.falling_trips(NOMINAL, below)[16] == pytest.approx(0.599 / 0.4, abs=1e-9)


def test_trip_above_the_ramp_fails(tmp_path):
    file = tmp_path / "parameters.txt"
    file.write_text(model.Parameters(NOMINAL, 0.0, (0.030, 0.037), 300e-9).text())
    # code -16 trips near 1.603 V, above the ramp's start of 1.53 V
    with pytest.raises(model.ModelError, match="ramp's start"):
        model.model_trip(tmp_path, file, 1.8, -16)


def test_trip_below_the_ramp_fails(tmp_path):
    file = tmp_path / "parameters.txt"
    file.write_text(model.Parameters(NOMINAL, 0.0, (0.030, 0.037), 300e-9).text())
    # code 15 trips near 1.415 V, below the ramp's end of 1.44 V
    with pytest.raises(model.ModelError, match="never fell"):
        model.model_trip(tmp_path, file, 1.8, 15)


@pytest.mark.parametrize("name", ["offset", "tap_ratio_7", "hysteresis_1", "deglitch_delay_ns"])
def test_missing_parameter_names_itself(tmp_path, name):
    text = model.Parameters(NOMINAL, 0.0, (0.030, 0.037), 300e-9).text()
    kept = [line for line in text.splitlines() if line.split()[0] != name]
    assert len(kept) == len(text.splitlines()) - 1
    file = tmp_path / "parameters.txt"
    file.write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match=f"parameter {name} missing"):
        model.model_trip(tmp_path, file, 1.8, 0)


OV_LOG = (ROOT / "tests" / "cases" / "model_ov_comparator.txt").read_text()
OV_NOMINAL = [(404 + u) / 1470 for u in range(32)]


def ov_files(folder, offset=0.0, hysteresis=0.030, delay=200e-9, ratios=OV_NOMINAL):
    parameters = folder / "parameters.txt"
    parameters.write_text(model.Parameters(NOMINAL, 0.0, (0.030, 0.037), 300e-9).text())
    ov_parameters = folder / "ov_parameters.txt"
    ov_parameters.write_text(model.OvParameters(list(ratios), offset, hysteresis, delay).text())
    return parameters, ov_parameters


def test_ov_offset_and_hysteresis_from_a_known_log():
    found = model.read_values(OV_LOG, ["flip_tap", "flip_vref", "rail", "tap_off", "tap_on"])
    offset = model.comparator_offset(found["flip_tap"], found["flip_vref"])
    assert offset == pytest.approx(0.0015, abs=1e-9)
    assert model.ov_rising_trips(OV_NOMINAL, offset)[16] == pytest.approx(0.6015 * 1470 / 420, abs=1e-9)
    hysteresis = model.ov_static_hysteresis(found["rail"], found["tap_off"], found["tap_on"])
    assert hysteresis == pytest.approx(0.0315, abs=1e-9)


def test_ov_hysteresis_sign_follows_the_source():
    assert model.ov_static_hysteresis(2.1, 0.600, 0.609) == pytest.approx(0.0315, abs=1e-9)
    assert model.ov_static_hysteresis(2.1, 0.609, 0.600) == pytest.approx(-0.0310345, abs=1e-6)
    assert model.ov_static_hysteresis(2.1, 0.600, 0.591) == pytest.approx(-0.0315, abs=1e-9)


@pytest.mark.parametrize("tap_off, tap_on", [(0.0, 0.6), (0.6, 2.2), (-0.1, 0.6)])
def test_ov_hysteresis_needs_taps_inside_the_rail(tap_off, tap_on):
    with pytest.raises(model.ModelError):
        model.ov_static_hysteresis(2.1, tap_off, tap_on)


def test_ov_figure_missing_from_the_log_fails():
    with pytest.raises(model.ModelError, match="tap_on"):
        model.read_values(OV_LOG.replace("tap_on ", "tap_other "), ["tap_on"])


def test_ov_nominal_ladder_steps():
    steps = model.ov_steps_mv(OV_NOMINAL, 0.0)
    assert len(steps) == 31
    assert steps[0] == pytest.approx(0.6 * 1470 * (1 / 404 - 1 / 405) * 1000, rel=1e-9)
    assert steps[16] == pytest.approx(0.6 * 1470 * (1 / 420 - 1 / 421) * 1000, rel=1e-9)
    assert min(steps) == pytest.approx(steps[-1]) and max(steps) == pytest.approx(steps[0])
    assert 4.6 < min(steps) < max(steps) < 5.4


def test_ov_trips_follow_the_offset_and_fall_with_the_code():
    trips = model.ov_rising_trips(OV_NOMINAL, 0.002)
    assert trips[16] == pytest.approx(0.602 * 1470 / 420, abs=1e-9)
    assert model.ov_rising_trips(OV_NOMINAL, -0.002)[16] == pytest.approx(0.598 * 1470 / 420, abs=1e-9)
    assert trips[0] > trips[16] > trips[31]


def test_ov_swapped_select_lines_give_a_negative_step():
    swapped = []
    for pair in range(0, 32, 4):
        taps = OV_NOMINAL[pair:pair + 4]
        swapped += [taps[0], taps[2], taps[1], taps[3]]
    steps = model.ov_steps_mv(swapped, 0.0)
    assert min(steps) < -4
    assert max(steps) > 9


def test_ov_ratios_need_every_tap_under_their_own_names():
    values = {f"ov_ratio_{u}": ratio for u, ratio in enumerate(OV_NOMINAL)}
    assert model.tap_ratios(values, "ov_ratio") == OV_NOMINAL
    with pytest.raises(model.ModelError, match="tap 0"):
        model.tap_ratios(values)
    del values["ov_ratio_12"]
    with pytest.raises(model.ModelError, match="tap 12"):
        model.tap_ratios(values, "ov_ratio")


def test_ov_trips_need_32_ratios():
    with pytest.raises(model.ModelError):
        model.ov_rising_trips(OV_NOMINAL[:31], 0.0)


def test_ov_model_trip_known_answer(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    rising, exit = model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 5)
    # the rising trip at code 5 plus a 200 ns delay on a 1 mV/us ramp, and the exit 30 mV lower less the same delay
    assert rising == pytest.approx(0.6 * 1470 / 425 + 0.0002, abs=0.00002)
    assert exit == pytest.approx(0.6 * 1470 / 425 - 0.030 - 0.0002, abs=0.00002)


def test_ov_model_trip_takes_the_msb_inverted_tap(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    rising, _ = model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, -8)
    assert rising == pytest.approx(0.6 * 1470 / 412 + 0.0002, abs=0.00002)


def test_ov_model_trip_follows_the_offset(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path, offset=0.004)
    rising, _ = model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)
    assert rising == pytest.approx(0.604 * 1470 / 420 + 0.0002, abs=0.00002)


def test_ov_model_trip_follows_the_deglitch_delay(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path, delay=600e-9)
    rising, exit = model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)
    assert rising == pytest.approx(0.6 * 1470 / 420 + 0.0006, abs=0.00002)
    assert exit == pytest.approx(0.6 * 1470 / 420 - 0.030 - 0.0006, abs=0.00002)


@pytest.mark.parametrize("hysteresis", [0.020, 0.045])
def test_ov_exit_trip_falls_by_the_hysteresis(tmp_path, hysteresis):
    parameters, ov_parameters = ov_files(tmp_path, hysteresis=hysteresis)
    rising, exit = model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)
    assert rising - exit == pytest.approx(hysteresis + 0.0004, abs=0.00003)


def test_ov_trip_below_the_ramp_fails(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    # code 13 trips near 2.051 V, below the ramp's start of 2.07 V
    with pytest.raises(model.ModelError, match="ramp's start"):
        model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 13)


def test_ov_trip_above_the_ramp_fails(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    # code -16 trips near 2.183 V, above the ramp's end of 2.18 V
    with pytest.raises(model.ModelError, match="never rose"):
        model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, -16)


@pytest.mark.parametrize("name", ["ov_offset", "ov_tap_ratio_7", "ov_hysteresis", "ov_deglitch_delay_ns"])
def test_missing_ov_parameter_names_itself(tmp_path, name):
    parameters, ov_parameters = ov_files(tmp_path)
    lines = ov_parameters.read_text().splitlines()
    kept = [line for line in lines if line.split()[0] != name]
    assert len(kept) == len(lines) - 1
    ov_parameters.write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match=f"parameter {name} missing"):
        model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)


def test_brown_out_figure_in_the_ov_file_fails(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    ov_parameters.write_text(ov_parameters.read_text() + "offset 0.001\n")
    with pytest.raises(model.ModelError, match="unknown parameter offset"):
        model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)


def test_garbled_or_missing_ov_file_fails(tmp_path):
    parameters, ov_parameters = ov_files(tmp_path)
    ov_parameters.write_text(ov_parameters.read_text().replace("ov_offset 0.000000000", "ov_offset zero"))
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.ov_model_trips(tmp_path, parameters, ov_parameters, 1.8, 0)
    with pytest.raises(model.ModelError, match="cannot open"):
        model.ov_model_trips(tmp_path, parameters, tmp_path / "absent.txt", 1.8, 0)


def test_ov_transistor_deck_drives_the_code_on_ovtrim():
    deck = model.ov_transistor_deck(Path("header.sp"), Path("netlist.sp"), 1.8, -8)
    levels = {f"ovtrim{bit}": level for bit, level in zip((4, 3, 2, 1, 0), (1.8, 1.8, 0, 0, 0))}
    for name, level in levels.items():
        assert f"V{name} {name}_source 0 {level:g}\n" in deck
    assert "lgw_ovcore" in deck and "lgw_deglitch" in deck and "lagrailwatch" not in deck


def test_ov_figures_give_the_model_less_the_transistors(tmp_path, monkeypatch):
    transistor_trips = {0: 2.1030, -8: 2.1400}
    model_trips = {0: 2.1010, -8: 2.1435}
    monkeypatch.setattr(model, "extract_ov", lambda *_: model.OvParameters(OV_NOMINAL, 0.0015, 0.031, 210e-9))
    monkeypatch.setattr(model, "ov_transistor_trip", lambda folder, header, netlist, rail, code: transistor_trips[code])
    monkeypatch.setattr(model, "ov_model_trips", lambda folder, file, ov_file, rail, code: (model_trips[code], 0.0))
    lines = model.overvoltage_figures(tmp_path, Path("header.sp"), Path("netlist.sp"), 1.8, tmp_path / "parameters.txt")
    found = [line.split(" = ") for line in lines]
    errors = [float(value) for name, value in found if name == "ov_trip_error_mv"]
    assert errors == pytest.approx([-2.0, 3.5], abs=1e-6)
    assert ("ov_offset_mv", "1.500") in [tuple(pair) for pair in found]
    assert ("ov_hysteresis_mv", "31.00") in [tuple(pair) for pair in found]
    assert (tmp_path / "ov_model_parameters.txt").read_text().startswith("ov_tap_ratio_0 0.274829932\n")


def deglitch_words(text, instance):
    """The words of one instance line, continuation lines joined."""
    joined = text.replace("\n+", " ")
    return next(line.split() for line in joined.splitlines() if line.startswith(instance + " "))


def test_ov_decks_use_the_top_levels_second_deglitch():
    top = deglitch_words((ROOT / "cells" / "lagrailwatch.sp").read_text(), "xovdeglitch")
    for deck in (model.ov_deglitch_deck(Path("header.sp"), Path("netlist.sp")),
                 model.ov_transistor_deck(Path("header.sp"), Path("netlist.sp"), 1.8, 0)):
        words = deglitch_words(deck, "xdeglitch")
        # the clear level is the seventh port, after ov_good en preset por_ok pbias nbias
        assert words[7] == top[7] == "vdd"
        assert [word for word in words if word.startswith("delay_side=")] == \
               [word for word in top if word.startswith("delay_side=")] == [f"delay_side={model.OV_DELAY_SIDE:g}"]
