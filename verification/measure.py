import numpy as np

STEP_C = 20.0


def _finite(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.isfinite(values).all():
        raise ValueError(f"no finite value among {values}")
    return values


def worst_low(values):
    return float(_finite(values).min())


def worst_high(values):
    return float(_finite(values).max())


def temperature_path(start, end, step=STEP_C):
    """Temperatures from start to end in steps of at most step, end included, start not."""
    if not step > 0:
        raise ValueError(f"temperature step must be positive, got {step}")
    count = int(np.ceil(abs(end - start) / step - 1e-9))
    return [float(value) for value in np.linspace(start, end, count + 1)[1:]]
