from . import MeasureError


def break_node(netlist, cell, device, node, new_node, added):
    """The netlist with one terminal of one device in a subcircuit moved to a new node, and lines added to it.

    Only the instance line of `device` is changed, so every other device on `node` stays where it was. The
    subcircuit must exist once, the device must be in it once, and the node must be on the device exactly once.
    """
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise MeasureError(f"subcircuit {cell} found {len(starts)} times in the netlist")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].split()[:1]
                and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")

    hits = [index for index in range(start + 1, end) if lines[index].split()[:1]
            and lines[index].split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise MeasureError(f"device {device} found {len(hits)} times in subcircuit {cell}")
    line = lines[hits[0]]
    if hits[0] + 1 < end and lines[hits[0] + 1].startswith("+"):
        raise MeasureError(f"device {device} continues on another line, which is not handled")
    words = line.split()
    places = [index for index, word in enumerate(words[1:], 1) if word.lower() == node.lower()]
    if len(places) != 1:
        raise MeasureError(f"node {node} is on device {device} {len(places)} times")
    words[places[0]] = new_node
    lines[hits[0]] = " ".join(words)
    return "\n".join(lines[:end] + list(added) + lines[end:]) + "\n"
