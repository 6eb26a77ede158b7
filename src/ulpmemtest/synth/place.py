"""Transistor placement with z3: slot and orientation of every finger."""

from dataclasses import dataclass

import z3

from . import template
from .netlist import NetlistError
from .solvers import PseudoBoolean, SEED, z3_lex_minimize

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
    length: int = template.GATE_LENGTH

    @property
    def span(self):
        return template.gate_span(self.length)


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

    @property
    def left_column(self):
        return 2 * self.slot

    @property
    def right_column(self):
        return 2 * (self.slot + self.finger.span)

    @property
    def gate_column(self):
        return 2 * self.slot + self.finger.span


@dataclass
class Placement:
    slots: int
    placed: list
    stats: object


@dataclass(frozen=True)
class Cut:
    """A placement no route exists for: these fingers at these slots, this many slots wide.

    flip is None where the finger's orientation moves none of the nets
    that could not be routed.
    """
    slots: int
    fingers: tuple  # (name, slot, flip or None)


def cut_of(placement, nets):
    """The cut that names every finger with a terminal on one of nets."""
    nets = set(nets)
    fingers = []
    for item in placement.placed:
        finger = item.finger
        sides = {finger.source, finger.drain} & nets
        if not sides and finger.gate not in nets:
            continue
        flip = item.flipped if sides and finger.source != finger.drain else None
        fingers.append((finger.name, item.slot, flip))
    return Cut(placement.slots, tuple(sorted(fingers)))


