import os
import re
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from pam4lane.lane import LaneError, corner_of_header, inverter
from pam4lane.usage import end_session, exchange, start_session

LANES = 17          # data lanes and the valid lane, all taking the one transistor lane's decision
TRIM_BITS = 5
TRIM_MID = 16
CELLS = ("predriver", "driver", "pad", "tx_ladder", "cal_comparator")

# The session follows the logic's own time from the start of the search, so the comparator's inputs
# settle for as long as the engine lets them. Levels before and after the search take their own time.
LEVEL_NS = 30.0         # a pad level at DC, comparator clock low
LEVEL_CHECK_NS = 1.0    # a level may not move in its last ns by more than LEVEL_DRIFT_V
LEVEL_DRIFT_V = 0.1e-3
START_NS = 30.0         # from the operating point to the first level
MAX_STEP_NS = 5.0       # largest time step; edges take their own
EDGE_STOP_NS = 0.002    # first time step after a source changes
RAIL_FRACTION = 0.1     # a logic output within 10% of VDD of its rail

# A decision window starts from the operating point with the comparator clock low, so the
# track-and-hold has settled onto the pad and the tap. It stops once the decision has settled,
# or runs on through the clock's fall while the release of its decision is still unmeasured.
WINDOW_RISE_NS = 0.5    # the clock source's edge, 2 ps long
WINDOW_EDGE_NS = 0.002
VALID_LIMIT_NS = 30.0   # valid later than this after the clock edge counts as no valid
SETTLE_NS = 1.0         # the decision is read this long after valid
CLOCK_HIGH_NS = 40.0
RELEASE_LIMIT_NS = 20.0
WINDOW_NS = WINDOW_RISE_NS + CLOCK_HIGH_NS + RELEASE_LIMIT_NS
REPEAT_LATENCY_PS = 0.1
REPEAT_LEVEL_V = 1e-6

ANSWER = re.compile(r"trim_answer (\d+) ([\w.]+) (\S+)\s*$")
FATAL = ("error", "fatal")


class TrimError(RuntimeError):
    pass


class Decision(NamedTuple):
    """Everything a comparator decision depends on."""
    level: int
    select: int
    swap: int
    down: int
    up: int
    fixed: int


class Answer(NamedTuple):
    decision: Optional[int]     # None when valid never rose
    latency_ns: float           # clock edge to valid, at 90% of VDD
    release_ns: float           # clock fall to valid, at 10% of VDD
    pad: float                  # track-and-hold inputs at the operating point
    tap1: float
    tap2: float


# FIGURES

