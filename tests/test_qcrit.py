import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lagrailwatch import qcrit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "rc_header.sp"
NETLIST = CASES / "rc_node.sp"


def peak_response(resistance: float, capacitance: float) -> float:
    """Peak voltage per coulomb of the strike on a node held through R with C to ground."""
    tau = resistance * capacitance
    rise, fall = 10e-12, 100e-12
    scale = resistance / (fall - rise)

    def response(t: float) -> float:
        return scale * (fall / (fall - tau) * (math.exp(-t / fall) - math.exp(-t / tau))
                        - rise / (rise - tau) * (math.exp(-t / rise) - math.exp(-t / tau)))

    def slope(t: float) -> float:
        return scale * (fall / (fall - tau) * (math.exp(-t / tau) / tau - math.exp(-t / fall) / fall)
                        - rise / (rise - tau) * (math.exp(-t / tau) / tau - math.exp(-t / rise) / rise))

    early, late = 1e-15, 20 * (tau + fall)
    for _ in range(200):
        middle = 0.5 * (early + late)
        if slope(middle) > 0:
            early = middle
        else:
            late = middle
    return response(0.5 * (early + late))


def strike_bench(tmp_path: Path, cell: str) -> qcrit.StrikeBench:
    deck = tmp_path / f"{cell}.sp"
    deck.write_text(qcrit.strike_deck(HEADER, NETLIST, cell))
    return qcrit.StrikeBench(qcrit.Session(), deck, qcrit.ThresholdJudge())


def synthetic(tstop: float, points: int, **signals) -> qcrit.Waveform:
    time = [tstop * i / (points - 1) for i in range(points)]
    return qcrit.Waveform(time, {name: [shape(t) for t in time] for name, shape in signals.items()})


def test_resistor_lowers_the_peak_below_charge_over_capacitance():
    assert peak_response(20e3, 10e-15) < 1 / 10e-15
    assert peak_response(20e3, 10e-15) > 0.3 / 10e-15


@pytest.mark.parametrize("cell, polarity, vsup, resistance, capacitance", [
    ("rc_node_high", "down", 1.8, 20e3, 10e-15),
    ("rc_node_low", "up", 1.48, 20e3, 15e-15),
    ("rc_node_fast", "down", 1.8, 2e3, 1e-15),
])
def test_rc_node_matches_closed_form(tmp_path, cell, polarity, vsup, resistance, capacitance):
    bench = strike_bench(tmp_path, cell)
    expected = 0.5 * vsup / peak_response(resistance, capacitance)
    measured = bench.qcrit(vsup, polarity)
    # pytest.approx adds an absolute tolerance of 1e-12 by default, which would pass any charge
    assert measured == pytest.approx(expected, rel=0.02, abs=0)


