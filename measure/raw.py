"""ngspice raw files"""

import os

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise KeyError(f"{name} not in plot '{self.name}'")
        return self.data[key]

    @property
    def points(self):
        return len(next(iter(self.data.values())))


def _header(blob, position):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("raw header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0], position
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("raw variable list ends early")
                parts = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawError("garbled variable line in raw header")
                names.append(parts[1].lower())
            continue
        if ":" not in line:
            if line.strip():
                raise RawError(f"garbled raw header line: {line[:60]!r}")
            continue
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def _binary(blob, position, count, points, complex_values):
    width = 16 if complex_values else 8
    size = count * points * width
    if position + size > len(blob):
        raise RawError(f"raw data truncated: {len(blob) - position} of {size} bytes")
    values = np.frombuffer(blob, dtype="<f8", count=count * points * (2 if complex_values else 1),
                           offset=position)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).T, position + size


def _ascii(blob, position, count, points, complex_values):
    columns = np.empty((count, points), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            line = []
            while not line and position < len(blob):
                end = blob.find(b"\n", position)
                if end < 0:
                    end = len(blob)
                line = blob[position:end].decode("latin-1").split()
                position = end + 1
            if not line:
                raise RawError(f"raw values end early at point {point}")
            text = line[-1] if variable else line[1] if len(line) > 1 else ""
            if variable == 0 and len(line) != 2:
                raise RawError(f"garbled raw value line at point {point}")
            try:
                if complex_values:
                    real, imaginary = text.split(",")
                    columns[variable, point] = complex(float(real), float(imaginary))
                else:
                    columns[variable, point] = float(text)
            except ValueError as error:
                raise RawError(f"garbled raw value at point {point}: {text!r}") from error
    return columns, position


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    if not os.path.isfile(path):
        raise RawError(f"raw file missing: {path}")
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise RawError(f"raw file empty: {path}")

    plots = []
    position = 0
    while position < len(blob) and blob[position:].strip():
        fields, names, kind, position = _header(blob, position)
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise RawError("raw header lacks variable or point count") from error
        if count < 1 or len(names) != count:
            raise RawError("raw variable list does not match its count")
        if points < 1:
            raise RawError(f"plot '{fields.get('plotname', '')}' holds no points")
        complex_values = "complex" in fields.get("flags", "")
        reader = _binary if kind == "Binary" else _ascii
        columns, position = reader(blob, position, count, points, complex_values)
        if not complex_values and not np.all(np.isfinite(columns)):
            raise RawError(f"plot '{fields.get('plotname', '')}' holds values that are not finite")
        data = dict(zip(names, columns))
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""),
                          fields.get("flags", ""), names, data))
    if not plots:
        raise RawError(f"no plot in raw file: {path}")
    return plots


def read_transient(path):
    """The last transient plot of a raw file."""
    plots = [plot for plot in read_raw(path) if plot.name.lower().startswith("transient")]
    if not plots:
        raise RawError(f"no transient plot in {path}")
    plot = plots[-1]
    time = np.real(plot.data.get("time", np.array([])))
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise RawError(f"transient time axis missing or not increasing in {path}")
    return plot