def level_ratio(levels):
    """Smallest over largest of the three eyes between four ascending pad levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.isfinite(levels).all():
        raise TrimError(f"four finite pad levels are needed, got {levels.tolist()}")
    eyes = np.diff(levels)
    if not (eyes > 0).all():
        raise TrimError(f"pad levels {np.round(levels * 1e3, 1).tolist()} mV do not rise from level 0 to 3")
    return float(eyes.min() / eyes.max())


def parse_answers(text, sequence, names):
    """Values of one command block: lines `trim_answer SEQUENCE NAME VALUE`, each name exactly once."""
    values = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(FATAL) or "simulation(s) aborted" in line.lower() \
                or "timestep too small" in line.lower():
            raise TrimError(f"ngspice: {line.strip()}")
        if "trim_answer" not in line or "echo trim_" in line:
            continue
        match = ANSWER.search(line)
        if not match:
            raise TrimError(f"garbled ngspice answer: {line.strip()!r}")
        if int(match.group(1)) != sequence:
            raise TrimError(f"ngspice answered block {match.group(1)} where {sequence} was due: {line.strip()!r}")
        name = match.group(2)
        if name not in names or name in values:
            raise TrimError(f"unexpected ngspice answer: {line.strip()!r}")
        try:
            values[name] = float(match.group(3))
        except ValueError:
            raise TrimError(f"garbled ngspice answer: {line.strip()!r}") from None
        if not np.isfinite(values[name]):
            raise TrimError(f"ngspice answered {name} = {match.group(3)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise TrimError(f"ngspice gave no {', '.join(missing)} in block {sequence}")
    return values


def logic_value(volts, vdd, name):
    if volts > (1 - RAIL_FRACTION) * vdd:
        return 1
    if volts < RAIL_FRACTION * vdd:
        return 0
    raise TrimError(f"{name} stands at {volts:.3f} V, between the rails")


def thermometer(level):
    """h, m, l of a held level."""
    return (int(level >= 3), int(level >= 2), int(level >= 1))


def crossing(values, level, rising):
    """Time at which valid crossed level between the point before a stop and the stop."""
    t0, v0, t1, v1 = values["prior_time"], values["prior_valid"], values["time"], values["valid"]
    crossed = v0 < level <= v1 if rising else v0 > level >= v1
    if not crossed or not t1 > t0:
        raise TrimError(f"valid does not cross {level:.3f} V between {t0 * 1e9:.4f} ns ({v0:.3f} V) and "
                        f"{t1 * 1e9:.4f} ns ({v1:.3f} V)")
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def latency_of(values, vdd):
    """Clock edge to valid in ns from the first stop of a window, None when valid never rose in time."""
    high = (1 - RAIL_FRACTION) * vdd
    if values["time"] * 1e9 >= WINDOW_NS - 1e-3:
        if values["valid"] >= high:
            raise TrimError(f"valid stands at {values['valid']:.3f} V at the end of the window, "
                            "but its stop never came")
        return None
    latency = crossing(values, high, rising=True) * 1e9 - (WINDOW_RISE_NS + WINDOW_EDGE_NS / 2)
    if latency < 0:
        raise TrimError(f"valid rose {-latency:.3f} ns before the comparator clock")
    return latency if latency <= VALID_LIMIT_NS else None


def decision_of(values, vdd):
    """The decision, read SETTLE_NS after valid with the clock still high."""
    if values["valid"] < (1 - RAIL_FRACTION) * vdd:
        raise TrimError(f"valid fell to {values['valid']:.3f} V with the comparator clock high")
    return logic_value(values["decision"], vdd, "decision")


def release_of(values, vdd):
    """Clock fall to valid low in ns, from the stop on valid falling."""
    if values["valid"] > RAIL_FRACTION * vdd:
        raise TrimError(f"valid stayed at {values['valid']:.3f} V for {RELEASE_LIMIT_NS:g} ns after the "
                        "comparator clock fell")
    return crossing(values, RAIL_FRACTION * vdd, rising=False) * 1e9 - (WINDOW_RISE_NS + CLOCK_HIGH_NS
                                                                      + WINDOW_EDGE_NS / 2)


def codes_moved(codes, history):
    """Sum of the trim_down and trim_up steps between two searches."""
    return sum(abs(int(codes[name]) - int(history[name])) for name in ("trim_down_code", "trim_up_code"))


def compare_repeat(first, again):
    """Differences of a repeated window from its first answer; any beyond the tolerances fail."""
    if first.decision != again.decision:
        raise TrimError(f"the repeated window decided {again.decision}, where it first decided {first.decision}")
    if first.decision is None:
        return 0.0, 0.0
    latency_ps = abs(again.latency_ns - first.latency_ns) * 1e3
    level_v = max(abs(getattr(again, name) - getattr(first, name)) for name in ("pad", "tap1", "tap2"))
    release_ps = abs(again.release_ns - first.release_ns) * 1e3
    if max(latency_ps, release_ps) > REPEAT_LATENCY_PS or level_v > REPEAT_LEVEL_V:
        raise TrimError(f"the repeated window moved by {latency_ps:.3f} ps in latency, {release_ps:.3f} ps in "
                        f"release and {level_v * 1e6:.3f} uV at its inputs")
    return latency_ps, level_v


# SETUP

def read_setup(header=None, netlist=None, folder=None):
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    for name, path in (("header", header), ("netlist", netlist)):
        if not str(path) or not path.is_file():
            raise TrimError(f"the {name} file is missing: '{path}' (set SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    if not str(folder) or not folder.is_dir():
        raise TrimError(f"the run folder is missing: '{folder}' (set SIGNOFF_DIR)")

    try:
        vdd, vddq, temp = corner_of_header(header.read_text(errors="replace"), header)
    except LaneError as error:
        raise TrimError(str(error)) from None

    netlist_text = netlist.read_text(errors="replace").lower()
    missing = [cell for cell in CELLS if f".subckt {cell} " not in netlist_text]
    if missing:
        raise TrimError(f"the netlist {netlist} has no subcircuit for: {', '.join(missing)}")
    return {"header": header.resolve(), "netlist": netlist.resolve(), "dir": folder.resolve(),
            "vdd": vdd, "vddq": vddq, "temp": temp}


def deck(setup, window=False):
    vdd = setup["vdd"]
    lines = [
        "trim of the PAM4 lane: predriver, driver, pad, tap ladder and calibration comparator",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vbench vbench 0 {vdd}", "Vss vss 0 0",
        "",
        "* HELD LEVEL AND COMPARATOR CONTROLS",
        "* Each 1.8 V input is a step through 1 kOhm into a bench inverter, which gives it a real edge.",
    ]
    rise, fall = WINDOW_RISE_NS, WINDOW_RISE_NS + CLOCK_HIGH_NS
    clock = (f"pwl(0 {vdd} {rise:g}n {vdd} {rise + WINDOW_EDGE_NS:g}n 0 {fall:g}n 0 "
             f"{fall + WINDOW_EDGE_NS:g}n {vdd})")
    for name in ("h", "m", "l", "clock", "select", "swap"):
        source = clock if window and name == "clock" else vdd
        lines += [f"V_{name} {name}_s 0 {source}", f"R_{name} {name}_s {name}_b 1k",
                  f"Cw_{name}_b {name}_b vss 5f $ wire estimate", inverter(name, f"{name}_b", name),
                  f"Cw_{name} {name} vss 10f $ wire estimate"]
    lines += ["", "* CODES"]
    for prefix in ("tu", "td", "tf"):
        lines += [f"V_{prefix}{i} {prefix}{i} 0 {vdd if (TRIM_MID >> i) & 1 else 0}" for i in range(TRIM_BITS)]

    gates = " ".join(f"{s}{k}{i}" for s in "hml" for k in "pn" for i in range(6))
    up = " ".join(f"tu{i}" for i in range(TRIM_BITS))
    down = " ".join(f"td{i}" for i in range(TRIM_BITS))
    fixed = " ".join(f"tf{i}" for i in range(TRIM_BITS))
    lines += [
        "", "* LANE",
        f"Xpredriver h m l {up} {down} {fixed} {gates} vdd vss predriver",
        f"Xdriver {gates} pad vddq vss driver",
        "Xpad pad vddq vss pad",
        "Xtx_ladder tap1 tap2 vddq vss tx_ladder",
        "Xcal_comparator pad tap1 tap2 clock select swap decision valid vdd vss cal_comparator",
        "Cw_pad pad vss 10f $ wire estimate",
        "",
        "* LOGIC INPUTS",
        inverter("decision_load", "decision", "decision_x", wn=0.42, wp=0.84),
        inverter("valid_load", "valid", "valid_x", wn=0.42, wp=0.84),
        "Cw_decision decision vss 10f $ wire estimate",
        "Cw_valid valid vss 10f $ wire estimate",
        "",
        "* The held difference of a few mV must survive the comparator's evaluation. At the default",
        "* tolerances the decisions came out wrong by up to 8 mV at tt, and with trtol=2 by 3 mV at ss.",
        "* reltol=1e-4 decides as reltol=1e-5 does, except within about 0.6 mV of the trip point.",
        "* Device bypass changed no decision. reltol=3e-4 and trtol=20 each moved trim_down by one",
        "* or two codes at ss and ff.",
        ".options klu bypass=1 reltol=1e-4",
    ]
    if window:
        lines[-1] = ".options klu bypass=1 reltol=1e-5"
        lines += [
            "* Windows run at reltol=1e-5. At 1e-4 three decisions within 0.6 mV of the trip point came out",
            "* wrong in a window or in a running clock, and 1e-5 decided all three as 1e-6 does.",
            "",
            "* The SR latch that holds the decision is bistable, and the operating point leaves it halfway,",
            "* which slows the first decision. The window's operating point holds it at decision 0.",
            f".ic v(xcal_comparator.q)=0 v(xcal_comparator.qb)={vdd}",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


# NGSPICE SESSION

def stop(time_ns):
    """A breakpoint at time_ns, and a stop at the next time point should ngspice pass it by."""
    return [f"stop when time = {time_ns:.4f}n", f"stop when time > {time_ns:.4f}n"]


class Ngspice:
    """One interactive ngspice, fed command blocks on its input."""

    SAVES = ("v(pad)", "v(tap1)", "v(tap2)", "v(decision)", "v(valid)", "v(clock)")

    def __init__(self, setup, name, text):
        self.setup = setup
        self.folder = setup["dir"] / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        self.process, self.log = start_session(self.folder, f"{name}.sp")
        self.sequence = 0
        self.cpu_s = None

    def block(self, commands, names=()):
        """Sends commands, then one echo of each named vector, and reads up to the block's end mark."""
        self.sequence += 1
        sequence = self.sequence
        lines = list(commands)
        for name in names:
            lines.append(f"echo trim_answer {sequence} {name} $&trim_{name}")
        lines.append(f"echo trim_end {sequence}")
        text = exchange(self.process, self.log, lines, f"trim_end {sequence}", TrimError)
        return parse_answers(text, sequence, names)

    def close(self):
        self.process.returncode, self.cpu_s, _ = end_session(self.process, self.log, "rusage all\nquit\n")
        return self.cpu_s


