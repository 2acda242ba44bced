"""ngspice ASCII raw files"""

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, cut short or not understood."""


def _header_value(line, key):
    if not line.startswith(key + ":"):
        raise RawFileError(f"expected '{key}:' but read {line!r}")
    return line.split(":", 1)[1].strip()


def _number(text, complex_values, where):
    try:
        if complex_values:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: not a number: {text!r}") from None


def read_plots(path):
    """Return every plot of an ASCII raw file as a dict of name -> numpy array.

    Names are lower case, as ngspice writes them (v(outp), i(vdd), frequency).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from None
    if not lines:
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = _read_plot(lines, position, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def _read_plot(lines, position, path):
    # Read the header up to the variable list
    header = {}
    while position < len(lines) and lines[position].strip() != "Variables:":
        line = lines[position]
        if ":" not in line:
            raise RawFileError(f"{path}: bad header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip()] = value.strip()
        position += 1
    if position >= len(lines):
        raise RawFileError(f"{path}: no 'Variables:' section")
    position += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}'")

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: bad variable or point count") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{header['Plotname']}' is empty")
    complex_values = "complex" in header["Flags"]

    # Read the variable names
    names = []
    for index in range(count):
        if position >= len(lines):
            raise RawFileError(f"{path}: variable list cut short")
        fields = lines[position].split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: bad variable line {lines[position]!r}")
        names.append(fields[1].lower())
        position += 1
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise RawFileError(f"{path}: no 'Values:' section")
    position += 1

    # Read the points, one value a line, the first led by its index
    data = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for index in range(count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise RawFileError(f"{path}: values cut short at point {point}")
            fields = lines[position].split()
            position += 1
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: bad point line {lines[position - 1]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: bad value line {lines[position - 1]!r}")
                text = fields[0]
            data[point, index] = _number(text, complex_values, path)

    plot = {name: data[:, index] for index, name in enumerate(names)}
    plot["_plotname"] = header["Plotname"]
    return plot, position


def read_plot(path, plotname=None):
    """Return the one plot of a raw file, or the one whose name starts with plotname."""
    plots = read_plots(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots where one was expected")
        return plots[0]
    chosen = [plot for plot in plots if plot["_plotname"].lower().startswith(plotname.lower())]
    if len(chosen) != 1:
        raise RawFileError(f"{path}: {len(chosen)} plots named '{plotname}'")
    return chosen[0]


def vector(plot, name):
    """Return one vector of a plot, failing where it is missing or not finite."""
    key = name.lower()
    if key not in plot:
        raise RawFileError(f"no vector '{name}' in plot '{plot.get('_plotname')}'")
    values = plot[key]
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"vector '{name}' holds values that are not finite")
    return values
