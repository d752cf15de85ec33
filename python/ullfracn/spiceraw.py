# ==========================================================================
# spiceraw.py : read ngspice raw files
# ==========================================================================

import numpy as np


def read_raw(path):
    """Return {vector name: numpy array} of the first plot of an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise ValueError(f"{path}: empty raw file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: raw header ends without data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header["no. variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    if "no. points" not in header or not names:
        raise ValueError(f"{path}: raw header lacks points or variables")
    points = int(header["no. points"])
    complex_data = "complex" in header.get("flags", "").lower()
    if key == "values":
        raise ValueError(f"{path}: ASCII raw files are not read; write binary")
    width = 2 if complex_data else 1
    expected = points * len(names) * width * 8
    block = data[position:position + expected]
    if len(block) < expected:
        raise ValueError(f"{path}: raw data cut short ({len(block)} of {expected} bytes)")
    values = np.frombuffer(block, dtype="<f8").reshape(points, len(names) * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return {name: values[:, index].copy() for index, name in enumerate(names)}
