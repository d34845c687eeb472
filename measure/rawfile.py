"""Reader for ngspice binary raw files of real plots: transients and DC sweeps."""

import numpy as np

from .waveform import MeasureError, check_waveform


def read_raw(path, scale="time"):
    """Return {name: array} of the last plot in an ngspice binary raw file, names in lower case.

    scale is the plot's first vector: time for a transient, v(v-sweep) for a DC sweep of a source."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    plots = {}
    offset = 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            break
        header = data[offset:marker].decode("ascii", "replace").splitlines()
        fields = {}
        names = []
        in_variables = False
        for line in header:
            if in_variables:
                parts = line.split()
                if len(parts) >= 3 and parts[0].isdigit():
                    names.append(parts[1].lower())
                continue
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
            if key.strip().lower() == "variables":
                in_variables = True
        try:
            count = int(fields["no. variables"])
            points = int(fields["no. points"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: header lacks its counts") from error
        if "complex" in fields.get("flags", ""):
            raise MeasureError(f"{path}: complex plots are not read")
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} names for {count} variables")
        start = marker + len(b"Binary:\n")
        stop = start + 8 * count * points
        if stop > len(data):
            raise MeasureError(f"{path}: file is cut short")
        table = np.frombuffer(data[start:stop], dtype="<f8").reshape(points, count)
        plots = {name: table[:, index].copy() for index, name in enumerate(names)}
        offset = stop
    if not plots:
        raise MeasureError(f"{path}: no binary plot")
    if next(iter(plots)) != scale:
        kind = "transient" if scale == "time" else f"sweep of {scale}"
        raise MeasureError(f"{path}: not a {kind} plot")
    plots[scale] = np.abs(plots[scale]) if scale == "time" else plots[scale]
    check_waveform(plots[scale], *[value for name, value in plots.items() if name != scale])
    return plots


def vector(plots, name):
    key = name.lower()
    if key not in plots and f"v({key})" in plots:
        key = f"v({key})"
    if key not in plots:
        raise MeasureError(f"no vector {name}")
    return plots[key]