def fold(device, path):
    """Least count of equal fingers that fits the band, on the 5 nm grid."""
    limit = template.MAX_FINGER[device.kind]
    least = template.CONT + 2 * template.ACTIV_ENCLOSURE
    if device.width < least:
        raise NetlistError(f"{path}: {device.name} W is below {least / 1000} um")
    count = -(-device.width // limit)
    while device.width // count >= least:
        if device.width % count == 0 and (device.width // count) % 5 == 0:
            return count, device.width // count
        count += 1
    raise NetlistError(f"{path}: {device.name} W of {device.width / 1000} um cannot be split into equal fingers "
                       f"of at most {limit / 1000} um on the 5 nm grid")


def fingers_of(subckt):
    fingers = []
    for device in subckt.devices:
        bulk = "VDD" if device.kind == "p" else "VSS"
        if device.bulk != bulk:
            raise NetlistError(f"{subckt.path}: {device.name} bulk must be {bulk}")
        if device.length < template.GATE_LENGTH:
            raise NetlistError(f"{subckt.path}: {device.name} L is below {template.GATE_LENGTH / 1000} um")
        count, width = fold(device, subckt.path)
        total = count * device.mult
        for index in range(total):
            name = device.name if total == 1 else f"{device.name}_{index}"
            fingers.append(Finger(name, device.name, device.kind, device.drain, device.gate, device.source, width,
                                  device.length))
    return sorted(fingers, key=lambda finger: finger.name)


def interchangeable(fingers):
    uses = {}
    for finger in fingers:
        for net in (finger.drain, finger.gate, finger.source):
            uses[net] = uses.get(net, 0) + 1
    groups = {}
    for finger in fingers:
        lone_gate = uses[finger.gate] == 1
        key = (finger.kind, finger.width, finger.length, tuple(sorted((finger.source, finger.drain))),
               None if lone_gate else finger.device)
        groups.setdefault(key, []).append(finger)
    return [sorted(group, key=lambda f: f.name) for group in groups.values() if len(group) > 1]


def least_slots(fingers):
    """Width bound of each row: its gate spans plus one gap between trails.

    The diffusion of a row is a multigraph with nets as nodes and fingers as
    edges. A component with 2t odd nodes needs max(1, t) trails, and two
    trails side by side need an empty slot between them.
    """
    best = 1
    for kind in "np":
        row = [f for f in fingers if f.kind == kind]
        if not row:
            continue
        parent = {}

        def root(net):
            while parent.setdefault(net, net) != net:
                net = parent[net]
            return net

        degree = {}
        for finger in row:
            for net in (finger.source, finger.drain):
                degree[net] = degree.get(net, 0) + 1
            parent[root(finger.source)] = root(finger.drain)
        odd = {}
        for net, count in degree.items():
            odd[root(net)] = odd.get(root(net), 0) + count % 2
        trails = sum(max(1, count // 2) for count in odd.values())
        best = max(best, sum(f.span for f in row) + trails - 1)
    return best


class Model:
    """Slots, orientations and the rules that bind them, for a given width."""

    def __init__(self, fingers, most, cuts=()):
        self.fingers, self.most = fingers, most
        rows = {kind: [f for f in fingers if f.kind == kind] for kind in "np"}
        context = self.context = z3.Context()
        solver = self.solver = z3.SolverFor("QF_FD", ctx=context)
        solver.set("random_seed", SEED)
        false = z3.BoolVal(False, context)
        bool_ = lambda name: z3.Bool(name, context)

        # SLOTS AND WIDTH
        start = self.start = {f.name: [bool_(f"start_{f.name}_{s}") for s in range(max(0, most - f.span + 1))]
                              for f in fingers}
        flip = self.flip = {f.name: bool_(f"flip_{f.name}") for f in fingers}
        used = self.used = [bool_(f"used_{t}") for t in range(most)]
        for t in range(1, most):
            solver.add(z3.Implies(used[t], used[t - 1]))
        for finger in fingers:
            options = start[finger.name]
            solver.add(z3.PbEq([(var, 1) for var in options], 1) if options else false)
            for s, var in enumerate(options):
                solver.add(z3.Implies(var, used[s + finger.span - 1]))
        for row in rows.values():
            for t in range(most):
                covering = [start[f.name][s] for f in row for s in range(max(0, t - f.span + 1), t + 1)
                            if s < len(start[f.name])]
                if len(covering) > 1:
                    solver.add(z3.PbLe([(var, 1) for var in covering], 1))

        # DIFFUSION SHARING
        for row in rows.values():
            for left in row:
                for right in row:
                    if left is right:
                        continue
                    shared = [(fl, fr) for fl in (False, True) for fr in (False, True)
                              if side_net(left, "right", fl) == side_net(right, "left", fr)]
                    pairs = [(a, start[right.name][s + left.span]) for s, a in enumerate(start[left.name])
                             if s + left.span < len(start[right.name])]
                    if not shared:
                        for a, b in pairs:
                            solver.add(z3.Or(z3.Not(a), z3.Not(b)))
                        continue
                    beside = bool_(f"beside_{left.name}_{right.name}")
                    for a, b in pairs:
                        solver.add(z3.Or(z3.Not(a), z3.Not(b), beside))
                    solver.add(z3.Implies(beside, z3.Or([z3.And(flip[left.name] == fl, flip[right.name] == fr)
                                                         for fl, fr in shared])))

        # GATE COLUMNS
        # A gate pad sits on its gate column between the rows. Another row's
        # gate inside a finger's span would crowd its poly, so only a gate of
        # the same net on the very same column is allowed there.
        at_column = {}
        for p_finger in rows["p"]:
            for n_finger in rows["n"]:
                same = p_finger.gate == n_finger.gate
                for s, a in enumerate(start[p_finger.name]):
                    for t in range(max(0, s - n_finger.span), min(len(start[n_finger.name]), s + p_finger.span + 1)):
                        b = start[n_finger.name][t]
                        p_column, n_column = gate_column(p_finger, s), gate_column(n_finger, t)
                        if same and p_column == n_column:
                            for var, kind in ((a, "p"), (b, "n")):
                                at_column.setdefault((p_finger.gate, p_column, kind), set()).add(var)
                        elif inside(p_finger, s, n_column) or inside(n_finger, t, p_column):
                            solver.add(z3.Or(z3.Not(a), z3.Not(b)))

        # ALIGNMENT
        # Each column where a P and an N gate of one net meet lines up one pair
        # of that net, so the misaligned pairs are all pairs less these columns.
        pairs = {}
        for p_finger in rows["p"]:
            for n_finger in rows["n"]:
                if p_finger.gate == n_finger.gate:
                    pairs[p_finger.gate] = pairs.get(p_finger.gate, 0) + 1
        self.lined = []
        for (net, column, kind), variables in sorted(at_column.items(), key=lambda item: item[0]):
            if kind != "p" or (net, column, "n") not in at_column:
                continue
            lined = bool_(f"lined_{net}_{column}")
            solver.add(z3.Or([z3.Not(lined)] + sorted(variables, key=str)))
            solver.add(z3.Or([z3.Not(lined)] + sorted(at_column[net, column, "n"], key=str)))
            self.lined.append(lined)
        self.pairs = sum(pairs.values())
        self.least_misaligned = 0
        for net, count in pairs.items():
            p_count = sum(1 for f in rows["p"] if f.gate == net)
            n_count = sum(1 for f in rows["n"] if f.gate == net)
            self.least_misaligned += count - min(p_count, n_count)

        # INTERCHANGEABLE FINGERS
        # Fingers that differ only in a gate net used nowhere else can swap
        # slots at equal cost; ordering them by name keeps the search small
        # and picks the same layout as the last objective would.
        for group in interchangeable(fingers):
            for first, second in zip(group, group[1:]):
                for t, var in enumerate(start[second.name]):
                    solver.add(z3.Or([z3.Not(var)] + start[first.name][:t]))

        # CUTS
        # Placements that an earlier route proved unroutable, each at its
        # own width only, since a wider cell gives its trunks other room.
        for cut in cuts:
            clause = [z3.Not(start[name][slot]) for name, slot, _ in cut.fingers]
            clause += [z3.Not(flip[name]) if flipped else flip[name]
                       for name, _, flipped in cut.fingers if flipped is not None]
            if cut.slots < most:
                clause.append(used[cut.slots])
            clause.append(z3.Not(used[cut.slots - 1]))
            solver.add(z3.Or(clause))

        # MIRROR
        # The mirror image of a placement is as good, and the first finger by
        # name lies in the left half of the least placement by name order.
        first = fingers[0]
        for s, var in enumerate(start[first.name]):
            column = gate_column(first, s)
            solver.add(z3.Implies(var, used[column - 1]) if column <= most else z3.Not(var))

    def add_spans(self, slots):
        """Net span terms over the columns of a placement `slots` wide."""
        # A net occupies a column when it has terminals on both sides of it or
        # on it, so the occupied columns count its span plus one.
        solver, bool_ = self.solver, lambda name: z3.Bool(name, self.context)
        columns = 2 * slots + 1
        nets = sorted({net for f in self.fingers for net in (f.gate, f.source, f.drain)} - set(POWER))
        below = {net: [bool_(f"below_{net}_{c}") for c in range(columns)] for net in nets}
        above = {net: [bool_(f"above_{net}_{c}") for c in range(columns)] for net in nets}
        occupied = []
        for net in nets:
            for c in range(columns):
                if c:
                    solver.add(z3.Implies(below[net][c - 1], below[net][c]))
                    solver.add(z3.Implies(above[net][c], above[net][c - 1]))
                mark = bool_(f"occupied_{net}_{c}")
                solver.add(z3.Or(mark, z3.Not(below[net][c]), z3.Not(above[net][c])))
                occupied.append((mark, 1))

        def terminal(net, column, *conditions):
            if net in POWER:
                return
            solver.add(z3.Implies(z3.And(*conditions), below[net][column]))
            solver.add(z3.Implies(z3.And(*conditions), above[net][column]))

        for finger in self.fingers:
            for s, var in enumerate(self.start[finger.name][:slots - finger.span + 1]):
                terminal(finger.gate, gate_column(finger, s), var)
                for flipped in (False, True):
                    condition = self.flip[finger.name] if flipped else z3.Not(self.flip[finger.name])
                    terminal(side_net(finger, "left", flipped), 2 * s, var, condition)
                    terminal(side_net(finger, "right", flipped), 2 * (s + finger.span), var, condition)
        return PseudoBoolean(occupied, self.context), len(nets)

    def width(self):
        return PseudoBoolean([(var, 1) for var in self.used], self.context)

    def placed(self, model):
        placed = []
        for finger in self.fingers:
            slot = next(s for s, var in enumerate(self.start[finger.name])
                        if z3.is_true(model.eval(var, model_completion=True)))
            placed.append(Placed(finger, slot, z3.is_true(model.eval(self.flip[finger.name], model_completion=True))))
        return placed


def side_net(finger, side, flipped):
    if side == "left":
        return finger.drain if flipped else finger.source
    return finger.source if flipped else finger.drain


def gate_column(finger, s):
    return 2 * s + finger.span


def inside(finger, s, column):
    return 2 * s < column < 2 * (s + finger.span)


def place(cell, subckt, budget, max_sites=None, cuts=()):
    fingers = fingers_of(subckt)
    # Every finger in a slot range of its own always fits, so this many
    # slots can hold any netlist.
    most = sum(f.span + 1 for f in fingers)
    if max_sites is not None:
        while most > 0 and template.sites_for_slots(most) > max_sites:
            most -= 1

    # WIDTH
    # Net spans join the model only once the width is proven, so they cover
    # no more columns than the cell has.
    model = Model(fingers, most, cuts)
    found, stats = z3_lex_minimize(model.solver, [("slots", model.width(), least_slots(fingers))],
                                   budget.placement_rlimit, cell, "placement")
    slots = stats.objectives["slots"]
    # Searching afresh for a placement of the least width can take minutes
    # once the span terms are in, so the search starts from the one found.
    for var in [v for options in model.start.values() for v in options] + list(model.flip.values()):
        model.solver.set_initial_value(var, z3.is_true(found.eval(var, model_completion=True)))

    # ALIGNMENT, SPANS AND ORDER
    span, offset = model.add_spans(slots)
    unlined = len(model.lined) - model.pairs
    objectives = [
        ("misaligned gates", PseudoBoolean([(z3.Not(var), 1) for var in model.lined], model.context),
         model.least_misaligned + unlined),
        ("net span", span, offset),
    ]
    for finger in fingers:
        terms = [(var, 2 * s) for s, var in enumerate(model.start[finger.name]) if s] + [(model.flip[finger.name], 1)]
        objectives.append((f"order {finger.name}", PseudoBoolean(terms, model.context), 0))
    solution, rest = z3_lex_minimize(model.solver, objectives, budget.placement_rlimit, cell, "placement",
                                     solved=True)
    rest.objectives["net span"] -= offset
    rest.objectives["misaligned gates"] -= unlined
    stats.checks += rest.checks
    stats.work = rest.work
    stats.objectives.update(rest.objectives)
    return Placement(slots, model.placed(solution), stats)
