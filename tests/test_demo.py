import pytest

from scripts import ROOT, load

demo = load("demo", "plots/demo.py")

CASES = ROOT / "tests" / "cases"
WAVES = (CASES / "demo_waveforms.txt").read_text()


def test_reads_known_columns():
    waves = demo.read_waveforms(CASES / "demo_waveforms.txt", demo.SIGNALS)
    assert waves["time"] == [0.0, 1e-5, 1.05e-4, 2.5e-4]
    assert waves["v(vdd)"][1] == 1.62
    assert waves["v(rst_n)"][2] == 1.49
    assert waves["v(por_n)"][2] == 1.48
    assert waves["v(cmp_out)"][2] == 1.47
    assert waves["v(done)"] == [0.0, 0.0, 1.8, 0.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(demo.WaveformError):
        demo.read_waveforms(tmp_path / "waveforms.txt", demo.SIGNALS)


def test_garbled_file_fails():
    with pytest.raises(demo.WaveformError):
        demo.read_waveforms(CASES / "demo_waveforms_garbled.txt", demo.SIGNALS)


@pytest.mark.parametrize("text", [
    "",
    WAVES.replace("v(por_n) ", "v(cmp_out) ", 1),
    WAVES.replace("v(done)", ""),
    WAVES.replace("1.4800000000e+00", "nan"),
    WAVES.replace("1.4800000000e+00", "1.48V"),
    WAVES.replace("1.0500000000e-04", "5.0000000000e-06"),
    WAVES.replace(" 0.0000000000e+00  5.4", " 1.0000000000e-09  5.4"),
    "\n".join(WAVES.splitlines()[:2]) + "\n",
])
def test_malformed_file_fails(text):
    with pytest.raises(demo.WaveformError):
        demo.parse_waveforms(text, demo.SIGNALS)


def test_draws_a_picture(tmp_path):
    waves = demo.parse_waveforms(WAVES, demo.SIGNALS)
    path = tmp_path / "demo.png"
    demo.draw(waves, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
