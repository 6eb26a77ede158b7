"""Transistor placement with z3: slot and orientation of every finger."""

from dataclasses import dataclass

import z3

from . import template
from .netlist import NetlistError
from .solvers import SolveError, z3_lex_minimize, z3_solver

POWER = ("VDD", "VSS")


@dataclass
class Finger:
    name: str
    device: str
    kind: str  # n or p
    drain: str
    gate: str
    source: str
    width: int


@dataclass
class Placed:
    finger: Finger
    slot: int
    flipped: bool  # drain on the left

    @property
    def left(self):
        return self.finger.drain if self.flipped else self.finger.source

    @property
    def right(self):
        return self.finger.source if self.flipped else self.finger.drain


@dataclass
class Placement:
    slots: int
    placed: list
    stats: object


def fingers_of(subckt):
    fingers = []
    for device in subckt.devices:
        bulk = "VDD" if device.kind == "p" else "VSS"
        if device.bulk != bulk:
            raise NetlistError(f"{subckt.path}: {device.name} bulk must be {bulk}")
        limit = template.MAX_FINGER[device.kind]
        count = -(-device.width // limit)
        width = device.width // count
        if width * count != device.width or width % 5:
            raise NetlistError(f"{subckt.path}: {device.name} W cannot be split into {count} equal fingers on the 5 nm grid")
        if device.length != template.GATE_LENGTH:
            raise NetlistError(f"{subckt.path}: {device.name} L must be {template.GATE_LENGTH / 1000} um")
        min_width = template.CONT + 2 * template.ACTIV_ENCLOSURE
        if width < min_width:
            raise NetlistError(f"{subckt.path}: {device.name} W is below {min_width / 1000} um")
        total = count * device.mult
        for index in range(total):
            name = device.name if total == 1 else f"{device.name}_{index}"
            fingers.append(Finger(name, device.name, device.kind, device.drain, device.gate, device.source, width))
    return sorted(fingers, key=lambda finger: finger.name)


def interchangeable(fingers):
    uses = {}
    for finger in fingers:
        for net in (finger.drain, finger.gate, finger.source):
            uses[net] = uses.get(net, 0) + 1
    groups = {}
    for finger in fingers:
        lone_gate = uses[finger.gate] == 1
        key = (finger.kind, finger.width, tuple(sorted((finger.source, finger.drain))), None if lone_gate else finger.device)
        groups.setdefault(key, []).append(finger)
    return [sorted(group, key=lambda f: f.name) for group in groups.values() if len(group) > 1]


def place(cell, subckt, budget, max_sites=None):
    fingers = fingers_of(subckt)
    rows = {kind: [f for f in fingers if f.kind == kind] for kind in "np"}
    least = max(len(rows["n"]), len(rows["p"]), 1)
    most = 2 * len(fingers) + 1
    if max_sites is not None:
        while most > 0 and template.sites_for_slots(most) > max_sites:
            most -= 1
    context = z3.Context()
    solver = z3_solver(context)
    slot = {f.name: z3.Int(f"slot_{f.name}", context) for f in fingers}
    flip = {f.name: z3.Bool(f"flip_{f.name}", context) for f in fingers}
    slots = z3.Int("slots", context)
    zero = z3.IntVal(0, context)
    for finger in fingers:
        solver.add(slot[finger.name] >= 0, slot[finger.name] + 1 <= slots)
    solver.add(slots <= most)

    # DIFFUSION SHARING
    def side_net(finger, side, flipped):
        if side == "left":
            return finger.drain if flipped else finger.source
        return finger.source if flipped else finger.drain

    for row in rows.values():
        for index, first in enumerate(row):
            for second in row[index + 1:]:
                a, b = slot[first.name], slot[second.name]
                solver.add(a != b)
                for left, right in ((first, second), (second, first)):
                    shared = [z3.And(flip[left.name] == fl, flip[right.name] == fr)
                              for fl in (False, True) for fr in (False, True)
                              if side_net(left, "right", fl) == side_net(right, "left", fr)]
                    solver.add(z3.Implies(slot[right.name] == slot[left.name] + 1, z3.Or(shared) if shared else z3.BoolVal(False, context)))

    # GATE COLUMNS
    misaligned = []
    for p_finger in rows["p"]:
        for n_finger in rows["n"]:
            if p_finger.gate != n_finger.gate:
                solver.add(slot[p_finger.name] != slot[n_finger.name])
            else:
                misaligned.append(z3.If(slot[p_finger.name] != slot[n_finger.name], 1, 0))

    # NET SPANS
    columns = {}
    for finger in fingers:
        s, f = slot[finger.name], flip[finger.name]
        columns.setdefault(finger.gate, []).append(2 * s + 1)
        columns.setdefault(finger.source, []).append(2 * s + z3.If(f, 2, 0))
        columns.setdefault(finger.drain, []).append(2 * s + z3.If(f, 0, 2))
    spans = []
    for net in sorted(columns):
        if net in POWER:
            continue
        low, high = z3.Int(f"low_{net}", context), z3.Int(f"high_{net}", context)
        for column in columns[net]:
            solver.add(low <= column, column <= high)
        spans.append(high - low)

    # INTERCHANGEABLE FINGERS
    # Fingers that differ only in a gate net used nowhere else can swap
    # slots at equal cost; ordering them by name keeps the search small and
    # picks the same layout as the last objective would.
    for group in interchangeable(fingers):
        for first, second in zip(group, group[1:]):
            solver.add(slot[first.name] < slot[second.name])

    objectives = [
        ("slots", slots, least),
        ("misaligned gates", z3.Sum(misaligned) if misaligned else zero, 0),
        ("net span", z3.Sum(spans) if spans else zero, 0),
    ]
    objectives += [(f"order {f.name}", 2 * slot[f.name] + z3.If(flip[f.name], 1, 0), 0) for f in fingers]
    model, stats = z3_lex_minimize(solver, objectives, budget.placement_rlimit, cell, "placement")
    placed = [Placed(f, model.eval(slot[f.name]).as_long(), z3.is_true(model.eval(flip[f.name], model_completion=True)))
              for f in fingers]
    return Placement(model.eval(slots).as_long(), placed, stats)
