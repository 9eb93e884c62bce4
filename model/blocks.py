import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pam4lane import rawfile
from pam4lane.lane import (EDGE, LANE_MAX_STEP, LANE_OPTIONS, LEVELS_ABOVE, PHASE_PERIOD, PHASE_SAVES, T0,
                           LaneError, crossings, falling_edges, inverter, phase_deck, phase_sources, pwl,
                           rising_edges, run_ngspice, run_statistics, static_bits, supplies)
from pam4lane.usage import end_session, exchange, start_session

from .parameters import KICK_SAMPLES, RESPONSE_STEP, TRIM_CODES, UI

TRIM_BITS = 5
TRIM_FIXED = 16
LEVEL_TEMPS = (-40.0, 27.0, 125.0)
BEYOND_VDDQS = (0.75, 0.95)  # 0.75 V stays inside the trim range on the transistors
RESPONSE_BEFORE = 200e-12
# Samples of RESPONSE_STEP. The calibration comparator's track-and-hold on the transmit pad leaves
# a tail of about 0.6% with a time constant near 1.3 ns, so a step needs the whole 4 ns to settle.
RESPONSE_LENGTH = 4000
SETTLED_TAIL = 300  # last samples of a step record, which must move less than SETTLED_LIMIT
SETTLED_LIMIT = 1e-3
RUSAGE_TIME = "Total elapsed time (seconds)"


class BlockError(LaneError):
    pass


# RUN READERS

def sample_levels(data, vddqs):
    """Levels 1 and 2 at the end of each code slot of one temperature's levels run.

    Returns two (vddqs, codes) tables. A level still moving 100 ps before its sample fails.
    """
    t = data["time"]
    tables = []
    for name in ("v(out1)", "v(out2)"):
        if name not in data:
            raise BlockError(f"the levels run saved no {name}")
        ends = level_slot_ends(len(vddqs))
        if ends[-1] > t[-1]:
            raise BlockError("the levels run ended before its last code")
        values = np.interp(ends, t, data[name])
        earlier = np.interp(ends - 100e-12, t, data[name])
        if np.abs(values - earlier).max() > 0.5e-3:
            raise BlockError(f"{name} moved {np.abs(values - earlier).max() * 1e3:.1f} mV in the last 100 ps of a code")
        tables.append(values.reshape(len(vddqs), len(LEVEL_CODES)))
    return tables


def expand_levels(level1, level2, vddqs):
    """Levels at every code from the simulated ones.

    The trimmed segment's conductance grows linearly with the code, so (VDDQ - V) / V of
    level 1 and V / (VDDQ - V) of level 2 are nearly linear in it and are interpolated.
    """
    codes = np.arange(TRIM_CODES)
    vddqs = np.asarray(vddqs, float)[..., :, None]
    ratio1 = (vddqs - level1) / level1
    ratio2 = level2 / (vddqs - level2)
    full1 = np.apply_along_axis(lambda row: np.interp(codes, LEVEL_CODES, row), -1, ratio1)
    full2 = np.apply_along_axis(lambda row: np.interp(codes, LEVEL_CODES, row), -1, ratio2)
    return vddqs / (1 + full1), vddqs * full2 / (1 + full2)


def check_levels(level1, level2, temps, vddqs):
    for i, temp in enumerate(temps):
        for j, vddq in enumerate(vddqs):
            if not (np.all(np.diff(level1[i, j]) < 0) and np.all(np.diff(level2[i, j]) > 0)):
                raise BlockError(f"levels at {temp} C and VDDQ {vddq} V do not move monotonically with the code")
            if not (0 < level1[i, j].min() and level2[i, j].max() < vddq):
                raise BlockError(f"levels at {temp} C and VDDQ {vddq} V lie outside 0 to VDDQ")


def parse_rusage_time(log):
    """Time of a run from the `rusage all` lines of its log (one thread, so close to its CPU time)."""
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() == RUSAGE_TIME:
            try:
                return float(value.split()[0])
            except (ValueError, IndexError):
                raise BlockError(f"garbled rusage line: {line!r}") from None
    raise BlockError("the log has no rusage time")


def run_work(log):
    """Circuit equations times Newton iterations of a run, a count that follows its CPU time."""
    figures = run_statistics(log)
    return figures["equations"] * figures["newton_iterations"]


def parse_answers(text, sequence, count):
    """Numbers of one session block: a line `block_answer SEQUENCE V1 V2 ...` with count values."""
    found = None
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered:
            raise BlockError(f"ngspice: {line.strip()}")
        words = line.split()
        if "block_answer" not in words or "echo" in words:
            continue
        words = words[words.index("block_answer"):]
        if found is not None or len(words) != count + 2 or words[1] != str(sequence):
            raise BlockError(f"garbled ngspice answer: {line.strip()!r}")
        try:
            found = [float(word) for word in words[2:]]
        except ValueError:
            raise BlockError(f"garbled ngspice answer: {line.strip()!r}") from None
        if not np.all(np.isfinite(found)):
            raise BlockError(f"ngspice answered {line.strip()!r}")
    if found is None and count:
        raise BlockError(f"ngspice gave no answer in block {sequence}")
    return found or []


class Bisection:
    """Bisection of one switching point between low, which decides low_decision, and high."""

    def __init__(self, low, high, low_decision, name):
        self.low, self.high, self.low_decision, self.name = float(low), float(high), bool(low_decision), name
        self.trials = []  # (value, decision, reading)

    def next_value(self):
        return (self.low + self.high) / 2

    def record(self, value, decision, reading=None):
        self.trials.append((float(value), bool(decision), reading))
        if bool(decision) == self.low_decision:
            self.low = float(value)
        else:
            self.high = float(value)

    def result(self):
        return bisection_point(self.trials, self.name)


def bisection_point(trials, name):
    """Point and reading of a bisection record: the middle of the closest pair of values that decided
    differently, with their readings averaged. One decision alone fails."""
    ones = [(value, reading) for value, decision, reading in trials if decision]
    zeros = [(value, reading) for value, decision, reading in trials if not decision]
    if not ones or not zeros:
        raise BlockError(f"the {name} bisection decided {'1' if ones else '0'} at every trial, so its "
                         "switching point lies outside the bracket")
    pairs = [(abs(one[0] - zero[0]), one, zero) for one in ones for zero in zeros]
    _, one, zero = min(pairs, key=lambda pair: pair[0])
    readings = [reading for _, reading in (one, zero) if reading is not None]
    reading = float(np.mean(readings)) if readings else None
    return (one[0] + zero[0]) / 2, reading


# WAVEFORM MEASUREMENTS

def launch_edge(phase_edges, output_edge):
    """The transmit phase edge that launched a symbol: the latest one before the mux output's edge."""
    earlier = phase_edges[phase_edges < output_edge]
    if not len(earlier) or output_edge - earlier[-1] > UI:
        raise BlockError(f"no transmit phase edge within one UI before the symbol at {output_edge * 1e9:.3f} ns")
    return float(earlier[-1])


def window(t, v, start, length=RESPONSE_LENGTH):
    grid = start + np.arange(length) * RESPONSE_STEP
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise BlockError("the run ended before the response settled")
    return np.interp(grid, t, v)


