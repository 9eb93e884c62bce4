import numpy as np

FINGERS_UNIT = 28  # fingers of a segment at code 16
FINGERS_MAIN = 12
WIDTH_RATIO = 1.53 / 1.06  # pull-up finger over pull-down finger


def unit_fraction(code):
    code = np.asarray(code)
    if np.any((code < 0) | (code > 31)):
        raise ValueError("trim codes lie in 0..31")
    return (FINGERS_MAIN + code) / FINGERS_UNIT


# DEVICE EQUATIONS

def threshold(device, vsb, temp):
    vth = device["vth0"] + device["vth_tc"] * (temp - 27.0)
    root = np.sqrt(device["phi2"] + np.maximum(vsb, 0.0))
    return vth + device["gamma"] * (root - np.sqrt(device["phi2"]))


def triode_current(device, beta, vgs, vds, vsb, temp):
    """Drain current of a finger group with mobility degradation and velocity saturation."""
    overdrive = np.maximum(vgs - threshold(device, vsb, temp), 1e-3)
    vds = np.clip(vds, 0.0, None)
    vds_eff = np.minimum(vds, overdrive)
    mobility = beta * ((temp + 273.15) / 300.15) ** device["mobility_exponent"]
    mobility = mobility / (1.0 + device["theta"] * overdrive)
    return mobility * (overdrive - vds_eff / 2) * vds_eff / (1.0 + vds_eff / device["vsat_l"])


def _bisect(function, low, high, steps=36):
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        positive = function(middle) > 0
        high = np.where(positive, middle, high)
        low = np.where(positive, low, middle)
    return (low + high) / 2


def pullup_current(device, vout, vddq, vdd, temp):
    """Current of one pull-up unit into the output, its source resistor included."""
    beta = device["beta"] * WIDTH_RATIO
    resistance = device["finger_resistor"] * (1.0 + device["resistor_tc"] * (temp - 27.0))

    def excess(vsource):
        channel = triode_current(device, beta, vdd - vsource, vddq - vsource, vsource, temp)
        return channel - (vsource - vout) / resistance

    # the residue falls as the source rises
    vsource = _bisect(lambda v: -excess(v), vout, np.broadcast_to(vddq, np.shape(vout)))
    return (vsource - vout) / resistance


def pulldown_current(device, vout, vdd, temp):
    resistance = device["finger_resistor"] * (1.0 + device["resistor_tc"] * (temp - 27.0))

    def excess(vdrain):
        channel = triode_current(device, device["beta"], vdd, vdrain, 0.0, temp)
        return channel - (vout - vdrain) / resistance

    vdrain = _bisect(lambda v: excess(v), np.zeros(np.shape(vout)), vout)
    return (vout - vdrain) / resistance


# LEVELS

def level_voltage(device, pullup_units, pulldown_units, vddq, vdd, temp):
    """Pad level where the pull-up current equals the pull-down current (the pad draws none)."""
    pullup_units, pulldown_units, vddq, temp = np.broadcast_arrays(
        np.asarray(pullup_units, float), np.asarray(pulldown_units, float),
        np.asarray(vddq, float), np.asarray(temp, float))

    def balance(vout):
        return (pullup_units * pullup_current(device, vout, vddq, vdd, temp)
                - pulldown_units * pulldown_current(device, vout, vdd, temp))

    return _bisect(lambda v: -balance(v), np.zeros(vddq.shape), vddq)


def middle_levels(device, trim_up, trim_down, vddq, vdd, temp, trim_fixed=16):
    """Levels 1 and 2 of the N-over-N driver.

    Level 1 turns on L_P against H_N and M_N, so trim_down scales M_N. Level 2 turns on
    L_P and M_P against H_N, so trim_up scales M_P. H and L sit at trim_fixed.
    """
    fixed = unit_fraction(trim_fixed)
    level1 = level_voltage(device, fixed, fixed + unit_fraction(trim_down), vddq, vdd, temp)
    level2 = level_voltage(device, fixed + unit_fraction(trim_up), fixed, vddq, vdd, temp)
    return level1, level2
