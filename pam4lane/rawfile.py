from pathlib import Path

import numpy as np


def _header_fields(lines, path):
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()
    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise ValueError(f"{path}: header has no '{key}' line")
    return fields


def _read_header(path):
    """Names, point count, data marker and data offset of a transient raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file at {path}")
    size = 1 << 16
    with open(path, "rb") as handle:
        while True:
            data = handle.read(size)
            markers = [(data.find(marker), marker) for marker in (b"\nBinary:\n", b"\nValues:\n")]
            markers = [(position, marker) for position, marker in markers if position >= 0]
            if markers or len(data) < size:
                break
            handle.seek(0)
            size *= 4

    # HEADER
    if not markers:
        raise ValueError(f"{path}: no 'Binary:' or 'Values:' section, not an ngspice raw file")
    position, marker = min(markers)
    try:
        header = data[:position].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: header is not text") from None
    if "Variables:" not in header:
        raise ValueError(f"{path}: header has no 'Variables:' list")
    listing = header.index("Variables:")
    fields = _header_fields(header[:listing], path)

    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise ValueError(f"{path}: flags '{fields['flags']}', only real (transient) data is read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise ValueError(f"{path}: variable or point count is not a number") from None
    if points <= 0 or count <= 0:
        raise ValueError(f"{path}: {count} vectors of {points} points, nothing to read")

    # VECTOR NAMES
    names = []
    for line in header[listing + 1:listing + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: expected {count} distinct vector names, found {names}")
    if names[0] != "time":
        raise ValueError(f"{path}: first vector is '{names[0]}', not time, so this is no transient")

    return names, points, count, marker, position + len(marker)


def read_raw(path):
    """Read the vectors of a real ngspice transient raw file, binary or ascii.

    Keys are the vector names as ngspice 45 writes them, in lower case: "time",
    node voltages as "v(rx_pad)", nodes inside an instance as "v(xlane.rxd)",
    and the branch current of a voltage source Vdd as "i(vdd)" (also when it
    was saved as vdd#branch). A file holding more than one plot is refused
    rather than read in part.
    """
    path = Path(path)
    names, points, count, marker, offset = _read_header(path)
    data = path.read_bytes()
    position = offset - len(marker)

    # VALUES
    body = data[position + len(marker):]
    if marker == b"\nBinary:\n":
        size = points * count * 8
        if len(body) < size:
            raise ValueError(f"{path}: truncated, {len(body)} of {size} data bytes")
        if body[size:].strip():
            raise ValueError(f"{path}: data continues past the first plot")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        try:
            words = body.decode("ascii").split()
        except UnicodeDecodeError:
            raise ValueError(f"{path}: values are not text") from None
        if len(words) < points * (count + 1):
            raise ValueError(f"{path}: truncated, {len(words)} of {points * (count + 1)} values")
        if len(words) > points * (count + 1):
            raise ValueError(f"{path}: data continues past the first plot")
        rows = np.array(words, dtype=object).reshape(points, count + 1)
        if [int(index) for index in rows[:, 0] if index.isdigit()] != list(range(points)):
            raise ValueError(f"{path}: point indices are garbled")
        try:
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise ValueError(f"{path}: a value is not a number") from None

    if not np.isfinite(table).all():
        raise ValueError(f"{path}: non-finite values")
    if (np.diff(table[:, 0]) < 0).any():
        raise ValueError(f"{path}: time decreases, the data is garbled")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def raw_extremes(path):
    """Smallest and largest value of every vector of a binary transient raw file, read in place.

    Returns {name: (lowest, highest)} without loading the file, for runs of hundreds of MB.
    """
    path = Path(path)
    names, points, count, marker, offset = _read_header(path)
    if marker != b"\nBinary:\n":
        data = read_raw(path)
        return {name: (float(values.min()), float(values.max())) for name, values in data.items()}
    size = points * count * 8
    if path.stat().st_size - offset < size:
        raise ValueError(f"{path}: truncated, {path.stat().st_size - offset} of {size} data bytes")
    table = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
    lowest = np.full(count, np.inf)
    highest = np.full(count, -np.inf)
    for first in range(0, points, 20000):
        block = np.asarray(table[first:first + 20000])
        if not np.isfinite(block).all():
            raise ValueError(f"{path}: non-finite values")
        lowest = np.minimum(lowest, block.min(axis=0))
        highest = np.maximum(highest, block.max(axis=0))
    return {name: (float(lowest[column]), float(highest[column])) for column, name in enumerate(names)}
