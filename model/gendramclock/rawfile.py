# ----------------------------------------------------------------------
# rawfile.py   ngspice raw file reader with integrity checks
# ----------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

HEADER_END  = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)
NEXT_PLOT   = re.compile(rb"\nTitle:")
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

            if kind == b"Values":
                offset = check_ascii_block(handle, data_start, points, variables, path)
                if offset >= size:
                    handle.seek(size - 1)
                    if handle.read(1) != b"\n":
                        raise MeasurementError(f"{path}: ASCII data ends inside a line, the file is cut")
                    return
                continue

            record = variables * VALUE_BYTES["complex" if "complex" in flags else "real"]
            present = size - data_start
            if present < points * record:
                raise MeasurementError(f"{path}: binary block is cut, {present // record} of {points} "
                                       f"points present ({present} of {points * record} bytes)")
            offset = data_start + points * record


def check_ascii_block(handle, data_start, points, variables, path):
    """Count the points of an ASCII plot against its header, and return the next plot's offset.

    spicelib stops reading at the header's count, so a header one point short
    would silently lose the last point. Each point opens with its index at the
    line start and continues on lines that begin with a tab.
    """
    handle.seek(data_start)
    data = handle.read()
    following = NEXT_PLOT.search(data)
    end = following.start() + 1 if following else len(data)

    counted = 0
    values = 0
    for number, line in enumerate(data[:end].splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if not line.startswith(b"\t"):
            if len(fields) != 2 or not fields[0].isdigit() or int(fields[0]) != counted:
                raise MeasurementError(f"{path}: ASCII line {number} of the data is garbled "
                                       f"({line[:40].decode(errors='replace')!r})")
            if counted and values != variables:
                raise MeasurementError(f"{path}: ASCII point {counted - 1} holds {values} values "
                                       f"of {variables}")
            counted += 1
            values = 0
            fields = fields[1:]
        if len(fields) != 1 or not is_number(fields[0]):
            raise MeasurementError(f"{path}: ASCII line {number} of the data is garbled "
                                   f"({line[:40].decode(errors='replace')!r})")
        values += 1

    if counted and values != variables:
        raise MeasurementError(f"{path}: ASCII point {counted - 1} holds {values} values of {variables}")
    if counted != points:
        raise MeasurementError(f"{path}: header gives {points} points, the ASCII data holds {counted}")
    return data_start + end


def is_number(field):
    try:
        for part in field.split(b","):
            float(part)
    except ValueError:
        return False
    return True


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
