"""Track assignment: a Metal1 trunk per net, a stub per terminal on Metal1 or Metal2."""

from dataclasses import dataclass, field

import klayout.db as db

from . import template as T
from .place import POWER
from .solvers import ChoiceModel

SPACING = {"M1": T.M1_SPACE, "M2": T.M2_SPACE, "V1": T.VIA_SPACE}


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    column: int  # half-column index
    rect: tuple  # Metal1 over the contacts or the gate pad
    contacts: list = field(default_factory=list)
    kind: str = "sd"  # sd or gate


@dataclass
class Option:
    track: int
    shapes: dict  # layer -> rects
    metal1: int = 0  # length, nm
    metal2: int = 0
    pin_x: int | None = None
    alone: bool = False  # trunk too small without a Metal1 stub


@dataclass
class Routing:
    width: int
    terminals: list
    shapes: dict  # net -> layer -> rects
    labels: dict  # net -> (x, y)
    stats: object = None


def _distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def _bbox(shapes):
    rects = [rect for layer in shapes.values() for rect in layer]
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def clash(first, second, same_net=False, boxes=None):
    """Shapes of two options break a spacing rule (same net: only pieces that do not touch)."""
    first_box, second_box = (_bbox(first), _bbox(second)) if boxes is None else boxes
    if _distance(first_box, second_box) >= max(SPACING.values()):
        return False
    for layer, rects in first.items():
        limit = SPACING[layer]
        for a in rects:
            for b in second.get(layer, ()):
                if same_net and _touch(a, b):
                    continue
                if _distance(a, b) < limit:
                    return True
    return False


