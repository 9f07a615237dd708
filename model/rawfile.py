#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rawfile.py    reader for ngspice binary raw files
# ------------------------------------------------------------------------------

import numpy as np


def read(path):
    """Vectors of the first plot of a binary, real raw file, by name."""
    with open(path, "rb") as handle:
        header = {}
        names = []
        while True:
            line = handle.readline()
            if not line:
                raise ValueError(f"{path}: no 'Variables:' line")
            text = line.decode("latin-1")
            if text.startswith("Variables:"):
                break
            key, _, value = text.partition(":")
            header[key.strip()] = value.strip()
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise ValueError(f"{path}: header lacks its sizes") from error
        if "complex" in header.get("Flags", ""):
            raise ValueError(f"{path}: complex data is not read here")
        for _ in range(count):
            words = handle.readline().decode("latin-1").split()
            if len(words) < 3:
                raise ValueError(f"{path}: garbled variable line")
            names.append(words[1])
        if not handle.readline().decode("latin-1").startswith("Binary:"):
            raise ValueError(f"{path}: not a binary raw file")
        data = np.frombuffer(handle.read(points * count * 8), dtype="<f8")
    if data.size != points * count:
        raise ValueError(f"{path}: {data.size} values, {points * count} expected")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}
