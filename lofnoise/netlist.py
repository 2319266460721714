import re
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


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
