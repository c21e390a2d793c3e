import os
import re
import subprocess

from scripts import ROOT

# The dip deck's control block runs on stand-ins for the macro: the deck's own rail and rst_n and
# por_n signals that switch at chosen times, given in us.
STAND_IN = """* dip deck control on known signals
Vrail vdd 0 pwl(0 0 10u 1.8 70u 1.8 70.1u 1.2 72.1u 1.2 72.2u 1.8 100u 1.8 100.1u 1.15 102.1u 1.15
+ 102.2u 1.8)
Vreset rst_n 0 pwl({reset})
Vpor por_n 0 pwl({por})
.tran 20n 130u
"""

CLEAN_RESET = [20, 70.3, 72.5, 100.3, 102.5]
CLEAN_POR = [20]


def waveform(edges):
    # a signal that starts low and toggles at each edge, with 10 ns transitions
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        points.append(f"{edge}u {level}")
        level = 1.8 - level
        points.append(f"{edge + 0.01}u {level}")
    return " ".join(points)


def control_block():
    deck = (ROOT / "benches" / "dip.sp").read_text()
    return deck[deck.index(".control"):deck.index(".endc") + len(".endc")] + "\n.end\n"


def run(tmp_path, reset, por):
    deck = tmp_path / "dip.sp"
    deck.write_text(STAND_IN.format(reset=waveform(reset), por=waveform(por)) + control_block())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)}, timeout=120)
    assert done.returncode == 0, done.stderr

    def figures(name):
        return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", done.stdout)]

    return figures("deep_dip_repeat_resets"), figures("deep_dip_por_pulses")


def test_one_release_per_dip_counts_nothing(tmp_path):
    assert run(tmp_path, CLEAN_RESET, CLEAN_POR) == ([0, 0], [0, 0])


def test_second_resets_after_the_first_dip_and_a_pulse_after_the_second(tmp_path):
    reset = [20, 70.3, 72.5, 72.8, 73.1, 74.0, 74.2, 100.3, 102.5]
    por = [20, 103.0, 103.1]
    assert run(tmp_path, reset, por) == ([2, 0], [0, 1])


def test_counts_stay_with_their_dip(tmp_path):
    reset = [20, 70.3, 72.5, 100.3, 102.5, 102.9, 103.2]
    por = [20, 72.7, 72.8]
    assert run(tmp_path, reset, por) == ([0, 1], [1, 0])


def test_por_low_before_the_release_is_not_a_pulse(tmp_path):
    por = [20, 70.2, 72.3]
    assert run(tmp_path, CLEAN_RESET, por) == ([0, 0], [0, 0])


def test_no_release_after_a_dip_prints_no_figure(tmp_path):
    assert run(tmp_path, [20, 70.3, 72.5, 100.3], CLEAN_POR) == ([], [])
