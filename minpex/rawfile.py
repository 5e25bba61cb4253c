from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option", "offset")


def read(path, names=None, plot=None):
    """Return the vectors of one plot as {name: array}, names lower-case.

    A file holding several plots (an operating point ahead of a transient,
    for example) gives its last one, or the last whose name contains `plot`.
    Real plots give float arrays; complex plots give complex arrays, except the
    frequency, which is real.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no raw file {path}")
    with open(path, "rb") as stream:
        plots = _scan(stream, path)
    if plot is not None:
        plots = [found for found in plots if plot.lower() in found["plotname"].lower()]
        if not plots:
            raise RawFileError(f"{path}: no plot named like '{plot}'")
    chosen = plots[-1]

    variables = chosen["variables"]
    wanted = list(variables) if names is None else [name.lower() for name in names]
    missing = [name for name in wanted if name not in variables]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)} in plot "
                           f"'{chosen['plotname']}' (it has {', '.join(variables)})")

    result = {}
    for name in wanted:
        column, kind = variables[name]
        values = chosen["read"](column)
        if kind == "frequency":
            values = values.real
        result[name] = values
    return result


def _scan(stream, path):
    plots = []
    size = path.stat().st_size
    while True:
        header = _header(stream, path)
        if header is None:
            break
        count, points, complex_values = header["count"], header["points"], header["complex"]
        if points == 0:
            raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")
        if header["layout"] == "binary":
            offset = stream.tell()
            width = count * (2 if complex_values else 1)
            end = offset + points * width * 8
            if end > size:
                raise RawFileError(f"{path}: truncated, plot '{header['plotname']}' needs "
                                   f"{end - offset} bytes of data and has {size - offset}")
            header["read"] = _binary_reader(path, offset, points, count, complex_values)
            stream.seek(end)
        else:
            header["read"] = _ascii_reader(stream, path, header)
        plots.append(header)
    if not plots:
        raise RawFileError(f"{path}: no plot found (empty or not a raw file)")
    return plots


def _header(stream, path):
    fields = {}
    variables = {}
    while True:
        start = stream.tell()
        line = stream.readline()
        if not line:
            if fields:
                raise RawFileError(f"{path}: truncated header")
            return None
        text = _decode(line, path).strip()
        if not text and not fields:
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            layout = key
            break
        if key == "variables":
            variables = _variables(stream, path, fields)
            continue
        if key not in HEADER_KEYS or not colon:
            raise RawFileError(f"{path}: garbled header line at byte {start}: '{text[:60]}'")
        fields[key] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"{path}: header has no '{required}'")
    count = _integer(fields["no. variables"], "No. Variables", path)
    points = _integer(fields["no. points"], "No. Points", path)
    if len(variables) != count or count < 1:
        raise RawFileError(f"{path}: header lists {len(variables)} variables, expected {count}")
    flags = fields["flags"].lower().split()
    if "complex" not in flags and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags '{fields['flags']}'")
    return dict(plotname=fields["plotname"], count=count, points=points, variables=variables,
                complex="complex" in flags, layout=layout)


def _variables(stream, path, fields):
    count = _integer(fields.get("no. variables", ""), "No. Variables", path)
    variables = {}
    for index in range(count):
        words = _decode(stream.readline(), path).split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {index}")
        variables[words[1].lower()] = (index, words[2].lower())
    return variables


def _binary_reader(path, offset, points, count, complex_values):
    def column(index):
        if complex_values:
            data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count, 2))
            return data[:, index, 0] + 1j * data[:, index, 1]
        data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
        return np.array(data[:, index])
    return column


def _ascii_reader(stream, path, header):
    count, points = header["count"], header["points"]
    words = []
    line = b"\n"
    while len(words) < points * (count + 1):
        start = stream.tell()
        line = stream.readline()
        if not line:
            break
        if line.startswith(b"Title:") or line.startswith(b"Plotname:"):
            stream.seek(start)
            break
        words.extend(_decode(line, path).split())
    # a number cut short still parses, so an unterminated last line counts as truncation
    if len(words) != points * (count + 1) or not line.endswith(b"\n"):
        raise RawFileError(f"{path}: plot '{header['plotname']}' has {len(words)} values, "
                           f"expected {points * (count + 1)} (truncated or garbled)")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise RawFileError(f"{path}: garbled point numbers in plot '{header['plotname']}'")
    try:
        if header["complex"]:
            pairs = [[complex(*map(float, word.split(","))) for word in row] for row in table[:, 1:]]
            values = np.array(pairs, dtype=complex)
        else:
            values = table[:, 1:].astype(float)
    except (ValueError, TypeError) as error:
        raise RawFileError(f"{path}: garbled value in plot '{header['plotname']}': {error}") from None
    return lambda index: values[:, index].copy()


def _integer(text, label, path):
    try:
        value = int(text.split()[0])
    except (ValueError, IndexError):
        raise RawFileError(f"{path}: garbled {label} '{text}'") from None
    if value < 0:
        raise RawFileError(f"{path}: negative {label}")
    return value


def _decode(line, path):
    try:
        return line.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: binary bytes where text was expected") from None
