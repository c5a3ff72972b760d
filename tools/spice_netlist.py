"""Read a hand-written ngspice netlist and flatten it down to the kit's devices.

Node and device names come out as ngspice prints them after its own flattening:
a node n inside instance xkk.xdbl is xkk.xdbl.n, a port takes its parent's node,
and 0 and gnd are ground. Kit subcircuits (sky130_fd_pr__*) are leaves.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
GROUND = "0"
GROUND_NAMES = {"0", "gnd"}
SEMICONDUCTOR_LETTERS = set("mqdjz")


class NetlistError(Exception):
    pass


@dataclass
class Line:
    text: str
    path: str
    number: int

    def where(self):
        return f"{self.path}:{self.number}"


@dataclass
class Subckt:
    name: str
    ports: list
    body: list
    source: Line


@dataclass
class Device:
    path: str
    model: str
    nodes: list
    source: Line


@dataclass
class Netlist:
    title: str = ""
    top: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)
    globals: set = field(default_factory=set)


# reading

def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = re.split(r"(?:^|\s)[;$]|//", text, maxsplit=1)[0]
    return text.rstrip()


def include_target(text):
    parts = text.split(None, 1)
    if len(parts) < 2:
        return None
    return parts[1].strip().strip("\"'")


def read_lines(path, root, has_title, stack=()):
    """Logical lines of a file, continuations joined and includes expanded."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist file not found: {path}")
    resolved = path.resolve()
    if resolved in stack:
        raise NetlistError(f"{path} includes itself")
    raw = path.read_text().splitlines()
    title = ""
    if has_title:
        if not raw:
            raise NetlistError(f"{path} is empty, a deck needs a title line")
        title, raw = raw[0], raw[1:]
    offset = 2 if has_title else 1

    joined = []
    for index, text in enumerate(raw):
        number = index + offset
        text = strip_comment(text)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1].text += " " + text.lstrip()[1:].strip()
            continue
        joined.append(Line(text.strip(), str(path), number))

    lines = []
    for line in joined:
        keyword = line.text.split()[0].lower()
        if keyword in (".include", ".inc"):
            target = include_target(line.text)
            if not target:
                raise NetlistError(f"{line.where()}: .include without a file")
            target_path = Path(target)
            if not target_path.is_absolute():
                target_path = Path(root) / target_path
            included, _ = read_lines(target_path, root, False, stack + (resolved,))
            lines.extend(included)
        elif keyword == ".end":
            if has_title:
                break
        else:
            lines.append(line)
    return lines, title


def split_tokens(text):
    """Whitespace tokens, keeping {expressions} and 'quotes' whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    tokens, current, depth, quote = [], "", 0, False
    for char in text:
        if char == "'" and depth == 0:
            quote = not quote
        elif not quote:
            if char == "{":
                depth += 1
            elif char == "}":
                depth -= 1
                if depth < 0:
                    raise NetlistError(f"unbalanced braces in: {text}")
        if char.isspace() and depth == 0 and not quote:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise NetlistError(f"unbalanced braces or quotes in: {text}")
    if current:
        tokens.append(current)
    return tokens


def is_parameter(token):
    return "=" in token or token == "params:"


def parse_netlist(lines, title=""):
    netlist = Netlist(title=title)
    current = None
    for line in lines:
        tokens = split_tokens(line.text.lower())
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{line.where()}: nested .subckt is not supported")
            if len(tokens) < 2:
                raise NetlistError(f"{line.where()}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if is_parameter(token):
                    break
                ports.append(token)
            current = Subckt(tokens[1], ports, [], line)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{line.where()}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise NetlistError(f"{line.where()}: .ends {tokens[1]} closes {current.name}")
            if current.name in netlist.subckts:
                raise NetlistError(f"{line.where()}: subcircuit {current.name} defined twice")
            netlist.subckts[current.name] = current
            current = None
        elif keyword == ".global":
            netlist.globals.update(tokens[1:])
        elif current is not None:
            current.body.append(line)
        else:
            netlist.top.append(line)
    if current is not None:
        raise NetlistError(f"{current.source.where()}: .subckt {current.name} has no .ends")
    return netlist


def read_netlist(path, root, has_title):
    lines, title = read_lines(path, root, has_title)
    return parse_netlist(lines, title)


# flattening

def instance_parts(line):
    """Name, nodes and subcircuit of an X line."""
    tokens = split_tokens(line.text.lower())
    positional = []
    for token in tokens[1:]:
        if is_parameter(token):
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{line.where()}: instance needs nodes and a subcircuit: {line.text}")
    return tokens[0], positional[:-1], positional[-1]


def node_name(local, prefix, ports, globals_):
    if local in GROUND_NAMES:
        return GROUND
    if local in ports:
        return ports[local]
    if not prefix or local in globals_:
        return local
    return f"{prefix}.{local}"


def flatten(netlist, cells=None):
    """Kit devices and the count of other elements, from the top level down.

    Subcircuits in cells replace copies of the same name in the deck, as the
    sign-off flow does with its own cells.
    """
    subckts = dict(netlist.subckts)
    if cells is not None:
        subckts.update(cells.subckts)
    globals_ = netlist.globals | (cells.globals if cells else set())
    devices = []
    others = []

    def walk(lines, prefix, ports, stack):
        for line in lines:
            first = line.text.split()[0].lower()
            if first.startswith("."):
                continue
            letter = first[0]
            if letter == "x":
                name, nodes, target = instance_parts(line)
                path = f"{prefix}.{name}" if prefix else name
                mapped = [node_name(node, prefix, ports, globals_) for node in nodes]
                if target.startswith(KIT_PREFIX):
                    devices.append(Device(path, target, mapped, line))
                    continue
                if target not in subckts:
                    raise NetlistError(f"{line.where()}: subcircuit {target} is not defined")
                if target in stack:
                    raise NetlistError(f"{line.where()}: subcircuit {target} instantiates itself")
                child = subckts[target]
                if len(nodes) != len(child.ports):
                    raise NetlistError(
                        f"{line.where()}: {name} gives {len(nodes)} nodes to {target}, "
                        f"which has {len(child.ports)} ports")
                walk(child.body, path, dict(zip(child.ports, mapped)), stack + (target,))
            elif letter in SEMICONDUCTOR_LETTERS:
                raise NetlistError(
                    f"{line.where()}: {first} is a primitive semiconductor, not a kit device, "
                    "so it cannot be rated")
            else:
                others.append(f"{prefix}.{first}" if prefix else first)

    walk(netlist.top, "", {}, ())
    return devices, others
