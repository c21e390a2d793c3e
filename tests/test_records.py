import pytest

from lagrailwatch import records
from lagrailwatch.model import ModelError

CODES = list(range(-16, 16))
NOMINAL = [0.6 * 625 / (250 + code) for code in CODES]

TABLE = """part,offset_mv,untrimmed_v,code,trimmed_v
0,3.0294,1.507573,1,1.501563
1,-13.0229,1.467443,-6,1.503426
2,0.5000,1.501250,0,1.501250
missing_done = 0
"""


def test_nominal_transfer_steps():
    curve = records.transfer(CODES, NOMINAL)
    assert curve.monotonic
    assert curve.steps_mv[16] == pytest.approx(0.6 * 625 * (1 / 250 - 1 / 251) * 1000)
    assert len(curve.steps_mv) == 31


def test_reversed_curve_is_not_monotonic():
    curve = records.transfer(CODES, list(reversed(NOMINAL)))
    assert not curve.monotonic
    assert max(curve.steps_mv) < 0


def test_one_swapped_pair_is_not_monotonic():
    trips = list(NOMINAL)
    trips[5], trips[6] = trips[6], trips[5]
    assert not records.transfer(CODES, trips).monotonic


def test_transfer_needs_every_code():
    with pytest.raises(ModelError):
        records.transfer(CODES[1:], NOMINAL[1:])
    with pytest.raises(ModelError):
        records.transfer(CODES, NOMINAL[:-1] + [float("nan")])


def test_reads_spread_table():
    untrimmed, trimmed, codes = records.read_spread(TABLE)
    assert untrimmed == [1.507573, 1.467443, 1.501250]
    assert trimmed == [1.501563, 1.503426, 1.501250]
    assert codes == [1, -6, 0]


def test_spread_known_answer():
    result = records.spread([1.49, 1.51], [1.502, 1.501], [2, -1])
    assert result.untrimmed_mean == pytest.approx(1.50)
    assert result.untrimmed_sigma == pytest.approx(0.02 / 2 ** 0.5)
    assert (result.trimmed_low, result.trimmed_high) == (1.501, 1.502)
    assert (result.codes_low, result.codes_high) == (-1, 2)


def test_spread_table_missing_fails():
    with pytest.raises(ModelError, match="no table"):
        records.read_spread("missing_done = 0\n")


def test_spread_garbled_row_fails():
    with pytest.raises(ModelError, match="unreadable"):
        records.read_spread(TABLE.replace("1.467443", "1.46x7443"))


def test_search_without_done_fails():
    with pytest.raises(ModelError, match="done"):
        records.read_spread(TABLE.replace("missing_done = 0", "missing_done = 2"))
    with pytest.raises(ModelError, match="missing_done"):
        records.read_spread(TABLE.replace("missing_done = 0", ""))
