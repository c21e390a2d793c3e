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
