"""Reader for ngspice raw files."""

from pathlib import Path

import numpy as np

HEADER_ENCODING = "latin-1"
KNOWN_FLAGS = {"real", "complex", "padded", "forward", "log"}


def read_raw(path, plot=-1) -> dict[str, np.ndarray]:
    """Return the vectors of one plot of an ngspice raw file, keyed by lower-case name.

    plot is an index into the plots of the file (the last by default) or a plot
    name such as "transient analysis". Complex plots give complex vectors, with
    a real scale. A file cut exactly between two plots reads as a shorter valid
    file, so callers of a multi-analysis deck should ask for the plot by name.
    """
    plots = read_raw_plots(path)
    if isinstance(plot, str):
        matches = [p for p in plots if p["plotname"] == plot.lower()]
        if not matches:
            names = ", ".join(p["plotname"] for p in plots)
            raise ValueError(f"{path}: no plot named {plot!r} (plots: {names})")
        return matches[-1]["vectors"]
    try:
        return plots[plot]["vectors"]
    except IndexError:
        raise ValueError(f"{path}: plot {plot} requested, file has {len(plots)}") from None


def read_raw_plots(path) -> list[dict]:
    """Return every plot of a raw file as {"plotname", "flags", "vectors"}."""
    data = Path(path).read_bytes()
    if not data:
        raise ValueError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        header, position = _read_header(data, position, path)
        if header["format"] == "binary":
            vectors, position = _read_binary(data, position, header, path)
        else:
            vectors, position = _read_ascii(data, position, header, path)
        _check_vectors(vectors, header, path)
        plots.append({
            "plotname": header["plotname"],
            "flags": header["flags"],
            "vectors": vectors,
        })
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


def _read_line(data, position, path, part="header"):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError(f"{path}: truncated {part} at byte {position}")
    return data[position:end].decode(HEADER_ENCODING).rstrip("\r"), end + 1


def _read_header(data, position, path):
    fields = {}
    line, position = _read_line(data, position, path)
    if not line.startswith("Title:"):
        raise ValueError(f"{path}: expected 'Title:' at byte {position - len(line) - 1}, found {line[:40]!r}")

    # header fields up to the variable list
    while True:
        line, position = _read_line(data, position, path)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ValueError(f"{path}: garbled header line {line[:40]!r}")
        fields[key.strip().lower()] = value.strip()

    try:
        n_variables = int(fields["no. variables"])
        n_points = int(fields["no. points"])
        flags = set(fields["flags"].lower().split())
        plotname = fields["plotname"].lower()
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: incomplete or garbled header ({error})") from None
    if n_variables < 1 or n_points < 0:
        raise ValueError(f"{path}: header gives {n_variables} variables and {n_points} points")
    if not flags <= KNOWN_FLAGS:
        raise ValueError(f"{path}: unsupported flags {sorted(flags - KNOWN_FLAGS)}")

    # variable list
    names = []
    for index in range(n_variables):
        line, position = _read_line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise ValueError(f"{path}: garbled variable line {line[:40]!r}")
        names.append(words[1].lower())
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in plot {plotname!r}")

    line, position = _read_line(data, position, path)
    formats = {"Binary:": "binary", "Values:": "ascii"}
    if line.strip() not in formats:
        raise ValueError(f"{path}: expected 'Binary:' or 'Values:', found {line[:40]!r}")

    header = {
        "plotname": plotname,
        "flags": flags,
        "complex": "complex" in flags,
        "names": names,
        "n_points": n_points,
        "format": formats[line.strip()],
    }
    return header, position


def _read_binary(data, position, header, path):
    n_variables = len(header["names"])
    n_points = header["n_points"]
    values_per_point = n_variables * (2 if header["complex"] else 1)
    n_bytes = 8 * values_per_point * n_points
    if position + n_bytes > len(data):
        raise ValueError(
            f"{path}: truncated binary data in plot {header['plotname']!r} "
            f"({len(data) - position} of {n_bytes} bytes)"
        )

    table = np.frombuffer(data, dtype="<f8", count=values_per_point * n_points, offset=position)
    table = table.reshape(n_points, values_per_point)
    if header["complex"]:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    vectors = {name: table[:, column].copy() for column, name in enumerate(header["names"])}
    return vectors, position + n_bytes


def _read_ascii(data, position, header, path):
    names = header["names"]
    n_points = header["n_points"]
    plotname = header["plotname"]

    # the block runs to the next plot's title or to the end of the file
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    block = data[position:end]
    if n_points and not block.endswith(b"\n"):
        raise ValueError(f"{path}: truncated ascii data in plot {plotname!r}")

    # point index, then one value per vector
    tokens = block.split()
    per_point = len(names) + 1
    if len(tokens) < n_points * per_point:
        raise ValueError(
            f"{path}: truncated ascii data in plot {plotname!r} "
            f"({len(tokens)} of {n_points * per_point} fields)"
        )
    if len(tokens) > n_points * per_point:
        raise ValueError(f"{path}: garbled ascii data in plot {plotname!r} (extra fields)")
    table = np.array(tokens, dtype=object).reshape(n_points, per_point)

    try:
        indices = table[:, 0].astype(int)
        if header["complex"]:
            pairs = np.array([value.split(b",") for value in table[:, 1:].ravel()], dtype=float)
            values = (pairs[:, 0] + 1j * pairs[:, 1]).reshape(n_points, len(names))
        else:
            values = table[:, 1:].astype(float)
    except ValueError as error:
        raise ValueError(f"{path}: garbled ascii data in plot {plotname!r} ({error})") from None
    if not np.array_equal(indices, np.arange(n_points)):
        raise ValueError(f"{path}: garbled ascii data in plot {plotname!r} (point indices out of order)")

    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
    return vectors, end


def _check_vectors(vectors, header, path):
    names = header["names"]
    scale = names[0]

    # The scale of a complex plot carries an uninitialised imaginary part, so only
    # its real part is kept.
    if header["complex"]:
        vectors[scale] = vectors[scale].real.copy()

    for name in names:
        if not np.all(np.isfinite(vectors[name])):
            raise ValueError(f"{path}: non-finite values in {name!r} (garbled data)")
    if scale in ("time", "frequency") and np.any(np.diff(vectors[scale]) < 0):
        raise ValueError(f"{path}: {scale} is not monotonic (garbled data)")
