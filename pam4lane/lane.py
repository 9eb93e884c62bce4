"""The transistor lane with PRBS7 through pads and channel.

The lane bench runs it from `python3 -m model.bench --lane` with the codes that the logic and the C
library found on the model. Run alone, as `python3 -m pam4lane.lane --header H --netlist N --dir D`
(make lane-long, make lane-options), it finds its own trim and phase codes first.
"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bits, energy, eye, rawfile, symbols

UI = 500e-12
PHASE_PERIOD = 4 * UI
EDGE = 50e-12
T0 = 0.5e-9  # first rising edge of the transmit phase 0
CODE_BITS = 7
TRIM_BITS = 5
TRIM_FIXED = 16

CELLS = (
    "retimer", "encoder", "mux4", "predriver", "driver", "pad", "channel",
    "clock_receiver", "delay_line", "reset_retimer", "iq_divider", "strongarm", "rx_ladder", "demux",
    "cal_comparator", "tx_ladder",
)
LEVELS_ABOVE = ("tx_lane.sp", "clock_forward.sp", "rx_lane.sp", "clock_spine.sp", "lane.sp")

AGGRESSOR_SEEDS = (0x15, 0x6A)
LEAD = 8  # PRBS symbols ahead of a run's compared share: its ISI, and the receiver's start-up
TAIL = 2
# Every compared symbol goes in one run, which pays the start-up and the tail once and took a
# third less CPU time at ff than two runs side by side.
RUNS = 1

# transmit start-up: reset released on a phase 180 edge, ck250 rises with the next phase 0 edge.
# The first word stands on tx_d16 from the start, as if launched before the release, so the
# first ck250 edge captures it and no simulated time is spent on an empty pipeline.
TX_RELEASE = T0 + 2 * UI
FIRST_CK250 = T0 + PHASE_PERIOD
LAUNCH_DELAY = 0.8e-9
TX_START = FIRST_CK250 + PHASE_PERIOD / 2  # the lane's symbol n reaches its pad 1.4 to 1.7 ns after TX_START + n UI
RX_RELEASE = T0 + 2 * UI
# Simulated time after the last compared symbol. The rx_ck250 edge that carries its word came at
# most 8.70 ns after TX_START + n UI (ss, phase code 56, 7.03 ns after the symbol left the transmit
# pad). That edge moves later with D and jumps back a word when the symbol changes word, so a code
# that adds more than about 0.6 ns of D at ss can outrun the tail, and the run then fails clearly.
RX_LATENCY = 9.3e-9

# solver of the lane runs (make lane-options shows they change no result)
# trtol=20 took a quarter of the Newton iterations away, but moved the ff eyes by up to 2.6 mV
LANE_OPTIONS = ".options klu bypass=1 method=trap"
LANE_MAX_STEP = 20e-12
LANDED_OPTIONS = ".options method=gear"
LANDED_MAX_STEP = 5e-12


class LaneError(RuntimeError):
    pass


# INPUTS

def corner_of_header(header_text, name):
    """VDD, VDDQ and temperature that a sign-off header sets; a garbled or impossible one fails."""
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
        raise LaneError(f"the header {name} is garbled: it must set .param vdd, .param vddq and .temp") from None
    if not (1.0 < vdd < 2.2 and 0.3 < vddq < 1.0):
        raise LaneError(f"the header {name} gives vdd = {vdd} V and vddq = {vddq} V, outside any corner of this lane")
    return vdd, vddq, temp


def cell_view(netlist_text, cell):
    """'extracted' or 'schematic': how the sign-off tool's netlist gives CELL.

    The tool heads each cell with a comment line, '* CELL' for its schematic and
    '* CELL, extracted by ...' for an extraction.
    """
    for line in netlist_text.splitlines():
        line = line.strip().lower()
        if line == f"* {cell}":
            return "schematic"
        if line.startswith(f"* {cell}, extracted"):
            return "extracted"
    raise LaneError(f"the netlist names no view of {cell}")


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
    vdd, vddq, temp = corner_of_header(header_text, header)
    model_lines = [line for line in header_text.lower().splitlines()
                   if line.startswith((".include", ".lib")) and "sky130" in line]
    if not model_lines:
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
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"), "usage": {},
    }


# NGSPICE

def run_ngspice(setup, name, body, saves=(), control=None):
    """Runs one deck in its own folder with one ngspice thread; returns the raw vectors or the log."""
    folder = setup["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    includes = [f".include {setup['header']}", f".include {setup['netlist']}"]
    includes += [f".include {setup['root'] / 'design' / name_above}" for name_above in LEVELS_ABOVE]
    if control is None:
        control = ["save " + " ".join(saves), "run", f"write {name}.raw"]
    deck = "\n".join([f"{name} of the PAM4 lane", *includes, body,
                      ".control", *control, "quit", ".endc", ".end", ""])
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck)
    started = time.time()
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env={**os.environ, "HOME": str(folder)})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    setup["usage"][name] = {"cpu_s": usage.ru_utime + usage.ru_stime,
                                           "rss_mb": usage.ru_maxrss / 1024}
    log = log_path.read_text(errors="replace")
    fatal = [line for line in log.splitlines()
             if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
             or "timestep too small" in line.lower()]
    if process.returncode != 0 or fatal or (saves and not raw_path.is_file()):
        detail = fatal[0] if fatal else f"exit code {process.returncode}"
        raise LaneError(f"ngspice failed in the {name} run: {detail}; see {log_path}")
    print(f"# {name}: ngspice wall time {time.time() - started:.0f} s, "
          f"{usage.ru_utime + usage.ru_stime:.0f} CPU s, {usage.ru_maxrss / 1024:.0f} MB", flush=True)
    return rawfile.read_raw(raw_path) if saves else log


def supplies():
    return "\n".join(["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vbench vbench 0 {vdd}"])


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
    independent and one operating point per code serves both.
    """
    lines = [supplies(), "Vss vss 0 0"]
    lines.append(".param " + " ".join(f"code{i}=0" for i in range(TRIM_BITS)))
    lines += [f"V_code{i} code{i} 0 {{code{i}}}" for i in range(TRIM_BITS)]
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    code = " ".join(f"code{i}" for i in range(TRIM_BITS))
    mid = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    for level, (h, m, l) in ((1, ("vss", "vss", "vdd")), (2, ("vss", "vdd", "vdd"))):
        up, down = (code, mid) if level == 2 else (mid, code)
        gates = " ".join(f"g{level}_{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
        lines.append(f"Xpre{level} {h} {m} {l} {up} {down} {mid} {gates} vdd vss predriver")
        lines.append(f"Xdrv{level} {gates} out{level} vddq vss driver")
        lines.append(f"Xpad{level} out{level} vddq vss pad")

    control = []
    for value in range(2 ** TRIM_BITS):
        for i in range(TRIM_BITS):
            control.append(f"alterparam code{i}={setup['vdd'] if (value >> i) & 1 else 0}")
        control += ["reset", "op", f"echo trim_point {value} $&v(out1) $&v(out2)"]
    log = run_ngspice(setup, "trim", "\n".join(lines), control=control)

    points = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "trim_point":
            points[int(words[1])] = (float(words[2]), float(words[3]))
    if sorted(points) != list(range(2 ** TRIM_BITS)):
        raise LaneError(f"the trim run gave {len(points)} of {2 ** TRIM_BITS} operating points")
    level1 = np.array([points[value][0] for value in range(2 ** TRIM_BITS)])
    level2 = np.array([points[value][1] for value in range(2 ** TRIM_BITS)])
    vddq = setup["vddq"]
    down = int(np.argmin(np.abs(level1 - vddq / 3)))
    up = int(np.argmin(np.abs(level2 - 2 * vddq / 3)))
    return {
        "trim_down": down, "trim_up": up,
        "level1_v": level1[down], "level2_v": level2[up],
        "level1_mid_v": level1[TRIM_FIXED], "level2_mid_v": level2[TRIM_FIXED],
        "level1_all": level1, "level2_all": level2,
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


PHASE_SAVES = ["v(ckp)", "v(ckn)", "v(ckr)", "v(ckd)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
# Each code holds long enough for an edge launched 0.3 ns after the change to arrive before the next
# one: D reaches 4.45 ns at code 127 at ss and 125 C, which left 5 ns steps a window narrower than
# the spacing of the phase edges.
PHASE_STEP_TIME = 6e-9
PHASE_SETTLE = 4e-9


def phase_deck(grid, step_time=PHASE_STEP_TIME, settle=PHASE_SETTLE):
    """The receive clock path from the clock pads to the slicer clock pins, stepping the code through grid.

    A bench clock with line-like edges drives the receive clock pads through 50 ohm while the code
    steps. The pads carry the other fifteen clock receivers of the module on the clock spine, and
    the twelve slicers and the ladder load the divider, with the receive lane's wire estimates.
    The demux clock pins are not in this run, so D reads a few ps short.
    """
    stop = settle + step_time * len(grid)
    lines = [supplies(), "Vss vss 0 0"]

    # forwarded clock: 1 GHz, 0 to VDDQ, 120 ps edges, through 50 ohm
    edge = 120e-12
    for name, high in (("p", True), ("n", False)):
        v1, v2 = ("0", "{vddq}") if high else ("{vddq}", "0")
        lines.append(f"V_ck{name} ck{name}_src 0 pulse({v1} {v2} {T0:.4e} {edge:.3e} {edge:.3e} "
                     f"{UI - edge:.4e} {2 * UI:.4e})")
        lines.append(f"R_ck{name} ck{name}_src ck{name} 50")
    lines += ["V_data data_src 0 {vddq/3}", "R_data data_src rxd 50"]
    for i in range(CODE_BITS):
        points = [(0.0, 0.0)]
        for n, code in enumerate(grid):
            start = settle + n * step_time
            value = "{vdd}" if (code >> i) & 1 else "0"
            points += [(start, points[-1][1]), (start + EDGE, value)]
        lines.append(f"V_c{i} c{i} 0 {pwl(points)}")
    lines.append(f"V_rst rst 0 pwl(0 {{vdd}} {T0 + 1.5 * UI:.4e} {{vdd}} {T0 + 1.5 * UI + EDGE:.4e} 0)")
    lines += [
        "Xpad_d rxd vddq vss pad", "Xpad_p ckp vddq vss pad", "Xpad_n ckn vddq vss pad",
        "Cw_rxd rxd vss 15f", "Cw_ckp ckp vss 10f", "Cw_ckn ckn vss 10f",
        "Xspine ckp ckn vdd vss clock_spine",
        "Xclock_receiver ckp ckn ckr vdd vss clock_receiver",
        "Xdelay_line ckr " + " ".join(f"c{i}" for i in range(CODE_BITS)) + " ckd vdd vss delay_line",
        "Xreset_retimer rst ckd rst_ck vdd vss reset_retimer",
        "Xiq_divider ckd rst_ck ph0 ph90 ph180 ph270 vdd vss iq_divider",
        "Cw_ckd ckd vss 20f", "Cw_rst_ck rst_ck vss 8f",
        "Xrx_ladder vref1 vref3 vref5 vddq vss rx_ladder",
    ]
    for k in range(4):
        for threshold, ref in (("l", "vref1"), ("m", "vref3"), ("h", "vref5")):
            lines.append(f"Xslicer_{k}{threshold} rxd {ref} ph{90 * k} s{k}{threshold} s{k}{threshold}b "
                         "vdd vss strongarm")

    # KLU gave the same divider edges within 0.002 ps at ff in 57% of the CPU time; bypass would
    # move D by a few ps, so it stays off here
    lines.append(".options klu")
    lines.append(f".tran 1p {stop:.4e} 0 5p")
    return "\n".join(lines)


def phase_delays(data, vdd, grid, step_time=PHASE_STEP_TIME, settle=PHASE_SETTLE):
    """Median clock path delay D of the slicer clock edges launched and arrived while each code held."""
    t = data["time"]
    pad_cross = crossings(t, data["v(ckp)"] - data["v(ckn)"], 0.0)
    line_in = (rising_edges(t, data["v(ckr)"], vdd / 2), falling_edges(t, data["v(ckr)"], vdd / 2))
    line_out = (rising_edges(t, data["v(ckd)"], vdd / 2), falling_edges(t, data["v(ckd)"], vdd / 2))
    phase_edges = np.sort(np.concatenate([rising_edges(t, data[f"v(ph{p})"], vdd / 2)
                                          for p in (0, 90, 180, 270)]))
    delay = clock_path_delay(pad_cross, line_in, line_out, phase_edges)
    launch = phase_edges - delay

    delays = []
    for n, code in enumerate(grid):
        start = settle + n * step_time
        window = np.isfinite(delay) & (launch > start + 0.3e-9) & (phase_edges < start + step_time)
        if not window.any():
            raise LaneError(f"no slicer clock edge launched and arrived at code {code} in the phase run")
        delays.append(float(np.median(delay[window])))
    delays = np.array(delays)
    if np.any(np.diff(delays) < -10e-12):
        raise LaneError("the clock path delay falls as the code rises: "
                        + ", ".join(f"{d * 1e12:.0f} ps" for d in delays))
    return delays


def phase_search(setup):
    """Clock path delay D against code, and the code whose D is nearest a whole number of UI.

    The forwarded clock leaves in quadrature with the data, so the eye centre is taken to sit on
    the clock pad crossing.
    """
    grid = [0, 32, 64, 96, 2 ** CODE_BITS - 1]
    data = run_ngspice(setup, "phase", phase_deck(grid), PHASE_SAVES)
    delays = phase_delays(data, setup["vdd"], grid)

    codes = np.arange(2 ** CODE_BITS)
    d_all = np.interp(codes, grid, delays)
    miss = (d_all + UI / 2) % UI - UI / 2
    code = int(codes[np.argmin(np.abs(miss))])
    return {"phase_code": code, "grid": grid, "delays": delays, "predicted_offset": float(miss[code])}


# WHOLE LANE

def segments(count, share=None, lead=LEAD):
    """Splits the 127 compared symbols into count runs that ngspice can take side by side.

    Each run sends lead symbols of the PRBS that precede its share, its share, and TAIL symbols
    after it, padded to whole words, so every compared symbol has its true neighbours for ISI.
    The shares differ by one symbol at most, because the longest run sets the bench's wall time;
    a run stops RX_LATENCY after its last compared symbol, so the padding costs no simulated
    time. With share, a single run compares only the first share symbols.
    """
    prbs = symbols.prbs7_symbols(127)
    if lead < 0:
        raise LaneError(f"a lead of {lead} symbols is impossible")
    if share is None:
        if not 1 <= count <= 127:
            raise LaneError(f"127 symbols cannot go into {count} runs")
        bounds = (np.arange(count + 1) * 127 + count // 2) // count
    elif count == 1 and 8 <= share <= 127:
        bounds = np.array([0, share])
    else:
        raise LaneError(f"a share of {share} symbols needs one run of 8 to 127 symbols")
    runs = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        stream = [prbs[(first + n) % 127] for n in range(-lead, last - first + TAIL)]
        stream += [prbs[(last + TAIL + n) % 127] for n in range(-len(stream) % 8)]
        runs.append({"first": int(first), "compared": prbs[first:last],
                     "offset": lead, "sent": np.array(stream, dtype=int)})
    return runs


def latch_states(vdd):
    """Initial conditions that set every slicer's SR latch low before the first clock.

    The cross-coupled latch has two stable operating points, and ngspice would otherwise pick
    either one from run to run.
    """
    nodes = [f"xlane.xrx.s{k}{threshold}" for k in range(4) for threshold in "lmh"]
    return ".ic " + " ".join(f"v({node})=0 v({node}b)={vdd}" for node in nodes)


AGGRESSOR_EDGE = 1.2 * EDGE  # the bench aggressors' symbol edges


def aggressor_loads(name):
    """Source resistance and the near- and far-end loads of bench aggressor name (a or b)."""
    return [f"R_agg_{name} agg_{name}_src agg_{name} 50", f"C_near_{name} agg_{name} 0 200f",
            f"C_far_{name} far_{name} 0 500f"]


def aggressor_levels(seed, count, lead=LEAD, first=0):
    """An aggressor's PRBS, placed so that every compared symbol meets the same neighbours whatever
    the lead and whichever run it falls in (first is the run's first compared symbol).

    Crosstalk moves the worst samples by a few mV, so a lead that also moved the aggressors
    against the compared symbols changed the eyes by up to 7 mV at ff.
    """
    prbs = symbols.prbs7_symbols(127, seed=seed)
    return np.array([prbs[(first + n + LEAD - lead) % 127] for n in range(count)], dtype=int)


def lane_deck(setup, trims, phase, sent, options=LANE_OPTIONS, max_step=LANE_MAX_STEP, compared_end=None,
              tail=RX_LATENCY, lead=LEAD, first=0):
    vddq = setup["vddq"]
    words = len(sent) // 8
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines.append(f"V_txrst txrst 0 pwl(0 {{vdd}} {TX_RELEASE:.4e} {{vdd}} {TX_RELEASE + EDGE:.4e} 0)")

    # tx_d16 from the fabric through bench inverters, each word launched after the ck250 edge
    # that captures the word before it
    for bit in range(16):
        symbol, weight = divmod(bit, 2)
        points = []
        for w in range(words):
            b1, b0 = symbols.level_to_binary(int(sent[8 * w + symbol]))
            value = "0" if (b0 if weight == 0 else b1) else "{vdd}"
            if not points:
                points = [(0.0, value)]
                continue
            start = FIRST_CK250 + (w - 1) * 2 * PHASE_PERIOD + LAUNCH_DELAY
            points += [(start, points[-1][1]), (start + EDGE, value)]
        lines.append(f"V_x{bit} x{bit}_b 0 {pwl(points)}")
        lines.append(inverter(f"x{bit}", f"x{bit}_b", f"x{bit}"))

    lines += static_bits("tu", trims["trim_up"], TRIM_BITS)
    lines += static_bits("td", trims["trim_down"], TRIM_BITS)
    lines += static_bits("tf", TRIM_FIXED, TRIM_BITS)
    lines += static_bits("c", phase["phase_code"], CODE_BITS)
    lines.append(f"V_rxrst rxrst 0 pwl(0 {{vdd}} {RX_RELEASE:.4e} {{vdd}} {RX_RELEASE + EDGE:.4e} 0)")

    # data neighbours: bench PAM4 aggressors with their own PRBS through 50 ohm
    for name, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        levels = aggressor_levels(seed, len(sent), lead, first)
        points = [(0.0, 0.0)]
        for n, level in enumerate(levels):
            start = TX_START + n * UI
            points += [(start, points[-1][1]), (start + AGGRESSOR_EDGE, level * vddq / 3)]
        lines.append(f"V_agg_{name} agg_{name}_src 0 {pwl(points)}")
        lines += aggressor_loads(name)

    ports = ([f"x{i}" for i in range(16)]
             + ["tph0", "tph45", "tph90", "tph135", "tph180", "tph225", "tph270", "tph315", "txrst"]
             + [f"tu{i}" for i in range(TRIM_BITS)] + [f"td{i}" for i in range(TRIM_BITS)]
             + [f"tf{i}" for i in range(TRIM_BITS)] + [f"c{i}" for i in range(CODE_BITS)]
             + ["rxrst", "agg_a", "agg_b", "far_a", "far_b"]
             + [f"r{i}" for i in range(24)] + ["rxck250", "txck250", "vdd", "vddq", "vdd_spine", "vss"])
    lines.append("Xlane " + " ".join(ports) + " lane")

    # The other lanes' clock receivers draw from their own source, so the lane's energy leaves them out.
    lines.append("Vspine vdd_spine 0 {vdd}")
    for i in range(24):
        lines.append(f"C_r{i} r{i} 0 5f")
    lines.append(latch_states(setup["vdd"]))
    end = len(sent) if compared_end is None else compared_end
    stop = TX_START + end * UI + tail
    lines.append(options)
    lines.append(f".tran 1p {stop:.4e} 0 {max_step:.1e}")
    return "\n".join(lines)


LANE_SAVES = (["v(xlane.txd)", "v(xlane.rxd)", "v(rxck250)", "i(vdd)", "i(vddq)"] + [f"v(r{i})" for i in range(24)]
              + [f"v(xlane.xrx.ph{p})" for p in (0, 90, 180, 270)]
              + [f"v(xlane.xrx.vref{k})" for k in (1, 3, 5)])

SHORT_SHARE = 30  # symbols compared by the solver options check, the first 30 hold every level

RUSAGE = {"Transient timepoints": "time_points", "Transient iterations": "newton_iterations",
          "Transient analysis time": "analysis_s",
          "Circuit Equations": "equations"}


def run_statistics(log):
    """Time points, Newton iterations and analysis time from the `rusage all` lines of a log."""
    found = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip() in RUSAGE:
            try:
                found[RUSAGE[key.strip()]] = float(value.split()[0])
            except (ValueError, IndexError):
                raise LaneError(f"garbled rusage line in the lane log: {line!r}") from None
    missing = sorted(set(RUSAGE.values()) - set(found))
    if missing:
        raise LaneError("the lane log lacks the rusage figures " + ", ".join(missing))
    return found


def lane_runs(setup, trims, phase, count, options=LANE_OPTIONS, max_step=LANE_MAX_STEP, prefix="lane",
              share=None, lead=LEAD, tail=RX_LATENCY):
    runs = segments(count, share, lead)
    control = ["save " + " ".join(LANE_SAVES), "run", "rusage all"]
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = []
        for n, run in enumerate(runs):
            name = f"{prefix}{n}"
            deck = lane_deck(setup, trims, phase, run["sent"], options, max_step,
                             compared_end=run["offset"] + len(run["compared"]), tail=tail, lead=run["offset"],
                             first=run["first"])
            futures.append(pool.submit(run_ngspice, setup, name, deck,
                                       control=control + [f"write {name}.raw"]))
        for n, (run, future) in enumerate(zip(runs, futures)):
            log = future.result()
            name = f"{prefix}{n}"
            run["data"] = rawfile.read_raw(setup["dir"] / name / f"{name}.raw")
            run["statistics"] = run_statistics(log)
            run["statistics"]["simulated_ns"] = float(run["data"]["time"][-1]) * 1e9
    return runs


def evaluate_run(setup, run):
    vdd = setup["vdd"]
    data = run["data"]
    missing = [name for name in ("time", *LANE_SAVES) if name not in data]
    if missing:
        raise LaneError("the lane run's raw file lacks " + ", ".join(missing))
    t = data["time"]
    sent, compared = run["sent"], run["compared"]

    # received words at the falling edges of rx_ck250
    samples = falling_edges(t, data["v(rxck250)"], vdd / 2)
    if len(samples) < 4:
        raise LaneError("rx_ck250 did not run")
    word_bits = np.array([[int(np.interp(s, t, data[f"v(r{i})"]) > vdd / 2) for i in range(24)]
                          for s in samples])
    received = bits.words_to_levels(word_bits)
    start = place_compared(received, compared)
    received = received[start:start + len(compared)]
    bit_errors, bits_compared = bits.compare(compared, received)

    # symbol timing at both pads, over the symbols sent up to the tail
    through_tail = sent[:run["offset"] + len(compared) + TAIL]
    thresholds = [float(np.median(data[f"v(xlane.xrx.vref{k})"])) for k in (1, 3, 5)]
    rxd = data["v(xlane.rxd)"]
    t_start = symbol_start(t, rxd, through_tail, UI, thresholds)
    first = t_start + run["offset"] * UI
    last = first + len(compared) * UI
    window = (t >= first - UI) & (t <= last + UI)
    tx_thresholds = [setup["vddq"] * k / 6 for k in (1, 3, 5)]
    tx_last = symbol_start(t, data["v(xlane.txd)"], through_tail, UI, tx_thresholds) \
        + (run["offset"] + len(compared)) * UI
    capture = samples[(start + len(compared) - 1) // 8]

    every_edge = np.concatenate([rising_edges(t, data[f"v(xlane.xrx.ph{p})"], vdd / 2) for p in (0, 90, 180, 270)])
    if not len(every_edge):
        raise LaneError("the slicer clocks did not run")
    if not np.any((every_edge > first - 2 * UI) & (every_edge < first)):
        raise LaneError(f"the slicer clocks were not running when the first compared symbol reached the receive "
                        f"pad at {first * 1e9:.2f} ns, so the lead is too short")
    edges = every_edge[(every_edge > first) & (every_edge < last)]
    if len(edges) < 4:
        raise LaneError("the slicer clocks did not run during the compared symbols")
    joules = energy.energy_per_bit(t, [(vdd, data["i(vdd)"]), (setup["vddq"], data["i(vddq)"])],
                                   first, last, 2 * len(compared))
    return {
        "bit_errors": bit_errors, "bits_compared": bits_compared, "position": int(start),
        "received": [int(level) for level in received],
        "t": t[window] - first, "v": rxd[window], "thresholds": thresholds,
        "sample_phases": (edges - first) % UI, "energy_j": joules * 2 * len(compared),
        "latency_s": capture - tx_last, "after_capture_s": t[-1] - capture,
        "startup": {"first_slicer_clock_s": float(every_edge.min()), "first_word_s": float(samples[0]),
                    "first_compared_s": first},
    }


def place_compared(received, compared):
    """Position of the compared symbols in the received stream.

    A run that stopped before the word carrying its last compared symbol was captured fails with
    its own message, found by placing the first half of the compared symbols.
    """
    try:
        return bits.find_offset(received, compared)
    except ValueError as error:
        problem = error
    try:
        start = bits.find_offset(received, compared[:len(compared) // 2])
    except ValueError:
        start = None
    if start is not None and start + len(compared) > len(received):
        missing = start + len(compared) - len(received)
        raise LaneError(f"the run stopped before the word carrying its last compared symbol was captured: "
                        f"{missing} of {len(compared)} compared symbols never reached rx_d24, so the tail "
                        "after the last compared symbol is too short")
    raise LaneError(f"the compared symbols were not received: {problem}")


def evaluate(setup, runs):
    results = [evaluate_run(setup, run) for run in runs]

    # one eye over every compared symbol: the runs' windows laid end to end
    times, values, levels = [], [], []
    offset = 0.0
    for run, result in zip(runs, results):
        span = len(run["compared"]) * UI
        grid = np.linspace(0.0, span, int(round(span / 1e-12)) + 1)
        times.append(grid[:-1] + offset)
        values.append(np.interp(grid[:-1], result["t"], result["v"]))
        levels.extend(run["compared"])
        offset += span
    times.append([offset])
    values.append([np.interp(span, result["t"], result["v"])])
    t = np.concatenate(times)
    v = np.concatenate(values)
    thresholds = list(np.mean([result["thresholds"] for result in results], axis=0))
    metrics = eye.eye_metrics(t, v, np.array(levels), 0.0, UI, thresholds)

    phases = np.concatenate([result["sample_phases"] for result in results])
    phase = np.angle(np.mean(np.exp(2j * np.pi * phases / UI))) * UI / (2 * np.pi) % UI
    offset = eye.sampling_offset(phase, metrics["middle"]["centre_phase_s"], UI)
    bits_compared = sum(result["bits_compared"] for result in results)
    positions = sorted({result["position"] % 8 for result in results})
    return {
        "bit_errors": sum(result["bit_errors"] for result in results),
        "bits_compared": bits_compared,
        "eye_lower_mv": metrics["lower"]["height"] * 1e3,
        "eye_middle_mv": metrics["middle"]["height"] * 1e3,
        "eye_upper_mv": metrics["upper"]["height"] * 1e3,
        "eye_width_ui": metrics["worst_width_ui"],
        "eye_lower_width_ui": metrics["lower"]["width_ui"],
        "eye_middle_width_ui": metrics["middle"]["width_ui"],
        "eye_upper_width_ui": metrics["upper"]["width_ui"],
        "energy_pj_per_bit": sum(result["energy_j"] for result in results) / bits_compared * 1e12,
        "alignment_symbols": positions[0] if len(positions) == 1 else -1,
        "sampling_offset_ps": offset * 1e12,
        "capture_latency_ns": max(result["latency_s"] for result in results) * 1e9,
        "after_capture_ns": min(result["after_capture_s"] for result in results) * 1e9,
        "thresholds": thresholds,
        "received": [level for result in results for level in result["received"]],
        "startup": [result["startup"] for result in results],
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


# OPTIONS CHECK

def compare_options(setup, trims, phase):
    """One short lane run with the lane's solver options and one as the lane first landed.

    The two must give the same bits and every eye height within 2 mV. The largest and rms
    difference of the slicer input over the compared symbols are printed beside them.
    """
    settings = {"fast": (LANE_OPTIONS, LANE_MAX_STEP), "landed": (LANDED_OPTIONS, LANDED_MAX_STEP)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(lane_runs, setup, trims, phase, 1, options, max_step,
                                      prefix=f"options_{label}", share=SHORT_SHARE)
                   for label, (options, max_step) in settings.items()}
        runs = {label: future.result() for label, future in futures.items()}
    results = {label: evaluate(setup, label_runs) for label, label_runs in runs.items()}
    for label, result in results.items():
        for name in ("bit_errors", "bits_compared", "eye_lower_mv", "eye_middle_mv", "eye_upper_mv"):
            print(f"# {label}: {name} {result[name]:.4g}")
    fast, landed = results["fast"], results["landed"]
    worst = max(abs(fast[name] - landed[name]) for name in ("eye_lower_mv", "eye_middle_mv", "eye_upper_mv"))
    same_bits = fast["bit_errors"] == landed["bit_errors"] and fast["bits_compared"] == landed["bits_compared"]
    same_bits = same_bits and fast["received"] == landed["received"]
    print(f"options_eye_difference_mv = {worst:.2f}")
    fast_data, landed_data = runs["fast"][0]["data"], runs["landed"][0]["data"]
    first = TX_START + LEAD * UI
    grid = np.arange(first, first + SHORT_SHARE * UI, 1e-12)
    difference = (np.interp(grid, fast_data["time"], fast_data["v(xlane.rxd)"])
                  - np.interp(grid, landed_data["time"], landed_data["v(xlane.rxd)"]))
    print(f"options_slicer_input_max_mv = {np.abs(difference).max() * 1e3:.2f}")
    print(f"options_slicer_input_rms_mv = {np.sqrt(np.mean(difference ** 2)) * 1e3:.2f}")
    print(f"options_same_bits = {int(same_bits)}")
    return same_bits and worst <= 2.0


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--phase-code", type=int, help="skip the phase search and use this code")
    parser.add_argument("--runs", type=int, default=RUNS, help="lane runs side by side (default %(default)s)")
    parser.add_argument("--lead", type=int, default=LEAD,
                        help="PRBS symbols sent ahead of the compared ones (default %(default)s)")
    parser.add_argument("--tail-ns", type=float, default=RX_LATENCY * 1e9,
                        help="simulated time after the last compared symbol (default %(default)s)")
    parser.add_argument("--trim-down", type=int, help="skip the trim search and use these codes, with --trim-up")
    parser.add_argument("--trim-up", type=int)
    parser.add_argument("--compare-options", action="store_true",
                        help="a short run with the lane's solver options and one without them, compared")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if not 1 <= args.runs <= 8:
            raise LaneError("--runs takes 1 to 8")
        if (args.trim_down is None) != (args.trim_up is None):
            raise LaneError("--trim-down and --trim-up go together")
        setup = read_setup(args)
        print(f"# corner {setup['corner']}: vdd {setup['vdd']} V, vddq {setup['vddq']} V, {setup['temp']} C")
        if args.trim_down is None:
            print("# trim codes come from this script's own search, not from the codes that the "
                  "logic and the C library find on the model", flush=True)
            trims = trim_search(setup)
            print(f"level1_mv = {trims['level1_v'] * 1e3:.1f}")
            print(f"level2_mv = {trims['level2_v'] * 1e3:.1f}")
        else:
            trims = {"trim_down": args.trim_down, "trim_up": args.trim_up}
        print(f"trim_down_code = {trims['trim_down']}")
        print(f"trim_up_code = {trims['trim_up']}")
        print(f"trim_fixed_code = {TRIM_FIXED}", flush=True)
        if args.phase_code is None:
            phase = phase_search(setup)
            print("# clock path delay at codes " + ", ".join(
                f"{code}: {d * 1e12:.0f} ps" for code, d in zip(phase["grid"], phase["delays"])))
            print(f"predicted_offset_ps = {phase['predicted_offset'] * 1e12:.1f}")
        else:
            phase = {"phase_code": args.phase_code}
        print(f"phase_code = {phase['phase_code']}", flush=True)
        if args.compare_options:
            passed = compare_options(setup, trims, phase)
            print_usage(setup, started)
            return 0 if passed else 1
        run_and_print(setup, trims, phase, args.runs, lead=args.lead, tail=args.tail_ns * 1e-9)
    except (LaneError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print_usage(setup, started)
    return 0


def run_and_print(setup, trims, phase, count=RUNS, lead=LEAD, tail=RX_LATENCY):
    """The transistor lane with these codes: runs, evaluation and every lane figure printed."""
    runs = lane_runs(setup, trims, phase, count, lead=lead, tail=tail)
    result = evaluate(setup, runs)
    received = result.pop("received")
    thresholds = result.pop("thresholds")
    startup = result.pop("startup")
    print("# thresholds " + ", ".join(f"{v * 1e3:.1f} mV" for v in thresholds))
    for n, times in enumerate(startup):
        print(f"# run {n} start-up: first slicer clock at {times['first_slicer_clock_s'] * 1e9:.2f} ns, "
              f"first word captured at {times['first_word_s'] * 1e9:.2f} ns, "
              f"first compared symbol at the receive pad at {times['first_compared_s'] * 1e9:.2f} ns")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for n, run in enumerate(runs):
        figures = run["statistics"]
        print(f"run{n}_simulated_ns = {figures['simulated_ns']:.1f}")
        print(f"run{n}_time_points = {figures['time_points']:.0f}")
        print(f"run{n}_newton_iterations = {figures['newton_iterations']:.0f}")
        print(f"run{n}_cpu_s = {setup['usage'][f'lane{n}']['cpu_s']:.0f}")
    print(f"# {runs[0]['statistics']['equations']:.0f} circuit equations a lane run", flush=True)
    return runs, {**result, "received": received, "thresholds": thresholds, "startup": startup}


def print_usage(setup, started):
    usage = setup["usage"]
    for name, figures in usage.items():
        print(f"# {name}: {figures['cpu_s']:.0f} CPU s, {figures['rss_mb']:.0f} MB")
    print(f"cpu_s = {sum(figures['cpu_s'] for figures in usage.values()):.0f}")
    print(f"max_rss_mb = {max(figures['rss_mb'] for figures in usage.values()):.0f}")
    print(f"# wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
