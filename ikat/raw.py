"""ngspice raw files"""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the plots of a raw file as a list of {name: array}, time or sweep first."""
    data = open(path, "rb").read()
    plots, offset = [], 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path):
    return read(path)[-1]


def _plot(data, offset, path):
    header, names, count, points, complex_values = {}, [], None, None, False
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = data[offset:end].decode("ascii", "replace").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            count = _whole(value, path, line)
        elif key == "no. points":
            points = _whole(value, path, line)
        elif key == "variables":
            if count is None or points is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
        elif key not in ("title", "date", "plotname", "command", "option", ""):
            header[key] = value
    width = 2 if complex_values else 1
    if key == "binary":
        size = count * points * width * 8
        if len(data) - offset < size:
            raise RawError(f"{path}: {len(data) - offset} bytes of data where {size} are needed")
        values = np.frombuffer(data, dtype="<f8", count=count * points * width, offset=offset)
        offset += size
    else:
        values, offset = _ascii_values(data, offset, count, points, width, path)
    values = values.reshape(points, count, width)
    table = values[:, :, 0] + 1j * values[:, :, 1] if complex_values else values[:, :, 0]
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}, offset


def _ascii_values(data, offset, count, points, width, path):
    text = data[offset:].decode("ascii", "replace").split("\n")
    values, used = [], 0
    for _ in range(points):
        for variable in range(count):
            if used >= len(text):
                raise RawError(f"{path}: ascii values cut short")
            fields = text[used].replace(",", " ").split()
            used += 1
            if variable == 0:
                fields = fields[1:]
            if len(fields) != width:
                raise RawError(f"{path}: garbled value line {text[used - 1]!r}")
            try:
                values.extend(float(field) for field in fields)
            except ValueError:
                raise RawError(f"{path}: garbled value line {text[used - 1]!r}") from None
    consumed = sum(len(line) + 1 for line in text[:used])
    return np.array(values), offset + consumed


def _whole(value, path, line):
    try:
        number = int(value.strip())
    except ValueError:
        raise RawError(f"{path}: garbled line {line!r}") from None
    if number <= 0:
        raise RawError(f"{path}: empty plot ({line.strip()})")
    return number
