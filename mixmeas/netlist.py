from pathlib import Path

from . import MeasureError

NPN_MODELS = ("npn13g2",)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.strip().lower() for line in lines]


def read_deck(path, depth=0):
    """The deck's text with its .include files read in, relative paths taken from the including file."""
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    parts = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(" ".join(words[1:]).strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            parts.append(read_deck(target, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def parse_subcircuits(text):
    """Return ({name: (ports, body lines)}, top-level lines)."""
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def _instance(line):
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def npn_devices(deck, top):
    """Every npn under the top-level instance `top`: a list of (path, collector net, emitter net).

    Nets are flattened as ngspice names them (xdut.xanalog.c1), and the ground is None.
    """
    path = Path(deck)
    subcircuits, lines = parse_subcircuits(read_deck(path))
    top = top.lower()
    found = [line for line in lines if line.split()[0] == top]
    if not found:
        raise MeasureError(f"{path}: no top-level instance {top}")
    devices = []

    def walk(line, prefix, mapping):
        name, nets, model = _instance(line)
        nets = [mapping(net) for net in nets]
        full = prefix + name
        if model in NPN_MODELS:
            if len(nets) < 3:
                raise MeasureError(f"npn {full} has fewer than three nets")
            devices.append((full, nets[0], nets[2]))
            return
        if model not in subcircuits:
            return
        ports, body = subcircuits[model]
        if len(ports) != len(nets):
            raise MeasureError(f"{full}: {len(nets)} nets for the {len(ports)} ports of {model}")
        local = dict(zip(ports, nets))

        def inner(net, local=local, full=full):
            if net in local:
                return local[net]
            if net in ("0", "gnd!"):
                return None
            return f"{full}.{net}"

        for child in body:
            if child.startswith("x"):
                walk(child, full + ".", inner)

    walk(found[0], "", lambda net: None if net == "0" else net)
    if not devices:
        raise MeasureError(f"{path}: no npn under {top}")
    return devices


def vce_columns(devices):
    """Unique (collector, emitter) column pairs, with one device named for each."""
    pairs = {}
    for name, collector, emitter in devices:
        if collector is None:
            raise MeasureError(f"npn {name} has its collector on ground")
        key = (f"v({collector})", None if emitter is None else f"v({emitter})")
        pairs.setdefault(key, name)
    return [(name, collector, emitter) for (collector, emitter), name in pairs.items()]


def npn_by_base(text, cell):
    """The npn instances of one subcircuit, lowercased and grouped by the net on their base."""
    subcircuits, _ = parse_subcircuits(text)
    if cell.lower() not in subcircuits:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    groups = {}
    for line in subcircuits[cell.lower()][1]:
        name, nets, model = _instance(line)
        if model in NPN_MODELS:
            if len(nets) < 3:
                raise MeasureError(f"npn {name} has fewer than three nets")
            groups.setdefault(nets[1], []).append(name)
    if not groups:
        raise MeasureError(f"subcircuit {cell} holds no npn")
    return groups
