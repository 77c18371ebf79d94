# ----------------------------------------------------------------------
# rawfile.py   ngspice raw file reader with integrity checks
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

HEADER_END  = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)
VALUE_BYTES = {"real": 8, "complex": 16}
CHUNK       = 1 << 16


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------
def read_raw(path, names):
    """Time and the named traces of the transient plot in an ngspice raw file.

    Returns (time, traces), traces mapping each requested name to its array.
    Names match without regard to case, and i(vx) also finds vx#branch.
    """
    path = Path(path)
    check_layout(path)

    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasurementError(f"{path}: {error}") from error

    transient = [plot for plot in raw.plots if plot.get_plot_name().lower() == "transient analysis"]
    if len(transient) != 1:
        raise MeasurementError(f"{path}: {len(transient)} transient plots, expected one")
    plot = transient[0]

    found = {name: match_trace(name, plot.get_trace_names(), path) for name in names}
    try:
        plot.read_trace_data(list(found.values()))
        time = np.array(plot.get_axis(), dtype=float)
        traces = {name: np.array(plot.get_wave(trace), dtype=float) for name, trace in found.items()}
    except Exception as error:
        raise MeasurementError(f"{path}: {error}") from error

    # garbled data
    if time.size != plot.nPoints:
        raise MeasurementError(f"{path}: {time.size} points read, header gives {plot.nPoints}")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time axis is not finite and increasing")
    for name, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: {name} holds values that are not finite")
    return time, traces


def match_trace(name, available, path):
    wanted = name.strip().lower()
    candidates = {wanted}
    branch = re.fullmatch(r"i\((.+)\)", wanted)
    if branch:
        candidates.add(f"{branch.group(1)}#branch")
    for trace in available:
        if trace.lower() in candidates:
            return trace
    raise MeasurementError(f"{path}: no trace {name}, the file holds {', '.join(available)}")


# ----------------------------------------------------------------------
# Layout check
# ----------------------------------------------------------------------
def check_layout(path):
    """Raise unless every plot in the file is complete.

    spicelib drops a plot whose header is cut without saying so, and reads an
    ASCII file cut inside its last number as a shorter number, so headers, the
    binary block sizes and the file end are checked here first.
    """
    size = path.stat().st_size
    offset = 0
    with open(path, "rb") as handle:
        while True:
            header = read_header(handle, offset, path)
            if header is None:
                return
            fields, data_start, kind = header

            try:
                points    = int(fields["No. Points"])
                variables = int(fields["No. Variables"])
                flags     = fields.get("Flags", "real").lower()
            except (KeyError, ValueError) as error:
                raise MeasurementError(f"{path}: header at byte {offset} is garbled "
                                       f"({error})") from error
            if points <= 0 or variables <= 0:
                raise MeasurementError(f"{path}: header at byte {offset} gives {points} points "
                                       f"of {variables} variables")

            # ASCII values are counted by spicelib
            if kind == b"Values":
                handle.seek(size - 1)
                if handle.read(1) != b"\n":
                    raise MeasurementError(f"{path}: ASCII data ends inside a line, the file is cut")
                return

            record = variables * VALUE_BYTES["complex" if "complex" in flags else "real"]
            present = size - data_start
            if present < points * record:
                raise MeasurementError(f"{path}: binary block is cut, {present // record} of {points} "
                                       f"points present ({present} of {points * record} bytes)")
            offset = data_start + points * record


def read_header(handle, offset, path):
    """Header fields, data offset and kind of the plot at offset, or None at the file end."""
    handle.seek(offset)
    text = bytearray()
    while True:
        searched = max(len(text) - 16, 0)
        chunk = handle.read(CHUNK)
        text += chunk
        end = HEADER_END.search(text, searched)
        if end:
            break
        if not chunk:
            if text.strip():
                raise MeasurementError(f"{path}: {len(text)} bytes at byte {offset} hold no complete "
                                       f"plot header, the file is cut or garbled")
            return None

    fields = {}
    for line in text[:end.start()].decode("utf-8", errors="replace").splitlines():
        key, colon, value = line.partition(":")
        if key.strip().lower() == "variables":
            break
        if colon:
            fields[key.strip()] = value.strip()
    return fields, offset + end.end(), end.group(1)
