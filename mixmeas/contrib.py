from . import MeasureError


def matches(device, key):
    """A key with a leading dot is part of a hierarchical path; any other key names a top-level device exactly."""
    return key in device if key.startswith(".") else device == key


def group_contributions(plot, groups, skip=(), split=None):
    """Sum the output noise powers (V^2/Hz) of the devices of a noise plot into named groups.

    ngspice writes onoise_DEVICE for each device and onoise_DEVICE_GENERATOR for each of its generators; only the
    device totals are summed. groups is a list of (name, keys), matched in order; a device that no group takes goes
    to "other". split maps a group name to (keys, generator suffixes): those generators of the matching devices are
    moved out of their device into that group.
    """
    names = [name[len("onoise_"):] for name in plot if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    # A generator's name is its device's name, an underscore and more; checking each underscore's prefix is linear.
    totals = [name for name in names
              if not any(name[:index] in present for index, char in enumerate(name) if char == "_")]
    sums = {}
    for device in totals:
        if any(matches(device, key) for key in skip):
            continue
        power = abs(plot["onoise_" + device]) ** 2
        for target, (keys, suffixes) in (split or {}).items():
            if any(matches(device, key) for key in keys):
                part = sum(abs(plot["onoise_" + device + suffix]) ** 2 for suffix in suffixes
                           if device + suffix in present)
                sums[target] = sums.get(target, 0.0) + part
                power = power - part
        group = next((name for name, keys in groups if any(matches(device, key) for key in keys)), "other")
        sums[group] = sums.get(group, 0.0) + power
    if not sums:
        raise MeasureError("the noise plot holds no per-device contributions")
    return sums
