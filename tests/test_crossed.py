import importlib.util
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "scripts" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

CROSSED = """include = "signoff/lane.toml"
name = "crossed"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 125
"""


def lane(cells, bench_names):
    text = "[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n"
    for name in bench_names:
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\n'
    return text


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# CROSSINGS

def test_crossings_in_their_own_order(tmp_path):
    config = crossed.read_toml(write(tmp_path, "crossed.toml", CROSSED))
    assert crossed.crossings(config) == ["ss_cold", "ff_hot_low"]


def test_committed_crossings_read():
    names = crossed.crossings(crossed.read_toml(ROOT / "benches" / "crossed.toml"))
    assert names == ["ss_cold", "ff_hot_low", "ff_rc_high", "ss_rc_low"]


def test_no_corner_refused(tmp_path):
    config = crossed.read_toml(write(tmp_path, "crossed.toml", 'include = "signoff/lane.toml"\n'))
    with pytest.raises(crossed.CrossedError, match="no \\[\\[corner\\]\\]"):
        crossed.crossings(config)


def test_corner_twice_refused(tmp_path):
    text = CROSSED.replace('"ff_hot_low"', '"ss_cold"')
    with pytest.raises(crossed.CrossedError, match="twice"):
        crossed.crossings(crossed.read_toml(write(tmp_path, "crossed.toml", text)))


def test_garbled_and_missing_configuration(tmp_path):
    with pytest.raises(crossed.CrossedError, match="crossed.toml"):
        crossed.read_toml(write(tmp_path, "crossed.toml", "[[corner]\nname = ss_cold\n"))
    with pytest.raises(crossed.CrossedError, match="no such file"):
        crossed.read_toml(tmp_path / "absent.toml")


# BENCHES

def test_fixed_benches_without_later_cells(tmp_path):
    config = crossed.read_toml(write(tmp_path, "lane.toml", lane(["strongarm", "demux"], crossed.BENCHES)))
    assert crossed.benches(config) == crossed.BENCHES
    assert "demux_reset" not in crossed.BENCHES


def test_later_cells_join_in_either_order(tmp_path):
    names = crossed.BENCHES + ["tx_ladder", "cal_comparator"]
    for cells in (["tx_ladder", "cal_comparator"], ["cal_comparator", "tx_ladder"]):
        config = crossed.read_toml(write(tmp_path, "lane.toml", lane(["strongarm"] + cells, names)))
        assert crossed.benches(config) == crossed.BENCHES + ["cal_comparator", "tx_ladder"]
    config = crossed.read_toml(write(tmp_path, "lane.toml", lane(["tx_ladder"], names)))
    assert crossed.benches(config) == crossed.BENCHES + ["tx_ladder"]


def test_listed_cell_without_bench_fails(tmp_path):
    config = crossed.read_toml(write(tmp_path, "lane.toml", lane(["cal_comparator"], crossed.BENCHES)))
    with pytest.raises(crossed.CrossedError, match="cal_comparator"):
        crossed.benches(config)


def test_missing_fixed_bench_fails(tmp_path):
    names = [name for name in crossed.BENCHES if name != "clock_path"]
    config = crossed.read_toml(write(tmp_path, "lane.toml", lane(["strongarm"], names)))
    with pytest.raises(crossed.CrossedError, match="clock_path"):
        crossed.benches(config)


def test_no_library_cells_fails(tmp_path):
    config = crossed.read_toml(write(tmp_path, "lane.toml", '[[bench]]\nname = "pad"\n'))
    with pytest.raises(crossed.CrossedError, match="cells"):
        crossed.benches(config)


# RUNS

def test_cpu_time_of_a_busy_child(tmp_path):
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\nprint('done')\n"
    log = tmp_path / "busy.txt"
    status, cpu = crossed.run([sys.executable, "-c", busy], log)
    assert status == 0
    assert 0.4 <= cpu < 0.7
    assert log.read_text() == "done\n"


def test_idle_child_costs_no_cpu(tmp_path):
    start = time.monotonic()
    status, cpu = crossed.run([sys.executable, "-c", "import time; time.sleep(0.5)"], tmp_path / "idle.txt")
    assert status == 0
    assert time.monotonic() - start >= 0.5
    assert cpu < 0.25


def test_failing_run_reports_its_status(tmp_path):
    status, _ = crossed.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "fail.txt")
    assert status == 3


def test_every_run_kept_and_failure_counted(tmp_path):
    config = write(tmp_path, "crossed.toml", CROSSED)
    lane_path = write(tmp_path, "lane.toml", lane(["strongarm"], crossed.BENCHES))
    fake = write(tmp_path, "fake_signoff", "#!/bin/sh\n[ \"$3\" = demux ] && [ \"$5\" = ff_hot_low ] && [ \"$6\" = -j ] && [ \"$7\" = 1 ] && exit 1\n"
                 "echo \"$3 $5: figure=1\"\n")
    fake.chmod(0o755)
    out = tmp_path / "out"
    status = crossed.main(["--signoff", str(fake), "--config", str(config), "--lane", str(lane_path),
                           "--out", str(out)])
    assert status == 1
    summary = (out / "summary.txt").read_text().splitlines()
    assert len(summary) == 2 * len(crossed.BENCHES)
    assert "ff_hot_low demux exit 1" in "\n".join(summary)
    text = (out / "ss_cold" / "strongarm.txt").read_text()
    assert text.startswith("strongarm ss_cold: figure=1\n")
    assert "exit_status = 0" in text
