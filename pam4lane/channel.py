import argparse
import sys
from pathlib import Path

import numpy as np

RUNS = Path("build/signoff")
AC_FILE = RUNS / "lane.sim.channel_ac/spec/channel_ac/tt/channel_ac.txt"
PULSE_FILE = RUNS / "lane.sim.channel_pulse/spec/channel_pulse/tt/channel_pulse.txt"
PLOT_FILE = Path("doc/channel_loss.png")


class ChannelDataError(ValueError):
    pass


# WRDATA TABLES

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such file (run the bench first)")
    with path.open() as stream:
        header = stream.readline().split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise ChannelDataError(f"{path}: unreadable number ({error})") from None
    if header != list(names):
        raise ChannelDataError(f"{path}: columns {header}, expected {list(names)}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ChannelDataError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                               f"expected at least 2 rows of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelDataError(f"{path}: {names[0]} does not rise monotonically")
    return data


def read_s21(path):
    data = read_table(path, ("frequency", "s21", "s21"))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_pulse(path):
    data = read_table(path, ("time", "v(vsrc)", "v(d_out)"))
    return data[:, 0], data[:, 1], data[:, 2]


# PULSE FROM S21

def pulse_from_s21(frequency, s21, time, source, step=1e-12, span_factor=4):
    """Load voltage for a source EMF driving a two-port between equal source and load resistors."""
    points = 1 << int(np.ceil(np.log2(span_factor * time[-1] / step)))
    grid = np.arange(points) * step
    drive = np.interp(grid, time, source, right=0.0)
    bins = np.fft.rfftfreq(points, step)

    # The real part of S21 is even in frequency, so the lowest sample stands in
    # for DC to second order; the imaginary part is odd and goes to zero there.
    if frequency[0] > 0:
        frequency = np.concatenate(([0.0], frequency))
        s21 = np.concatenate(([s21[0].real], s21))
    inside = bins <= frequency[-1]
    gain = np.zeros(bins.size, dtype=complex)
    gain[inside] = (np.interp(bins[inside], frequency, s21.real)
                    + 1j * np.interp(bins[inside], frequency, s21.imag))

    response = np.fft.irfft(np.fft.rfft(drive) * gain / 2, points)
    return np.interp(time, grid, response)


def pulse_error_pct(predicted, simulated):
    return 100 * np.max(np.abs(predicted - simulated)) / np.max(np.abs(simulated))


# PLOT

def plot_loss(frequency, s21, path, fmax=4e9):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = frequency <= fmax
    loss = -20 * np.log10(np.abs(s21[keep]))
    figure, axis = plt.subplots(figsize=(4.0, 2.6), dpi=100)
    axis.plot(frequency[keep] / 1e9, loss, color="tab:blue", linewidth=1.5)
    at_1ghz = np.interp(1e9, frequency, -20 * np.log10(np.abs(s21)))
    axis.plot([1.0], [at_1ghz], "o", color="tab:red", markersize=4)
    axis.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1.0, at_1ghz), xytext=(8, -14),
                  textcoords="offset points", fontsize=8)
    axis.set_xlim(0, fmax / 1e9)
    axis.set_ylim(0, np.ceil(loss.max() + 0.5))
    axis.set_xlabel("Frequency (GHz)", fontsize=9)
    axis.set_ylabel("Insertion loss (dB)", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(True, linewidth=0.4, alpha=0.6)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pam4lane.channel",
                                     description="Compare the channel pulse bench with an inverse FFT of S21.")
    parser.add_argument("--ac", type=Path, default=AC_FILE, help="wrdata table of channel_ac")
    parser.add_argument("--pulse", type=Path, default=PULSE_FILE, help="wrdata table of channel_pulse")
    parser.add_argument("--plot", type=Path, default=PLOT_FILE, help="loss plot to write")
    parser.add_argument("--no-plot", action="store_true", help="skip the plot")
    args = parser.parse_args(argv)

    try:
        frequency, s21 = read_s21(args.ac)
        time, source, simulated = read_pulse(args.pulse)
    except ChannelDataError as error:
        sys.exit(f"pam4lane.channel: error: {error}")

    predicted = pulse_from_s21(frequency, s21, time, source)
    print(f"pulse_fft_error_pct = {pulse_error_pct(predicted, simulated):.3f}")
    print(f"pulse_fft_peak_v = {predicted.max():.5f}")

    if not args.no_plot:
        plot_loss(frequency, s21, args.plot)


if __name__ == "__main__":
    main()
