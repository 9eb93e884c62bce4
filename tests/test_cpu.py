import pytest

from pam4lane import cpu
from pam4lane.cpu import UsageError


def write_times(path, user, system):
    path.write_text(f"0m0.050s 0m0.010s\n{user} {system}\n")
    return path


def command_run(runs, bench, point, *lines):
    folder = runs / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def deck_run(runs, bench, point):
    folder = runs / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset_mv = 1.2\n")


# TIMES

def test_times_known_answer(tmp_path):
    # 2 minutes 3.5 s of user time and 1 minute 0.25 s of system time in the children
    assert cpu.read_times(write_times(tmp_path / "t", "2m3.500s", "1m0.250s")) == pytest.approx(183.75)


def test_times_reads_the_children_not_the_shell(tmp_path):
    path = tmp_path / "t"
    path.write_text("5m0.000s 0m0.000s\n0m1.000s 0m2.000s\n")
    assert cpu.read_times(path) == pytest.approx(3.0)


@pytest.mark.parametrize("text", ["", "0m1.0s 0m1.0s\n", "0m1.0s 0m1.0s\n1m 2s\n", "a\nb\nc\n"])
def test_times_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "t"
    path.write_text(text)
    with pytest.raises(UsageError):
        cpu.read_times(path)
    with pytest.raises(UsageError):
        cpu.read_times(tmp_path / "absent")


# BENCH FIGURES

def test_bench_table_sums_the_points_of_a_command_bench(tmp_path):
    command_run(tmp_path, "trim", "tt", "rlm_after = 0.97", "bench_cpu_s = 60.0")
    command_run(tmp_path, "trim", "ss", "bench_cpu_s = 30.5")
    deck_run(tmp_path, "offset", "tt_sample_1")
    deck_run(tmp_path, "offset", "tt_sample_2")
    table = cpu.bench_table(tmp_path)
    assert table["trim"] == (2, pytest.approx(90.5))
    assert table["offset"] == (2, None)


def test_bench_takes_its_last_figure_not_a_childs(tmp_path):
    command_run(tmp_path, "model", "tt", "bench_cpu_s = 10.0", "bench_cpu_s = 400.0")
    assert cpu.bench_table(tmp_path)["model"] == (1, pytest.approx(400.0))


@pytest.mark.parametrize("lines", [("rlm_after = 0.97",), ("bench_cpu_s = fast",), ("bench_cpu_s =",)])
def test_command_bench_without_its_figure_fails(tmp_path, lines):
    command_run(tmp_path, "trim", "tt", *lines)
    with pytest.raises(UsageError):
        cpu.bench_table(tmp_path)


def test_empty_or_missing_runs_fail(tmp_path):
    with pytest.raises(UsageError):
        cpu.bench_table(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(UsageError):
        cpu.bench_table(tmp_path)


# REPORT

def test_report_gives_the_rest_by_difference():
    table = {"lane": (3, 1800.0), "offset": (30, None), "trim": (23, 600.0)}
    lines = cpu.report(table, before_s=120.0, after_s=120.0 + 3000.0)
    assert "| lane | 3 | 30.0 |" in lines
    assert "| trim | 23 | 10.0 |" in lines
    assert lines[-3] == "| offset (30 runs), pytest, the sign-off tool, by difference | | 10.0 |"
    assert lines[-2] == "| set-up before the tests | | 2.0 |"
    assert lines[-1] == "| whole CI run | | 52.0 |"


def test_report_refuses_benches_that_add_up_to_more_than_the_run():
    with pytest.raises(UsageError):
        cpu.report({"lane": (1, 600.0)}, before_s=0.0, after_s=500.0)
    with pytest.raises(UsageError):
        cpu.report({"lane": (1, 60.0)}, before_s=500.0, after_s=400.0)


def test_main_fails_on_a_missing_input(tmp_path, capsys):
    command_run(tmp_path, "trim", "tt", "bench_cpu_s = 60.0")
    before = write_times(tmp_path / "before", "0m10.000s", "0m0.000s")
    assert cpu.main(["--runs", str(tmp_path), "--before", str(before), "--after", str(tmp_path / "none")]) == 1
    assert "cpu:" in capsys.readouterr().err


def test_main_joins_two_configurations(tmp_path, capsys):
    lane, driver = tmp_path / "lane", tmp_path / "driver"
    command_run(lane, "trim", "tt", "bench_cpu_s = 120.0")
    deck_run(driver, "driver_levels", "tt")
    before = write_times(tmp_path / "before", "0m10.000s", "0m0.000s")
    after = write_times(tmp_path / "after", "5m10.000s", "0m0.000s")
    assert cpu.main(["--runs", str(driver), "--runs", str(lane), "--before", str(before), "--after", str(after)]) == 0
    out = capsys.readouterr().out
    assert "| trim | 1 | 2.0 |" in out
    assert "| driver_levels (1 runs), pytest, the sign-off tool, by difference | | 3.0 |" in out


def test_main_refuses_a_bench_in_two_configurations(tmp_path, capsys):
    for name in ("lane", "driver"):
        command_run(tmp_path / name, "trim", "tt", "bench_cpu_s = 1.0")
    before = write_times(tmp_path / "before", "0m10.000s", "0m0.000s")
    after = write_times(tmp_path / "after", "5m10.000s", "0m0.000s")
    argv = ["--runs", str(tmp_path / "lane"), "--runs", str(tmp_path / "driver"), "--before", str(before), "--after", str(after)]
    assert cpu.main(argv) == 1
    assert "two configurations" in capsys.readouterr().err
