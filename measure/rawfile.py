"""Reader for binary ngspice raw files of real data."""

import numpy as np


class RawFileError(ValueError):
    """The file is missing, truncated or not a binary ngspice raw file."""


MARKER = b"Binary:\n"


def _header(text):
    fields = {}
    names = []
    lines = [line for line in text.splitlines() if line.strip()]
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Variables:"):
            while index < len(lines) and lines[index][:1] in (" ", "\t"):
                parts = lines[index].split()
                if len(parts) < 3:
                    raise RawFileError(f"bad variable line {lines[index]!r}")
                names.append(parts[1].lower())
                index += 1
            continue
        key, separator, value = line.partition(":")
        if not separator:
            raise RawFileError(f"unparsed header line {line!r}")
        fields[key.strip()] = value.strip()
    return fields, names


def read_plots(path):
    """Every plot of the file, each a dict of lower-case vector name to array."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error

    plots = []
    offset = 0
    while offset < len(blob):
        if not blob.startswith(b"Title:", offset):
            raise RawFileError(f"{path}: no plot header at byte {offset}")
        marker = blob.find(MARKER, offset)
        if marker < 0:
            raise RawFileError(f"{path}: no binary data section")
        try:
            fields, names = _header(blob[offset:marker].decode("ascii"))
            points = int(fields["No. Points"])
            count = int(fields["No. Variables"])
        except (UnicodeDecodeError, KeyError, ValueError) as error:
            raise RawFileError(f"{path}: garbled header ({error})") from error
        if "complex" in fields.get("Flags", ""):
            raise RawFileError(f"{path}: complex data is not supported")
        if count != len(names) or count == 0:
            raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")

        start = marker + len(MARKER)
        size = points * count * 8
        chunk = blob[start:start + size]
        if len(chunk) != size:
            raise RawFileError(f"{path}: data cut short, {len(chunk)} of {size} bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, count)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: data holds NaN or infinity")
        plots.append({name: values[:, column].copy() for column, name in enumerate(names)})
        offset = start + size
        while offset < len(blob) and blob[offset:offset + 1] in b"\r\n ":
            offset += 1
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def read(path):
    """The first plot of a raw file."""
    return read_plots(path)[0]


def vector(plot, name):
    """One vector, failing plainly when the bench did not save it."""
    key = name.lower()
    if key not in plot:
        raise RawFileError(f"vector {name} is not in the raw file")
    return plot[key]
