import argparse
import dataclasses
import math
import sys
import time

import numpy as np

from model.lane import LaneModel
from model.parameters import Parameters
from verification.library import STATUS, TRIMMED, BusAdapter, Library, LibraryError, State
from verification.registers import RegisterMap

KINDS = ("swap_blind", "noisy", "stuck_low", "stuck_high")
COMPARATOR_NOISE_V = 0.001
SWAP_BLIND_OFFSET_V = 0.010
NOISY_RMS_V = 0.020
REGISTERS = ("id", "control", "trim_up", "trim_up_valid", "trim_down", "trim_down_valid", "trim_fixed",
             "trim_fixed_valid", "cal_control", "cal_lanes", "cal_timeout", "cal_status", "cal_decision", "cal_valid",
             "cal_unanimous", "lane_control", "tx_result", "rx_result", "link_control", "link_status")
LANE_FAILURES = {0, 2, 3, 4, 7}  # statuses that end a search with every lane's result written


class StatisticsError(RuntimeError):
    pass


def base_name(name):
    return name.split("[")[0]


def lane_fields(registers, name, lanes):
    """(address, field) of each lane's field in a group of registers and the valid lane's own register
    (name_valid) if there is one, lanes in address order."""
    fields = [(register.address, field)
              for register in sorted(registers.registers.values(), key=lambda register: register.address)
              if base_name(register.name) in (name, f"{name}_valid")
              for field in sorted(register.fields, key=lambda field: field.lsb)]
    if len(fields) < lanes:
        raise StatisticsError(f"the register map holds {len(fields)} fields of {name} for {lanes} lanes")
    return fields[:lanes]


class CalibrationRegisters:
    """The logic's calibration registers around the model's comparators. The engine answers at once,
    the local window is granted at once, and every other address answers with an error."""

    def __init__(self, registers, model, broken, random):
        self.registers = registers
        self.model = model
        self.broken = broken          # lane: kind
        self.random = random
        self.lanes = registers.get("id", "lanes", registers.reset_value("id")[0])
        if len(model.comparator_offset) != self.lanes:
            raise StatisticsError(f"the model has {len(model.comparator_offset)} comparators and the register map "
                                  f"{self.lanes} lanes")
        self.values, self.writable = {}, {}
        for register in registers.registers.values():
            if base_name(register.name) in REGISTERS:
                self.values[register.address] = registers.reset_value(register.name)[0]
                self.writable[register.address] = sum(field.mask for field in register.fields if field.writable)
        self.lane_fields = {name: lane_fields(registers, name, self.lanes)
                            for name in ("trim_up", "trim_down", "trim_fixed", "tx_result", "rx_result")}
        self.lane_control = [registers.address("lane_control", lane) for lane in range(self.lanes)]
        self.clock = 0
        self.steps = 0
        self.base_offset = model.comparator_offset.copy()
        self.blind, self.noisy, self.stuck_low, self.stuck_high = (
            [lane for lane, planted in broken.items() if planted == kind] for kind in KINDS)
        # the model adds its own noise to every decision, so the noisy lane gets the rest of its rms as offset
        self.extra = math.sqrt(max(NOISY_RMS_V ** 2 - model.parameters.comparator_noise_v ** 2, 0.0))

    def field(self, name, field, index=None):
        return self.registers.get(name, field, self.values[self.registers.address(name, index)])

    def lane_values(self, name):
        return [(self.values[address] & field.mask) >> field.lsb for address, field in self.lane_fields[name]]

    def results(self, name="tx_result"):
        return self.lane_values(name)

    # BUS

    def read(self, address):
        if address not in self.values:
            return None
        if address == self.registers.address("link_status"):
            return self.registers.put("link_status", claimed=self.field("link_control", "claim"),
                                      announced=self.field("link_control", "state"))
        return self.values[address]

    def write(self, address, value):
        if address not in self.values:
            return False
        mask = self.writable[address]
        self.values[address] = (self.values[address] & ~mask) | (value & mask)
        if address == self.registers.address("cal_control") and self.field("cal_control", "start"):
            self.values[address] &= ~self.registers.put("cal_control", start=1)
            self.run_engine()
        return True

    def wait(self, clocks):
        self.clock += clocks

    # ENGINE

    def run_engine(self):
        self.steps += 1
        control = self.values[self.registers.address("cal_control")]
        select = np.full(self.lanes, self.registers.get("cal_control", "select", control))
        swap = np.full(self.lanes, self.registers.get("cal_control", "swap", control))
        votes = self.registers.get("cal_control", "votes", control)
        mask = (self.field("cal_lanes", "mask") >> np.arange(self.lanes)) & 1 == 1
        lane_control = [self.values[address] for address in self.lane_control]
        held = np.array([self.registers.get("lane_control", "hold_level", value)
                         if self.registers.get("lane_control", "mode", value) == 3 else -1 for value in lane_control])
        self.model.set_trims(*(np.array(self.lane_values(name)) for name in ("trim_up", "trim_down", "trim_fixed")))

        swap[self.blind] = 0
        ones = np.zeros(self.lanes, int)

        # The levels stay put while the votes of one step are taken, so they are worked out once a step
        # (a fifth of the case's CPU time).
        levels = self.model.levels()
        self.model.levels = lambda: levels
        try:
            for _ in range(votes):
                self.model.comparator_offset[self.noisy] = (self.base_offset[self.noisy]
                                                            + self.random.normal(0.0, self.extra, len(self.noisy)))
                outputs = np.asarray(self.model.compare(held, select, swap, held < 0), bool)
                outputs[self.stuck_low] = False
                outputs[self.stuck_high] = True
                ones += outputs
        finally:
            del self.model.levels
        self.model.comparator_offset[:] = self.base_offset

        weights = 1 << np.arange(self.lanes)
        decision = int(weights[mask & (2 * ones > votes)].sum())
        valid = int(weights[mask].sum())
        unanimous = int(weights[mask & ((ones == 0) | (ones == votes))].sum())
        self.values[self.registers.address("cal_decision")] = self.registers.put("cal_decision", decision=decision)
        self.values[self.registers.address("cal_valid")] = self.registers.put("cal_valid", valid=valid)
        self.values[self.registers.address("cal_unanimous")] = self.registers.put("cal_unanimous", unanimous=unanimous)
        self.values[self.registers.address("cal_status")] = self.registers.put(
            "cal_status", done=1, split=int(unanimous != valid))


