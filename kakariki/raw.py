from pathlib import Path

import numpy as np


def read(path):
    """Vectors of the last plot of an ngspice raw file (binary or ASCII, real), by lower-case name."""
    data = Path(path).read_bytes()
    plots, position = [], 0
    while position < len(data):
        header, names, points, binary = {}, [], None, None
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1").strip()
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    names.append(data[position:end].decode("latin-1").split()[1].lower())
                    position = end + 1
                continue
            if line in ("Binary:", "Values:"):
                binary = line == "Binary:"
                break
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
        if "complex" in header.get("flags", "").lower():
            raise ValueError(f"{path}: complex data is not read here")
        points, count = int(header["no. points"]), len(names)
        if binary:
            size = points * count * 8
            values = np.frombuffer(data[position:position + size], dtype="<f8")
            if values.size != points * count:
                raise ValueError(f"{path}: the data stop short")
            position += size
            table = values.reshape(points, count)
        else:
            table = np.empty((points, count))
            for point in range(points):
                for index in range(count):
                    end = data.index(b"\n", position)
                    words = data[position:end].split()
                    position = end + 1
                    table[point, index] = float(words[-1])
        plots.append(dict(zip(names, table.T.copy())))
        while position < len(data) and data[position:position + 1] in (b"\n", b" "):
            position += 1
    if not plots:
        raise ValueError(f"{path}: no plot found")
    return plots[-1]