class Session(Ngspice):
    """The continuous session, advanced in step with the logic by stop, alter and resume."""

    def __init__(self, setup, name="trim"):
        super().__init__(setup, name, deck(setup))
        self.time_ns = 0.0
        self.started = False
        self.altered = False      # a source changed since ngspice last ran
        self.late_ns = 0.0        # longest overshoot of a stop

    def advance(self, span_ns, alters=(), names=()):
        """Applies alters, runs span_ns further, and reads the named nodes at the end."""
        commands = [f"alter {source} dc={value:.6g}" for source, value in alters]
        self.altered = self.altered or bool(alters)
        if span_ns > 1e-4:
            self.time_ns += span_ns
            if not self.started:
                commands += ["save " + " ".join(self.SAVES), *stop(self.time_ns), f"tran {MAX_STEP_NS}n 1m"]
                self.started = True
            else:
                if self.altered:
                    # An altered source steps without a breakpoint, and ngspice would go on with the time
                    # step it had, up to MAX_STEP_NS across the edge and the decision. A stop just after
                    # the change is a breakpoint, which restarts the step small.
                    start = self.time_ns - span_ns
                    commands += ["delete all", *stop(start + EDGE_STOP_NS), "resume"]
                commands += ["delete all", *stop(self.time_ns), "resume"]
            self.altered = False
        elif not self.started:
            raise TrimError("the session must run before it is read")
        commands.append("let trim_last = length(v(pad)) - 1")
        commands += [f"let trim_{name} = v({name})[trim_last]" for name in names]
        commands.append("let trim_time = time[trim_last]")
        values = self.block(commands, (*names, "time"))
        if values["time"] * 1e9 < self.time_ns - 1e-3:
            raise TrimError(f"ngspice stopped at {values['time'] * 1e9:.4f} ns, short of {self.time_ns:.4f} ns")
        self.late_ns = max(self.late_ns, values["time"] * 1e9 - self.time_ns)
        return values