def step_response(t, v, launch, rising=True):
    """Normalised step response from launch - RESPONSE_BEFORE, with the level before and after."""
    samples = window(t, v, launch - RESPONSE_BEFORE)
    before = float(samples[:100].mean())
    after = float(samples[-100:].mean())
    if abs(after - before) < 1e-3:
        raise BlockError("the step did not reach the slicer input")
    normalised = (samples - before) / (after - before)
    if rising != (after > before):
        raise BlockError("the step at the slicer input went the wrong way")
    if np.ptp(normalised[-SETTLED_TAIL:]) > SETTLED_LIMIT:
        raise BlockError(f"the step still moved {np.ptp(normalised[-SETTLED_TAIL:]):.2%} in the last "
                         f"{SETTLED_TAIL} ps of its record")
    return normalised, before, after


def circular_mean(times, period):
    times = np.asarray(times, float)
    if not len(times):
        raise BlockError("no clock crossing to average")
    resultant = np.exp(2j * np.pi * times / period).mean()
    if abs(resultant) < 0.5:
        raise BlockError("the clock crossings spread over the whole UI")
    return float(np.angle(resultant) / (2 * np.pi) * period % period)


# LEVELS RUN

# At ss and 125 C a level still moves 0.1 mV in the last 100 ps of a 450 ps slot, and would move
# 0.8 mV in a 400 ps one, over the 0.5 mV that sample_levels allows.
LEVEL_SLOT = 450e-12
LEVEL_CODES = (0, 8, 16, 24, 31)


def level_slot_ends(count):
    return (np.arange(count * len(LEVEL_CODES)) + 1) * LEVEL_SLOT - 10e-12


