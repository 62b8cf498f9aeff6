# SPICE subcircuit reading

import re
from dataclasses import dataclass


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    parameters: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r"\s\$|;", raw)[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    found = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if found is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            found = index
    if found is None:
        raise NetlistError(f"no subcircuit {name}")
    header = [word for word in lines[found].split()[2:] if "=" not in word]
    body = []
    for line in lines[found + 1:]:
        if line.split()[0].lower() == ".ends":
            return header, body
        if line.split()[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {name} holds a nested .subckt")
        body.append(line)
    raise NetlistError(f"subcircuit {name} has no .ends")


def instances(text, name):
    """Subcircuit instances (X lines) of one subcircuit, with their nodes and cell."""
    ports, body = subckt(text, name)
    found = []
    for line in body:
        if not line[0] in "xX":
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        parameters = " ".join(word for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise NetlistError(f"{name}: instance line {line!r} names no cell")
        found.append(Instance(words[0], tuple(positional[:-1]), positional[-1], parameters))
    return found


def nets(body):
    found = set()
    for line in body:
        if line[0] in ".*":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        found.update(words)
    return found


def probed(text, name, extra_ports, new_name):
    """The subcircuit again under a new name, with inner nets brought out as ports."""
    ports, body = subckt(text, name)
    inner = nets(body)
    missing = [port for port in extra_ports if port not in inner]
    if missing:
        raise NetlistError(f"{name} has no inner net {', '.join(missing)}")
    clash = [port for port in extra_ports if port in ports]
    if clash:
        raise NetlistError(f"{name} already has port {', '.join(clash)}")
    return "\n".join([f".subckt {new_name} {' '.join(list(ports) + list(extra_ports))}",
                      *body, f".ends {new_name}"]) + "\n", list(ports) + list(extra_ports)


PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def parameters(text):
    return dict(PARAMETER.findall(text))