def last_points(names):
    """Commands that leave the last point of the transient, and valid and time one point before it."""
    commands = ["let trim_last = length(time) - 1", "let trim_prior = trim_last - 1",
                "let trim_prior_time = time[trim_prior]", "let trim_prior_valid = v(valid)[trim_prior]",
                "let trim_time = time[trim_last]"]
    commands += [f"let trim_{name} = v({name})[trim_last]" for name in names]
    return commands


class WindowSession(Ngspice):
    """Decision windows, each a transient from the operating point, all in one ngspice."""

    def __init__(self, setup, name="windows"):
        super().__init__(setup, name, deck(setup, window=True))
        self.vdd = setup["vdd"]
        self.applied = {}
        self.started = False
        self.windows = 0

    def _alters(self, sources):
        changes = [(source, value) for source, value in sorted(sources.items()) if self.applied.get(source) != value]
        self.applied.update(changes)
        commands = [f"alter {source} dc={value:.6g}" for source, value in changes]
        if not self.started:
            commands.insert(0, "save " + " ".join(self.SAVES))
            self.started = True
        return commands

    def operating_point(self, sources, names):
        # a paused window's stops would be read against the operating point's plot, which has no time
        commands = self._alters(sources) + ["delete all", "destroy all", "op"]
        commands += [f"let trim_{name} = v({name})" for name in names]
        return self.block(commands, names)

    def window(self, sources, known=()):
        """One decision from the operating point at these sources, as an Answer.

        The window runs on through the clock's fall for the release only when its decision is not
        in known; otherwise it is left paused, and the next transient starts afresh.
        """
        self.windows += 1
        vdd = self.vdd
        start = self.block(self._alters(sources) + [
            "destroy all", "delete all", f"stop when v(valid) > {(1 - RAIL_FRACTION) * vdd:.6g}",
            f"tran {MAX_STEP_NS}n {WINDOW_NS:g}n",
            *last_points(("valid",)),
            "let trim_pad = v(pad)[0]", "let trim_tap1 = v(tap1)[0]", "let trim_tap2 = v(tap2)[0]",
        ], ("time", "prior_time", "valid", "prior_valid", "pad", "tap1", "tap2"))
        inputs = {name: start[name] for name in ("pad", "tap1", "tap2")}
        latency = latency_of(start, vdd)
        if latency is None:
            return Answer(None, float("nan"), float("nan"), **inputs)

        read = WINDOW_RISE_NS + WINDOW_EDGE_NS / 2 + latency + SETTLE_NS
        settled = self.block(["delete all", *stop(read), "resume", *last_points(("valid", "decision"))],
                             ("time", "valid", "decision"))
        if abs(settled["time"] * 1e9 - read) > 1e-3:
            raise TrimError(f"ngspice read the decision at {settled['time'] * 1e9:.4f} ns, not {read:.4f} ns")
        decision = decision_of(settled, vdd)
        if decision in known:
            return Answer(decision, latency, float("nan"), **inputs)

        released = self.block(["delete all", f"stop when v(valid) < {RAIL_FRACTION * vdd:.6g}", "resume",
                               *last_points(("valid",))], ("time", "prior_time", "valid", "prior_valid"))
        return Answer(decision, latency, release_of(released, vdd), **inputs)


