# ==============================================================================
# rawfile.py   ngspice raw file reader
# ==============================================================================

import numpy as np


class RawFileError(Exception):
    pass


HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags",
               "No. Variables", "No. Points")


def read_raw(path):
    """Return {name: array} of the first plot in an ngspice raw file.

    Names are lower case as ngspice writes them, such as "time" and "v(out)".
    A file that is missing, cut short or garbled raises RawFileError.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from error
    if not data:
        raise RawFileError(f"{path}: empty file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if line.startswith("Binary:") or line.startswith("Values:"):
            body_kind = line[:-1]
            break
        if line.startswith("Variables:"):
            count = _header_int(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawFileError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon or key.strip() not in HEADER_KEYS:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        header[key.strip()] = value.strip()

    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key}")
    if "complex" in header["Flags"]:
        raise RawFileError(f"{path}: complex data is not supported")
    nvars = _header_int(header, "No. Variables", path)
    npoints = _header_int(header, "No. Points", path)
    if len(names) != nvars or nvars < 1:
        raise RawFileError(f"{path}: {len(names)} variables listed, {nvars} declared")
    if npoints < 2:
        raise RawFileError(f"{path}: only {npoints} points")

    if body_kind == "Binary":
        values = _binary_body(data[position:], nvars, npoints, path)
    else:
        values = _ascii_body(data[position:], nvars, npoints, path)

    columns = {name: values[:, index] for index, name in enumerate(names)}
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values in the data")
    if "time" in columns and np.any(np.diff(columns["time"]) < 0):
        raise RawFileError(f"{path}: time runs backwards")
    return columns


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: bad or missing '{key}'") from error


def _binary_body(body, nvars, npoints, path):
    need = nvars * npoints * 8
    if len(body) < need:
        got = len(body) // (8 * nvars)
        raise RawFileError(f"{path}: truncated, {got} of {npoints} points")
    if len(body) > need + 1:
        raise RawFileError(f"{path}: {len(body) - need} bytes past the last point")
    return np.frombuffer(body[:need], dtype="<f8").reshape(npoints, nvars).copy()


def _ascii_body(body, nvars, npoints, path):
    tokens = body.decode("latin-1").split()
    expected = npoints * (nvars + 1)
    if len(tokens) < expected:
        got = len(tokens) // (nvars + 1)
        raise RawFileError(f"{path}: truncated, {got} of {npoints} points")
    values = np.empty((npoints, nvars))
    try:
        for point in range(npoints):
            row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
            if int(row[0]) != point:
                raise RawFileError(f"{path}: point {point} is numbered {row[0]}")
            values[point] = [float(token) for token in row[1:]]
    except ValueError as error:
        raise RawFileError(f"{path}: unparsed value near point {point}") from error
    return values
