import numpy as np

EYE_NAMES = ("lower", "middle", "upper")


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be flat arrays of equal length, at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds non-finite values")
    if (np.diff(t) < 0).any():
        raise ValueError("time must not decrease")
    return t, v


# CLOCK PHASE

def boundary_phase(t, v, threshold, ui):
    """Circular mean, modulo ui, of the times where v crosses threshold."""
    t, v = _waveform(t, v)
    if ui <= 0:
        raise ValueError("ui must be positive")

    above = v >= threshold
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size < 2:
        raise ValueError(f"{edges.size} crossings of {threshold} V, need at least 2")
    before = v[edges] - threshold
    after = v[edges + 1] - threshold
    crossings = t[edges] + (t[edges + 1] - t[edges]) * before / (before - after)

    resultant = np.exp(2j * np.pi * crossings / ui).mean()
    if abs(resultant) < 1e-9:
        raise ValueError("crossings are spread evenly over the UI, their phase is undefined")
    return float(np.angle(resultant) / (2 * np.pi) * ui % ui)


def sampling_offset(sample_phase, centre_phase, ui):
    """Signed distance of the sampling instant from the eye centre, positive when late."""
    if ui <= 0:
        raise ValueError("ui must be positive")
    return float((sample_phase - centre_phase + ui / 2) % ui - ui / 2)


# EYE OPENING

def longest_run(flags):
    """Start and length of the longest run of True."""
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(np.append(flags, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return best_start, best_length


def eye_metrics(t, v, levels, t_start, ui, thresholds, step=1e-12):
    """Measure the three PAM4 eyes at the slicer input.

    Symbol n occupies [t_start + n*ui, t_start + (n+1)*ui). Eye i lies between
    levels i and i+1 and is cut by thresholds[i]. At every phase on a grid of
    step, its top is the lowest sample of the symbols at level i+1 or above and
    its bottom the highest sample of the symbols at level i or below.

    Eye height is the smallest vertical opening of each eye at its centre time
    over every symbol compared. Eye width is the horizontal opening at its
    threshold, the longest run of phases where top > threshold > bottom, and
    the centre is the middle of that run. An eye that never opens has width 0
    and reports its largest top - bottom, at the phase where it occurs.
    """
    t, v = _waveform(t, v)
    levels = np.asarray(levels)
    thresholds = np.asarray(thresholds, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.isin(levels, (0, 1, 2, 3)).all():
        raise ValueError("levels must be a non-empty sequence of 0..3")
    if thresholds.shape != (3,) or not (np.diff(thresholds) > 0).all():
        raise ValueError(f"thresholds must be three increasing values, got {thresholds.tolist()}")
    if ui <= 0 or step <= 0 or step >= ui:
        raise ValueError("ui and step must be positive with step < ui")
    t_end = t_start + levels.size * ui
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(
            f"symbols span {t_start:.4g} to {t_end:.4g} s, the waveform {t[0]:.4g} to {t[-1]:.4g} s"
        )

    phases = np.arange(int(np.ceil(ui / step - 1e-6))) * step
    starts = t_start + np.arange(levels.size) * ui

    def sample(phase):
        return np.interp(starts[:, None] + phase, t, v)

    samples = sample(phases)
    result = {}
    for index, name in enumerate(EYE_NAMES):
        upper_side = levels >= index + 1
        lower_side = levels <= index
        if not upper_side.any() or not lower_side.any():
            raise ValueError(f"{name} eye has no symbol on one of its sides")
        threshold = thresholds[index]

        top = samples[upper_side].min(axis=0)
        bottom = samples[lower_side].max(axis=0)
        first, length = longest_run((top > threshold) & (threshold > bottom))
        if length:
            centre = phases[first] + (length - 1) * step / 2
        else:
            centre = phases[np.argmax(top - bottom)]

        # Take the height at the exact centre, which falls between grid points for an even run.
        at_centre = sample(np.array([centre]))[:, 0]
        result[name] = {
            "height": float(at_centre[upper_side].min() - at_centre[lower_side].max()),
            "width_s": length * step,
            "width_ui": length * step / ui,
            "centre_phase_s": float(centre),
        }

    result["worst_width_ui"] = min(result[name]["width_ui"] for name in EYE_NAMES)
    result["worst_height"] = min(result[name]["height"] for name in EYE_NAMES)
    return result
