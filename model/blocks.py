from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pam4lane import rawfile
from pam4lane.lane import (EDGE, LANE_MAX_STEP, LANE_OPTIONS, PHASE_PERIOD, PHASE_SAVES, T0, LaneError,
                           crossings, falling_edges, inverter, phase_delays, phase_deck, phase_sources, pwl,
                           rising_edges, run_ngspice, run_statistics, static_bits, supplies)

from .parameters import RESPONSE_STEP, TRIM_CODES, UI

TRIM_BITS = 5
CODE_BITS = 7
TRIM_FIXED = 16
LEVEL_TEMPS = (-40.0, 27.0, 125.0)
BEYOND_VDDQS = (0.75, 0.95)  # 0.75 V stays inside the trim range on the transistors
RESPONSE_BEFORE = 200e-12
RESPONSE_LENGTH = 4000  # samples of RESPONSE_STEP
SLICER_STEPS = np.arange(-24, 13) * 1e-3  # input steps around each tap; the kick pulls trips below it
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


def parse_slicer_log(log):
    """Decisions of the slicer run: `slicer_point STEP LOW MIDDLE HIGH` with outputs in volts."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "slicer_point":
            continue
        if len(words) != 5:
            raise BlockError(f"garbled slicer line: {line!r}")
        try:
            rows[int(words[1])] = [float(word) for word in words[2:]]
        except ValueError:
            raise BlockError(f"garbled slicer line: {line!r}") from None
    if sorted(rows) != list(range(len(SLICER_STEPS))):
        raise BlockError(f"the slicer run gave {len(rows)} of {len(SLICER_STEPS)} decisions")
    return np.array([rows[n] for n in range(len(SLICER_STEPS))])


def trip_points(decisions, steps, vdd):
    """Input step at which each slicer's decision turns high, from the first high decision.

    decisions: (steps, slicers) output voltages, steps rising. A slicer that never flips, or
    flips more than once, fails.
    """
    high = np.asarray(decisions) > vdd / 2
    trips = []
    for column in high.T:
        changes = np.flatnonzero(column[1:] != column[:-1])
        if len(changes) != 1 or column[0] or not column[-1]:
            raise BlockError(f"a slicer decided {''.join('1' if bit else '0' for bit in column)} on a rising input")
        index = changes[0]
        trips.append((steps[index] + steps[index + 1]) / 2)
    return np.array(trips)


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

LEVEL_SLOT = 600e-12
LEVEL_CODES = (0, 8, 16, 24, 31)


def level_slot_ends(count):
    return (np.arange(count * len(LEVEL_CODES)) + 1) * LEVEL_SLOT - 10e-12


def level_deck(setup, vddqs):
    """Predriver, driver and pad for each middle level, stepped through every code at each VDDQ.

    A slow transient takes the place of DC sweeps, whose operating points fell back to gmin
    stepping at every point and took minutes each at -40 C.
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

VICTIM_RISE = 3  # phase periods after T0 at which the victim steps up
VICTIM_FALL = 5
AGGRESSOR_RISE = 7
PULSE_STOP = T0 + (AGGRESSOR_RISE + 2) * PHASE_PERIOD + 0.3e-9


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


def receive_load():
    """The victim's pad with twelve slicers held in reset and the ladder, and the neighbours'
    far ends with a pad and the slicers' 0.29 pF."""
    lines = ["Xpad_rxd rxd vddq vss pad", "Cw_rxd rxd vss 15f", "Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder"]
    for k in range(4):
        for threshold, ref in (("l", "vref1"), ("m", "vref3"), ("h", "vref5")):
            lines.append(f"Xslicer_{k}{threshold} rxd {ref} vss s{k}{threshold} s{k}{threshold}b vdd vss strongarm")
    for far in ("rxa", "rxb"):
        lines += [f"Xpad_{far} {far} vddq vss pad", f"C_{far} {far} vss 305f"]
    lines += ["Xpad_ckp ckp_rx vddq vss pad", "Xpad_ckn ckn_rx vddq vss pad",
              "Cw_ckp ckp_rx vss 10f", "Cw_ckn ckn_rx vss 10f"]
    return lines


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
            "rise_fall_difference": float(np.abs(up - down).max())}


FORWARD_STOP = T0 + 3 * PHASE_PERIOD


