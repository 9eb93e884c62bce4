import numpy as np


def energy_per_bit(t, supplies, t0, t1, bits):
    """Energy in joules drawn from the supplies over [t0, t1], divided by bits.

    supplies holds (voltage, current) pairs. The voltage is a number or an
    array on t. The current follows ngspice, where a source delivering power
    carries a negative current, so the power drawn is -v * i.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or (np.diff(t) < 0).any():
        raise ValueError("t must be a flat, non-decreasing array of at least 2 points")
    if not t0 < t1:
        raise ValueError(f"window start {t0} must precede its end {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s lies outside the waveform {t[0]:.4g} to {t[-1]:.4g} s")
    if not bits > 0:
        raise ValueError(f"bit count must be positive, got {bits}")
    if len(supplies) == 0:
        raise ValueError("no supply given")

    # POWER DRAWN
    power = np.zeros_like(t)
    for number, (voltage, current) in enumerate(supplies):
        current = np.asarray(current, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        if current.shape != t.shape or voltage.shape not in ((), t.shape):
            raise ValueError(f"supply {number} does not match the {t.size} time points")
        power -= voltage * current
    if not np.isfinite(power).all():
        raise ValueError("supply waveforms hold non-finite values")

    # TRAPEZOIDAL INTEGRAL
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(grid, t, power)
    energy = float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))

    if energy <= 0:
        raise ValueError(f"net energy {energy:.4g} J is not positive, check the sign of each supply current")
    return energy / bits
