"""The driver's extracted netlist with the parallel fingers of each leg as one instance.

Magic extracts a leg of n fingers on one diffusion as n transistors with the same drain, gate,
source and body; the fingers at the ends of the diffusion have larger outer junctions. The
fingers are parallel, so one instance with m = n carries their current and charge; its junction
areas and perimeters are the fingers' means, which is exact because the device model takes
junction charge and current in proportion to area and perimeter. mult = n gives it the
threshold mismatch of n fingers (the kit scales it by 1/sqrt(l w mult)), as the schematic's
legs have. Resistors and capacitors pass unchanged: the kit's fixed-width resistor passes mult
but not m to its model, so each stays one instance. Magic writes the elements in an order that
changes from run to run, which moves the simulator's iteration counts; the lines are written
sorted by their nets and numbered afresh, so one layout gives one netlist. The ports are written
in the schematic's order; Magic names each port's net by its label.

    python3 layout/merge.py EXTRACTED.spice SCHEMATIC.sp MERGED.spice
"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+)((?: \w+=\S+)+)$")
RESISTOR = re.compile(r"^X\S+ (\S+) (\S+) (\S+) sky130_fd_pr__res_\S+(?: \w+=\S+)+$")
CAPACITOR = re.compile(r"^C\S+ (\S+) (\S+) ([0-9.eE+-]+)(f?)$")   # femtofarads; a bare 0 is none
SUBCKT = re.compile(r"^\.subckt (\S+)((?: \S+)*)$")


class MergeError(RuntimeError):
    pass


def ports_of(schematic, cell):
    """The port names of CELL's .subckt line in a schematic."""
    for line in schematic:
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise MergeError(f"the schematic has no .subckt {cell}")


JUNCTIONS = ("ad", "as", "pd", "ps")


def merge(lines, ports):
    """Merged netlist lines from extracted ones; a line of any other form is an error."""
    groups, resistors, capacitors, nets = {}, [], [], set()
    cell = None
    for number, line in enumerate(lines, 1):
        line = line.split(" $ ", 1)[0].rstrip()   # Magic's trailing notes, such as **FLOATING
        if not line or line.startswith("*"):
            continue
        subckt = SUBCKT.match(line)
        if subckt:
            if cell is not None:
                raise MergeError(f"line {number} opens a second subcircuit")
            cell = subckt.group(1)
            continue
        if cell is None:
            raise MergeError(f"line {number} stands outside the subcircuit: {line}")
        if line.startswith(".ends"):
            break
        match = TRANSISTOR.match(line)
        if match:
            _, drain, gate, source, bulk, model, parameters = match.groups()
            values = dict(item.split("=", 1) for item in parameters.split())
            if "m" in values or "mult" in values:
                raise MergeError(f"line {number} already has a multiplier: {line}")
            if any(key not in values for key in JUNCTIONS):
                raise MergeError(f"line {number} lacks a junction area or perimeter: {line}")
            try:
                junctions = {key: float(values.pop(key)) for key in JUNCTIONS}
            except ValueError:
                raise MergeError(f"line {number} has a junction that is no number: {line}") from None
            # a symmetric device may be written either way round: the drain is taken as the
            # first of the two nets by name, and its junction goes with it
            if source < drain:
                drain, source = source, drain
                junctions = {"ad": junctions["as"], "as": junctions["ad"],
                             "pd": junctions["ps"], "ps": junctions["pd"]}
            key = (gate, drain, source, bulk, model, tuple(sorted(values.items())))
            group = groups.setdefault(key, {"count": 0, **{k: 0.0 for k in JUNCTIONS}})
            group["count"] += 1
            for k in JUNCTIONS:
                group[k] += junctions[k]
            nets.update((drain, gate, source, bulk))
            continue
        match = RESISTOR.match(line)
        if match:
            resistors.append(line.split(" ", 1)[1])
            nets.update(match.groups()[:2])
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MergeError(f"line {number} is no transistor, resistor or capacitor: {line}")
        first, second, value, femto = match.groups()
        if not femto and float(value) != 0:
            raise MergeError(f"line {number} gives a capacitance with no unit: {line}")
        if float(value) != 0:
            capacitors.append(" ".join(sorted((first, second))) + f" {value}f")
            nets.update((first, second))
    else:
        raise MergeError("the netlist has no .ends")
    if not groups:
        raise MergeError("the netlist holds no transistor")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MergeError(f"no net of the layout carries the ports {', '.join(missing)}")
    result = [f".subckt {cell} {' '.join(ports)}"]
    for index, key in enumerate(sorted(groups), 1):
        gate, drain, source, bulk, model, values = key
        group = groups[key]
        count = group["count"]
        means = " ".join(f"{k}={group[k] / count:.6g}" for k in JUNCTIONS)
        sizes = " ".join(f"{k}={v}" for k, v in values)
        result.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {means} {sizes} mult={count} m={count}")
    result += [f"XR{index} {line}" for index, line in enumerate(sorted(resistors), 1)]
    result += [f"C{index} {line}" for index, line in enumerate(sorted(capacitors), 1)]
    result.append(f".ends {cell}")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED.spice SCHEMATIC.sp MERGED.spice", file=sys.stderr)
        return 2
    source, schematic, target = (Path(arg) for arg in argv)
    for path in (source, schematic):
        if not path.is_file():
            print(f"merge: no file at {path}", file=sys.stderr)
            return 1
    try:
        lines = source.read_text().splitlines()
        cell = next((m.group(1) for m in map(SUBCKT.match, lines) if m), None)
        if cell is None:
            raise MergeError("no .subckt line")
        merged = merge(lines, ports_of(schematic.read_text().splitlines(), cell))
    except MergeError as error:
        print(f"merge: {source}: {error}", file=sys.stderr)
        return 1
    counts = [int(line.rsplit("m=", 1)[1]) for line in merged if " mult=" in line]
    header = (f"* generated by layout/merge.py from {source.name}: "
              f"{sum(counts)} fingers as {len(counts)} instances")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header] + merged) + "\n")
    print(f"merge: {sum(counts)} fingers as {len(counts)} instances in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