def test_strike_of_the_wrong_sign_is_refused(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    with pytest.raises(qcrit.MeasurementError):
        bench.qcrit(1.8, "up")


def test_node_that_never_flips_does_not_bracket(tmp_path):
    deck = tmp_path / "latch.sp"
    deck.write_text(qcrit.strike_deck(HEADER, NETLIST, "rc_node_high"))
    bench = qcrit.StrikeBench(qcrit.Session(), deck, qcrit.LatchJudge())
    with pytest.raises(qcrit.BracketError):
        bench.qcrit(1.8, "down")


def test_bisection_resolves_a_step():
    trials = []

    def flips(charge: float) -> bool:
        trials.append(charge)
        return charge >= 3.7e-15

    found = qcrit.bisect_charge(flips, 1e-15)
    assert found == pytest.approx(3.7e-15, rel=1e-3, abs=0)
    assert len(trials) < 20


def test_bisection_refuses_a_flip_at_zero_charge():
    with pytest.raises(qcrit.BracketError):
        qcrit.bisect_charge(lambda charge: True, 1e-15)


@pytest.mark.parametrize("guess", [3.5e-15, 3.9e-15, 1.1e-15, 20e-15])
def test_guessed_bracket_resolves_the_step_from_either_side(guess):
    trials = []

    def flips(charge: float) -> bool:
        trials.append(charge)
        return charge >= 3.7e-15

    found = qcrit.bisect_charge(flips, guess, step=1 + qcrit.GUESS_SPREAD)
    assert found == pytest.approx(3.7e-15, rel=1e-3, abs=0)
    assert len(trials) < 20
    if abs(guess / 3.7e-15 - 1) < qcrit.GUESS_SPREAD:
        assert len(trials) <= 8


def test_bisection_refuses_a_missing_flip():
    with pytest.raises(qcrit.BracketError):
        qcrit.bisect_charge(lambda charge: False, 1e-15, expansions=4)


def test_worst_polarity_takes_the_smaller_in_both_orders():
    assert qcrit.worst_polarity({"down": 3e-15, "up": 5e-15}) == ("down", 3e-15)
    assert qcrit.worst_polarity({"down": 5e-15, "up": 3e-15}) == ("up", 3e-15)
    assert qcrit.worst_polarity({"up": 3e-15, "down": 5e-15}) == ("up", 3e-15)


def test_worst_polarity_refuses_a_missing_or_empty_value():
    with pytest.raises(qcrit.MeasurementError):
        qcrit.worst_polarity({})
    with pytest.raises(qcrit.MeasurementError):
        qcrit.worst_polarity({"down": math.nan, "up": 3e-15})
    with pytest.raises(qcrit.MeasurementError):
        qcrit.worst_polarity({"down": 0.0, "up": 3e-15})


def test_missing_vector_is_refused(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    bench.session.alter(vsup=1.8, stored_q=1)
    with pytest.raises(qcrit.MeasurementError):
        bench.session.transient(1e-9, ("nothere",))


def test_unknown_parameter_is_refused(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    with pytest.raises(qcrit.SimulationError):
        bench.session.alter(vsup=1.8, charge_typo=1e-15)


def test_missing_signal_is_refused():
    wave = synthetic(1e-9, 50, qb=lambda t: 0.0)
    with pytest.raises(qcrit.MeasurementError):
        qcrit.LatchJudge()(wave, 1, 1.8)
    with pytest.raises(qcrit.MeasurementError):
        qcrit.ThresholdJudge()(wave, 1, 1.8)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "truncated", "empty"])
def test_garbled_waveform_is_refused(damage):
    wave = synthetic(1e-9, 50, q=lambda t: 1.8, qb=lambda t: 0.0)
    if damage == "nan":
        wave.signals["q"][20] = math.nan
    elif damage == "short":
        wave.signals["q"].pop()
    elif damage == "backwards":
        wave.time[10], wave.time[11] = wave.time[11], wave.time[10]
    elif damage == "truncated":
        wave = synthetic(0.6e-9, 50, q=lambda t: 1.8, qb=lambda t: 0.0)
    else:
        wave = qcrit.Waveform([], {"q": [], "qb": []})
    with pytest.raises(qcrit.MeasurementError):
        wave.check(1e-9)


def test_latch_judge_reads_the_settled_state():
    judge = qcrit.LatchJudge()
    kept = synthetic(1e-9, 100, q=lambda t: 1.8, qb=lambda t: 0.0)
    flipped = synthetic(1e-9, 100, q=lambda t: 1.8 if t < 0.3e-9 else 0.0,
                        qb=lambda t: 0.0 if t < 0.3e-9 else 1.8)
    assert judge(kept, 1, 1.8) is False
    assert judge(flipped, 1, 1.8) is True
    with pytest.raises(qcrit.MeasurementError):
        judge(kept, 0, 1.8)
    middle = synthetic(1e-9, 100, q=lambda t: 1.8 if t < 0.3e-9 else 0.9,
                       qb=lambda t: 0.0 if t < 0.3e-9 else 0.9)
    with pytest.raises(qcrit.UnsettledError):
        judge(middle, 1, 1.8)


class QuietSession:
    """Takes a deck and its settings without a simulator."""

    def load(self, deck):
        pass

    def alter(self, **parameters):
        pass

    def alter_source(self, name, function, values):
        pass


class BalancedSession(QuietSession):
    """Stands in for ngspice with a cell that stays balanced after every strike."""

    def __init__(self):
        self.stops = []

    def transient(self, tstop, names):
        self.stops.append(tstop)
        return synthetic(tstop, 100, q=lambda t: 1.8 if t < 0.2e-9 else 0.9,
                         qb=lambda t: 0.0 if t < 0.2e-9 else 0.9)


def test_balanced_cell_is_given_longer_windows_then_counts_as_upset(tmp_path):
    session = BalancedSession()
    bench = qcrit.StrikeBench(session, tmp_path / "unused.sp", qcrit.LatchJudge())
    assert bench.flips(1.8, "down", 5e-15) is True
    assert len(session.stops) == qcrit.SETTLE_TRIES
    assert session.stops == sorted(session.stops) and session.stops[-1] > 3 * session.stops[0]


def test_threshold_judge_follows_the_edge():
    judge = qcrit.ThresholdJudge()
    dip = synthetic(1e-9, 100, q=lambda t: 1.8 if t < 0.3e-9 else 0.8)
    shallow = synthetic(1e-9, 100, q=lambda t: 1.8 if t < 0.3e-9 else 1.0)
    rise = synthetic(1e-9, 100, q=lambda t: 0.0 if t < 0.3e-9 else 1.0)
    assert judge(dip, 1, 1.8) is True
    assert judge(shallow, 1, 1.8) is False
    assert judge(rise, 0, 1.8) is True
    with pytest.raises(qcrit.MeasurementError):
        judge(rise, 1, 1.8)


def column_wave(vsup: float, bits, sensed, misread: int | None = None) -> qcrit.Waveform:
    """A column waveform whose cell holds bits[i] after operation i and whose reads give sensed."""
    stop = qcrit.PERIOD * len(qcrit.OPERATIONS)

    def slot(t: float) -> int:
        return min(int(t / qcrit.PERIOD), len(qcrit.OPERATIONS) - 1)

    def q(t: float) -> float:
        return vsup * bits[slot(t)]

    def bitline(t: float, one: int) -> float:
        index = slot(t)
        wrong = index == misread
        return vsup if (sensed[index] == one) != wrong else 0.0

    return synthetic(stop, 2001, q=q, qb=lambda t: vsup - q(t),
                     bl=lambda t: bitline(t, 1), blb=lambda t: bitline(t, 0))


def test_column_counts_each_wrong_bit():
    expected = [operation.expect for operation in qcrit.OPERATIONS]
    assert qcrit.count_column_errors(column_wave(1.8, expected, expected), 1.8) == 0
    assert qcrit.count_column_errors(column_wave(1.8, expected, expected, misread=3), 1.8) == 1
    inverted = [1 - bit for bit in expected]
    assert qcrit.count_column_errors(column_wave(1.8, inverted, inverted), 1.8) == 9


def run_command(tmp_path: Path, **environment: str) -> subprocess.CompletedProcess:
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27", **environment)
    return subprocess.run([sys.executable, "-m", "lagrailwatch.qcrit"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_fails_without_its_header(tmp_path):
    result = run_command(tmp_path, SIGNOFF_NETLIST=str(NETLIST))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_when_the_models_are_missing(tmp_path):
    result = run_command(tmp_path, SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(NETLIST))
    assert result.returncode != 0
    assert "unknown subckt" in result.stderr
    assert "ratio" not in result.stdout


def test_missing_cell_is_refused(tmp_path):
    deck = tmp_path / "strike.sp"
    deck.write_text(qcrit.strike_deck(HEADER, NETLIST, "lgw_sram6t"))
    with pytest.raises(qcrit.SimulationError):
        qcrit.StrikeBench(qcrit.Session(), deck, qcrit.LatchJudge())


class ScriptedSession(QuietSession):
    """Stands in for ngspice with a cell whose waveforms a function gives, checked as ngspice's are."""

    def __init__(self, q, qb):
        self.q, self.qb = q, qb

    def transient(self, tstop, names):
        wave = synthetic(tstop, 100, q=self.q, qb=self.qb)
        wave.check(tstop)
        return wave


def drifting_bench(tmp_path, q, qb) -> qcrit.StrikeBench:
    return qcrit.StrikeBench(ScriptedSession(q, qb), tmp_path / "unused.sp", qcrit.LatchJudge())


def test_oxide_law_gives_known_currents():
    assert qcrit.oxide_current(1.5, 1e-6, 5) == pytest.approx(7.59375e-6, rel=1e-12, abs=0)
    assert qcrit.oxide_current(2.0, 1e-6, 5) == pytest.approx(3.2e-5, rel=1e-12, abs=0)
    assert qcrit.oxide_current(2.0, 1e-6, 4) == pytest.approx(1.6e-5, rel=1e-12, abs=0)
    assert qcrit.oxide_current(-1.5, 1e-6, 5) == pytest.approx(-7.59375e-6, rel=1e-12, abs=0)
    assert qcrit.oxide_current(0.0, 1e-6, 5) == 0.0


@pytest.mark.parametrize("voltage, k, exponent", [
    (1.5, 1e-6, 5),
    (2.12, 1e-6, 5),
    (1.5, 2e-6, 4),
    (-1.2, 3e-6, 5),
])
def test_oxide_element_draws_the_law_across_a_source(tmp_path, voltage, k, exponent):
    deck = tmp_path / "oxide.sp"
    deck.write_text(f"""oxide element across a source
.param k_oxide=0 p_oxide=5 vgate=0
Vgate gate 0 {{vgate}}
{qcrit.oxide_element("gate", "0")}
.end
""")
    session = qcrit.Session()
    session.load(deck)
    session.alter(vgate=voltage, k_oxide=k, p_oxide=exponent)
    session.command("op")
    assert session.vector("v(gate)") == [pytest.approx(voltage, rel=1e-9, abs=0)]
    # the source's branch current flows into its positive node, so the element's is its negative
    current = -session.vector("vgate#branch")[0]
    assert current == pytest.approx(qcrit.oxide_current(voltage, k, exponent), rel=1e-6, abs=0)


def test_oxide_element_loads_q_of_the_strike_deck(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    bench.session.alter(vsup=1.8, stored_q=1, k_oxide=1e-6, p_oxide=5)
    wave = bench.session.transient(3e-9, ("q", "qb"))
    held, other = wave.trace("q")[-1], wave.trace("qb")[-1]
    # rc_node_high holds q through 20 kOhm, so the drop across it carries the element's current
    assert 1.3 < held < 1.6
    assert (1.8 - held) / 20e3 == pytest.approx(qcrit.oxide_current(held, 1e-6, 5), rel=1e-3, abs=0)
    assert abs(other) < 1e-6


def test_fresh_deck_has_no_oxide_current(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    bench.session.alter(vsup=1.8, stored_q=1)
    wave = bench.session.transient(3e-9, ("q",))
    assert wave.trace("q")[-1] == pytest.approx(1.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("cell, polarity, vsup, resistance, capacitance", [
    ("rc_node_high", "up", 1.8, 20e3, 10e-15),
    ("rc_node_low", "down", 1.48, 20e3, 10e-15),
])
def test_strike_on_qb_matches_closed_form(tmp_path, cell, polarity, vsup, resistance, capacitance):
    bench = strike_bench(tmp_path, cell)
    expected = 0.5 * vsup / peak_response(resistance, capacitance)
    assert bench.qcrit(vsup, polarity, "qb") == pytest.approx(expected, rel=0.02, abs=0)


def test_unknown_node_is_refused(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    with pytest.raises(qcrit.QcritError):
        bench.qcrit(1.8, "down", "bl")


def test_node_that_holds_no_state_has_qcrit_zero(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    assert bench.qcrit(1.8, "up", unheld_is_zero=True) == 0.0
    assert bench.qcrit(1.8, "down", "qb", unheld_is_zero=True) == 0.0
    with pytest.raises(qcrit.StateLostError):
        bench.qcrit(1.8, "up")


def test_weakest_strike_is_zero_where_a_state_is_not_held(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    assert bench.lowest(1.8) == (("q", "up"), 0.0)


def test_held_node_is_bisected_where_zero_is_allowed(tmp_path):
    bench = strike_bench(tmp_path, "rc_node_high")
    expected = 0.5 * 1.8 / peak_response(20e3, 10e-15)
    assert bench.qcrit(1.8, "down", unheld_is_zero=True) == pytest.approx(expected, rel=0.02, abs=0)


def test_cell_that_flips_unstruck_has_qcrit_zero(tmp_path):
    bench = drifting_bench(tmp_path, q=lambda t: 1.8 if t < 0.5e-9 else 0.0,
                           qb=lambda t: 0.0 if t < 0.5e-9 else 1.8)
    assert bench.qcrit(1.8, "down", unheld_is_zero=True) == 0.0
    assert bench.lowest(1.8) == (("q", "down"), 0.0)
    with pytest.raises(qcrit.BracketError):
        bench.qcrit(1.8, "down")


class KnownStrikes(qcrit.StrikeBench):
    """A bench whose strikes have known Qcrit, which records the strikes that it bisects."""

    def __init__(self, known):
        self.known = known
        self.bisected = []

    def flips(self, vsup, polarity, charge, node="q"):
        return charge >= self.known[node, polarity]

    def qcrit(self, vsup, polarity, node="q", guess=None, unheld_is_zero=False):
        self.bisected.append((node, polarity))
        return self.known[node, polarity]


@pytest.mark.parametrize("weakest", qcrit.STRIKES)
def test_lowest_finds_the_weakest_strike_in_any_place(weakest):
    known = {strike: 20e-15 + 5e-15 * index for index, strike in enumerate(qcrit.STRIKES)}
    known[weakest] = 7e-15
    bench = KnownStrikes(known)
    assert bench.lowest(1.8) == (weakest, 7e-15)
    assert bench.bisected == [qcrit.STRIKES[0]] + ([weakest] if weakest != qcrit.STRIKES[0] else [])


def test_lowest_bisects_only_the_first_strike_when_it_is_the_weakest():
    known = {strike: 30e-15 for strike in qcrit.STRIKES}
    known["qb", "up"] = 7e-15
    bench = KnownStrikes(known)
    assert bench.lowest(1.8, first=("qb", "up")) == (("qb", "up"), 7e-15)
    assert bench.bisected == [("qb", "up")]


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_missing_or_garbled_waveform_is_no_zero(tmp_path, damage):
    if damage == "missing":
        deck = tmp_path / "strike.sp"
        deck.write_text(qcrit.strike_deck(HEADER, NETLIST, "rc_node_high"))
        bench = qcrit.StrikeBench(qcrit.Session(), deck, qcrit.LatchJudge(other="nothere"))
    else:
        bench = drifting_bench(tmp_path, q=lambda t: math.nan if 0.4e-9 < t < 0.5e-9 else 1.8,
                               qb=lambda t: 0.0)
    with pytest.raises(qcrit.MeasurementError) as refused:
        bench.qcrit(1.8, "down", unheld_is_zero=True)
    assert not isinstance(refused.value, qcrit.StateLostError)
    with pytest.raises(qcrit.MeasurementError) as refused:
        bench.lowest(1.8)
    assert not isinstance(refused.value, qcrit.StateLostError)


def test_ratio_divides_qcrit_at_1p48_by_qcrit_at_1p80_in_either_order():
    assert (qcrit.LOW_SUPPLY, qcrit.NOMINAL_SUPPLY) == (1.48, 1.80)
    assert sorted(qcrit.SUPPLIES) == [1.48, 1.80]
    low_first = {1.48: 12e-15, 1.80: 16e-15}
    nominal_first = {1.80: 16e-15, 1.48: 12e-15}
    assert qcrit.qcrit_ratio(low_first) == pytest.approx(0.75, rel=1e-12, abs=0)
    assert qcrit.qcrit_ratio(nominal_first) == pytest.approx(0.75, rel=1e-12, abs=0)
    assert qcrit.qcrit_ratio({1.48: 16e-15, 1.80: 12e-15}) == pytest.approx(4 / 3, rel=1e-12, abs=0)


def test_ratio_without_its_supply_fails():
    with pytest.raises(qcrit.MeasurementError):
        qcrit.qcrit_ratio({1.48: 12e-15, 1.64: 16e-15})
    with pytest.raises(qcrit.MeasurementError):
        qcrit.qcrit_ratio({1.48: 12e-15, 1.80: 0.0})


DEGRADED = {1.48: 10e-15, 1.64: 12e-15, 1.80: 13e-15, 1.96: 14e-15, 2.12: 11e-15}
FRESH = {1.48: 11e-15, 1.80: 16e-15}


def test_oxide_ratio_takes_the_lowest_aged_qcrit_over_fresh_qcrit_at_1p80():
    assert qcrit.OXIDE_SUPPLIES == (1.48, 1.64, 1.80, 1.96, 2.12)
    assert qcrit.oxide_ratio(DEGRADED, FRESH) == pytest.approx(10 / 16, rel=1e-12, abs=0)
    reversed_degraded = dict(reversed(list(DEGRADED.items())))
    reversed_fresh = dict(reversed(list(FRESH.items())))
    assert qcrit.oxide_ratio(reversed_degraded, reversed_fresh) == pytest.approx(10 / 16, rel=1e-12, abs=0)
    late = {**DEGRADED, 2.12: 9e-15}
    assert qcrit.oxide_ratio(late, FRESH) == pytest.approx(9 / 16, rel=1e-12, abs=0)
    assert qcrit.oxide_ratio(FRESH | {1.64: 20e-15, 1.96: 20e-15, 2.12: 20e-15}, DEGRADED) == pytest.approx(
        11 / 13, rel=1e-12, abs=0)


def test_oxide_ratio_of_a_cell_that_holds_no_state_is_zero():
    assert qcrit.oxide_ratio({**DEGRADED, 1.96: 0.0}, FRESH) == 0.0


@pytest.mark.parametrize("degraded, fresh", [
    ({supply: value for supply, value in DEGRADED.items() if supply != 1.64}, FRESH),
    (DEGRADED, {1.48: 11e-15}),
    (DEGRADED, {1.48: 11e-15, 1.80: 0.0}),
    ({**DEGRADED, 1.80: math.nan}, FRESH),
])
def test_oxide_ratio_without_its_figures_fails(degraded, fresh):
    with pytest.raises(qcrit.MeasurementError):
        qcrit.oxide_ratio(degraded, fresh)


def test_first_charge_follows_the_supplies_before_it():
    assert qcrit.extrapolate([], 1.64) is None
    assert qcrit.extrapolate([(1.48, 0.0)], 1.64) is None
    assert qcrit.extrapolate([(1.48, 10e-15)], 1.85) == pytest.approx(12.5e-15, rel=1e-12, abs=0)
    assert qcrit.extrapolate([(1.48, 10e-15), (1.64, 12e-15)], 1.80) == pytest.approx(14e-15, rel=1e-12, abs=0)
    assert qcrit.extrapolate([(1.48, 30e-15), (1.64, 10e-15)], 1.96) == pytest.approx(
        10e-15 * 1.96 / 1.64, rel=1e-12, abs=0)
