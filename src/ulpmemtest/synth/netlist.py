"""Reader for the hand-written CDL of one cell."""

import re
from dataclasses import dataclass, field

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: int  # nm
    length: int  # nm
    mult: int = 1

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: str = ""
    directions: dict = field(default_factory=dict)


def _nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    value_um = float(match.group(1)) * SCALE[match.group(2)]
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % 5:
        raise NetlistError(f"{where}: '{text}' is not on the 5 nm grid")
    return nm


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            lines.append((number, line))
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_cdl(path, cell=None):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from error
    subckts = {}
    current = None
    for number, line in _logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: malformed .SUBCKT line")
            current = Subckt(words[1], words[2:], path=str(path))
        elif head == "*.pininfo":
            if current is None:
                raise NetlistError(f"{where}: *.PININFO outside a .SUBCKT")
            for word in words[1:]:
                port, _, direction = word.partition(":")
                if port not in current.ports or direction not in DIRECTIONS:
                    raise NetlistError(f"{where}: cannot read pin information '{word}'")
                current.directions[port] = DIRECTIONS[direction]
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head[0] == "m":
            if current is None:
                raise NetlistError(f"{where}: device outside a .SUBCKT")
            current.devices.append(_device(words, where))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if cell is None:
        if len(subckts) != 1:
            raise NetlistError(f"{path}: expected one .SUBCKT, found {len(subckts)}")
        return next(iter(subckts.values()))
    if cell not in subckts:
        raise NetlistError(f"{path}: no .SUBCKT {cell}")
    return subckts[cell]


def _device(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs name, four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown device model '{model}' (known: {', '.join(sorted(MODELS))})")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: cannot read parameter '{word}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    unknown = set(params) - {"w", "l", "m", "ng", "nf"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameter {', '.join(sorted(unknown))}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"{where}: W and L are required")
    mult = 1
    for key in ("m", "ng", "nf"):
        if key in params:
            if not params[key].isdigit() or int(params[key]) < 1:
                raise NetlistError(f"{where}: {key} must be a positive integer")
            if key == "m":
                mult = int(params[key])
            elif int(params[key]) != 1:
                raise NetlistError(f"{where}: give fingers as separate devices or m, not {key}")
    return Device(name, drain, gate, source, bulk, model, _nm(params["w"], where), _nm(params["l"], where), mult)
