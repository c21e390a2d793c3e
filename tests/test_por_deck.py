import os
import re
import subprocess

import pytest

from scripts import ROOT

# The por deck's control block runs on stand-ins for the macro: the deck's own rail, a detector
# output that crosses half the rail on the way up and down, and an rst_n that rises at a chosen
# time. At 915.05 us the rail is on its step from 1.45 V to the corner's 1.8 V and reads 1.538 V.
STAND_IN = """* por deck control on known signals
Vrail vdd 0 pwl(0 0 60u 0.6 910u 1.45 930u 1.8 980u 1.8 1000u 1.57 1100u 1.57 2120u 0.55)
Vlevel level 0 pwl(0 0 500u 0 501u 1.8 1500u 1.8 1501u 0)
xdut level dut
.subckt dut level
xpor level detector
.ends
.subckt detector level
Egood rail_good 0 level 0 1
Rgood rail_good 0 1meg
.ends
{reset}
Rreset rst_n 0 1meg
"""


def control_block():
    deck = (ROOT / "benches" / "por.sp").read_text()
    return deck[deck.index(".control"):deck.index(".endc") + len(".endc")] + "\n.end\n"


def run(tmp_path, reset):
    deck = tmp_path / "por.sp"
    deck.write_text(STAND_IN.format(reset=reset) + control_block())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)}, timeout=120)
    assert done.returncode == 0, done.stderr
    return [float(value) for value in re.findall(r"(?m)^sweep_reset_release_v = (\S+)", done.stdout)]


def test_release_on_the_step_reads_the_rail_there(tmp_path):
    figures = run(tmp_path, "Vreset rst_n 0 pwl(0 0 915u 0 915.1u 1.6)")
    assert figures == pytest.approx([1.538] * 3, abs=2e-3)


def test_early_release_reads_low(tmp_path):
    # rst_n rises at 1.10 V, on the slow part of the rise, as with the deglitch cleared to good
    figures = run(tmp_path, "Vreset rst_n 0 pwl(0 0 560u 0 560.1u 1.6)")
    assert figures == pytest.approx([1.10] * 3, abs=2e-3)


def test_no_release_prints_no_figure(tmp_path):
    assert run(tmp_path, "Vreset rst_n 0 0") == []
