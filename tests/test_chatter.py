import pytest

from scripts import load

chatter = load("chatter_bench", "benches/chatter.py")

# rst_n rises once before its first fall at 1 us, then is released at 2 and 3 us. cmp_out moves
# once before the assertion and three times after it.
SIGNALS = """* stage counting
Vvdd vdd 0 1.5
Vreset rst_n 0 pwl(0 0 0.5u 0 0.51u 1.5 1u 1.5 1.01u 0 2u 0 2.01u 1.5 2.2u 1.5 2.21u 0 3u 0 3.01u 1.5)
Vgood cmp_out 0 pwl(0 1.5 0.8u 1.5 0.81u 0 1.5u 0 1.51u 1.5 1.6u 1.5 1.61u 0 2.5u 0 2.51u 1.5)
Rreset rst_n 0 1meg
Rgood cmp_out 0 1meg
"""


def test_shifted_rail_starts_at_its_level():
    points = [(0, 0), (10, 1.57), (60, 1.57), (61, 1.51), (261, 1.49)]
    (start, level), (end, low) = chatter.shifted(points, 161)
    assert (start, end) == pytest.approx((0, 100))
    assert (level, low) == pytest.approx((1.50, 1.49))


def test_level_outside_the_waveform_fails():
    with pytest.raises(chatter.MeasurementError, match="outside"):
        chatter.level_at([(0, 0), (10, 1.57)], 12)


def test_creep_ends_below_the_trip():
    points = chatter.rail_points("creep", 1.5)
    assert points[3] == pytest.approx((61, 1.502))
    assert points[4] == pytest.approx((84, 1.4997))
    assert points[5] == pytest.approx((124, 1.4997))


def test_fall_runs_at_a_tenth_of_a_millivolt_per_microsecond():
    points = chatter.rail_points("fall", None)
    (start, high), (end, low) = points[3], points[4]
    assert (high - low) / (end - start) == pytest.approx(0.1e-3)
    assert (high, low) == (1.51, 1.49)


def test_missing_or_garbled_figure_fails():
    with pytest.raises(chatter.MeasurementError, match="releases"):
        chatter.read_values("edges = 2\n", ["releases", "edges"])
    with pytest.raises(chatter.MeasurementError, match="not a number"):
        chatter.read_values("releases = 1.0#2\nedges = 2\n", ["releases", "edges"])


@pytest.mark.parametrize("first, releases, edges", [(True, 2, 3), (False, 3, 4)])
def test_stage_counts_edges_after_the_assertion(tmp_path, first, releases, edges):
    deck = SIGNALS + chatter.stage_control(4, "2n", first, "end.ic")
    found = chatter.read_values(chatter.simulate(tmp_path, "stage", deck), chatter.stage_names(first))
    assert round(found["releases"]) == releases
    assert round(found["edges"]) == edges
    if first:
        assert found["asserted"] == pytest.approx(1.005e-6, abs=2e-9)
