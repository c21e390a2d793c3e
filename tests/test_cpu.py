import pytest

from lagrailwatch import cpu
from scripts import ROOT

STAT = (ROOT / "tests" / "cases" / "cpu_stat.txt").read_text().splitlines()
LOG = (ROOT / "tests" / "cases" / "cpu_run_log.txt").read_text()


def processes(lines):
    table = {int(line.split()[0]): line for line in lines}
    return lambda pid: table[pid]


def test_simulator_time_is_its_own_user_and_system_ticks():
    assert cpu.simulator_seconds(4123, processes(STAT), ticks=100) == pytest.approx(130.0)


def test_clock_ticks_scale_the_figure():
    assert cpu.simulator_seconds(4123, processes(STAT), ticks=50) == pytest.approx(260.0)


def test_simulator_started_directly_above():
    assert cpu.simulator_seconds(4002, processes(STAT), ticks=100) == pytest.approx(130.0)


def test_command_name_with_spaces_and_brackets():
    line = STAT[2].replace("(ngspice)", "(ng (x) spice)")
    name, fields = cpu.stat_fields(line)
    assert name == "ng (x) spice"
    assert fields[1] == "4001"
    assert fields[11:13] == ["12345", "655"]


def test_no_simulator_above_fails():
    lines = [line.replace("(ngspice)", "(bash)") for line in STAT]
    with pytest.raises(cpu.CpuError, match="no ngspice"):
        cpu.simulator_seconds(4123, processes(lines), ticks=100)


def test_garbled_stat_fails():
    with pytest.raises(cpu.CpuError):
        cpu.stat_fields("4002 ngspice S 4001")


def test_reads_the_figure_of_a_log():
    assert cpu.run_seconds(LOG, "iq") == pytest.approx(6.81)


@pytest.mark.parametrize("text", [LOG.replace("cpu_seconds = 6.81\n", ""), LOG + "cpu_seconds = 2.00\n",
                                  LOG.replace("6.81", "nan"), LOG.replace("6.81", "-6.81")])
def test_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(cpu.CpuError):
        cpu.run_seconds(text, "iq")


def write_run(folder, path, seconds, name="run.log"):
    log = folder / path / name
    log.parent.mkdir(parents=True)
    log.write_text(LOG.replace("6.81", f"{seconds:.2f}"))


def test_tally_sums_each_bench_and_orders_by_time(tmp_path):
    write_run(tmp_path, "spec/trim/tt_sample_1", 90, "command.log")
    write_run(tmp_path, "spec/trim/tt_sample_2", 150, "command.log")
    (tmp_path / "spec" / "trim" / "tt_sample_2" / "hold.log").write_text("no figure in a simulation's own log\n")
    write_run(tmp_path, "spec/dip/tt", 20)
    write_run(tmp_path, "spec/dip/ff_hot", 40)
    write_run(tmp_path, "spec/por/tt", 300)
    write_run(tmp_path, "faults/shorted_por_diode/run/spec/por/tt", 30)
    (tmp_path / "faults" / "shorted_por_diode" / "run.log").write_text("SIGNOFF FAIL\n")
    write_run(tmp_path, "spec/flow", 50)
    benches = {bench.name: bench for bench in cpu.tally(tmp_path)}
    assert [bench.name for bench in cpu.tally(tmp_path)] == ["por", "trim", "dip", "flow", "fault shorted_por_diode: por"]
    assert benches["trim"].runs == 2
    assert benches["trim"].seconds == pytest.approx(240)
    assert benches["trim"].longest == pytest.approx(150)
    assert benches["dip"].longest == pytest.approx(40)
    assert benches["fault shorted_por_diode: por"].seconds == pytest.approx(30)


def test_table_gives_minutes(tmp_path):
    write_run(tmp_path, "spec/trim/tt_sample_1", 90)
    write_run(tmp_path, "spec/trim/tt_sample_2", 150)
    text = cpu.table(cpu.tally(tmp_path))
    assert "| trim | 2 | 4.0 | 2.5 |" in text
    assert "| total | 2 | 4.0 | |" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu.CpuError, match="no run log"):
        cpu.tally(tmp_path)


def test_run_without_figure_fails(tmp_path):
    write_run(tmp_path, "spec/dip/tt", 20)
    (tmp_path / "spec" / "dip" / "tt" / "run.log").write_text("no figure here\n")
    with pytest.raises(cpu.CpuError, match="0 cpu_seconds"):
        cpu.tally(tmp_path)


def test_log_outside_a_run_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "run.log").write_text(LOG)
    with pytest.raises(cpu.CpuError, match="not in a run folder"):
        cpu.tally(tmp_path)


def test_logs_outside_spec_folders_alone_fail(tmp_path):
    (tmp_path / "faults" / "missing_contact").mkdir(parents=True)
    (tmp_path / "faults" / "missing_contact" / "run.log").write_text("SIGNOFF FAIL\n")
    with pytest.raises(cpu.CpuError, match="no run log"):
        cpu.tally(tmp_path)
