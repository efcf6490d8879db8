from pathlib import Path

import numpy as np

from . import MeasureError


def read_raw(path):
    """Return the first plot of an ASCII raw file as a dict name -> numpy array (complex for AC and noise-free AC)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    fields = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file (no variable or point count)") from None
    complex_data = "complex" in fields.get("Flags", "")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        while parts and "=" in parts[-1]:
            parts.pop()
        if len(parts) < 3 or not parts[0].isdigit():
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(" ".join(parts[1:-1]))
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise MeasureError(f"{path}: no Values section")
    words = " ".join(lines[index + 1:]).split()
    per_point = count + 1
    if len(words) != per_point * points:
        raise MeasureError(f"{path}: {len(words)} values for {points} points of {count} variables")
    data = np.empty((points, count), dtype=complex if complex_data else float)
    try:
        for point in range(points):
            row = words[point * per_point + 1:(point + 1) * per_point]
            if complex_data:
                data[point] = [complex(*map(float, word.split(","))) for word in row]
            else:
                data[point] = [float(word) for word in row]
    except (ValueError, TypeError):
        raise MeasureError(f"{path}: non-numeric value near point {point}") from None
    return {name: data[:, column] for column, name in enumerate(names)}
