from pathlib import Path

import numpy as np

from . import MeasureError


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _group_columns(path, header):
    """Map each vector name to its column indices.

    ngspice writes a complex vector as two adjacent columns with the same
    name, real part first, so such a pair becomes one complex vector.
    """
    groups = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in groups:
            raise MeasureError(f"{path}: garbled header, column '{name}' appears twice apart")
        if index + 1 < len(header) and header[index + 1] == name:
            if index + 2 < len(header) and header[index + 2] == name:
                raise MeasureError(f"{path}: garbled header, column '{name}' appears three times")
            groups[name] = (index, index + 1)
            index += 2
        else:
            groups[name] = (index,)
            index += 1
    return groups


def read_table(path, required=None):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to numpy array, the scale (time or
    frequency) first. Complex vectors come back as complex arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    numbered = [(number, line.split())
                for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # HEADER
    header_line, header = numbered[0]
    numeric_names = [word for word in header if _is_number(word)]
    if numeric_names:
        raise MeasureError(f"{path}:{header_line}: garbled header, expected vector names and found "
                           f"'{numeric_names[0]}' (was 'set wr_vecnames' given?)")
    groups = _group_columns(path, header)
    scale_name = header[0]
    if len(groups[scale_name]) != 1:
        raise MeasureError(f"{path}: scale '{scale_name}' is complex (was 'set wr_singlescale' given?)")
    if len(numbered) == 1:
        raise MeasureError(f"{path}: header but no rows")

    # ROWS
    for number, words in numbered[1:]:
        if words == header:
            raise MeasureError(f"{path}:{number}: the header repeats, so the file holds more than one "
                               "table (was 'set appendwrite' left on?)")
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: ragged row, {len(words)} values under "
                               f"{len(header)} column names")
    try:
        rows = np.array([words for _, words in numbered[1:]], dtype=float)
    except ValueError:
        number, bad = next((number, word) for number, words in numbered[1:]
                           for word in words if not _is_number(word))
        raise MeasureError(f"{path}:{number}: non-numeric value '{bad}'") from None
    if not np.all(np.isfinite(rows)):
        number = numbered[1 + int(np.argmax(~np.all(np.isfinite(rows), axis=1)))][0]
        raise MeasureError(f"{path}:{number}: value is not finite")

    # SCALE
    scale = rows[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        hint = " (a repeat can mean too few digits, so set numdgt higher)" if steps[bad] == 0 else ""
        raise MeasureError(f"{path}:{numbered[bad + 2][0]}: scale '{scale_name}' does not increase "
                           f"({scale[bad]:.12g} then {scale[bad + 1]:.12g}){hint}")

    table = {}
    for name, columns in groups.items():
        if len(columns) == 2:
            table[name] = rows[:, columns[0]] + 1j * rows[:, columns[1]]
        else:
            table[name] = rows[:, columns[0]].copy()

    missing = [name for name in (required or ()) if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)} "
                           f"(columns are {', '.join(table)})")
    return table


def crossing(t, x, level, edge="rise", after=None):
    """Time of the first crossing of level on the given edge, or None."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not '{edge}'")
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    before, later = x[:-1], x[1:]
    if edge == "rise":
        hits = np.flatnonzero((before < level) & (later >= level))
    else:
        hits = np.flatnonzero((before > level) & (later <= level))
    fraction = (level - x[hits]) / (x[hits + 1] - x[hits])
    times = t[hits] + fraction * (t[hits + 1] - t[hits])
    if after is not None:
        times = times[times > after]
    return float(times[0]) if times.size else None