def _area(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    return region.merged().area()


def diffusion_columns(placement):
    """(row, half-column) -> (net, diffusion height) for every source and drain column."""
    columns = {}
    for item in placement.placed:
        row = item.finger.kind
        for column, net in ((item.left_column, item.left), (item.right_column, item.right)):
            previous = columns.get((row, column))
            if previous and previous[0] != net:
                raise RouteError(f"diffusion column {column} holds {previous[0]} and {net}")
            columns[row, column] = (net, max(item.finger.width, previous[1] if previous else 0))
    return columns


def _contacts(row, column, height):
    x = T.column_x(column)
    if row == "n":
        low, high = T.NMOS_BAND[0] + T.ACTIV_ENCLOSURE, T.NMOS_BAND[0] + height - T.ACTIV_ENCLOSURE
    else:
        low, high = T.PMOS_BAND[1] - height + T.ACTIV_ENCLOSURE, T.PMOS_BAND[1] - T.ACTIV_ENCLOSURE
    # Contacts of wide fingers stop short of tracks 5 and 7, so other nets
    # can always cross a diffusion column between the two rows.
    if row == "n":
        high = min(high, T.CONTACT_TOP_N)
    else:
        low = max(low, T.CONTACT_BOTTOM_P)
    count = (high - low - T.CONT) // T.CONT_PITCH + 1
    used = T.CONT + (count - 1) * T.CONT_PITCH
    start = low + (high - low - used) // 2 // 5 * 5
    half = T.CONT // 2
    return [(x - half, start + k * T.CONT_PITCH, x + half, start + k * T.CONT_PITCH + T.CONT) for k in range(count)]


def terminals_of(placement, pins):
    diffusion = diffusion_columns(placement)
    uses = {}
    for (row, column), (net, _) in diffusion.items():
        uses.setdefault(net, set()).add(("sd", row, column))
    gates = {}
    for item in placement.placed:
        gates.setdefault(item.gate_column, set()).add(item.finger.gate)
    for column, nets in gates.items():
        uses.setdefault(next(iter(nets)), set()).add(("gate", None, column))
    terminals = []
    half = T.M1_WIDTH // 2
    for (row, column), (net, height) in sorted(diffusion.items()):
        if not (net in POWER or net in pins or len(uses[net]) > 1):
            continue  # a shared node that never leaves the diffusion
        contacts = _contacts(row, column, height)
        x = T.column_x(column)
        low, high = contacts[0][1] - T.M1_ENDCAP, contacts[-1][3] + T.M1_ENDCAP
        if net == "VSS":
            if row != "n":
                raise RouteError("VSS reaches a PMOS diffusion, which the template does not route")
            low = T.VSS_RAIL[1]
        if net == "VDD":
            if row != "p":
                raise RouteError("VDD reaches an NMOS diffusion, which the template does not route")
            high = T.VDD_RAIL[0]
        terminals.append(Terminal(net, column, (x - half, low, x + half, high), contacts))
    for column, nets in sorted(gates.items()):
        (net,) = nets
        if net in POWER:
            raise RouteError(f"a gate is tied to {net}; use a tie cell")
        x = T.column_x(column)
        contact = (x - T.CONT // 2, T.GATE_CONTACT_Y - T.CONT // 2, x + T.CONT // 2, T.GATE_CONTACT_Y + T.CONT // 2)
        rect = (x - half, contact[1] - T.M1_ENDCAP, x + half, contact[3] + T.M1_ENDCAP)
        terminals.append(Terminal(net, column, rect, [contact], "gate"))
    return terminals


def trunk_options(terminals, tracks, width, is_pin):
    x_low = min(t.rect[0] for t in terminals)
    x_high = max(t.rect[2] for t in terminals)
    fixed = [t.rect for t in terminals]
    options = []
    points = [None]
    if is_pin:
        # landings inside the span, and the nearest two on either side
        grid = T.pin_grid(width)
        inside = [g for g in grid if x_low <= g <= x_high]
        left = [g for g in grid if g < x_low][-2:]
        right = [g for g in grid if g > x_high][:2]
        points = left + inside + right
    for track in tracks:
        y = T.track_y(track)
        for point in points:
            low, high = x_low, x_high
            if point is not None:
                low, high = min(low, point - T.VIA_LANDING_HALF), max(high, point + T.VIA_LANDING_HALF)
            trunk = [low, y - T.TRUNK_HALF, high, y + T.TRUNK_HALF]
            short = T.M1_MIN_AREA - _area(fixed + [tuple(trunk)])
            if short > 0:
                grow = -(-short // (2 * T.TRUNK_HALF) // 5) * 5 + 5
                if trunk[2] + grow <= width - T.EDGE_MARGIN:
                    trunk[2] += grow
                else:
                    trunk[0] -= grow
            if trunk[0] < T.EDGE_MARGIN or trunk[2] > width - T.EDGE_MARGIN:
                continue
            if _area(fixed + [tuple(trunk)]) < T.M1_MIN_AREA:
                continue
            alone = _area([tuple(trunk)]) < T.M1_MIN_AREA
            options.append(Option(track, {"M1": [tuple(trunk)]}, trunk[2] - trunk[0], 0, point, alone))
    return options


def stub_options(terminal, tracks):
    x = T.column_x(terminal.column)
    rect = terminal.rect
    options = []
    for track in tracks:
        y = T.track_y(track)
        bottom, top = min(rect[1], y - T.TRUNK_HALF), max(rect[3], y + T.TRUNK_HALF)
        options.append(Option(track, {"M1": [(rect[0], bottom, rect[2], top)]},
                              (top - bottom) - (rect[3] - rect[1])))
        if terminal.kind != "sd" or rect[1] - T.TRUNK_HALF <= y <= rect[3] + T.TRUNK_HALF:
            continue
        # Metal2 stub: Via1 at the stripe end that faces the trunk
        if y > rect[3]:
            via_y = max(rect[3] - T.VIA_LANDING_HALF, (rect[1] + rect[3]) // 2 // 5 * 5)
        else:
            via_y = min(rect[1] + T.VIA_LANDING_HALF, (rect[1] + rect[3]) // 2 // 5 * 5)
        landing = (x - T.VIA_SIDE_HALF, via_y - T.VIA_LANDING_HALF, x + T.VIA_SIDE_HALF, via_y + T.VIA_LANDING_HALF)
        piece = list(rect)
        for _ in range(4):
            # grow away from the trunk, short of the rail
            short = T.M1_MIN_AREA - _area([tuple(piece), landing])
            if short <= 0:
                break
            grow = -(-short // T.M1_WIDTH // 5) * 5 + 5
            if y > rect[3]:
                piece[1] = max(piece[1] - grow, T.VSS_RAIL[1] + T.M1_SPACE)
            else:
                piece[3] = min(piece[3] + grow, T.VDD_RAIL[0] - T.M1_SPACE)
        for _ in range(4):
            # a narrow finger next to the rail: the rest grows towards the trunk
            short = T.M1_MIN_AREA - _area([tuple(piece), landing])
            if short <= 0:
                break
            grow = -(-short // T.M1_WIDTH // 5) * 5 + 5
            if y > rect[3]:
                piece[3] += grow
            else:
                piece[1] -= grow
        if _area([tuple(piece), landing]) < T.M1_MIN_AREA:
            continue
        top_landing = (x - T.VIA_LANDING_HALF, y - T.TRUNK_HALF, x + T.VIA_LANDING_HALF, y + T.TRUNK_HALF)
        low, high = sorted((via_y, y))
        low, high = low - T.VIA_LANDING_HALF, high + T.VIA_LANDING_HALF
        short = T.M2_MIN_AREA - (high - low) * 2 * T.M2_HALF
        if short > 0:
            grow = -(-short // (4 * T.M2_HALF) // 5) * 5 + 5
            low, high = low - grow, high + grow
        vias = [(x - T.VIA_HALF, c - T.VIA_HALF, x + T.VIA_HALF, c + T.VIA_HALF) for c in (via_y, y)]
        options.append(Option(track, {"M1": [tuple(piece), landing, top_landing], "M2": [(x - T.M2_HALF, low, x + T.M2_HALF, high)],
                                      "V1": vias}, 0, high - low))
    return options


def routing_model(cell, placement, recipe, width, nets=None):
    """The choice model of a placement; nets: route only these (the others and their terminals left out)."""
    pins = set(recipe.pins)
    terminals = terminals_of(placement, pins)
    if nets is not None:
        terminals = [t for t in terminals if t.net in nets]
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)
    routed = sorted(net for net in by_net if net not in POWER)

    # FIXED SHAPES
    fixed = {net: {"M1": [t.rect for t in items]} for net, items in by_net.items()}
    names = sorted(fixed)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            if clash(fixed[net], fixed[other]):
                raise RouteError(f"{cell}: placed terminals of {net} and {other} are too close")

    # GROUPS AND OPTIONS
    groups = []  # (net, label, options)
    for net in routed:
        others = [fixed[other] for other in names if other != net]
        trunks = [o for o in trunk_options(by_net[net], recipe.tracks, width, net in pins)
                  if not any(clash(o.shapes, shapes) for shapes in others)]
        groups.append((net, f"{net} trunk", trunks))
        for terminal in by_net[net]:
            stubs = [o for o in stub_options(terminal, recipe.tracks)
                     if not any(clash(o.shapes, shapes) for shapes in others)]
            groups.append((net, f"{net} stub {terminal.kind} {terminal.column}", stubs))

    choice = ChoiceModel()
    ids = [choice.add_group(label, len(options)) for _, label, options in groups]
    boxes = [[_bbox(option.shapes) for option in options] for _, _, options in groups]
    for a, (net_a, _, options_a) in enumerate(groups):
        for b in range(a + 1, len(groups)):
            net_b, _, options_b = groups[b]
            same = net_a == net_b
            for i, first in enumerate(options_a):
                for j, second in enumerate(options_b):
                    if same and first.track != second.track:
                        choice.forbid((ids[a], i), (ids[b], j))
                    elif clash(first.shapes, second.shapes, same, (boxes[a][i], boxes[b][j])):
                        choice.forbid((ids[a], i), (ids[b], j))
    for a, (net, label, options) in enumerate(groups):
        if not label.endswith("trunk"):
            continue
        stubs = [(ids[b], j) for b, (other, other_label, other_options) in enumerate(groups)
                 if other == net and b != a for j, stub in enumerate(other_options) if "M2" not in stub.shapes]
        for i, option in enumerate(options):
            if option.alone:
                choice.require((ids[a], i), stubs)
    choice.add_objective("metal2 length", {(ids[a], i): o.metal2 // 10 for a, (_, _, opts) in enumerate(groups)
                                           for i, o in enumerate(opts) if o.metal2})
    choice.add_objective("metal1 length", {(ids[a], i): o.metal1 // 10 for a, (_, _, opts) in enumerate(groups)
                                           for i, o in enumerate(opts) if o.metal1})
    for a, (_, label, options) in enumerate(groups):
        choice.add_objective(f"order {label}", {(ids[a], i): i for i in range(1, len(options))})
    return choice, groups, terminals, fixed


def terminal_nets(placement, recipe):
    return sorted({t.net for t in terminals_of(placement, set(recipe.pins))})


def core_nets(cell, placement, recipe, width, backend, budget):
    """A least set of nets that cannot be routed on their own, by deletion in name order.

    Leaving nets out only removes constraints, so a placement that puts
    every terminal of these nets where this one does cannot be routed
    either. VDD and VSS are routed by the rails but their terminals take
    room, so they are left out in the same way. The order is fixed and each
    check is a proof, so both solvers find the same set.
    """
    core = terminal_nets(placement, recipe)
    for net in list(core):
        trial = [other for other in core if other != net]
        choice = routing_model(cell, placement, recipe, width, trial)[0]
        if not choice.feasible(backend, budget, cell, "routing"):
            core = trial
    return core


def route(cell, placement, recipe, width, backend, budget):
    choice, groups, terminals, fixed = routing_model(cell, placement, recipe, width)
    picks, stats = choice.solve(backend, budget, cell, "routing")

    shapes = {net: {"M1": list(fixed[net]["M1"])} for net in POWER if net in fixed}
    labels = {}
    for (net, label, options), pick in zip(groups, picks):
        option = options[pick]
        target = shapes.setdefault(net, {"M1": list(fixed[net]["M1"])})
        for layer, rects in option.shapes.items():
            target.setdefault(layer, []).extend(rects)
        if option.pin_x is not None:
            labels[net] = (option.pin_x, T.track_y(option.track))
    return Routing(width, terminals, shapes, labels, stats)
