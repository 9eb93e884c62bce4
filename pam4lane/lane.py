"""Whole-lane bench: trim and phase searches, then the transistor lane with PRBS7.

Run from the project root by the sign-off tool as `python3 -m pam4lane.lane`,
or by hand with `python3 -m pam4lane.lane --header H --netlist N --dir D`.
"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import bits, energy, eye, rawfile, symbols

UI = 500e-12
PHASE_PERIOD = 4 * UI
EDGE = 50e-12
T0 = 1e-9  # first rising edge of the transmit phase 0
CODE_BITS = 7
TRIM_BITS = 5
TRIM_FIXED = 16

CELLS = (
    "retimer", "encoder", "mux4", "predriver", "driver", "pad", "channel",
    "clock_receiver", "delay_line", "iq_divider", "strongarm", "rx_ladder", "demux",
)
LEVELS_ABOVE = ("tx_lane.sp", "clock_forward.sp", "rx_lane.sp", "lane.sp")

PREAMBLE_SEED = 0x2A
AGGRESSOR_SEEDS = (0x15, 0x6A)
PREAMBLE = 8
TRAILER = 9


class LaneError(RuntimeError):
    pass


# INPUTS

def read_setup(args):
    header = Path(args.header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
    for name, path in (("header", header), ("netlist", netlist)):
        if not str(path) or not path.is_file():
            raise LaneError(f"the {name} file is missing: '{path}' (set SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    if not str(folder) or not folder.is_dir():
        raise LaneError(f"the run folder is missing: '{folder}' (set SIGNOFF_DIR)")

    header_text = header.read_text(errors="replace")
    params = {}
    temp = None
    for line in header_text.splitlines():
        words = line.strip().lower().split()
        if not words:
            continue
        if words[0] == ".param":
            for item in " ".join(words[1:]).split():
                if "=" in item:
                    key, _, value = item.partition("=")
                    params[key] = value
        elif words[0] == ".temp" and len(words) == 2:
            temp = words[1]
    try:
        vdd = float(params["vdd"])
        vddq = float(params["vddq"])
        temp = float(temp)
    except (KeyError, TypeError, ValueError):
        raise LaneError(f"the header {header} is garbled: it must set .param vdd, .param vddq and .temp") from None
    if not (1.0 < vdd < 2.2 and 0.3 < vddq < 1.0):
        raise LaneError(f"the header {header} gives vdd = {vdd} V and vddq = {vddq} V, outside any corner of this lane")
    if "sky130_fd_pr" not in header_text:
        raise LaneError(f"the header {header} loads no SKY130 device models")

    netlist_text = netlist.read_text(errors="replace").lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in netlist_text]
    if missing:
        raise LaneError(f"the netlist {netlist} has no subcircuit for: {', '.join(missing)}")

    root = Path.cwd()
    for name in LEVELS_ABOVE:
        if not (root / "design" / name).is_file():
            raise LaneError(f"design/{name} is missing; run from the project root")
    return {
        "header": header.resolve(), "netlist": netlist.resolve(), "dir": folder.resolve(),
        "vdd": vdd, "vddq": vddq, "temp": temp, "root": root,
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
    }


# NGSPICE

def run_ngspice(setup, name, body, saves):
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    includes = [f".include {setup['header']}", f".include {setup['netlist']}"]
    includes += [f".include {setup['root'] / 'design' / name_above}" for name_above in LEVELS_ABOVE]
    deck = "\n".join([f"{name} of the PAM4 lane", *includes, body,
                      ".control", "save " + " ".join(saves), "run",
                      f"write {name}.raw", "quit", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, env={**os.environ, "HOME": str(folder)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line for line in log.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
             or "timestep too small" in line.lower()]
    raw_path = folder / f"{name}.raw"
    if result.returncode != 0 or fatal or not raw_path.is_file():
        detail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise LaneError(f"ngspice failed in the {name} run: {detail}; see {folder / (name + '.log')}")
    print(f"# {name}: ngspice wall time {time.time() - started:.0f} s", flush=True)
    return rawfile.read_raw(raw_path)


def supplies(extra=""):
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        "Vbench vbench 0 {vdd}",
        extra,
    ])


def inverter(name, a, y, wn=1.0, wp=2.0):
    """Bench inverter of kit devices on the bench supply, for real edges and source impedance."""
    return "\n".join([
        f"XMN_{name} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29 * wn:.4f} as={0.29 * wn:.4f} "
        f"pd={2 * (wn + 0.29):.3f} ps={2 * (wn + 0.29):.3f}",
        f"XMP_{name} {y} {a} vbench vbench sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29 * wp:.4f} "
        f"as={0.29 * wp:.4f} pd={2 * (wp + 0.29):.3f} ps={2 * (wp + 0.29):.3f}",
    ])


def static_bits(prefix, code, width):
    return [f"V_{prefix}{i} {prefix}{i} 0 {{{'vdd' if (code >> i) & 1 else 0}}}" for i in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")"


def phase_sources(names=("tph0", "tph45", "tph90", "tph135", "tph180", "tph225", "tph270", "tph315")):
    """Eight 500 MHz phases, 45 degrees apart, each from a pulse source through a bench inverter."""
    lines = []
    for k, name in enumerate(names):
        delay = T0 + k * PHASE_PERIOD / 8 - EDGE / 2
        lines.append(f"V_{name} {name}_b 0 pulse({{vdd}} 0 {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{PHASE_PERIOD / 2 - EDGE:.4e} {PHASE_PERIOD:.4e})")
        lines.append(inverter(name, f"{name}_b", name, wn=4.0, wp=8.0))
    return lines


# TRIM SEARCH

def trim_search(setup):
    """Every code of trim_down at level 1 and of trim_up at level 2, at DC, on predriver, driver and pad.

    Level 1 has only M_N of the trimmed legs on, and level 2 only M_P, so the two sweeps are
    independent and one operating point serves both.
    """
    lines = [supplies()]
    fixed = [1 if (TRIM_FIXED >> i) & 1 else 0 for i in range(TRIM_BITS)]
    for code in range(2 ** TRIM_BITS):
        for level, (h, m, l) in ((1, ("vss", "vss", "vdd")), (2, ("vss", "vdd", "vdd"))):
            trimmed = ["vdd" if (code >> i) & 1 else "vss" for i in range(TRIM_BITS)]
            mid = ["vdd" if bit else "vss" for bit in fixed]
            up = trimmed if level == 2 else mid
            down = trimmed if level == 1 else mid
            gates = " ".join(f"g{level}_{code}_{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
            lines.append(f"Xpre{level}_{code} {h} {m} {l} {' '.join(up)} {' '.join(down)} {' '.join(mid)} "
                         f"{gates} vdd vss predriver")
            lines.append(f"Xdrv{level}_{code} {gates} out{level}_{code} vddq vss driver")
            lines.append(f"Xpad{level}_{code} out{level}_{code} vddq vss pad")
    lines.append("Vss vss 0 0")
    lines.append(".op")
    saves = [f"v(out{level}_{code})" for level in (1, 2) for code in range(2 ** TRIM_BITS)]
    data = run_ngspice(setup, "trim", "\n".join(lines), saves)
    level1 = np.array([data[f"v(out1_{code})"][0] for code in range(2 ** TRIM_BITS)])
    level2 = np.array([data[f"v(out2_{code})"][0] for code in range(2 ** TRIM_BITS)])
    vddq = setup["vddq"]
    down = int(np.argmin(np.abs(level1 - vddq / 3)))
    up = int(np.argmin(np.abs(level2 - 2 * vddq / 3)))
    return {
        "trim_down": down, "trim_up": up,
        "level1_v": level1[down], "level2_v": level2[up],
        "level1_mid_v": level1[TRIM_FIXED], "level2_mid_v": level2[TRIM_FIXED],
    }


# PHASE SEARCH

def rising_edges(t, v, threshold):
    above = v > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (threshold - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def falling_edges(t, v, threshold):
    return rising_edges(t, -v, -threshold)


def crossings(t, v, threshold):
    return np.sort(np.concatenate([rising_edges(t, v, threshold), falling_edges(t, v, threshold)]))


def preceding(events, times):
    """For each time, the latest event at or before it (NaN when there is none)."""
    index = np.searchsorted(events, times, side="right") - 1
    out = np.full(len(times), np.nan)
    valid = index >= 0
    out[valid] = events[index[valid]]
    return out


def clock_path_delay(pad_cross, line_in, line_out, phase_edges):
    """Delay from a clock pad crossing to each slicer phase edge it causes.

    line_in and line_out are the delay line's (rising, falling) edge lists; the n-th edge out
    belongs to the n-th edge in of the same sense, because the line has no tap multiplexer and
    passes every edge. The divider and the clock receiver add less than a clock half-period,
    so their edges pair with the latest earlier one.
    """
    delays, times = [], []
    for sense in (0, 1):
        count = min(len(line_in[sense]), len(line_out[sense]))
        if count < 2:
            raise LaneError("the delay line passed fewer than two clock edges")
        launch = np.asarray(line_in[sense][:count])
        arrive = np.asarray(line_out[sense][:count])
        times.append(arrive)
        delays.append(arrive - preceding(pad_cross, launch))
    out_edges = np.concatenate(times)
    line_delay = np.concatenate(delays)
    order = np.argsort(out_edges)
    out_edges, line_delay = out_edges[order], line_delay[order]
    index = np.searchsorted(out_edges, phase_edges, side="right") - 1
    valid = index >= 0
    total = np.full(len(phase_edges), np.nan)
    total[valid] = phase_edges[valid] - out_edges[index[valid]] + line_delay[index[valid]]
    return total


def phase_search(setup, trims):
    """Clock path delay D against code, and where the data eye sits against the clock, in one run.

    Data and clock replicas toggle through their own predrivers, drivers, pads and the channel
    into the receiver, the code steps through a coarse grid, and D is read for each step.
    The code is then interpolated so that pad crossing plus D lands on the data eye's centre.
    """
    step_time = 6e-9
    grid = list(range(0, 2 ** CODE_BITS, 16)) + [2 ** CODE_BITS - 1]
    settle = 8e-9
    stop = settle + step_time * len(grid)
    vddq = setup["vddq"]
    lines = [supplies(), "Vss vss 0 0"]

    # data toggles 0/3 at 2 GBd on phase 0 timing, the replicas on phase 45 timing
    period = 2 * UI
    for name, delay, invert in (("data", T0, False), ("clkp", T0 + UI / 2, False), ("clkn", T0 + UI / 2, True)):
        low, high = ("{vdd}", "0") if not invert else ("0", "{vdd}")
        lines.append(f"V_{name} {name}_b 0 pulse({low} {high} {delay - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{period / 2 - EDGE:.4e} {period:.4e})")
        lines.append(inverter(name, f"{name}_b", f"{name}_in", wn=2.0, wp=4.0))
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    lines += static_bits("tu", trims["trim_up"], TRIM_BITS)
    lines += static_bits("td", trims["trim_down"], TRIM_BITS)
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    up = " ".join(f"tu{i}" for i in range(TRIM_BITS))
    down = " ".join(f"td{i}" for i in range(TRIM_BITS))
    for name, pad in (("data", "txd"), ("clkp", "ckp_tx"), ("clkn", "ckn_tx")):
        gates = " ".join(f"{name}_{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
        codes = f"{up} {down} {fixed}" if name == "data" else f"{fixed} {fixed} {fixed}"
        lines.append(f"Xpre_{name} {name}_in {name}_in {name}_in {codes} {gates} vdd vss predriver")
        lines.append(f"Xdrv_{name} {gates} {pad} vddq vss driver")
        lines.append(f"Xpad_{name} {pad} vddq vss pad")
    lines.append("Xchannel 0 txd 0 ckp_tx ckn_tx far_a rxd far_b ckp_rx ckn_rx vss channel")
    lines.append("Xpad_a far_a vddq vss pad")
    lines.append("Xpad_b far_b vddq vss pad")

    # code bits step while the clock runs
    for i in range(CODE_BITS):
        points = [(0.0, 0.0)]
        for n, code in enumerate(grid):
            start = settle + n * step_time
            value = "{vdd}" if (code >> i) & 1 else "0"
            points += [(start, points[-1][1]), (start + EDGE, value)]
        lines.append(f"V_c{i} c{i} 0 {pwl(points)}")
    lines.append(f"V_rst rst 0 pwl(0 {{vdd}} {T0 + 3 * UI:.4e} {{vdd}} {T0 + 3 * UI + EDGE:.4e} 0)")
    lines.append("Xrx rxd ckp_rx ckn_rx " + " ".join(f"c{i}" for i in range(CODE_BITS)) + " rst "
                 + " ".join(f"r{i}" for i in range(24)) + " rxck250 vdd vddq vss rx_lane")
    lines.append(f".tran 1p {stop:.4e} 0 5p")
    saves = ["v(rxd)", "v(ckp_rx)", "v(ckn_rx)", "v(xrx.ckr)", "v(xrx.ckd)",
             "v(xrx.ph0)", "v(xrx.ph90)", "v(xrx.ph180)", "v(xrx.ph270)"]
    data = run_ngspice(setup, "phase", "\n".join(lines), saves)

    t = data["time"]
    vdd = setup["vdd"]
    pad_cross = crossings(t, data["v(ckp_rx)"] - data["v(ckn_rx)"], 0.0)
    line_in = (rising_edges(t, data["v(xrx.ckr)"], vdd / 2), falling_edges(t, data["v(xrx.ckr)"], vdd / 2))
    line_out = (rising_edges(t, data["v(xrx.ckd)"], vdd / 2), falling_edges(t, data["v(xrx.ckd)"], vdd / 2))
    phase_edges = np.sort(np.concatenate([rising_edges(t, data[f"v(xrx.ph{p})"], vdd / 2)
                                          for p in (0, 90, 180, 270)]))
    delay = clock_path_delay(pad_cross, line_in, line_out, phase_edges)

    delays = []
    for n, code in enumerate(grid):
        # an edge launched before the step can arrive up to D later, so wait for the longest D
        start = settle + n * step_time
        window = (phase_edges > start + 3.5e-9) & (phase_edges < start + step_time) & np.isfinite(delay)
        if window.sum() < 4:
            raise LaneError(f"too few slicer clock edges at code {code} in the phase run")
        delays.append(float(np.median(delay[window])))
    delays = np.array(delays)
    if np.any(np.diff(delays) < -10e-12):
        raise LaneError("the clock path delay falls as the code rises: " + ", ".join(f"{d * 1e12:.0f}" for d in delays))

    # data eye centre against the clock pad crossing
    data_window = (t > settle) & (t < stop)
    data_phase = eye.boundary_phase(t[data_window], data["v(rxd)"][data_window], vddq / 2, UI)
    clock_phase = np.angle(np.mean(np.exp(2j * np.pi * (pad_cross[pad_cross > settle] % UI) / UI))) \
        * UI / (2 * np.pi) % UI
    centre_after_clock = (data_phase + UI / 2 - clock_phase) % UI

    codes = np.arange(2 ** CODE_BITS)
    d_all = np.interp(codes, grid, delays)
    miss = (d_all - centre_after_clock + UI / 2) % UI - UI / 2
    code = int(codes[np.argmin(np.abs(miss))])
    return {
        "phase_code": code, "grid": grid, "delays": delays,
        "centre_after_clock": centre_after_clock, "predicted_offset": float(miss[code]),
    }


# WHOLE LANE

def lane_run(setup, trims, phase):
    vdd, vddq = setup["vdd"], setup["vddq"]
    prbs = symbols.prbs7_symbols(127)
    preamble = symbols.prbs7_symbols(PREAMBLE, seed=PREAMBLE_SEED)
    trailer = prbs[:TRAILER]
    sent = np.concatenate([preamble, symbols.FRAMING, prbs, trailer]).astype(int)
    if len(sent) % 8:
        raise LaneError("the symbol stream must fill whole 250 MHz words")
    words = len(sent) // 8

    # transmit word clock: reset released on a phase 180 edge, ck250 rises with the next phase 0 edge
    release = T0 + 2 * UI + PHASE_PERIOD
    first_ck250 = T0 + 2 * PHASE_PERIOD
    launch_delay = 0.8e-9
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines.append(f"V_txrst txrst 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + EDGE:.4e} 0)")

    # tx_d16 from the fabric, launched after each ck250 edge, through bench inverters
    for bit in range(16):
        symbol, weight = divmod(bit, 2)
        points = [(0.0, "{vdd}")]
        for w in range(words):
            b1, b0 = symbols.level_to_binary(int(sent[8 * w + symbol]))
            value = b0 if weight == 0 else b1
            start = first_ck250 + w * 2 * PHASE_PERIOD + launch_delay
            points += [(start, points[-1][1]), (start + EDGE, "0" if value else "{vdd}")]
        lines.append(f"V_x{bit} x{bit}_b 0 {pwl(points)}")
        lines.append(inverter(f"x{bit}", f"x{bit}_b", f"x{bit}"))

    lines += static_bits("tu", trims["trim_up"], TRIM_BITS)
    lines += static_bits("td", trims["trim_down"], TRIM_BITS)
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    lines += static_bits("c", phase["phase_code"], CODE_BITS)
    rx_release = T0 + 8 * UI + UI / 4
    lines.append(f"V_rxrst rxrst 0 pwl(0 {{vdd}} {rx_release:.4e} {{vdd}} {rx_release + EDGE:.4e} 0)")

    # data neighbours: bench PAM4 aggressors with their own PRBS through 50 ohm
    tx_start = first_ck250 + 3 * PHASE_PERIOD
    for name, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        levels = symbols.prbs7_symbols(len(sent), seed=seed)
        points = [(0.0, 0.0)]
        for n, level in enumerate(levels):
            start = tx_start + n * UI
            points += [(start, points[-1][1]), (start + 1.2 * EDGE, level * vddq / 3)]
        lines.append(f"V_agg_{name} agg_{name}_src 0 {pwl(points)}")
        lines.append(f"R_agg_{name} agg_{name}_src agg_{name} 50")
        lines.append(f"C_far_{name} far_{name} 0 0.3p")

    ports = ([f"x{i}" for i in range(16)]
             + ["tph0", "tph45", "tph90", "tph135", "tph180", "tph225", "tph270", "tph315", "txrst"]
             + [f"tu{i}" for i in range(TRIM_BITS)] + [f"td{i}" for i in range(TRIM_BITS)]
             + [f"tf{i}" for i in range(TRIM_BITS)] + [f"c{i}" for i in range(CODE_BITS)]
             + ["rxrst", "agg_a", "agg_b", "far_a", "far_b"]
             + [f"r{i}" for i in range(24)] + ["rxck250", "txck250", "vdd", "vddq", "vss"])
    lines.append("Xlane " + " ".join(ports) + " lane")
    for i in range(24):
        lines.append(f"C_r{i} r{i} 0 5f")
    stop = tx_start + (len(sent) + 28) * UI
    lines.append(f".tran 1p {stop:.4e} 0 5p")
    saves = (["v(xlane.rxd)", "v(xlane.txd)", "v(rxck250)", "v(txck250)", "i(vdd)", "i(vddq)"]
             + [f"v(r{i})" for i in range(24)]
             + [f"v(xlane.xrx.ph{p})" for p in (0, 90, 180, 270)]
             + [f"v(xlane.xrx.vref{k})" for k in (1, 3, 5)])
    data = run_ngspice(setup, "lane", "\n".join(lines), saves)
    return sent, data


def evaluate(setup, sent, data):
    vdd, vddq = setup["vdd"], setup["vddq"]
    t = data["time"]
    frame_start = PREAMBLE + len(symbols.FRAMING)
    prbs = sent[frame_start:frame_start + 127]

    # received words at the falling edges of rx_ck250
    samples = falling_edges(t, data["v(rxck250)"], vdd / 2)
    if len(samples) < 4:
        raise LaneError("rx_ck250 did not run")
    word_bits = np.array([[int(np.interp(s, t, data[f"v(r{i})"]) > vdd / 2) for i in range(24)]
                          for s in samples])
    received = bits.words_to_levels(word_bits)
    try:
        start = bits.find_frame(received)
    except ValueError as error:
        raise LaneError(f"no framing word in the received stream: {error}") from None
    if start + 127 > len(received):
        raise LaneError("the run ended before 127 symbols after the framing word were received")
    bit_errors, compared = bits.compare(prbs, received[start:start + 127])

    # eye at the slicer input
    thresholds = [float(np.median(data[f"v(xlane.xrx.vref{k})"])) for k in (1, 3, 5)]
    rxd = data["v(xlane.rxd)"]
    t_start = symbol_start(t, rxd, sent, UI, thresholds)
    first = t_start + frame_start * UI
    metrics = eye.eye_metrics(t, rxd, prbs, first, UI, thresholds)

    # slicer clock edges against the middle eye's centre
    edges = np.concatenate([rising_edges(t, data[f"v(xlane.xrx.ph{p})"], vdd / 2) for p in (0, 90, 180, 270)])
    edges = edges[(edges > first) & (edges < first + 127 * UI)]
    if len(edges) < 8:
        raise LaneError("the slicer clocks did not run during the compared symbols")
    phase = np.angle(np.mean(np.exp(2j * np.pi * ((edges - first) % UI) / UI))) * UI / (2 * np.pi) % UI
    offset = eye.sampling_offset(phase, metrics["middle"]["centre_phase_s"], UI)

    # energy over the compared symbols
    joules = energy.energy_per_bit(t, [(vdd, data["i(vdd)"]), (vddq, data["i(vddq)"])],
                                   first, first + 127 * UI, 254)
    return {
        "bit_errors": bit_errors, "bits_compared": compared,
        "eye_lower_mv": metrics["lower"]["height"] * 1e3,
        "eye_middle_mv": metrics["middle"]["height"] * 1e3,
        "eye_upper_mv": metrics["upper"]["height"] * 1e3,
        "eye_width_ui": metrics["worst_width_ui"],
        "eye_lower_width_ui": metrics["lower"]["width_ui"],
        "eye_middle_width_ui": metrics["middle"]["width_ui"],
        "eye_upper_width_ui": metrics["upper"]["width_ui"],
        "energy_pj_per_bit": joules * 1e12,
        "alignment_symbols": int(start - frame_start) % 8,
        "frame_index": int(start),
        "sampling_offset_ps": offset * 1e12,
        "thresholds": thresholds,
    }


def symbol_start(t, v, sent, ui, thresholds, step=5e-12):
    """Time at which the first sent symbol's UI begins at this node.

    The delay is found by slicing v at mid-UI for every candidate start on a coarse grid and
    keeping the one whose decisions match the sent levels best; it is then moved onto the
    measured boundary phase of the middle threshold's crossings.
    """
    sent = np.asarray(sent)
    span = len(sent) * ui
    latest = t[-1] - span
    if latest <= t[0]:
        raise LaneError("the waveform is shorter than the symbol stream")
    candidates = np.arange(t[0], latest, step)
    centres = candidates[:, None] + (np.arange(len(sent)) + 0.5) * ui
    decided = np.searchsorted(np.asarray(thresholds), np.interp(centres, t, v))
    score = (decided == sent).mean(axis=1)
    best = candidates[int(np.argmax(score))]
    if score.max() < 0.9:
        raise LaneError(f"the slicer-input waveform matches the sent symbols at {score.max():.0%} at best")
    window = (t > best) & (t < best + span)
    boundary = eye.boundary_phase(t[window], v[window], thresholds[1], ui)
    shift = (boundary - best) % ui
    if shift > ui / 2:
        shift -= ui
    return best + shift


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--phase-code", type=int, help="skip the phase search and use this code")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        setup = read_setup(args)
        print(f"# corner {setup['corner']}: vdd {setup['vdd']} V, vddq {setup['vddq']} V, {setup['temp']} C")
        print("# trim and phase codes come from this script's own searches; the calibration logic "
              "and the C library do not exist yet", flush=True)
        trims = trim_search(setup)
        print(f"trim_down_code = {trims['trim_down']}")
        print(f"trim_up_code = {trims['trim_up']}")
        print(f"trim_fixed_code = {TRIM_FIXED}")
        print(f"level1_mv = {trims['level1_v'] * 1e3:.1f}")
        print(f"level2_mv = {trims['level2_v'] * 1e3:.1f}", flush=True)
        if args.phase_code is None:
            phase = phase_search(setup, trims)
            print("# clock path delay at codes " + ", ".join(
                f"{code}: {d * 1e12:.0f} ps" for code, d in zip(phase["grid"], phase["delays"])))
            print(f"predicted_offset_ps = {phase['predicted_offset'] * 1e12:.1f}")
        else:
            phase = {"phase_code": args.phase_code}
        print(f"phase_code = {phase['phase_code']}", flush=True)
        sent, data = lane_run(setup, trims, phase)
        result = evaluate(setup, sent, data)
    except (LaneError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print("# thresholds " + ", ".join(f"{v * 1e3:.1f} mV" for v in result.pop("thresholds")))
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"# wall time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
