import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


WIDTH_TOLERANCE = 0.01  # fingers found against the schematic device
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


class NetlistError(Exception):
    pass


def spice_number(text, what):
    match = NUMBER.match(text.strip())
    if match is None:
        raise NetlistError(f"{what} = {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise NetlistError(f"can't read {what} {path}: {error.strerror}") from None


def logical_lines(path, what, followed=None):
    """Lines of a SPICE file with continuations joined, comments dropped and includes followed."""
    path = Path(path)
    followed = set() if followed is None else followed
    if path.resolve() in followed:
        raise NetlistError(f"{path} includes itself")
    followed.add(path.resolve())

    joined = []
    for number, raw in enumerate(read_text(path, what).splitlines(), start=1):
        line = re.split(r"\s;|^;|\s\$\s|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
            continue
        joined.append((f"{path}:{number}", stripped))

    lines = []
    for where, line in joined:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise NetlistError(f"{where}: unparsed include {line!r}")
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                beside = path.parent / target
                target = beside if beside.exists() else target
            lines.extend(logical_lines(target, "included file", followed))
        else:
            lines.append((where, line))
    return lines


def subcircuit(lines, name):
    """Body lines of the one subcircuit of that name."""
    found = []
    inside = None
    for where, line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside is not None:
                raise NetlistError(f"{where}: .subckt inside another subcircuit")
            if len(words) < 2:
                raise NetlistError(f"{where}: unparsed .subckt line")
            inside = words[1]
            if inside == name:
                found.append([])
        elif words[0] == ".ends":
            inside = None
        elif inside == name:
            found[-1].append((where, line))
    if not found:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    if len(found) > 1:
        raise NetlistError(f"the netlist defines {name} {len(found)} times")
    return found[0]


def instance(where, line):
    """Nodes, model and parameters of one subcircuit instance line (the model is the last word
    before the parameters)."""
    words = line.split()[1:]
    positional = []
    parameters = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise NetlistError(f"{where}: unparsed parameter {word!r} (write name=value without spaces)")
            parameters[name.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: unparsed word {word!r} after the parameters")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{where}: an instance with no nodes or no model")
    return [node.lower() for node in positional[:-1]], positional[-1].lower(), parameters


# DEVICES

def mos_instances(body):
    """(name, drain, gate, source, bulk, model, parameters) of each kit MOS in a subcircuit body."""
    found = []
    for where, line in body:
        if not line.lower().startswith("x"):
            continue
        nodes, model, parameters = instance(where, line)
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{where}: a {model} with {len(nodes)} nodes")
            found.append((line.split()[0].lower(), *nodes, model, parameters, where))
    return found


def terminal_key(drain, gate, source, bulk, model):
    # drain and source swap freely between fingers, so they are kept as a pair
    return model, gate, frozenset((drain, source)), bulk


def block_instances(top_file, top):
    """Cell name -> its instance name in the macro."""
    names = {}
    for where, line in subcircuit(logical_lines(top_file, "macro netlist"), top):
        if line.lower().startswith("x"):
            _, model, _ = instance(where, line)
            if model in names:
                raise NetlistError(f"{where}: {top} holds {model} twice")
            names[model] = line.split()[0].lower()
    return names


def device_fingers(devices_by_cell, schematic_dir, netlist, top_file, top):
    """(block, device) -> ngspice names of its fingers in the run's netlist, with the macro at xdut as
    every bench places it.

    The extracted core names its fingers X0, X1 and on, so each schematic device is found by its
    model and terminal nets, and every finger of it is probed.
    """
    run_lines = logical_lines(netlist, "run netlist")
    blocks = block_instances(top_file, top)
    found = {}
    for cell, devices in devices_by_cell.items():
        if cell not in blocks:
            raise NetlistError(f"{top} holds no {cell}")
        schematic = {item[0]: item for item in mos_instances(subcircuit(logical_lines(
            schematic_dir / f"{cell}.spice", "schematic"), cell))}
        keys = {}
        for device in devices:
            if device not in schematic:
                raise NetlistError(f"the {cell} schematic has no {device}")
            name, drain, gate, source, bulk, model, parameters, where = schematic[device]
            key = terminal_key(drain, gate, source, bulk, model)
            if key in keys:
                raise NetlistError(f"{where}: {device} and {keys[key]} share their nets, so their fingers can't be told apart")
            keys[key] = device

        fingers = {device: [] for device in devices}
        widths = {device: 0.0 for device in devices}
        for name, drain, gate, source, bulk, model, parameters, where in mos_instances(subcircuit(run_lines, cell)):
            device = keys.get(terminal_key(drain, gate, source, bulk, model))
            if device is None:
                continue
            multiplier = spice_number(parameters.get("m", "1"), f"{where}: m")
            fingers[device].append(f"m.xdut.{blocks[cell]}.{name}.m{model}")
            widths[device] += multiplier * spice_number(parameters["w"], f"{where}: w")

        for device in devices:
            drawn = schematic[device][6]
            expected = spice_number(drawn.get("m", "1"), "m") * spice_number(drawn["w"], f"{device} w")
            if not fingers[device]:
                raise NetlistError(f"the run's {cell} has no finger of {device}")
            if abs(widths[device] - expected) > WIDTH_TOLERANCE * expected:
                raise NetlistError(f"the fingers of {device} in the run's {cell} add up to w = {widths[device]:.4g}, "
                                    f"the schematic's {device} to {expected:.4g}")
            found[(cell, device)] = fingers[device]
    return found