def forward_deck(setup):
    """Forwarded clock through its replicas and the channel, beside a victim held at level 0."""
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    lines += ["V_vh vh 0 0", "V_vm vm 0 0", "V_vl vl 0 0"]
    lines += transmitters((("v", "txd"),))
    lines += ["R_txa txa vss 50", "R_txb txb vss 50"]
    lines.append("Xclock tph45 tph135 tph225 tph315 " + fixed + " ckp_tx ckn_tx vdd vddq vss clock_forward")
    lines.append("Xchannel txa txd txb ckp_tx ckn_tx rxa rxd rxb ckp_rx ckn_rx vss channel")
    lines += receive_load()
    lines.append("Xclock_receiver ckp_rx ckn_rx ckr vdd vss clock_receiver")
    # The lane's options (bypass, trapezoidal, 20 ps) stalled this deck at ff within its first
    # 100 ps, so it runs with KLU alone and 5 ps steps, as the clock path runs do.
    lines.append(".options klu")
    lines.append(f".tran 1p {FORWARD_STOP:.4e} 0 5p")
    return "\n".join(lines)


FORWARD_SAVES = ["v(tph0)", "v(rxd)", "v(ckp_rx)", "v(ckn_rx)"]


def measure_forward(data, vdd):
    """Clock pad crossings against the transmit phase 0 edge, modulo UI, and the clock's ripple
    on the quiet victim's slicer input."""
    t = data["time"]
    reference = rising_edges(t, data["v(tph0)"], vdd / 2)
    if not len(reference):
        raise BlockError("the forward run has no transmit phase edge")
    clock = crossings(t, data["v(ckp_rx)"] - data["v(ckn_rx)"], 0.0)
    clock = clock[clock > T0 + PHASE_PERIOD]
    if len(clock) < 4:
        raise BlockError("the forwarded clock did not reach the receive pads")
    quiet = t > T0 + PHASE_PERIOD
    return {"clock_delay": circular_mean(clock - reference[0], UI),
            "clock_ripple_v": float(np.ptp(data["v(rxd)"][quiet]))}


def clock_crosstalk_scale(crosstalk, clock_delay, ripple, vddq):
    """Scale of the data crosstalk shape that gives the clock's measured ripple on a quiet victim.

    The clock lines couple like a data neighbour, only through the shields, so the shape is
    taken as the data crosstalk's and only its size is measured.
    """
    shape = np.asarray(crosstalk)
    grid = np.arange(0, 4 * UI, RESPONSE_STEP)
    pattern = np.zeros_like(grid)
    for n in range(-20, 24):
        edge = clock_delay + n * UI
        sign = 1 if n % 2 == 0 else -1
        index = (grid - edge + RESPONSE_BEFORE) / RESPONSE_STEP
        pattern += sign * vddq * np.interp(index, np.arange(len(shape)), shape, left=0.0, right=shape[-1])
    predicted = float(np.ptp(pattern))
    if predicted <= 0:
        return 0.0
    return ripple / predicted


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

def run_clock(setup, name, grid, temp):
    control = [f"option temp={temp}", "save " + " ".join(PHASE_SAVES), "run", "rusage all", f"write {name}.raw"]
    log = run_ngspice(setup, name, phase_deck(grid), control=control)
    data = rawfile.read_raw(setup["dir"] / name / f"{name}.raw")
    return {"grid": list(grid), "temp": temp, "delays": phase_delays(data, setup["vdd"], grid),
            "ngspice_s": parse_rusage_time(log), "work": run_work(log)}


def drift_temperature(corner_temp):
    """The far end of the temperature range from the corner's own temperature."""
    return -40.0 if corner_temp > 40 else 125.0


# SLICER RUN

SLICER_PERIOD = 2e-9


def slicer_deck(setup):
    """Three slicers on the ladder taps, each fed a staircase around its tap through 50 ohm and a pad."""
    lines = [supplies(), "Vss vss 0 0", "Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder"]
    fractions = {"l": "1/6", "m": "1/2", "h": "5/6"}
    for threshold, ref in (("l", "vref1"), ("m", "vref3"), ("h", "vref5")):
        points = []
        for n, step in enumerate(SLICER_STEPS):
            start = n * SLICER_PERIOD + 0.2e-9
            value = f"{{vddq*{fractions[threshold]}{step:+.4f}}}"
            points += ([(0.0, value)] if n == 0 else [(start, points[-1][1]), (start + EDGE, value)])
        lines.append(f"V_in{threshold} in{threshold}_src 0 {pwl(points)}")
        lines.append(f"R_in{threshold} in{threshold}_src in{threshold} 50")
        lines.append(f"Xpad_{threshold} in{threshold} vddq vss pad")
        lines.append(f"Xslicer_{threshold} in{threshold} {ref} clk q{threshold} q{threshold}b vdd vss strongarm")
        lines.append(f"Cw_q{threshold} q{threshold} vss 10f")
    # clock rises 1 ns into each step, through a bench inverter
    lines.append(f"V_clk clk_b 0 pulse({{vdd}} 0 {1e-9:.3e} {EDGE:.1e} {EDGE:.1e} {SLICER_PERIOD / 2 - EDGE:.4e} "
                 f"{SLICER_PERIOD:.4e})")
    lines.append(inverter("clk", "clk_b", "clk", wn=2.0, wp=4.0))
    lines.append("Cw_clk clk vss 10f")
    stop = len(SLICER_STEPS) * SLICER_PERIOD
    lines.append(f".tran 1p {stop:.4e} 0 10p")
    return "\n".join(lines)


