import numpy as np
import pytest

from pam4lane.channel import (ChannelDataError, main, pulse_error_pct, pulse_from_s21,
                              read_pulse, read_s21)

TAU = 40e-12
DELAY, RISE, FLAT = 100e-12, 25e-12, 475e-12


# ONE-POLE REFERENCE

def ramp_response(t):
    t = np.maximum(t, 0.0)
    return (t - TAU * (1 - np.exp(-t / TAU))) / RISE


def one_pole_case():
    frequency = np.arange(1, 4001) * 25e6
    s21 = 1 / (1 + 2j * np.pi * frequency * TAU)
    time = np.arange(0, 4e-9, 1e-12)
    fall = DELAY + RISE + FLAT
    source = np.clip((time - DELAY) / RISE, 0, 1) - np.clip((time - fall) / RISE, 0, 1)
    load = 0.5 * (ramp_response(time - DELAY) - ramp_response(time - DELAY - RISE)
                  - ramp_response(time - fall) + ramp_response(time - fall - RISE))
    return frequency, s21, time, source, load


def test_one_pole_pulse_matches_closed_form():
    frequency, s21, time, source, load = one_pole_case()
    predicted = pulse_from_s21(frequency, s21, time, source)
    assert pulse_error_pct(predicted, load) < 0.5
    assert predicted.max() == pytest.approx(0.5 * (1 - np.exp(-FLAT / TAU)), rel=0.01)


def test_one_pole_errors_are_caught():
    frequency, s21, time, source, load = one_pole_case()
    doubled = pulse_from_s21(frequency, 2 * s21, time, source)
    conjugated = pulse_from_s21(frequency, np.conj(s21), time, source)
    assert pulse_error_pct(doubled, load) > 50
    assert pulse_error_pct(conjugated, load) > 10


# INPUT FILES

def write_table(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")
    return path


def test_reads_wrdata_tables(tmp_path):
    ac = write_table(tmp_path / "ac.txt", " frequency s21 s21",
                     [(1e9, 0.8, -0.1), (2e9, 0.7, -0.2)])
    frequency, s21 = read_s21(ac)
    assert frequency.tolist() == [1e9, 2e9]
    assert s21[1] == pytest.approx(0.7 - 0.2j)

    pulse = write_table(tmp_path / "pulse.txt", " time v(vsrc) v(d_out)",
                        [(0, 0, 0), (1e-12, 0.5, 0.1)])
    time, source, load = read_pulse(pulse)
    assert load[1] == pytest.approx(0.1)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(ChannelDataError, match="no such file"):
        read_s21(tmp_path / "absent.txt")


@pytest.mark.parametrize("header, rows, message", [
    (" frequency s21 s21", [(1e9, 0.8, "x"), (2e9, 0.7, -0.2)], "unreadable"),
    (" time v(vsrc) v(d_out)", [(0, 0, 0), (1e-12, 0.5, 0.1)], "columns"),
    (" frequency s21 s21", [(1e9, 0.8, -0.1)], "rows"),
    (" frequency s21 s21", [(1e9, 0.8, -0.1), (1e9, 0.7, -0.2)], "monotonically"),
    (" frequency s21 s21", [(1e9, 0.8, "nan"), (2e9, 0.7, -0.2)], "finite"),
])
def test_garbled_file_fails_clearly(tmp_path, header, rows, message):
    path = write_table(tmp_path / "ac.txt", header, rows)
    with pytest.raises(ChannelDataError, match=message):
        read_s21(path)


def test_command_line_exits_on_bad_input(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["--ac", str(tmp_path / "absent.txt"), "--pulse", str(tmp_path / "absent.txt"), "--no-plot"])
    assert "no such file" in str(stop.value.code)
