"""Writes binary ngspice raw files for the measurement tests."""

import numpy as np


def write(path, vectors):
    names = list(vectors)
    columns = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = [
        "Title: test waveform",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {columns.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(columns.tobytes())