def slicer_control():
    control = ["run"]
    for n in range(len(SLICER_STEPS)):
        at = n * SLICER_PERIOD + 1.9e-9
        for threshold in "lmh":
            control.append(f"meas tran q_{n}_{threshold} find v(q{threshold}) at={at:.4e}")
        control.append(f"echo slicer_point {n} $&q_{n}_l $&q_{n}_m $&q_{n}_h")
    control.append("rusage all")
    return control


def run_slicers(setup):
    log = run_ngspice(setup, "slicers", slicer_deck(setup), control=slicer_control())
    decisions = parse_slicer_log(log)
    trips = trip_points(decisions, SLICER_STEPS, setup["vdd"])
    return {"offsets": trips, "ngspice_s": parse_rusage_time(log), "work": run_work(log)}


# ALL RUNS

def run_all(setup):
    """Every block run of the model at the corner, at most three side by side."""
    far_temp = drift_temperature(setup["temp"])
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {
            "clock": pool.submit(run_clock, setup, "clock", [0, 32, 64, 96, 127], setup["temp"]),
            "pulse": pool.submit(run_pulse, setup),
            "drift": pool.submit(run_clock, setup, "drift", [0, 127], far_temp),
            "levels": pool.submit(run_levels, setup),
            "forward": pool.submit(run_forward, setup),
            "slicers": pool.submit(run_slicers, setup),
        }
        return {name: job.result() for name, job in jobs.items()}


# PARAMETERS

def parameters_from_runs(setup, runs):
    """Parameters at the corner from the block runs; noise, jitter and spreads keep their design values."""
    from .parameters import Parameters, design_parameters

    design = design_parameters()
    levels, pulse, forward, clock, drift, slicers = (
        runs[name] for name in ("levels", "pulse", "forward", "clock", "drift", "slicers"))
    corner_delays = np.interp(drift["grid"], clock["grid"], clock["delays"])
    slopes = (np.asarray(drift["delays"]) - corner_delays) / (drift["temp"] - setup["temp"])
    scale = clock_crosstalk_scale(pulse["crosstalk"], forward["clock_delay"], forward["clock_ripple_v"],
                                  setup["vddq"])
    return Parameters(
        source="block runs", corner=setup["corner"], vdd=setup["vdd"], vddq=setup["vddq"], temp=setup["temp"],
        level_temps=list(levels["temps"]), level_vddqs=list(levels["vddqs"]),
        level1=levels["level1"].tolist(), level2=levels["level2"].tolist(), trim_fixed=TRIM_FIXED,
        response_start=-RESPONSE_BEFORE, step_response=pulse["rise"].tolist(), fall_response=pulse["fall"].tolist(),
        crosstalk_response=pulse["crosstalk"].tolist(),
        clock_crosstalk_response=(scale * pulse["crosstalk"]).tolist(),
        near_end_crosstalk_v=pulse["near_end_v"], clock_delay=forward["clock_delay"],
        delay_codes=list(clock["grid"]), delay_s=[float(d) for d in clock["delays"]], delay_temp=setup["temp"],
        drift_codes=list(drift["grid"]), drift_s_per_c=[float(s) for s in slopes],
        delay_vdd_coefficient=design.delay_vdd_coefficient,
        slicer_fractions=design.slicer_fractions, slicer_offset_v=[float(v) for v in slicers["offsets"]],
        slicer_sigma_v=design.slicer_sigma_v, tap_fractions=design.tap_fractions,
        comparator_sigma_v=design.comparator_sigma_v, comparator_noise_v=design.comparator_noise_v,
        noise_v=design.noise_v, jitter_s=design.jitter_s,
        notes={"levels": "levels run: predriver, driver and pad at DC",
               "responses": "pulse run: mux4, predriver, driver, pads and channel with the receive load",
               "clock delay": "forward run: clock replicas and channel, crossing against the transmit phase 0 edge",
               "levels simulated at codes": list(LEVEL_CODES),
               "clock": f"clock run at {setup['temp']} C, drift run at {drift['temp']} C",
               "slicers": "slicer run: trip points on the ladder taps through 50 ohm and a pad",
               "design values kept": "noise_v, jitter_s, slicer_sigma_v, comparator_sigma_v, "
                                     "comparator_noise_v, delay_vdd_coefficient"},
    )
