import pytest

from lifecap import ci_cpu


def run_folder(root, *parts, text):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    name = "command.log" if "ngspice cpu time" in text else "run.log"
    (folder / name).write_text(text)


@pytest.fixture
def signoff_run(tmp_path):
    folder = tmp_path / "lifecapmonitor"
    folder.mkdir()
    (folder / "report.json").write_text("{}")
    run_folder(folder, "spec", "noise", "tt", text="noise_uv = 185\nTotal analysis time (seconds) = 9.5\n")
    run_folder(folder, "spec", "noise", "ff", text="Total analysis time (seconds) = 1\n"
                                                   "Total analysis time (seconds) = 10.5\n")
    run_folder(folder, "spec", "scan", "tt", text="ngspice cpu time 335 s, wall time 340 s\n")
    run_folder(folder, "spec", "sequencer", "tt", text="failures = 0\n")
    run_folder(folder, "faults", "bias_pulldown_on_pin", "run", "spec", "wakeup", "ss",
               text="ngspice cpu time 139.1 s\n")
    return folder


def test_runs_and_cpu_per_bench_and_fault(signoff_run):
    rows = ci_cpu.configuration(signoff_run)
    assert ("spec", "noise", 2, pytest.approx(20.0)) in rows
    assert ("spec", "scan", 1, pytest.approx(335.0)) in rows
    assert ("spec", "sequencer", 1, None) in rows
    assert ("fault bias_pulldown_on_pin", "wakeup", 1, pytest.approx(139.1)) in rows


def test_total_in_the_table(signoff_run):
    text = ci_cpu.table([("lifecapmonitor", ci_cpu.configuration(signoff_run))], "a test")
    assert "add up to 494 s" in text


def test_a_log_without_cpu_fails(signoff_run):
    run_folder(signoff_run, "spec", "power", "tt", text="active_current_ma = 0.4\n")
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.configuration(signoff_run)


def test_an_unfinished_run_fails(tmp_path):
    with pytest.raises(ci_cpu.CpuError):
        ci_cpu.configuration(tmp_path)