# POWER-UPS

def plant(random, lanes, count, kinds, run):
    """count broken comparators on distinct lanes, the kinds taken in turn from run onwards."""
    chosen = random.choice(lanes, size=count, replace=False)
    return {int(lane): kinds[(run + index) % len(kinds)] for index, lane in enumerate(chosen)}


def power_up(library, registers, parameters, seed, run, broken_count, kinds):
    sequence = np.random.SeedSequence([seed, run])
    model_seed, plant_seed = (int(value) for value in sequence.generate_state(2))
    random = np.random.default_rng(plant_seed)
    model = LaneModel(parameters, seed=model_seed)
    lanes = registers.get("id", "lanes", registers.reset_value("id")[0])
    broken = plant(random, lanes, broken_count, kinds, run)
    for lane, kind in broken.items():
        if kind == "swap_blind":
            model.comparator_offset[lane] = SWAP_BLIND_OFFSET_V * random.choice((-1.0, 1.0))
    device = CalibrationRegisters(registers, model, broken, random)

    adapter = BusAdapter(device.read, device.write, device.wait)
    state = State()
    status = library.call("d2d_search_levels", adapter.bus, library.default_options(), state)
    adapter.check()
    if status not in LANE_FAILURES:
        raise StatisticsError(f"power-up {run}: the search ended with {STATUS.get(status, status)}")
    results = device.results()
    if 0 in results or results != list(state.tx_result):
        raise StatisticsError(f"power-up {run}: tx_result {results} does not match the state "
                              f"{list(state.tx_result)}")
    return results, broken, device.steps


def check_arguments(registers, runs, broken, kinds):
    lanes = registers.get("id", "lanes", registers.reset_value("id")[0])
    if runs < 1:
        raise StatisticsError("runs must be at least 1")
    if not 0 <= broken <= lanes:
        raise StatisticsError(f"broken comparators lie in 0..{lanes} a power-up, not {broken}")
    unknown = sorted(set(kinds) - set(KINDS))
    if not kinds or unknown:
        raise StatisticsError(f"kinds of broken comparator are {', '.join(KINDS)}, not {unknown or 'none'}")
    return lanes


def count_failures(library, runs=1000, seed=1, broken=2, kinds=KINDS, parameters=None, registers=None):
    """Counts over runs power-ups: healthy lanes that failed and broken comparators that passed."""
    registers = registers or RegisterMap()
    lanes = check_arguments(registers, runs, broken, kinds)
    parameters = parameters or Parameters.design()
    parameters = dataclasses.replace(parameters, comparator_noise_v=COMPARATOR_NOISE_V)

    counts = {"power_ups": runs, "lanes": runs * lanes, "healthy_lanes": 0, "healthy_lanes_failed": 0,
              "broken_comparators": 0, "broken_comparators_passed": 0, "engine_steps_max": 0}
    counts.update({f"broken_{kind}": 0 for kind in KINDS})
    counts.update({f"broken_{kind}_passed": 0 for kind in KINDS})
    for run in range(runs):
        results, planted, steps = power_up(library, registers, parameters, seed, run, broken, tuple(kinds))
        counts["engine_steps_max"] = max(counts["engine_steps_max"], steps)
        for lane, result in enumerate(results):
            kind = planted.get(lane)
            if kind is None:
                counts["healthy_lanes"] += 1
                counts["healthy_lanes_failed"] += result != TRIMMED
            else:
                counts["broken_comparators"] += 1
                counts[f"broken_{kind}"] += 1
                counts["broken_comparators_passed"] += result == TRIMMED
                counts[f"broken_{kind}_passed"] += result == TRIMMED
    return counts


def passed(counts):
    return counts["healthy_lanes_failed"] == 0 and counts["broken_comparators_passed"] == 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m verification.statistics")
    parser.add_argument("--runs", type=int, default=1000, help="power-ups")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--broken", type=int, default=2, help="broken comparators a power-up")
    parser.add_argument("--kinds", default=",".join(KINDS), help="kinds of broken comparator, in turn")
    parser.add_argument("--library", help="calibration library, $D2D_CAL_LIBRARY by default")
    args = parser.parse_args(argv)

    start = time.process_time()
    kinds = args.kinds.split(",")
    try:
        registers = RegisterMap()
        check_arguments(registers, args.runs, args.broken, kinds)
        library = Library(args.library)
        counts = count_failures(library, args.runs, args.seed, args.broken, kinds, registers=registers)
    except (StatisticsError, LibraryError) as error:
        print(f"statistics error: {error}", file=sys.stderr)
        return 2
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"statistics_cpu_s = {time.process_time() - start:.1f}", flush=True)
    return 0 if passed(counts) else 1


if __name__ == "__main__":
    sys.exit(main())
