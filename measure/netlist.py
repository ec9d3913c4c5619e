import re
from pathlib import Path


class NetlistError(Exception):
    pass


def _statements(text, where):
    """(first line, last line, statement) of each statement in SPICE text, lines counted from 0,
    with continuations joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.split("\n")):
        line = re.sub(r"\s(\$|;).*$|^;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{where}: continuation line with nothing before it")
            first, _, statement = found[-1]
            found[-1] = (first, number, f"{statement} {line[1:].strip()}")
        else:
            found.append((number, number, line.strip()))
    return found


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return path, [statement for _, _, statement in _statements(path.read_text(errors="replace"), path)]


def _include(line):
    match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
    return Path(match[1]) if match else None


def read_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and .include read in."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.is_file() and path.resolve() in seen:
        return []
    path, statements = _read(path)
    seen.add(path.resolve())
    lines = []
    for line in statements:
        name = _include(line)
        if name is None:
            lines.append(line)
        else:
            lines += read_lines(name if name.is_absolute() else path.parent / name, seen)
    return lines


def read_own_lines(path):
    """Lines of one SPICE file as read_lines gives them, with its .include lines left out. A
    bench reads its top cell so, since the netlist that it is given stands for those includes."""
    _, statements = _read(path)
    return [line for line in statements if _include(line) is None]


def _blocks(lines, where=None):
    """(name in lower case, index of the .subckt line, index of its .ends line) of every
    definition. A name defined twice fails, because ngspice keeps the first definition and
    other tools the last, so which one a reader means is never clear."""
    at = f"{where}: " if where else ""
    found, start = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{at}'{line}': .subckt without a name")
            if start is not None:
                raise NetlistError(f"{at}nested .subckt {words[1]} inside {lines[start].split()[1]}")
            start = index
        elif keyword == ".ends":
            if start is None:
                raise NetlistError(f"{at}.ends without .subckt")
            name = lines[start].split()[1].lower()
            if name in found:
                raise NetlistError(f"{at}.subckt {name} is defined twice")
            found[name] = (start, index)
            start = None
    if start is not None:
        raise NetlistError(f"{at}.subckt {lines[start].split()[1]} has no .ends")
    return [(name, first, last) for name, (first, last) in found.items()]


def subcircuits(lines):
    """{name: (ports, [instance lines])}, names in lower case. A name defined twice fails."""
    found = {}
    for name, first, last in _blocks(lines):
        words = lines[first].split()
        ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
        body = [line for line in lines[first + 1:last] if line.split()[0][0].lower() in "xqmrcdl"]
        found[name] = (ports, body)
    return found


def locate(text, name, where="text"):
    """(.subckt statement, first body line, .ends line) of subcircuit `name` in SPICE text, lines
    counted from 0, so that the body can be copied line for line. A name that is missing or
    defined twice fails."""
    statements = _statements(text, where)
    lines = [statement for _, _, statement in statements]
    for found, first, last in _blocks(lines, where):
        if found == name.lower():
            return lines[first], statements[first][1] + 1, statements[last][0]
    raise NetlistError(f"{where}: no .subckt {name}")


def _instance(line):
    words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
    if len(words) < 3:
        raise NetlistError(f"'{line}': an instance needs nodes and a subcircuit")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(definitions, top, nodes, prefix, kind):
    """(instance path, {port: flat node}) of every instance of the kit subcircuit `kind` under `top`."""
    if top not in definitions:
        raise NetlistError(f"no .subckt {top}")
    ports, body = definitions[top]
    if len(nodes) != len(ports):
        raise NetlistError(f"{prefix or top}: {len(nodes)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, nodes))
    found = []
    for line in body:
        if line[0].lower() != "x":
            continue
        name, connections, cell = _instance(line)
        flat = [mapping.get(node, node if node in ("0", "gnd") else f"{prefix}{node}") for node in connections]
        path = f"{prefix}{name}"
        if cell == kind:
            found.append((path, flat))
        elif cell in definitions:
            found += devices(definitions, cell, flat, f"{path}.", kind)
    return found
