"""Block netlist reader"""

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

# terminals of each kit device the builder can draw
MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
RESISTOR_MODELS = {
    "sky130_fd_pr__res_xhigh_po_0p35": 0.35,
    "sky130_fd_pr__res_xhigh_po_0p69": 0.69,
    "sky130_fd_pr__res_xhigh_po_1p41": 1.41,
    "sky130_fd_pr__res_high_po_0p35": 0.35,
    "sky130_fd_pr__res_high_po_0p69": 0.69,
    "sky130_fd_pr__res_high_po_1p41": 1.41,
}
MOS_TERMINALS = ("d", "g", "s", "b")
RESISTOR_TERMINALS = ("p", "n", "b")

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    kind: str  # n, p or r
    nets: dict
    w: float
    l: float
    nf: int
    params: dict = field(default_factory=dict)


@dataclass
class Block:
    name: str
    ports: list
    devices: dict
    path: str = ""

    def nets(self):
        names = []
        for device in self.devices.values():
            for net in device.nets.values():
                if net not in names:
                    names.append(net)
        return names


def number(text, what):
    """Read a plain number (no unit suffix, no expression)."""
    value = text.strip().strip("'\"{}")
    if not NUMBER.match(value):
        raise NetlistError(f"can't read {what} = {text!r}")
    return float(value)


def logical_lines(text, path):
    """Join + continuations and drop comments and blank lines."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number_, stripped))
    return lines


def split(line, where):
    """Split a device line, keeping quoted expressions whole."""
    lexer = shlex.shlex(line, posix=True)
    lexer.whitespace_split = True
    lexer.commenters = ""
    lexer.quotes = "'\""
    try:
        words = list(lexer)
    except ValueError as error:
        raise NetlistError(f"{where}: {error}") from error
    # put name=value back together where a quote split them
    joined = []
    for word in words:
        if word.startswith("=") and joined:
            joined[-1] += word
        elif joined and joined[-1].endswith("="):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def read_device(words, where):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: can't read parameter {word!r}")
            params[key.lower()] = value
    if len(positional) < 2:
        raise NetlistError(f"{where}: can't read device line of {name}")
    model = positional[-1]
    nodes = positional[:-1]
    if model in MOS_MODELS:
        terminals, kind = MOS_TERMINALS, MOS_MODELS[model]
    elif model in RESISTOR_MODELS:
        terminals, kind = RESISTOR_TERMINALS, "r"
    elif model.startswith("sky130_fd_pr__"):
        raise NetlistError(f"{where}: kit device {model} is not one the builder draws")
    else:
        raise NetlistError(f"{where}: model {model} of {name} is not of the sky130 kit")
    if len(nodes) != len(terminals):
        raise NetlistError(f"{where}: {name} has {len(nodes)} nets, {model} needs {len(terminals)}")
    for key in ("l",) + (("w",) if kind != "r" else ()):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key.upper()}")
    length = number(params["l"], f"{name} L")
    width = number(params["w"], f"{name} W") if kind != "r" else RESISTOR_MODELS[model]
    fingers = number(params.get("nf", "1"), f"{name} nf")
    for key in ("m", "mult"):
        if key in params and number(params[key], f"{name} {key}") != 1:
            raise NetlistError(f"{where}: {name} has {key}={params[key]}; draw each device as its own instance")
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{where}: {name} has nf={params.get('nf')}")
    if width <= 0 or length <= 0:
        raise NetlistError(f"{where}: {name} has W={width} L={length}")
    return Device(name, model, kind, dict(zip(terminals, nodes)), width, length, int(fingers), params)


def read(path, subcircuit=None):
    """Read one subcircuit of an xschem SPICE netlist.

    Returns a Block with the ports in order and the devices by instance name.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    lines = logical_lines(path.read_text(), path)
    inside = None
    block = None
    for number_, line in lines:
        where = f"{path}:{number_}"
        words = line.split()
        keyword = words[0].lower()
        if inside is None:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                if subcircuit is None or words[1] == subcircuit:
                    ports = [word for word in words[2:] if "=" not in word]
                    block = Block(words[1], ports, {}, str(path))
                    inside = words[1]
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            device = read_device(split(line, where), where)
            if device.name in block.devices:
                raise NetlistError(f"{where}: {device.name} appears twice")
            block.devices[device.name] = device
            continue
        raise NetlistError(f"{where}: can't read line {line!r}")
    else:
        if inside is not None:
            raise NetlistError(f"{path}: subcircuit {inside} has no .ends")
    if block is None:
        wanted = subcircuit or "any"
        raise NetlistError(f"{path}: no subcircuit ({wanted}) found")
    if not block.devices:
        raise NetlistError(f"{path}: subcircuit {block.name} has no devices")
    return block
