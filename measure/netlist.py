import re
from pathlib import Path


class NetlistError(Exception):
    pass


def read_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and .include read in."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    joined = []
    for raw in path.read_text(errors="replace").split("\n"):
        line = re.sub(r"\s(\$|;).*$|^;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    lines = []
    for line in joined:
        match = re.match(r"""(?i)\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if match:
            name = Path(match[1])
            lines += read_lines(name if name.is_absolute() else path.parent / name, seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (ports, [instance lines])}, names in lower case. As in ngspice, the first
    definition of a name is kept and a later one is read but dropped, so an extracted cell
    included ahead of the schematic stands for it."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            if len(words) < 2:
                raise NetlistError(f"'{line}': .subckt without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if current in found:
                found[f"{current} (repeated)"] = (ports, [])
                current = f"{current} (repeated)"
            else:
                found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xqmrcdl":
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return {name: value for name, value in found.items() if not name.endswith(" (repeated)")}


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
