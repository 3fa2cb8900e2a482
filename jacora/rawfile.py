from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Vectors of a real binary ngspice rawfile, by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()

    variables = points = None
    names = []
    reading_names = False
    for line in header:
        if line.startswith("Flags:") and "complex" in line:
            raise RawFileError(f"{path}: complex data")
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            reading_names = True
        elif reading_names and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(f"{path}: bad variable line {line!r}")
            names.append(fields[1].lower())
    if variables is None or points is None or len(names) != variables:
        raise RawFileError(f"{path}: header is incomplete")

    values = np.frombuffer(data[marker + len("Binary:\n"):], dtype="<f8")
    if values.size != variables * points:
        raise RawFileError(f"{path}: {values.size} values, expected {variables * points}")
    table = values.reshape(points, variables)
    return {name: table[:, index] for index, name in enumerate(names)}