def level_deck(setup, vddqs):
    """Predriver, driver and pad for each middle level, stepped through every code at each VDDQ.

    A slow transient takes the place of DC sweeps. Their Newton iterations fail at every point of
    a VDDQ sweep and fall back to gmin stepping, which costs about 290 iterations a point against
    about 120 a code slot here.
    """
    block = len(LEVEL_CODES) * LEVEL_SLOT
    lines = [supplies().replace("Vddq vddq 0 {vddq}", "Vddq vddq 0 " + pwl(
        [point for j, vddq in enumerate(vddqs) for point in ((j * block + (EDGE if j else 0), vddq),
                                                             ((j + 1) * block, vddq))])),
        "Vss vss 0 0"]
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    codes = [value for _ in vddqs for value in LEVEL_CODES]
    for i in range(TRIM_BITS):
        points = []
        for n, value in enumerate(codes):
            level = "{vdd}" if (value >> i) & 1 else "0"
            points += [(n * LEVEL_SLOT + (EDGE if n else 0), level), ((n + 1) * LEVEL_SLOT, level)]
        lines.append(f"V_code{i} code{i} 0 {pwl(points)}")
    lines += ["V_hi hi 0 {vdd}", "V_lo lo 0 0"]
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    code = " ".join(f"code{i}" for i in range(TRIM_BITS))
    for level, (h, m, l), up, down in ((1, ("lo", "lo", "hi"), fixed, code), (2, ("lo", "hi", "hi"), code, fixed)):
        gates = " ".join(f"g{level}_{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
        lines.append(f"Xpre{level} {h} {m} {l} {up} {down} {fixed} {gates} vdd vss predriver")
        lines.append(f"Xdrv{level} {gates} out{level} vddq vss driver")
        lines.append(f"Xpad{level} out{level} vddq vss pad")
    lines.append(".options klu")
    return "\n".join(lines)


def level_control(temps, vddqs):
    stop = len(vddqs) * len(LEVEL_CODES) * LEVEL_SLOT
    control = []
    for n, temp in enumerate(temps):
        control += [f"option temp={temp}", f"tran 1p {stop:.4e} 0 20p", f"write levels{n}.raw v(out1) v(out2)"]
    control.append("rusage all")
    return control


def run_levels(setup):
    vddqs = sorted({0.57, 0.6, 0.63, *BEYOND_VDDQS, setup["vddq"]})
    temps = sorted({*LEVEL_TEMPS, setup["temp"]})
    log = run_ngspice(setup, "levels", level_deck(setup, vddqs), control=level_control(temps, vddqs))
    simulated1 = np.zeros((len(temps), len(vddqs), len(LEVEL_CODES)))
    simulated2 = np.zeros_like(simulated1)
    for n in range(len(temps)):
        data = rawfile.read_raw(setup["dir"] / "levels" / f"levels{n}.raw")
        simulated1[n], simulated2[n] = sample_levels(data, vddqs)
    check_levels(simulated1, simulated2, temps, vddqs)
    level1, level2 = expand_levels(simulated1, simulated2, vddqs)
    return {"temps": temps, "vddqs": vddqs, "level1": level1, "level2": level2,
            "simulated1": simulated1, "simulated2": simulated2, "ngspice_s": parse_rusage_time(log),
            "work": run_work(log)}


# PULSE AND CROSSTALK RUN

VICTIM_RISE = 1  # phase periods after T0 at which the victim steps up
VICTIM_FALL = 3
AGGRESSOR_RISE = 5
PULSE_STOP = T0 + AGGRESSOR_RISE * PHASE_PERIOD + RESPONSE_LENGTH * RESPONSE_STEP + 0.3e-9


def mux_inputs(prefix, changes):
    """Four mux inputs that step at the window boundary of each phase period listed.

    Input k changes two UI before its own window opens, so every window sees a settled input.
    """
    lines = []
    for k in range(4):
        points = [(0.0, "{vdd}")]
        value = "{vdd}"
        for period in changes:
            start = T0 + period * PHASE_PERIOD + (k - 2) * UI
            value = "0" if value == "{vdd}" else "{vdd}"
            points += [(start, points[-1][1]), (start + EDGE, value)]
        lines.append(f"V_{prefix}{k} {prefix}{k}_b 0 {pwl(points)}")
        lines.append(inverter(f"{prefix}{k}", f"{prefix}{k}_b", f"{prefix}{k}"))
    return lines


def transmitters(lanes):
    """Predriver, driver and pad of each (lane, pad) pair, H and L legs at the fixed code."""
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    lines = []
    for lane, pad in lanes:
        gates = " ".join(f"{lane}_{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
        lines.append(f"Xpre_{lane} {lane}h {lane}m {lane}l {fixed} {fixed} {fixed} {gates} vdd vss predriver")
        lines.append(f"Xdrv_{lane} {gates} {pad} vddq vss driver")
        lines.append(f"Xpad_{lane} {pad} vddq vss pad")
        lines.append(f"Cw_{pad} {pad} vss 10f")
    return lines


def receive_load(clocks=None):
    """The victim's pad with twelve slicers and the ladder, and the neighbours' far ends with a pad
    and the slicers' 0.29 pF. The slicers are held in reset unless clocks names their four phases."""
    lines = ["Xpad_rxd rxd vddq vss pad", "Cw_rxd rxd vss 15f", "Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder"]
    for k in range(4):
        clock = clocks[k] if clocks else "vss"
        for threshold, ref in (("l", "vref1"), ("m", "vref3"), ("h", "vref5")):
            lines.append(f"Xslicer_{k}{threshold} rxd {ref} {clock} s{k}{threshold} s{k}{threshold}b vdd vss strongarm")
    for far in ("rxa", "rxb"):
        lines += [f"Xpad_{far} {far} vddq vss pad", f"C_{far} {far} vss 305f"]
    lines += ["Xpad_ckp ckp_rx vddq vss pad", "Xpad_ckn ckn_rx vddq vss pad",
              "Cw_ckp ckp_rx vss 10f", "Cw_ckn ckn_rx vss 10f"]
    return lines


def calibration_load(pad):
    """Tap ladder and calibration comparator on a transmit pad, tracking as in mission mode."""
    return ["Xtx_ladder cal_tap1 cal_tap2 vddq vss tx_ladder",
            f"Xcal_comparator {pad} cal_tap1 cal_tap2 vss vss vss cal_decision cal_valid vdd vss cal_comparator",
            inverter("cal_decision_load", "cal_decision", "cal_decision_x", wn=0.42, wp=0.84),
            inverter("cal_valid_load", "cal_valid", "cal_valid_x", wn=0.42, wp=0.84),
            "Cw_cal_decision cal_decision vss 10f", "Cw_cal_valid cal_valid vss 10f"]


def pulse_deck(setup):
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    ph = "tph0 tph90 tph180 tph270"

    # victim and aggressor a through three muxes each, aggressor b held at level 0
    lines += mux_inputs("v", (VICTIM_RISE, VICTIM_FALL))
    lines += mux_inputs("a", (AGGRESSOR_RISE,))
    for lane in "va":
        inputs = " ".join(f"{lane}{k}" for k in range(4))
        for s in "hml":
            lines.append(f"Xmux_{lane}{s} {inputs} {ph} {lane}{s} vdd vss mux4")
            lines.append(f"Cw_{lane}{s} {lane}{s} vss 4f")
    lines += ["V_bh bh 0 0", "V_bm bm 0 0", "V_bl bl 0 0"]
    lines += transmitters((("v", "txd"), ("a", "txa"), ("b", "txb")))
    lines += calibration_load("txd")

    # the clock pair is quiet here and held through 50 ohm
    lines += ["R_ckp ckp_tx vss 50", "R_ckn ckn_tx vss 50"]
    lines.append("Xchannel txa txd txb ckp_tx ckn_tx rxa rxd rxb ckp_rx ckn_rx vss channel")
    lines += receive_load()
    lines.append(LANE_OPTIONS)
    lines.append(f".tran 1p {PULSE_STOP:.4e} 0 {LANE_MAX_STEP:.1e}")
    return "\n".join(lines)


PULSE_SAVES = ["v(tph0)", "v(tph90)", "v(tph180)", "v(tph270)", "v(vh)", "v(ah)", "v(txd)", "v(rxd)"]


def measure_pulse(data, vdd, vddq):
    t = data["time"]
    phase_edges = np.sort(np.concatenate([rising_edges(t, data[f"v(tph{p})"], vdd / 2) for p in (0, 90, 180, 270)]))
    victim_rises = rising_edges(t, data["v(vh)"], vdd / 2)
    victim_falls = falling_edges(t, data["v(vh)"], vdd / 2)
    aggressor_rises = rising_edges(t, data["v(ah)"], vdd / 2)
    if len(victim_rises) != 1 or len(victim_falls) != 1 or len(aggressor_rises) != 1:
        raise BlockError("the pulse run's mux outputs did not step exactly once each way")
    rise = launch_edge(phase_edges, victim_rises[0])
    fall = launch_edge(phase_edges, victim_falls[0])
    aggressor = launch_edge(phase_edges, aggressor_rises[0])

    up, low, high = step_response(t, data["v(rxd)"], rise, rising=True)
    down, _, _ = step_response(t, data["v(rxd)"], fall, rising=False)

    # far end at the slicer input and near end at the transmit pad, per volt of neighbour swing
    far = window(t, data["v(rxd)"], aggressor - RESPONSE_BEFORE)
    crosstalk = (far - far[:100].mean()) / vddq
    near = window(t, data["v(txd)"], aggressor - RESPONSE_BEFORE)
    near_peak = float(np.abs(near - near[:100].mean()).max())
    return {"rise": up, "fall": down, "low": low, "high": high, "crosstalk": crosstalk, "near_end_v": near_peak,
            "rise_fall_difference": float(np.abs(up - down).max()), "rise_10_90": rise_time(up)}


def rise_time(step):
    """10-90% time of a normalised step response sampled every RESPONSE_STEP."""
    step = np.asarray(step, float)
    times = []
    for level in (0.1, 0.9):
        above = np.flatnonzero(step >= level)
        if not len(above) or above[0] == 0:
            raise BlockError(f"the step response does not cross {level:.0%} once from below")
        n = above[0]
        times.append((n - 1 + (level - step[n - 1]) / (step[n] - step[n - 1])) * RESPONSE_STEP)
    return times[1] - times[0]


FORWARD_STOP = T0 + 2 * PHASE_PERIOD


def forward_deck(setup):
    """Forwarded clock through its replicas and the channel to the receive clock pads and receiver.

    The channel's grounded shields couple the clock pair only to itself, so the model's clock
    crosstalk response is zero and no data line is simulated beside it.
    """
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    lines.append("Xclock tph45 tph135 tph225 tph315 " + fixed + " ckp_tx ckn_tx vdd vddq vss clock_forward")
    lines += ["R_txa txa vss 50", "R_txd txd vss 50", "R_txb txb vss 50"]
    lines.append("Xchannel txa txd txb ckp_tx ckn_tx rxa rxd rxb ckp_rx ckn_rx vss channel")
    lines += ["C_rxa rxa vss 300f", "C_rxd rxd vss 300f", "C_rxb rxb vss 300f"]
    lines += ["Xpad_ckp ckp_rx vddq vss pad", "Xpad_ckn ckn_rx vddq vss pad",
              "Cw_ckp ckp_rx vss 10f", "Cw_ckn ckn_rx vss 10f",
              "Xclock_receiver ckp_rx ckn_rx ckr vdd vss clock_receiver",
              "Xspine ckp_rx ckn_rx vdd vss clock_spine"]
    # The lane's options (bypass, trapezoidal, 20 ps) stalled this deck at ff within its first
    # 100 ps, so it runs with KLU alone and 5 ps steps, as the clock path runs do.
    lines.append(".options klu")
    lines.append(f".tran 1p {FORWARD_STOP:.4e} 0 5p")
    return "\n".join(lines)


FORWARD_SAVES = ["v(tph0)", "v(ckp_rx)", "v(ckn_rx)"]


def measure_forward(data, vdd):
    """Clock pad crossings against the transmit phase 0 edge, modulo UI."""
    t = data["time"]
    reference = rising_edges(t, data["v(tph0)"], vdd / 2)
    if not len(reference):
        raise BlockError("the forward run has no transmit phase edge")
    clock = crossings(t, data["v(ckp_rx)"] - data["v(ckn_rx)"], 0.0)
    clock = clock[clock > T0 + PHASE_PERIOD]
    if len(clock) < 4:
        raise BlockError("the forwarded clock did not reach the receive pads")
    return {"clock_delay": circular_mean(clock - reference[0], UI)}


def run_pulse(setup):
    control = ["save " + " ".join(PULSE_SAVES), "run", "rusage all", "write pulse.raw"]
    log = run_ngspice(setup, "pulse", pulse_deck(setup), control=control)
    data = rawfile.read_raw(setup["dir"] / "pulse" / "pulse.raw")
    result = measure_pulse(data, setup["vdd"], setup["vddq"])
    result["ngspice_s"] = parse_rusage_time(log)
    result["work"] = run_work(log)
    return result


def run_forward(setup):
    control = ["save " + " ".join(FORWARD_SAVES), "run", "rusage all", "write forward.raw"]
    log = run_ngspice(setup, "forward", forward_deck(setup), control=control)
    data = rawfile.read_raw(setup["dir"] / "forward" / "forward.raw")
    result = measure_forward(data, setup["vdd"])
    result["ngspice_s"] = parse_rusage_time(log)
    result["work"] = run_work(log)
    return result


# CLOCK PATH RUNS

CLOCK_GRID = (0, 32, 64, 96, 127)
SUPPLY_CODES = (0, 127)
SUPPLY_STEP = 0.05  # VDD moves this fraction either way for dD/dVDD
# D at code 127 at each process's own corner (clock_path bench and drift runs). A corner's holds are
# taken from it, so a line that grows slower than these by more than the margins fails its run
# with no clean edge in a window rather than reading a wrong D.
D127_ESTIMATES = {"tt": 3.49e-9, "ss": 4.45e-9, "ff": 2.75e-9}
LOW_SUPPLY_FACTOR = 1.12  # D at VDD - 5% against nominal at code 127, about 1.10 in the review's figures
HIGH_SUPPLY_FACTOR = 0.95  # and at VDD + 5%, 0.93 at tt
FAR_TEMP_FACTOR = 1.08  # D at 125 C against the corner's own, at most 1.07 so far; it falls towards -40 C
DIVIDER_SHARE = 0.1  # the divider's clock to ph0 against D at code 127: 345/3473, 440/4413, 273/2828 ps
D0_SHARE = 0.63  # D at code 0 against code 127: 2133/3473, 2750/4413, 1727/2828 ps; linear between
HOLD_MARGIN = 0.15e-9
# An edge that enters the line 0.27 ns after a code change passed up to 3 ps slow, and one launched
# 0.12 ns after a 5% supply step up to 10 ps off, while the line's plates and wells followed.
# Edges that start sooner than these after a change are left out.
CODE_SETTLE = 0.45e-9
SUPPLY_SETTLE = 0.45e-9
# The bench clock crosses at the pads about 84 ps after each UI boundary. Every window opens at such
# a crossing and lasts whole UIs, so its first usable edge is launched at the next one, a UI later.
# The first window opens once the divider has left reset.
WINDOW_LEAD = UI
CLOCK_SETTLE = 2e-9 + 0.084e-9


def estimated_delay(d127, code, factor=1.0):
    """D at a code from D at code 127, a little above the line's own, which sags below linear."""
    return d127 * (D0_SHARE + (1 - D0_SHARE) * code / 127) * factor


def window_length(delay, d127, full_path, first=False):
    """Time a window is held, in whole UIs: from its opening to the exit of its second edge from the
    line, or to that edge's divider edge when the supply steps or the run ends after it. The first
    window of a run holds one edge more, because the divider's first edge out of reset is left out."""
    span = delay if full_path else delay - DIVIDER_SHARE * d127
    edges = 2 if first else 1
    return UI * np.ceil((WINDOW_LEAD + span + edges * UI + HOLD_MARGIN) / UI - 1e-9)


def plan_windows(codes_and_supplies, delays, d127):
    """(code, supply, length) of each window of a run, given the estimated D of each."""
    windows = []
    count = len(codes_and_supplies)
    for n, ((code, supply), delay) in enumerate(zip(codes_and_supplies, delays)):
        full_path = n == count - 1 or codes_and_supplies[n + 1][1] != supply
        windows.append((code, supply, window_length(delay, d127, full_path, first=n == 0)))
    return windows


def corner_process(setup):
    """The process corner: SIGNOFF_PROCESS, or else the corner file that the header includes."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if not process and setup.get("header"):
        found = re.findall(r"/corners/(\w+)\.spice", Path(setup["header"]).read_text(errors="replace"))
        process = found[0] if len(set(found)) == 1 else ""
    return process


def estimated_d127(setup):
    process = corner_process(setup)
    if process not in D127_ESTIMATES:
        raise BlockError(f"no estimate of D at code 127 for the process '{process}', so no hold can be chosen")
    return D127_ESTIMATES[process]


def supply_windows(vdd, codes=SUPPLY_CODES):
    """Each code at VDD + 5% and then at VDD - 5%."""
    return [(code, vdd * (1 + sign * SUPPLY_STEP)) for code in codes for sign in (1, -1)]


def stepped_supply(body, vdd, supplies_by_window, hold, settle):
    """A deck whose VDD takes each window's supply; the bench's clock, data and code sources keep theirs."""
    line = "Vdd vdd 0 {vdd}"
    if body.count(line) != 1:
        raise BlockError(f"the clock path deck has no single '{line}' line to step")
    points = [(0.0, f"{vdd:.4f}")]
    for n, supply in enumerate(supplies_by_window):
        value = f"{supply:.4f}"
        if value != points[-1][1]:
            start = settle + n * hold
            points += [(start, points[-1][1]), (start + EDGE, value)]
    return body.replace(line, "Vdd vdd 0 " + pwl(points))


def supply_slopes(delays_high, delays_low, vdd):
    """dD/dVDD in seconds per volt from D at VDD (1 + SUPPLY_STEP) and VDD (1 - SUPPLY_STEP)."""
    high = np.asarray(delays_high, float)
    low = np.asarray(delays_low, float)
    if high.shape != low.shape or not high.size or not (np.isfinite(high).all() and np.isfinite(low).all()):
        raise BlockError("dD/dVDD needs a finite D at both supplies for every code")
    return (high - low) / (2 * SUPPLY_STEP * vdd)


def line_passes(data, vdd):
    """Pad crossings, and the delay line's entries, exits and senses (0 rising, 1 falling) by exit.

    The n-th delay line edge out pairs with the n-th edge in of the same sense, as the lane's clock
    path delay pairs them.
    """
    t = data["time"]
    pads = crossings(t, data["v(ckp)"] - data["v(ckn)"], 0.0)
    entries, exits, senses = [], [], []
    for sense, finder in enumerate((rising_edges, falling_edges)):
        ins, outs = finder(t, data["v(ckr)"], vdd / 2), finder(t, data["v(ckd)"], vdd / 2)
        count = min(len(ins), len(outs))
        entries.append(ins[:count])
        exits.append(outs[:count])
        senses.append(np.full(count, sense))
    entries, exits, senses = np.concatenate(entries), np.concatenate(exits), np.concatenate(senses)
    order = np.argsort(exits)
    return pads, entries[order], exits[order], senses[order]


def trace(passes, times):
    """Each divider edge in times traced to the latest line exit before it and that pass's pad crossing."""
    pads, entries, exits, senses = passes
    times = np.sort(np.asarray(times, float))
    index = np.searchsorted(exits, times, side="right") - 1
    launch_index = np.searchsorted(pads, entries[np.maximum(index, 0)], side="right") - 1
    keep = (index >= 0) & (launch_index >= 0)
    index = index[keep]
    return {"launch": pads[launch_index[keep]], "entry": entries[index], "exit": exits[index],
            "phase": times[keep], "sense": senses[index]}


def traced_edges(data, vdd):
    """Every rising slicer clock edge traced back through the divider and the delay line to its pad
    crossing: arrays of the launch, the line entry and exit, the phase edge and the line sense."""
    phases = np.concatenate([rising_edges(data["time"], data[f"v(ph{p})"], vdd / 2) for p in (0, 90, 180, 270)])
    edges = trace(line_passes(data, vdd), phases)
    if len(edges["phase"]) < 2:
        raise BlockError("no slicer clock edge could be traced back to a pad crossing")
    # the divider's first edge out of reset comes 4 to 12 ps late
    return {name: values[1:] for name, values in edges.items()}


def clean_windows(edges, windows, settle, vdd):
    """The window each traced edge entered the line in, or -1 when the edge is not clean.

    windows: (code, supply, length) in turn from settle. An edge is clean when no code change falls
    between CODE_SETTLE before its line entry and its exit, and no supply step between SUPPLY_SETTLE
    before its pad crossing and its phase edge. The divider and the receiver do not depend on the
    code, so they may run over a code change.
    """
    lengths = np.array([length for _, _, length in windows])
    starts = settle + np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    codes = [0] + [code for code, _, _ in windows]
    supplies = [vdd] + [supply for _, supply, _ in windows]
    code_changes = [start for n, start in enumerate(starts) if codes[n + 1] != codes[n]]
    supply_steps = [start for n, start in enumerate(starts) if supplies[n + 1] != supplies[n]]
    clean = np.ones(len(edges["phase"]), bool)
    for change in code_changes:
        clean &= ~((edges["entry"] - CODE_SETTLE < change) & (change <= edges["exit"]))
    for step in supply_steps:
        clean &= ~((edges["launch"] - SUPPLY_SETTLE < step) & (step <= edges["phase"]))
    window = np.searchsorted(starts, edges["entry"], side="right") - 1
    window[(edges["entry"] >= starts[-1] + lengths[-1]) | ~clean] = -1
    return window


def window_delays(edges, windows, settle, vdd, name="clock path"):
    """D of each window: the mean of the median D of the clean rising and of the clean falling edges
    that enter the line in it, because the line passes its two senses a few ps apart."""
    window = clean_windows(edges, windows, settle, vdd)
    total = edges["phase"] - edges["launch"]
    delays = []
    for n, (code, _, _) in enumerate(windows):
        by_sense = [total[(window == n) & (edges["sense"] == sense)] for sense in (0, 1)]
        if not all(len(values) for values in by_sense):
            raise BlockError(f"window {n} (code {code}) of the {name} run has no clean rising and falling "
                             "edge pair; its hold is too short for this corner's D")
        delays.append(float(np.mean([np.median(values) for values in by_sense])))
    return np.array(delays)


def divider_high_time(data, vdd, start, end):
    """High time of ph0 with the delay line holding still: half its period, plus the divider's delay
    to a falling ph0 less its delay to a rising one, each from the line edge that caused it.

    Only edges between start and end count, where the supply is nominal.
    """
    t = data["time"]
    passes = line_passes(data, vdd)
    delays = []
    for finder in (rising_edges, falling_edges):
        edges = trace(passes, finder(t, data["v(ph0)"], vdd / 2))
        mine = (edges["exit"] > start) & (edges["phase"] < end)
        if mine.sum() < 2:
            raise BlockError("the clock run has fewer than two ph0 edges of each sense at the nominal supply")
        delays.append(float(np.median(edges["phase"][mine] - edges["exit"][mine])))
    return PHASE_PERIOD / 2 + delays[1] - delays[0]


def edge_shape(t, v, vdd):
    """Median 10-90% rise, 90-10% fall and high time at vdd/2 of a clock, from its whole edges."""
    figures = {}
    for name, first, second, finder in (("rise", 0.1, 0.9, rising_edges), ("fall", 0.9, 0.1, falling_edges)):
        starts, ends = finder(t, v, first * vdd), finder(t, v, second * vdd)
        spans = [end - starts[starts < end][-1] for end in ends if (starts < end).any()]
        spans = [span for span in spans if span < UI]
        if len(spans) < 2:
            raise BlockError(f"the clock has fewer than two whole {name} edges")
        figures[name] = float(np.median(spans))
    rises, falls = rising_edges(t, v, vdd / 2), falling_edges(t, v, vdd / 2)
    highs = [fall - rises[rises < fall][-1] for fall in falls if (rises < fall).any()]
    if len(highs) < 2:
        raise BlockError("the clock has fewer than two whole high times")
    figures["high"] = float(np.median(highs))
    return figures


def clock_path_run(setup, name, windows, temp):
    """A clock path run through windows of (code, supply, length), each length whole UIs.

    The lane's clock path deck steps its code every UI here, so that each window can last as long
    as its own D needs.
    """
    grid, supplies = [], []
    for code, supply, length in windows:
        count = int(round(length / UI))
        grid += [code] * count
        supplies += [supply] * count
    body = phase_deck(grid, UI, CLOCK_SETTLE)
    if any(supply != setup["vdd"] for supply in supplies):
        body = stepped_supply(body, setup["vdd"], supplies, UI, CLOCK_SETTLE)
    control = [f"option temp={temp}", "save " + " ".join(PHASE_SAVES), "run", "rusage all", f"write {name}.raw"]
    log = run_ngspice(setup, name, body, control=control)
    data = rawfile.read_raw(setup["dir"] / name / f"{name}.raw")
    delays = window_delays(traced_edges(data, setup["vdd"]), windows, CLOCK_SETTLE, setup["vdd"], name)
    return data, delays, {"ngspice_s": parse_rusage_time(log), "work": run_work(log),
                          "holds": [length for _, _, length in windows]}


def check_rising(delays, grid):
    if np.any(np.diff(delays) < -10e-12):
        raise BlockError("the clock path delay falls as the code rises: "
                         + ", ".join(f"{code}: {delay * 1e12:.0f} ps" for code, delay in zip(grid, delays)))


def run_clock(setup):
    """D at every code of CLOCK_GRID at the corner, then at codes 127 and 0 at VDD + 5% and - 5%.

    A code window needs only the delay line to hold still until its edges leave it, and a window
    before a supply step or the end also the divider until they have passed it.
    """
    vdd = setup["vdd"]
    d127 = estimated_d127(setup)
    stepped = supply_windows(vdd, SUPPLY_CODES[::-1])
    specs = [(code, vdd) for code in CLOCK_GRID] + stepped
    factors = [1.0] * len(CLOCK_GRID) + [HIGH_SUPPLY_FACTOR if supply > vdd else LOW_SUPPLY_FACTOR
                                         for _, supply in stepped]
    estimates = [estimated_delay(d127, code, factor) for (code, _), factor in zip(specs, factors)]
    windows = plan_windows(specs, estimates, d127)
    data, delays, usage = clock_path_run(setup, "clock", windows, setup["temp"])
    nominal = delays[:len(CLOCK_GRID)]
    check_rising(nominal, CLOCK_GRID)
    nominal_end = CLOCK_SETTLE + sum(length for _, _, length in windows[:len(CLOCK_GRID)])
    t = data["time"]
    settled = (t > CLOCK_SETTLE) & (t < nominal_end)
    ph0 = edge_shape(t[settled], data["v(ph0)"][settled], vdd)
    ph0["high"] = divider_high_time(data, vdd, CLOCK_SETTLE, nominal_end)
    measured = {(code, supply): delay for (code, supply), delay in zip(stepped, delays[len(CLOCK_GRID):])}
    high = [measured[code, vdd * (1 + SUPPLY_STEP)] for code in SUPPLY_CODES]
    low = [measured[code, vdd * (1 - SUPPLY_STEP)] for code in SUPPLY_CODES]
    return {"grid": list(CLOCK_GRID), "temp": setup["temp"], "delays": nominal, "ph0": ph0,
            "vdd": {"codes": list(SUPPLY_CODES), "high": high, "low": low, "slopes": supply_slopes(high, low, vdd)},
            **usage}


def run_drift(setup, clock):
    """D at codes 0 and 127 at the far end of the temperature range, held as the clock run's D allows."""
    vdd = setup["vdd"]
    temp = drift_temperature(setup["temp"])
    grid = [0, 127]
    growth = FAR_TEMP_FACTOR if temp > setup["temp"] else 1.0
    estimates = [float(np.interp(code, clock["grid"], clock["delays"])) * growth for code in grid]
    windows = plan_windows([(code, vdd) for code in grid], estimates, estimates[-1])
    _, delays, usage = clock_path_run(setup, "drift", windows, temp)
    return {"grid": grid, "temp": temp, "delays": delays, **usage}


def drift_temperature(corner_temp):
    """The far end of the temperature range from the corner's own temperature."""
    return -40.0 if corner_temp > 40 else 125.0


# SLICER RUN

THRESHOLDS = (("l", "vref1", 1 / 6), ("m", "vref3", 1 / 2), ("h", "vref5", 5 / 6))
TRIP_BRACKET = (-24e-3, 12e-3)  # around each tap; the kick pulls trips below it
TRIP_TRIALS = 9
APERTURE_BRACKET = (-300e-12, 700e-12)  # input crossing against the clock edge
APERTURE_TRIALS = 9
SLICER_CLOCK_AT = 0.6e-9
SLICER_READ_AFTER = 0.95e-9
SLICER_PERIOD = 2e-9
# Every trip trial is one more cycle of a run clocked throughout, because the slicer's kick pulls
# its ladder tap down a little more with each edge until the tap's 3 ns settling balances it. The
# warm-up cycles reach that balance before the first trial. The aperture hardly moves with it, so
# its trials run from the operating point and decide on the first edge.
TRIP_WARM_UP = 4


def slicer_deck(setup):
    """Three slicers on the ladder taps, each fed through 50 ohm and a pad from a source that ramps
    between two parameter levels, and a 500 MHz clock through a bench inverter."""
    lines = [supplies(), "Vss vss 0 0", "Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder"]
    params = []
    for threshold, ref, fraction in THRESHOLDS:
        tap = setup["vddq"] * fraction
        params += [f"lo_{threshold}={tap:.6f}", f"hi_{threshold}={tap:.6f}",
                   f"t1_{threshold}=0.1n", f"t2_{threshold}=0.2n"]
        lines.append(f"V_in{threshold} in{threshold}_src 0 pwl(0 {{lo_{threshold}}} {{t1_{threshold}}} "
                     f"{{lo_{threshold}}} {{t2_{threshold}}} {{hi_{threshold}}})")
        lines.append(f"V_trip{threshold} in{threshold}_trip in{threshold}_src 0")
        lines.append(f"R_in{threshold} in{threshold}_trip in{threshold} 50")
        lines.append(f"Xpad_{threshold} in{threshold} vddq vss pad")
        lines.append(f"Xslicer_{threshold} in{threshold} {ref} clk q{threshold} q{threshold}b vdd vss strongarm")
        lines.append(f"Cw_q{threshold} q{threshold} vss 10f")
    lines.insert(0, ".param " + " ".join(params))
    lines.append(f"V_clk clk_b 0 pulse({{vdd}} 0 {SLICER_CLOCK_AT:.3e} {EDGE:.1e} {EDGE:.1e} "
                 f"{SLICER_PERIOD / 2 - EDGE:.4e} {SLICER_PERIOD:.4e})")
    lines.append(inverter("clk", "clk_b", "clk", wn=2.0, wp=4.0))
    lines.append("Cw_clk clk vss 10f")
    return "\n".join(lines)


class SlicerSession:
    """One interactive ngspice on the slicer deck; each trial sets the sources, runs from the
    operating point and reads the clock edge, the decisions and the input crossings."""

    def __init__(self, setup, name="slicers"):
        self.setup = setup
        self.name = name
        self.folder = setup["dir"] / name
        self.folder.mkdir(parents=True, exist_ok=True)
        includes = [f".include {setup['header']}", f".include {setup['netlist']}"]
        includes += [f".include {setup['root'] / 'design' / level}" for level in LEVELS_ABOVE]
        deck = "\n".join([f"{name} of the PAM4 lane", *includes, slicer_deck(setup), ".end", ""])
        (self.folder / f"{name}.sp").write_text(deck)
        self.log_path = self.folder / f"{name}.log"
        self.process, self.log = start_session(self.folder, f"{name}.sp")
        self.sequence = 0

    def block(self, commands, count):
        self.sequence += 1
        mark = f"block_end {self.sequence}"
        text = exchange(self.process, self.log, [*commands, f"echo {mark}"], mark, BlockError)
        return parse_answers(text, self.sequence, count)

    def set_sources(self, sources):
        commands = []
        for (threshold, _, _), (low, high, start, end) in zip(THRESHOLDS, sources):
            commands += [f"alterparam lo_{threshold}={low:.7f}", f"alterparam hi_{threshold}={high:.7f}",
                         f"alterparam t1_{threshold}={start:.5e}", f"alterparam t2_{threshold}={end:.5e}"]
        return commands + ["reset"]

    def read_last(self):
        """Commands that echo the decisions at the last time point, and the time itself."""
        commands = ["let last = length(time) - 1", "let now = time[last]"]
        names = ["now"]
        for threshold, _, _ in THRESHOLDS:
            commands.append(f"let q_{threshold} = v(q{threshold})[last]")
            names.append(f"q_{threshold}")
        return commands, names

    def trial(self, sources, crossings_at=()):
        """One run from the operating point to a decision on the first clock edge: the edge, the three
        decisions in volts and the time each input crosses its level in crossings_at."""
        vdd = self.setup["vdd"]
        read = SLICER_CLOCK_AT + SLICER_READ_AFTER
        commands = self.set_sources(sources)
        commands += [f"tran 1p {read + 0.05e-9:.4e} 0 10p", f"meas tran edge when v(clk)={vdd / 2:.4f} rise=1"]
        names = ["edge"]
        for threshold, _, _ in THRESHOLDS:
            commands.append(f"meas tran q_{threshold} find v(q{threshold}) at={read:.4e}")
            names.append(f"q_{threshold}")
        for (threshold, _, _), level in zip(THRESHOLDS, crossings_at):
            commands.append(f"meas tran x_{threshold} when v(in{threshold})={level:.6f} cross=1")
            names.append(f"x_{threshold}")
        commands.append(f"echo block_answer {self.sequence + 1} " + " ".join(f"$&{name}" for name in names))
        commands += ["rusage all", "destroy all"]
        values = self.block(commands, len(names))
        return values[0], values[1:4], values[4:]

    def clocked(self, levels, cycles, choose):
        """A run clocked throughout with the inputs held at levels plus a trip source each. Before each
        cycle choose(cycle, decisions of the cycle before or None) gives the three trip sources."""
        vdd = self.setup["vdd"]
        commands = self.set_sources([(level, level, 0.1e-9, 0.2e-9) for level in levels])
        commands.append("save " + " ".join(f"v(q{threshold})" for threshold, _, _ in THRESHOLDS))
        decisions = None
        for cycle in range(cycles):
            values = choose(cycle, decisions)
            commands += [f"alter V_trip{threshold} dc={value:.7f}" for (threshold, _, _), value in zip(THRESHOLDS,
                                                                                                        values)]
            read = SLICER_CLOCK_AT + cycle * SLICER_PERIOD + SLICER_READ_AFTER
            commands += ["delete all", f"stop when time = {read * 1e9:.4f}n", f"stop when time > {read * 1e9:.4f}n"]
            if cycle == 0:
                commands.append(f"tran 1p {read + cycles * SLICER_PERIOD:.4e} 0 10p")
            else:
                commands.append("resume")
            reads, names = self.read_last()
            commands += reads
            commands.append(f"echo block_answer {self.sequence + 1} " + " ".join(f"$&{name}" for name in names))
            answer = self.block(commands, len(names))
            commands = []
            if answer[0] < read - 1e-12 or answer[0] > read + 20e-12:
                raise BlockError(f"the clocked slicer run stopped at {answer[0] * 1e9:.4f} ns, not {read * 1e9:.4f} ns")
            decisions = [value > vdd / 2 for value in answer[1:]]
        choose(cycles, decisions)
        self.block(["rusage all", "destroy all"], 0)

    def close(self):
        status, cpu_s, rss_mb = end_session(self.process, self.log)
        self.setup["usage"][self.name] = {"cpu_s": cpu_s, "rss_mb": rss_mb}
        return status


def session_work(log):
    """Equations times transient iterations, summed over the `rusage all` reports of a session.

    Every trial resets the circuit, which restarts ngspice's counts, so each report holds its own.
    """
    equations, total, reports = None, 0.0, 0
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or key.strip() not in ("Circuit Equations", "Transient iterations"):
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise BlockError(f"garbled rusage line: {line!r}") from None
        if key.strip() == "Circuit Equations":
            equations = number
        else:
            total += number
            reports += 1
    if equations is None or not reports:
        raise BlockError("the session log has no rusage figures")
    return equations * total


def session_time(log):
    """Analysis time summed over the `rusage all` reports of a session."""
    total = 0.0
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() == "Total analysis time (seconds)":
            try:
                total += float(value.split()[0])
            except (ValueError, IndexError):
                raise BlockError(f"garbled rusage line: {line!r}") from None
    return total


def run_slicers(setup, rise_10_90):
    """Trip points of the three slicers, then their apertures for a rising and a falling input."""
    vdd, vddq = setup["vdd"], setup["vddq"]
    taps = [vddq * fraction for _, _, fraction in THRESHOLDS]
    session = SlicerSession(setup)
    try:
        # trip points: the taps plus a trip source that each cycle of a clocked run sets anew
        searches = [Bisection(*TRIP_BRACKET, False, f"{name} trip point") for name, _, _ in THRESHOLDS]
        tried = []

        def choose(cycle, decisions):
            if cycle > TRIP_WARM_UP:
                for search, value, decision in zip(searches, tried[-1], decisions):
                    search.record(value, decision)
            tried.append([search.next_value() for search in searches])
            return tried[-1]

        session.clocked(taps, TRIP_WARM_UP + TRIP_TRIALS, choose)
        offsets = [search.result()[0] for search in searches]

        # apertures: a line-like ramp through each trip point, its crossing moved against the edge
        swing = vddq / 12
        ramp = rise_10_90 / 0.8
        centres = [tap + offset for tap, offset in zip(taps, offsets)]
        apertures = {}
        edge, _, _ = session.trial([(centre, centre, 0.1e-9, 0.2e-9) for centre in centres])
        for direction, sign in (("rise", 1), ("fall", -1)):
            searches = [Bisection(*APERTURE_BRACKET, sign > 0, f"{name} {direction} aperture")
                        for name, _, _ in THRESHOLDS]
            for _ in range(APERTURE_TRIALS):
                values = [search.next_value() for search in searches]
                sources = [(centre - sign * swing, centre + sign * swing, edge + value - ramp / 2,
                            edge + value + ramp / 2) for centre, value in zip(centres, values)]
                trial_edge, decisions, crossed = session.trial(sources, centres)
                if abs(trial_edge - edge) > 0.5e-12:
                    raise BlockError("the slicer clock edge moved between trials")
                for search, value, decision, crossing in zip(searches, values, decisions, crossed):
                    search.record(value, decision > vdd / 2, crossing - edge)
            apertures[direction] = [search.result()[1] for search in searches]
    finally:
        status = session.close()
    log = session.log_path.read_text(errors="replace")
    if status:
        raise BlockError(f"ngspice exited with {status} in the slicers run; see {session.log_path}")
    rise, fall = np.array(apertures["rise"]), np.array(apertures["fall"])
    return {"offsets": np.array(offsets), "aperture_rise": rise, "aperture_fall": fall,
            "aperture": (rise + fall) / 2, "ramp_10_90": rise_10_90, "swing": 2 * swing,
            "ngspice_s": session_time(log), "work": session_work(log)}


# KICK RUN

KICK_LEVELS = ((0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1))  # h, m, l inputs of levels 0 to 3
KICK_FIRST_EDGE = T0 + 50e-12  # clock edges fall 50 ps into each UI of a level's window
KICK_WINDOW = 2.5e-9  # window of level 0; a phase period of clocking comes before it
KICK_SETTLE = 1e-9  # level change to the window of the new level
# Four edges and the last one's UI take PHASE_PERIOD and 50 ps. The next level's change starts at
# the transmitter's predriver and reaches the receive pad more than 200 ps after that.
KICK_HOLD = KICK_SETTLE + PHASE_PERIOD
KICK_STOP = KICK_WINDOW + 3 * KICK_HOLD + PHASE_PERIOD + 0.1e-9


def kick_windows():
    """Start of each level's measured edges; the level itself changes KICK_SETTLE earlier."""
    return [KICK_WINDOW + level * KICK_HOLD for level in range(len(KICK_LEVELS))]


def kick_deck(setup, ph0):
    """The victim's transmitter holding levels 0 to 3 in turn through the channel into the receive
    load, with the twelve slicers clocked on four bench phases shaped like the divider's ph0."""
    lines = [supplies(), "Vss vss 0 0"]
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    starts = kick_windows()
    for index, segment in enumerate("hml"):
        points = [(0.0, "{vdd}" if KICK_LEVELS[0][index] else "0")]
        for level, start in enumerate(starts[1:], 1):
            change = start - KICK_SETTLE
            value = "{vdd}" if KICK_LEVELS[level][index] else "0"
            points += [(change, points[-1][1]), (change + EDGE, value)]
        lines.append(f"V_k{segment} k{segment} 0 {pwl(points)}")
    lines += transmitters((("k", "txd"),))
    lines += ["R_txa txa vss 50", "R_txb txb vss 50", "R_ckp ckp_tx vss 50", "R_ckn ckn_tx vss 50"]
    lines.append("Xchannel txa txd txb ckp_tx ckn_tx rxa rxd rxb ckp_rx ckn_rx vss channel")

    # bench phases with the divider's edges and high time at the corner
    rise, fall = ph0["rise"] / 0.8, ph0["fall"] / 0.8
    width = ph0["high"] - (rise + fall) / 2
    clocks = [f"kph{90 * k}" for k in range(4)]
    for k, name in enumerate(clocks):
        delay = KICK_FIRST_EDGE + k * UI - rise / 2
        lines.append(f"V_{name} {name} 0 pulse(0 {{vdd}} {delay:.4e} {rise:.4e} {fall:.4e} {width:.4e} "
                     f"{PHASE_PERIOD:.4e})")
    lines += receive_load(clocks)
    lines.append(LANE_OPTIONS)
    lines.append(f".tran 1p {KICK_STOP:.4e} 0 {LANE_MAX_STEP:.1e}")
    return "\n".join(lines)


KICK_SAVES = ["v(rxd)", "v(kph0)", "v(kph90)", "v(kph180)", "v(kph270)"]


def measure_kick(data, vdd, settled, starts=None):
    """The pad's deviation from each settled level against the time after a slicer clock edge,
    averaged over the four edges measured at that level: (levels, KICK_SAMPLES) in volts."""
    starts = kick_windows() if starts is None else starts
    if len(settled) != len(starts):
        raise BlockError(f"{len(settled)} settled levels for {len(starts)} kick windows")
    t = data["time"]
    edges = np.sort(np.concatenate([rising_edges(t, data[f"v(kph{90 * k})"], vdd / 2) for k in range(4)]))
    offsets = np.arange(KICK_SAMPLES) * RESPONSE_STEP
    kick = []
    for level, (start, flat) in enumerate(zip(starts, settled)):
        mine = edges[(edges >= start) & (edges < start + PHASE_PERIOD)]
        if len(mine) != 4:
            raise BlockError(f"level {level} of the kick run has {len(mine)} slicer clock edges, not 4")
        if mine[-1] + offsets[-1] > t[-1]:
            raise BlockError("the kick run ended before its last UI")
        samples = np.array([np.interp(edge + offsets, t, data["v(rxd)"]) for edge in mine])
        kick.append(samples.mean(axis=0) - flat)
    return np.array(kick)


KICK_MEAN_LIMIT = 1e-3


def check_kick_mean(kick):
    """The pad draws no DC current, so a kick averages to zero over its UI. A mean beyond
    KICK_MEAN_LIMIT means the settled level taken from the levels run is not the kick run's."""
    means = np.asarray(kick, float).mean(axis=1)
    worst = int(np.argmax(np.abs(means)))
    if abs(means[worst]) > KICK_MEAN_LIMIT:
        raise BlockError(f"the kick at level {worst} averages {means[worst] * 1e3:.2f} mV over its UI, so its "
                         "settled level is wrong")


def kick_figures(kick, early=120e-12):
    """Peak (signed, of the largest deviation) and mean over the first `early` of each level's kick."""
    kick = np.asarray(kick, float)
    if kick.ndim != 2 or kick.shape[1] < 2 or not np.isfinite(kick).all():
        raise BlockError(f"a kick must be a finite (levels, samples) table, got shape {kick.shape}")
    count = int(round(early / RESPONSE_STEP))
    peaks = kick[np.arange(len(kick)), np.abs(kick).argmax(axis=1)]
    return peaks, kick[:, :count].mean(axis=1)


def run_kick(setup, clock, levels):
    index_temp = levels["temps"].index(setup["temp"])
    index_vddq = levels["vddqs"].index(setup["vddq"])
    settled = [0.0, float(levels["level1"][index_temp, index_vddq, TRIM_FIXED]),
               float(levels["level2"][index_temp, index_vddq, TRIM_FIXED]), setup["vddq"]]
    control = ["save " + " ".join(KICK_SAVES), "run", "rusage all", "write kick.raw"]
    log = run_ngspice(setup, "kick", kick_deck(setup, clock["ph0"]), control=control)
    data = rawfile.read_raw(setup["dir"] / "kick" / "kick.raw")
    kick = measure_kick(data, setup["vdd"], settled)
    check_kick_mean(kick)
    peaks, means = kick_figures(kick)
    return {"kick": kick, "peaks": peaks, "means": means, "settled": settled,
            "ngspice_s": parse_rusage_time(log), "work": run_work(log)}


# ALL RUNS

def run_all(setup):
    """Every block run of the model at the corner, at most three side by side."""
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(function, setup) for name, function in (
            ("clock", run_clock), ("pulse", run_pulse), ("levels", run_levels), ("forward", run_forward))}
        pulse = jobs["pulse"].result()
        jobs["slicers"] = pool.submit(run_slicers, setup, pulse["rise_10_90"])
        clock = jobs["clock"].result()
        jobs["drift"] = pool.submit(run_drift, setup, clock)
        jobs["kick"] = pool.submit(run_kick, setup, clock, jobs["levels"].result())
        return {name: job.result() for name, job in jobs.items()}


# PARAMETERS

def parameters_from_runs(setup, runs):
    """Parameters at the corner from the block runs; noise, jitter, spreads and the supply noise keep
    their design values."""
    from .parameters import Parameters, design_parameters

    design = design_parameters()
    levels, pulse, forward, clock, drift, slicers, kick = (
        runs[name] for name in ("levels", "pulse", "forward", "clock", "drift", "slicers", "kick"))
    corner_delays = np.interp(drift["grid"], clock["grid"], clock["delays"])
    slopes = (np.asarray(drift["delays"]) - corner_delays) / (drift["temp"] - setup["temp"])
    return Parameters(
        source="block runs", corner=setup["corner"], vdd=setup["vdd"], vddq=setup["vddq"], temp=setup["temp"],
        level_temps=list(levels["temps"]), level_vddqs=list(levels["vddqs"]),
        level1=levels["level1"].tolist(), level2=levels["level2"].tolist(), trim_fixed=TRIM_FIXED,
        response_start=-RESPONSE_BEFORE, step_response=pulse["rise"].tolist(), fall_response=pulse["fall"].tolist(),
        crosstalk_response=pulse["crosstalk"].tolist(),
        # the channel's grounded shields couple the clock pair only to itself
        clock_crosstalk_response=np.zeros(len(pulse["crosstalk"])).tolist(),
        near_end_crosstalk_v=pulse["near_end_v"], clock_delay=forward["clock_delay"],
        delay_codes=list(clock["grid"]), delay_s=[float(d) for d in clock["delays"]], delay_temp=setup["temp"],
        drift_codes=list(drift["grid"]), drift_s_per_c=[float(s) for s in slopes],
        delay_vdd_codes=list(clock["vdd"]["codes"]),
        delay_vdd_s_per_v=[float(s) for s in clock["vdd"]["slopes"]],
        supply_noise_v=design.supply_noise_v, vddq_noise_v=design.vddq_noise_v,
        slicer_fractions=design.slicer_fractions, slicer_offset_v=[float(v) for v in slicers["offsets"]],
        slicer_sigma_v=design.slicer_sigma_v, tap_fractions=design.tap_fractions,
        comparator_sigma_v=design.comparator_sigma_v, comparator_noise_v=design.comparator_noise_v,
        noise_v=design.noise_v, jitter_s=design.jitter_s,
        slicer_aperture_s=[float(a) for a in slicers["aperture"]],
        kick_v=np.asarray(kick["kick"]).tolist(),
        notes={"levels": "levels run: predriver, driver and pad, slow transient",
               "responses": "pulse run: mux4, predriver, driver, pads and channel with the receive load, "
                            "tap ladder and calibration comparator on the transmit pad",
               "clock delay": "forward run: clock replicas, channel, clock pads, receiver and clock spine, "
                              "crossing against the transmit phase 0 edge",
               "levels simulated at codes": list(LEVEL_CODES),
               "clock": f"clock run at {setup['temp']} C, VDD stepped 5% either way at codes "
                        f"{list(SUPPLY_CODES)}, drift run at {drift['temp']} C",
               "slicers": "slicer run: trip points and apertures by bisection through 50 ohm and a pad",
               "kick": "kick run: levels 0 to 3 held, twelve slicers clocked on bench phases shaped like ph0",
               "design values kept": "noise_v, jitter_s, slicer_sigma_v, comparator_sigma_v, "
                                     "comparator_noise_v, supply_noise_v, vddq_noise_v"},
    )