# LANE

def lane_value(values, name):
    values = np.asarray(values).ravel()
    if values.size != LANES:
        raise TrimError(f"{name} has {values.size} lanes, not {LANES}")
    return values


class TransistorLane:
    """Decisions of the transistor comparator on the transistor driver's pad, for the logic bench.

    There is one transistor lane, and every lane of the logic takes its decision. Sources follow
    lane 0 of the logic, and a decision is only clocked while all 16 lanes agree.
    """

    def __init__(self, setup):
        self.setup = setup
        self.vdd = setup["vdd"]
        self.session = Session(setup)
        self.decisions = 0
        self.trace = open(self.session.folder / "decisions.txt", "w")
        self.trace.write("# ns level select swap trim_down trim_up pad_mv tap1_mv tap2_mv decision\n")
        self.sources = {}
        self.applied = {}
        self.codes = {"up": TRIM_MID, "down": TRIM_MID, "fixed": TRIM_MID}
        self.trims = {key: np.full(LANES, TRIM_MID) for key in self.codes}
        self.held = np.zeros(LANES, dtype=int)
        self.controls = {"select": np.zeros(LANES, dtype=int), "swap": np.zeros(LANES, dtype=int)}
        self.clock = 0
        self.now = None
        self.offset_ns = 0.0

        for name in ("h", "m", "l", "select", "swap", "clock"):
            self._set_logic(name, 0)
        self._set_codes()
        self.session.advance(START_NS, self._changes())

    # sources

    def _set_logic(self, name, value):
        # the bench inverter inverts, so the source carries the complement
        self.sources[f"v_{name}"] = 0.0 if value else self.vdd

    def _set_level(self, level):
        for name, value in zip("hml", thermometer(level)):
            self._set_logic(name, value)

    def _set_codes(self):
        for prefix, key in (("tu", "up"), ("td", "down"), ("tf", "fixed")):
            for i in range(TRIM_BITS):
                self.sources[f"v_{prefix}{i}"] = self.vdd if (self.codes[key] >> i) & 1 else 0.0

    def _changes(self):
        changes = [(source, value) for source, value in sorted(self.sources.items())
                   if self.applied.get(source) != value]
        self.applied.update(changes)
        return changes

    # logic time

    def attach(self, now):
        """Ties the session to the logic's time (a function giving ns) from this instant on."""
        self.now = now
        self.offset_ns = self.session.time_ns - now()

    def _catch_up(self, names=()):
        """Runs the session up to the logic's present time with the sources set so far."""
        if self.now is None:
            raise TrimError("the session is not tied to the logic's time")
        span = self.now() + self.offset_ns - self.session.time_ns
        if span < -1e-3:
            raise TrimError(f"the logic's time went back by {-span:.3f} ns")
        if span > 1e-4 or names or any(self.applied.get(k) != v for k, v in self.sources.items()):
            return self.session.advance(span, self._changes(), names)
        return {}

    def _update(self, change):
        before = dict(self.sources)
        change()
        if self.sources != before:
            # the new values take effect from this instant
            self.sources, new = before, self.sources
            self._catch_up()
            self.sources = new

    # interface of the logic bench

    def set_phase(self, code):
        pass

    def set_trims(self, up, down, fixed):
        # the logic writes four lanes a register, so the lanes agree only once a step's writes are done
        self.trims = {"up": lane_value(up, "trim_up"), "down": lane_value(down, "trim_down"),
                      "fixed": lane_value(fixed, "trim_fixed")}

        def change():
            self.codes = {key: int(codes[0]) for key, codes in self.trims.items()}
            self._set_codes()
        self._update(change)

    def set_held(self, held):
        """Held level of each lane from tx_d16, -1 for a lane that sends data (the pad then holds level 0)."""
        self.held = lane_value(held, "held level")
        self._update(lambda: self._set_level(max(int(self.held[0]), 0)))

    def set_controls(self, select, swap):
        self.controls = {"select": lane_value(select, "select"), "swap": lane_value(swap, "swap")}
        self._update(lambda: [self._set_logic(name, int(values[0])) for name, values in self.controls.items()])

    def clock_edge(self, value):
        """The comparator clock rises (1) or falls (0) now."""
        if value == self.clock:
            raise TrimError(f"the comparator clock went to {value} twice")
        if value:
            self._check_agreement()
        self.clock = value
        self._update(lambda: self._set_logic("clock", value))

    def _check_agreement(self):
        for name, values in (("held level", self.held), *self.controls.items(),
                             *((f"trim_{key}", codes) for key, codes in self.trims.items())):
            if np.any(values != values[0]):
                raise TrimError(f"{name} differs between lanes as the comparator clock rises: {values.tolist()}")
        if not 0 <= self.held[0] <= 3:
            raise TrimError("the comparator clock rose while the lane sends data, not a held level")

    def compare(self, held, select, swap, active):
        """True once the comparator's valid is up, False while it is not.

        held, select and swap are those the bench reads now; they must be the ones the clock rose with.
        The decision itself is read by `decision`, at the instant the logic samples it.
        """
        if not self.clock:
            raise TrimError("a decision was asked for with the comparator clock low")
        for name, now, then in (("held level", held, self.held), ("select", select, self.controls["select"]),
                                ("swap", swap, self.controls["swap"])):
            if np.any(lane_value(now, name) != then):
                raise TrimError(f"{name} changed while the comparator clock was high")
        return self._catch_up(("valid",))["valid"] > (1 - RAIL_FRACTION) * self.vdd

    def decision(self):
        """The comparator's decision now, for every lane; valid must still be up."""
        values = self._catch_up(("decision", "valid", "pad", "tap1", "tap2"))
        if values["valid"] < (1 - RAIL_FRACTION) * self.vdd:
            raise TrimError(f"valid fell to {values['valid']:.3f} V with the comparator clock high")
        decision = logic_value(values["decision"], self.vdd, "decision")
        self.decisions += 1
        self.trace.write(f"{values['time'] * 1e9:10.2f} {self.held[0]} {self.controls['select'][0]} "
                         f"{self.controls['swap'][0]} {self.codes['down']:2d} {self.codes['up']:2d} "
                         f"{values['pad'] * 1e3:8.2f} {values['tap1'] * 1e3:8.2f} {values['tap2'] * 1e3:8.2f} "
                         f"{decision}\n")
        return np.full(LANES, decision, dtype=bool)

    def valid_low(self):
        return self._catch_up(("valid",))["valid"] < RAIL_FRACTION * self.vdd

    # levels

    def levels(self, up, down, fixed):
        """The four pad levels at DC with these codes, clock low, in volts. Leaves the logic's time."""
        if self.clock:
            raise TrimError("levels asked for while the comparator clock is high")
        self.now = None
        self.codes = {"up": int(up), "down": int(down), "fixed": int(fixed)}
        self._set_codes()
        levels = []
        for level in range(4):
            self._set_level(level)
            # The stop before the check restarts the time step small, so both readings carry less
            # truncation error than one taken at the end of a long step.
            self.session.advance(LEVEL_NS - 2 * LEVEL_CHECK_NS, self._changes())
            early = self.session.advance(LEVEL_CHECK_NS, (), ("pad",))["pad"]
            late = self.session.advance(LEVEL_CHECK_NS, (), ("pad",))["pad"]
            if abs(late - early) > LEVEL_DRIFT_V:
                raise TrimError(f"level {level} still moved {abs(late - early) * 1e3:.2f} mV in its last "
                                f"{LEVEL_CHECK_NS} ns")
            levels.append(late)
        return np.array(levels)

    def close(self):
        self.trace.close()
        return self.session.close()


