"""Lumped net capacitances of a routed block from its SPEF."""

import re
from pathlib import Path


class SpefError(Exception):
    pass


def read_spef(path):
    """Total capacitance of each net in F."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit:
        raise SpefError(f"{path}: no *C_UNIT")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12}.get(unit.group(2).upper(), 0.0)
    if not scale:
        raise SpefError(f"{path}: unknown capacitance unit {unit.group(2)}")
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)$", text[:text.find("*D_NET")], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+\*?(\S+)\s+(\S+)", text, re.M):
        caps[names.get(key, key).replace("\\", "")] = float(value) * scale
    if not caps:
        raise SpefError(f"{path}: no *D_NET")
    return caps
