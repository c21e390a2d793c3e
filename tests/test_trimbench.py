import re
import shutil
import subprocess

import pytest

from scripts import ROOT, load

trimbench = load("trimbench", "benches/trimbench.py")

CASES = ROOT / "tests" / "cases"
LOG = (CASES / "trimbench_output.txt").read_text()
RESET_LOG = (CASES / "trimbench_reset_output.txt").read_text()


def test_reads_known_counts():
    assert trimbench.read_count(LOG, "failures") == 37
    assert trimbench.read_count(RESET_LOG, "unknown_outputs") == 2


def test_count_inside_a_message_is_not_read():
    text = LOG.replace("failures = 37\n", "")
    with pytest.raises(trimbench.BenchError, match="0 lines of failures"):
        trimbench.read_count(text, "failures")


def test_missing_count_fails():
    with pytest.raises(trimbench.BenchError, match="unknown_outputs"):
        trimbench.read_count(LOG, "unknown_outputs")


def test_repeated_count_fails():
    with pytest.raises(trimbench.BenchError, match="2 lines of failures"):
        trimbench.read_count(LOG + "failures = 0\n", "failures")


@pytest.mark.parametrize("word", ["x", "-1", "2.5", "", "3 of 5", "0x10"])
def test_garbled_count_fails(word):
    text = LOG.replace("failures = 37", f"failures = {word}")
    with pytest.raises(trimbench.BenchError, match="not a count"):
        trimbench.read_count(text, "failures")


def test_bench_that_stops_early_fails(tmp_path):
    log = trimbench.run_bench(tmp_path, "trimbench_early", ["tests/cases/trimbench_early.sv"])
    with pytest.raises(trimbench.BenchError, match="failures"):
        trimbench.read_count(log, "failures")


def test_fatal_bench_fails(tmp_path):
    with pytest.raises(trimbench.BenchError, match="vvp failed"):
        trimbench.run_bench(tmp_path, "trimbench_fatal", ["tests/cases/trimbench_fatal.sv"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(trimbench.BenchError, match="iverilog failed"):
        trimbench.run_bench(tmp_path, "trimbench_missing", ["tests/cases/trimbench_missing.sv"])


def test_check_fails_on_counts(tmp_path, monkeypatch, capsys):
    sources = ["tests/cases/trimbench_counts.sv"]
    monkeypatch.setattr(trimbench, "BENCHES", [("failures", "trimbench_counts", sources),
                                               ("unknown_outputs", "trimbench_counts", sources)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trimbench.main([]) == 0
    assert re.fullmatch(r"failures = 2\nunknown_outputs = 1\ncpu_seconds = \d+\.\d\d\n", capsys.readouterr().out)
    assert trimbench.main(["--check"]) == 1


def test_clean_logic_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trimbench.main(["--check"]) == 0
    assert re.fullmatch(r"failures = 0\nunknown_outputs = 0\ncpu_seconds = \d+\.\d\d\n", capsys.readouterr().out)


def patched_copy(folder, patch):
    """The bench's sources copied into folder with a planted fault applied."""
    for source in {source for _, _, sources in trimbench.BENCHES for source in sources}:
        (folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, folder / source)
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=folder, check=True)
    return folder


@pytest.mark.parametrize("patch, searches", [
    ("kept_bit_inverted.patch", "brown-out"),
    ("ov_bit_polarity_copied.patch", "overvoltage"),
])
def test_planted_fault_fails_its_own_searches(tmp_path, monkeypatch, patch, searches):
    monkeypatch.setattr(trimbench, "ROOT", patched_copy(tmp_path / "copy", patch))
    name, top, sources = trimbench.BENCHES[0]
    log = trimbench.run_bench(tmp_path, top, sources)
    assert trimbench.read_count(log, name) > 0
    failed = [line for line in log.splitlines() if line.startswith("FAIL ")]
    assert any(f", {searches} search" in line for line in failed)
    other = "overvoltage" if searches == "brown-out" else "brown-out"
    assert not any(f", {other} search: the searched code" in line for line in failed)
