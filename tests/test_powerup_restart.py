import os
import re
import subprocess

import pytest

from scripts import ROOT

# The power-up deck's power-down case runs on stand-ins for the macro: the rail, an rst_n that
# rises at a chosen time, and two unit currents given as points in us and nA. Before the fall
# both units carry 250 nA, so each is settled once it stays within 225 to 275 nA.
STAND_IN = """* power-up deck power-down case on known signals
.param ramp_time=10u vref_low=0.6 vref_late=20u powerdown_at=1
Vrail vdd 0 pwl(0 0 10u 1.8 80u 1.8 90u 0 100u 0 110u 1.8)
Vreset rst_n 0 pwl({reset})
Ipbias 0 pbias_probe pwl({pbias})
Vprobe pbias_probe 0 0
Inbias nbias_probe 0 pwl({nbias})
Vnprobe nbias_probe 0 0
"""

# an overshoot that comes back into the band at 108.83 us
OVERSHOOT = [(0, 0), (15, 250), (80, 250), (90, 0), (106, 0), (106.01, 400), (108, 300), (109, 270),
             (115, 250)]
# a slow rise that enters the band at 111.4 us
SLOW_RISE = [(0, 0), (15, 250), (80, 250), (90, 0), (106, 0), (112, 250)]


def waveform(points, unit):
    return " ".join(f"{time}u {value}{unit}" for time, value in points)


def reset_rising_at(time):
    return waveform([(0, 0), (20, 0), (20.01, 1.8), (80, 1.8), (90, 0), (time, 0), (time + 0.01, 1.8)], "")


def case_block():
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    return deck[deck.index("* power-down to 0 V and back"):deck.index(".endc") + len(".endc")] + "\n.end\n"


def run(tmp_path, reset, pbias, nbias):
    deck = tmp_path / "powerup.sp"
    deck.write_text(STAND_IN.format(reset=reset, pbias=waveform(pbias, "n"), nbias=waveform(nbias, "n"))
                    + ".control\n" + case_block())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)}, timeout=120)
    assert done.returncode == 0, done.stderr
    return [float(value) for value in re.findall(r"(?m)^restart_bias_lead_us\s+=\s+(\S+)", done.stdout)]


def test_lead_is_that_of_the_later_unit(tmp_path):
    figures = run(tmp_path, reset_rising_at(115), OVERSHOOT, SLOW_RISE)
    assert figures == pytest.approx([3.6], abs=0.15)


def test_lead_is_that_of_the_later_unit_with_the_units_swapped(tmp_path):
    figures = run(tmp_path, reset_rising_at(115), SLOW_RISE, OVERSHOOT)
    assert figures == pytest.approx([3.6], abs=0.15)


def test_release_before_settling_reads_negative(tmp_path):
    figures = run(tmp_path, reset_rising_at(110), OVERSHOOT, SLOW_RISE)
    assert figures == pytest.approx([-1.4], abs=0.15)


def test_no_release_prints_no_figure(tmp_path):
    reset = waveform([(0, 0), (20, 0), (20.01, 1.8), (80, 1.8), (90, 0)], "")
    assert run(tmp_path, reset, OVERSHOOT, SLOW_RISE) == []
