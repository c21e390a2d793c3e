import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lagrailwatch import oxide, qcrit

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "tests" / "cases" / "rc_node.sp"


def stepped_ratio(boundary):
    return lambda k: 0.72 if k <= boundary else 0.40


def sloped_ratio(k):
    return 0.74 - 0.05 * math.log10(k / 1e-7)


def test_search_finds_a_step_in_k():
    margin = oxide.search_margin(stepped_ratio(2.5e-6), 0.65)
    assert margin.held <= 2.5e-6 < margin.failed
    assert margin.failed / margin.held < 1.002
    assert len(margin.trials) == 2 + oxide.SEARCH_STEPS


def test_search_follows_a_sloped_ratio_to_the_limit():
    crossing = 1e-7 * 10 ** ((0.74 - 0.65) / 0.05)
    margin = oxide.search_margin(sloped_ratio, 0.65)
    assert margin.held == pytest.approx(crossing, rel=2e-3, abs=0)
    assert margin.held <= crossing <= margin.failed
    assert all((ratio >= 0.65) == (k <= crossing) for k, ratio in margin.trials)


def test_search_takes_a_fixed_count_of_steps():
    margin = oxide.search_margin(sloped_ratio, 0.65, steps=4)
    assert len(margin.trials) == 6
    assert margin.failed / margin.held == pytest.approx(10 ** (3 / 16), rel=1e-9, abs=0)


def test_ratio_that_fails_at_the_lowest_k_gives_no_margin():
    margin = oxide.search_margin(lambda k: 0.5, 0.65)
    assert (margin.held, margin.failed) == (0.0, oxide.K_LOW)


def test_ratio_that_holds_at_the_highest_k_gives_no_failure():
    margin = oxide.search_margin(lambda k: 0.7, 0.65)
    assert (margin.held, margin.failed) == (oxide.K_HIGH, math.inf)


@pytest.mark.parametrize("value", [math.nan, -0.1])
def test_ratio_that_is_no_number_fails(value):
    with pytest.raises(oxide.OxideError):
        oxide.search_margin(lambda k: value, 0.65)


def test_peak_is_found_in_either_order():
    rising = {1.48: 10e-15, 1.80: 14e-15, 2.12: 18e-15, 2.20: 30e-15}
    rolling = {1.48: 10e-15, 1.80: 14e-15, 1.96: 15e-15, 2.12: 13e-15}
    assert oxide.peak_supply(rising) == (2.12, True)
    assert oxide.peak_supply(dict(reversed(list(rising.items())))) == (2.12, True)
    assert oxide.peak_supply(rolling) == (1.96, False)
    assert oxide.peak_supply(dict(reversed(list(rolling.items())))) == (1.96, False)


def test_peak_of_a_cell_that_holds_no_state_at_the_top():
    assert oxide.peak_supply({1.48: 10e-15, 1.80: 14e-15, 2.12: 0.0}) == (1.80, False)


@pytest.mark.parametrize("curve", [
    {1.48: 10e-15, 1.80: 14e-15},
    {1.80: 14e-15, 2.12: 18e-15},
    {1.48: 10e-15, 1.80: math.nan, 2.12: 18e-15},
])
def test_peak_without_the_window_fails(curve):
    with pytest.raises(qcrit.QcritError):
        oxide.peak_supply(curve)


def test_grids_hold_the_guarded_supplies():
    sweep = oxide.grid(*oxide.SWEEP)
    window = oxide.grid(*oxide.WINDOW, oxide.WINDOW_STEP)
    for supply in qcrit.OXIDE_SUPPLIES:
        assert supply in sweep and supply in window
    assert window[0] == 1.48 and window[-1] == 2.12


def test_limit_comes_from_the_row():
    assert oxide.ratio_limit() == 0.65


def test_missing_row_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "qcrit_ratio"\nmin = 0.65\n')
    with pytest.raises(oxide.OxideError):
        oxide.ratio_limit(config)


class LinearBench:
    """Stands in for the strike bench with a Qcrit that falls with K, recording each first charge."""

    def __init__(self):
        self.breakdown = (0.0, qcrit.OXIDE_EXPONENT)
        self.guesses = []

    def lowest(self, vsup, guess=None, first=qcrit.STRIKES[0]):
        self.guesses.append((vsup, guess, first))
        return ("qb", "up"), vsup * 1e-14 * (1 - 1e4 * self.breakdown[0])


def test_aged_cell_sets_k_and_guesses_from_the_last_run():
    bench = LinearBench()
    cell = oxide.AgedCell(bench)
    curve = cell.curve(1e-6, (1.48, 1.80))
    assert bench.breakdown == (1e-6, qcrit.OXIDE_EXPONENT)
    assert curve[1.48] == pytest.approx(1.48e-14 * 0.99, rel=1e-12, abs=0)
    assert bench.guesses[0] == (1.48, None, qcrit.STRIKES[0])
    assert bench.guesses[1][1] == pytest.approx(curve[1.48] * 1.80 / 1.48, rel=1e-12, abs=0)
    cell.curve(2e-6, (1.48,))
    assert bench.guesses[2] == (1.48, curve[1.48], ("qb", "up"))


def test_record_fails_without_its_header(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(NETLIST))
    result = subprocess.run([sys.executable, "-m", "lagrailwatch.oxide"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "=" not in result.stdout
