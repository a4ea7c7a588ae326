import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, vectors):
        self.name = name
        self.flags = flags
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise RawFileError(f"plot '{self.name}' has no vector '{key}' (has {known})") from None

    def __contains__(self, key):
        return key.lower() in self.vectors


def _header(data, position, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count < 1:
                raise RawFileError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(parts) < 3:
                    raise RawFileError(f"{path}: unreadable variable line '{' '.join(parts)}'")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            return fields, names, line.split(":")[0].lower(), position
        key, sep, value = line.partition(":")
        if not sep:
            raise RawFileError(f"{path}: unreadable header line '{line}'")
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: {error.strerror}") from None
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file")

    plots = []
    position = 0
    while position < len(data):
        fields, names, encoding, position = _header(data, position, path)
        points = int(fields.get("no. points", "-1"))
        if points < 1:
            raise RawFileError(f"{path}: plot '{fields.get('plotname')}' has no points")
        complex_values = "complex" in fields.get("flags", "")
        width = 2 if complex_values else 1
        if encoding == "binary":
            size = points * len(names) * width * 8
            block = data[position:position + size]
            if len(block) < size:
                raise RawFileError(
                    f"{path}: truncated, {len(block)} of {size} data bytes of plot "
                    f"'{fields.get('plotname')}'")
            values = np.frombuffer(block, dtype="<f8").reshape(points, len(names) * width)
            position += size
        else:
            values, position = _ascii_values(data, position, points, len(names), complex_values, path)
        if complex_values:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
        plots.append(Plot(fields.get("plotname", ""), fields.get("flags", ""), vectors))
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


def _ascii_values(data, position, points, count, complex_values, path):
    width = 2 if complex_values else 1
    values = np.empty((points, count * width))
    lines = data[position:].split(b"\n")
    index = 0
    row = -1
    column = 0
    for index, raw in enumerate(lines):
        line = raw.decode("latin-1").strip()
        if not line:
            continue
        if line.startswith("Title:"):
            break
        parts = line.split()
        if column == 0:
            row = int(parts[0])
            parts = parts[1:]
        for part in parts:
            numbers = part.split(",") if complex_values else [part]
            for number in numbers:
                values[row, column] = float(number)
                column += 1
        if column == count * width:
            column = 0
            if row == points - 1:
                break
    if row != points - 1 or column != 0:
        raise RawFileError(f"{path}: truncated ASCII data, {row + 1} of {points} points")
    consumed = sum(len(line) + 1 for line in lines[:index + 1])
    return values, position + consumed


def single(path):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
    return plots[0]
