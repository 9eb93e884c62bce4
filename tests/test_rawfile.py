import os
import shutil
import subprocess

import numpy as np
import pytest

from pam4lane.rawfile import read_raw

DECK = """rc step for the raw reader
V1 in 0 PULSE(0 1 1n 10p 10p 20n 40n)
Vdd vdd 0 DC 1.8
Rload vdd 0 1k
R1 in rx_pad 1k
C1 rx_pad 0 1p
.control
tran 20p 6n
write tran_binary.raw
set filetype=ascii
write tran_ascii.raw
set filetype=binary
ac dec 5 1e6 1e9
write ac.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(DECK)
    # HOME points at the empty folder so that no user .spiceinit changes the output.
    environment = dict(os.environ, HOME=str(folder))
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


# NGSPICE OUTPUT

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_reads_transient(raw_files, name):
    vectors = read_raw(raw_files / name)
    assert list(vectors) == ["time", "v(in)", "v(rx_pad)", "i(v1)", "v(vdd)", "i(vdd)"]
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(6e-9)
    assert (np.diff(time) > 0).all()

    # The supply delivers 1.8 mA, which ngspice writes as a negative current.
    assert np.allclose(vectors["i(vdd)"], -1.8e-3)
    assert np.allclose(vectors["v(vdd)"], 1.8)

    # RC of 1 ns charging from 1 ns on.
    settled = time > 1.2e-9
    expected = 1 - np.exp(-(time[settled] - 1.01e-9) / 1e-9)
    assert np.allclose(vectors["v(rx_pad)"][settled], expected, atol=0.01)
    assert vectors["v(rx_pad)"][-1] == pytest.approx(1 - np.exp(-4.99), abs=0.005)


def test_binary_and_ascii_agree(raw_files):
    binary = read_raw(raw_files / "tran_binary.raw")
    ascii = read_raw(raw_files / "tran_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-18)


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")


def test_complex_file_fails(raw_files):
    with pytest.raises(ValueError, match="complex"):
        read_raw(raw_files / "ac.raw")


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_truncated_file_fails(raw_files, tmp_path, name):
    data = (raw_files / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(ValueError, match="truncated"):
        read_raw(cut)


def test_garbled_files_fail(raw_files, tmp_path):
    binary = (raw_files / "tran_binary.raw").read_bytes()
    ascii = (raw_files / "tran_ascii.raw").read_bytes()
    cases = {
        "header.raw": binary.replace(b"No. Points:", b"No. Pixels:"),
        "count.raw": binary.replace(b"No. Variables: 6", b"No. Variables: x"),
        "names.raw": binary.replace(b"\t2\tv(rx_pad)", b"\t7\tv(rx_pad)"),
        "marker.raw": binary.replace(b"Binary:", b"Bunary:"),
        "value.raw": ascii.replace(b"1.800000000000000e+00", b"1.8000000000000o0e+00", 1),
        "noise.raw": bytes(range(256)) * 8,
        "empty.raw": b"",
    }
    for name, data in cases.items():
        assert data != binary and data != ascii
        path = tmp_path / name
        path.write_bytes(data)
        with pytest.raises(ValueError):
            read_raw(path)


def test_file_without_points_fails(raw_files, tmp_path):
    ascii = (raw_files / "tran_ascii.raw").read_text()
    header = ascii[: ascii.index("Values:")]
    points = [line for line in header.splitlines() if line.startswith("No. Points:")][0]
    path = tmp_path / "none.raw"
    path.write_text(header.replace(points, "No. Points: 0") + "Values:\n")
    with pytest.raises(ValueError, match="nothing"):
        read_raw(path)
