import numpy as np

from . import MeasureError


def vce_max(table, devices):
    """Largest v(c) - v(e) over time and devices.

    devices holds (name, collector column, emitter column) entries, with an
    emitter column of None for a grounded emitter. Returns (volts, device,
    time of the maximum).
    """
    if not devices:
        raise MeasureError("no devices given")
    scale = next(iter(table))
    worst = None
    for name, collector, emitter in devices:
        missing = [column for column in (collector, emitter)
                   if column is not None and column not in table]
        if collector is None:
            raise MeasureError(f"device {name}: no collector column given")
        if missing:
            raise MeasureError(f"device {name}: missing column {', '.join(missing)}")
        vce = np.real(table[collector]) - (np.real(table[emitter]) if emitter is not None else 0.0)
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst[0]:
            worst = (float(vce[index]), name, float(table[scale][index]))
    return worst