class WindowLane:
    """Decisions of the transistor lane, one window for each distinct decision.

    A transient holds no noise, so a repeated vote on one state gives the same decision in the same
    time, and the answer of the first is kept for every later one. Valid falls within 3 ps of one
    delay after every decision of one value, so the first window of each value runs through the
    clock's fall, and its release serves every later window with that decision.
    """

    def __init__(self, setup, session=None):
        self.vdd = setup["vdd"]
        self.session = session if session is not None else WindowSession(setup)
        self.answers = {}
        self.releases = {}        # release of each decision, from its first window
        self.first = None
        self.trims = {key: np.full(LANES, TRIM_MID) for key in ("up", "down", "fixed")}
        self.trace = None
        if session is None:
            self.trace = open(self.session.folder / "windows.txt", "w")
            self.trace.write("# level select swap trim_down trim_up trim_fixed pad_mv tap1_mv tap2_mv "
                             "decision latency_ns release_ns\n")

    @property
    def windows(self):
        return len(self.answers)

    def set_phase(self, code):
        pass

    def set_trims(self, up, down, fixed):
        self.trims = {"up": lane_value(up, "trim_up"), "down": lane_value(down, "trim_down"),
                      "fixed": lane_value(fixed, "trim_fixed")}

    def key(self, held, select, swap):
        """The decision every lane asks for as the comparator clock rises; the lanes must agree."""
        inputs = {"held level": lane_value(held, "held level"), "select": lane_value(select, "select"),
                  "swap": lane_value(swap, "swap"), **{f"trim_{name}": codes for name, codes in self.trims.items()}}
        for name, values in inputs.items():
            if np.any(values != values[0]):
                raise TrimError(f"{name} differs between lanes as the comparator clock rises: {values.tolist()}")
        level = int(inputs["held level"][0])
        if not 0 <= level <= 3:
            raise TrimError("the comparator clock rose while the lane sends data, not a held level")
        return Decision(level, int(inputs["select"][0]), int(inputs["swap"][0]), int(self.trims["down"][0]),
                        int(self.trims["up"][0]), int(self.trims["fixed"][0]))

    def sources(self, key):
        values = {}
        for name, bit in zip("hml", thermometer(key.level)):
            values[f"v_{name}"] = 0.0 if bit else self.vdd
        for name in ("select", "swap"):
            values[f"v_{name}"] = 0.0 if getattr(key, name) else self.vdd
        for prefix, code in (("tu", key.up), ("td", key.down), ("tf", key.fixed)):
            for i in range(TRIM_BITS):
                values[f"v_{prefix}{i}"] = self.vdd if (code >> i) & 1 else 0.0
        return values

    def answer(self, key):
        """The answer to a decision, simulated the first time it is asked for."""
        if key not in self.answers:
            answer = self.session.window(self.sources(key), known=tuple(self.releases))
            if answer.decision is not None:
                if answer.decision in self.releases:
                    answer = answer._replace(release_ns=self.releases[answer.decision])
                else:
                    self.releases[answer.decision] = answer.release_ns
            self.answers[key] = answer
            if self.first is None:
                self.first = key
            if self.trace is not None:
                self.trace.write(f"{key.level} {key.select} {key.swap} {key.down:2d} {key.up:2d} {key.fixed:2d} "
                                 f"{answer.pad * 1e3:8.3f} {answer.tap1 * 1e3:8.3f} {answer.tap2 * 1e3:8.3f} "
                                 f"{answer.decision} {answer.latency_ns:.4f} {answer.release_ns:.4f}\n")
        return self.answers[key]

    def repeat_first(self):
        """Simulates the first window again and compares it with its first answer."""
        if self.first is None:
            raise TrimError("no window was simulated")
        return compare_repeat(self.answers[self.first], self.session.window(self.sources(self.first)))

    def levels(self, up, down, fixed):
        """The four pad levels at the operating point with these codes, clock low, in volts."""
        levels = []
        for level in range(4):
            key = Decision(level, 0, 0, int(down), int(up), int(fixed))
            levels.append(self.session.operating_point(self.sources(key), ("pad",))["pad"])
        return np.array(levels)

    def close(self):
        if self.trace is not None:
            self.trace.close()
        return self.session.close()
