from pathlib import Path

import numpy as np

from benches.measure import RawFileError

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "option")


# HEADER

class _Cursor:
    def __init__(self, data, path):
        self.data = data
        self.pos = 0
        self.path = path

    def at_end(self):
        return not self.data[self.pos:].strip()

    def line(self):
        if self.pos >= len(self.data):
            raise RawFileError(f"{self.path}: header ends early")
        end = self.data.find(b"\n", self.pos)
        if end < 0:
            end = len(self.data)
        raw = self.data[self.pos:end]
        self.pos = end + 1
        try:
            return raw.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{self.path}: header holds non-ASCII bytes") from None


def _number(path, key, text):
    try:
        count = int(text.split()[0])
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: bad {key} field {text!r}") from None
    if count <= 0:
        raise RawFileError(f"{path}: {key} is {count}")
    return count


def _header(cursor):
    fields = {}
    while True:
        line = cursor.line()
        if not line.strip():
            continue
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if not colon or (key not in HEADER_KEYS and key != "variables"):
            raise RawFileError(f"{cursor.path}: garbled header line {line!r}")
        if key == "variables":
            break
        fields[key] = rest.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"{cursor.path}: header lacks '{key}'")
    count = _number(cursor.path, "No. Variables", fields["no. variables"])
    points = _number(cursor.path, "No. Points", fields["no. points"])
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{cursor.path}: unknown flags {fields['flags']!r}")

    # Variable table
    names, kinds = [], []
    while True:
        line = cursor.line()
        if line.strip() in ("Binary:", "Values:"):
            mode = line.strip()
            break
        parts = line.split()
        if len(parts) < 3 or not parts[0].isdigit():
            raise RawFileError(f"{cursor.path}: garbled variable line {line!r}")
        if int(parts[0]) != len(names):
            raise RawFileError(f"{cursor.path}: variable index {parts[0]} out of order")
        names.append(parts[1].lower())
        kinds.append(parts[2].lower())
    if len(names) != count:
        raise RawFileError(
            f"{cursor.path}: header declares {count} variables but lists {len(names)}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{cursor.path}: duplicate variable names")
    return fields["plotname"], names, kinds, points, complex_data, mode


# DATA BLOCKS

def _binary(cursor, count, points, complex_data):
    width = 2 if complex_data else 1
    size = count * points * width * 8
    if cursor.pos + size > len(cursor.data):
        have = len(cursor.data) - cursor.pos
        raise RawFileError(
            f"{cursor.path}: binary data truncated ({have} of {size} bytes)")
    block = np.frombuffer(cursor.data, dtype="<f8", count=count * points * width,
                          offset=cursor.pos)
    cursor.pos += size
    block = block.reshape(points, count * width)
    if complex_data:
        block = block[:, 0::2] + 1j * block[:, 1::2]
    return block.copy()


def _ascii(cursor, count, points, complex_data):
    wanted = points * (count + 1)
    tokens = []
    while len(tokens) < wanted:
        if cursor.pos >= len(cursor.data):
            raise RawFileError(
                f"{cursor.path}: ascii data truncated ({len(tokens)} of {wanted} fields)")
        start = cursor.pos
        line = cursor.line()
        if line.strip().partition(":")[0].lower() in HEADER_KEYS:
            cursor.pos = start
            raise RawFileError(
                f"{cursor.path}: ascii data truncated ({len(tokens)} of {wanted} fields)")
        tokens.extend(line.split())
    if len(tokens) != wanted:
        raise RawFileError(f"{cursor.path}: ascii data has extra fields")

    table = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{cursor.path}: ascii point {point} has index {row[0]!r}")
        for index, text in enumerate(row[1:]):
            try:
                if complex_data:
                    real, imag = text.split(",")
                    table[point, index] = complex(float(real), float(imag))
                else:
                    table[point, index] = float(text)
            except ValueError:
                raise RawFileError(
                    f"{cursor.path}: bad value {text!r} at point {point}") from None
    return table


# READER

def read_raw(path, plot=None):
    """Read an ngspice raw file into a dict of lower-case names to arrays.

    A file with several plots yields the last one, or the last whose name contains `plot`.
    Node voltages are listed both as v(node) and as the plain node name.
    """
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"raw file {path} is missing")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"raw file {path} is empty")

    cursor = _Cursor(data, path)
    plots = []
    while not cursor.at_end():
        name, names, kinds, points, complex_data, mode = _header(cursor)
        if mode == "Binary:":
            table = _binary(cursor, len(names), points, complex_data)
        else:
            table = _ascii(cursor, len(names), points, complex_data)
        plots.append((name, names, kinds, table))

    if plot is not None:
        plots = [entry for entry in plots if plot.lower() in entry[0].lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot named like {plot!r}")
    name, names, kinds, table = plots[-1]
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: plot {name!r} holds NaN or infinite values")

    result = {variable: table[:, index] for index, variable in enumerate(names)}
    if "frequency" in result and np.iscomplexobj(result["frequency"]):
        result["frequency"] = result["frequency"].real.copy()

    # Voltage aliases
    for variable, kind in zip(names, kinds):
        if kind != "voltage":
            continue
        if variable.startswith("v(") and variable.endswith(")"):
            alias = variable[2:-1]
        else:
            alias = f"v({variable})"
        result.setdefault(alias, result[variable])
    return result
