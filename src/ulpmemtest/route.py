"""Metal1 track assignment: one trunk per net, stubs to its terminals."""

from dataclasses import dataclass, field

import klayout.db as db

from . import template as T
from .place import POWER
from .solvers import ChoiceModel


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    column: int  # half-column index
    rect: tuple  # Metal1 of the contact or gate pad (x0, y0, x1, y1)
    contacts: list = field(default_factory=list)  # Cont squares under it
    kind: str = "sd"  # sd or gate


@dataclass
class Option:
    track: int
    pin_x: int | None
    rects: list
    length: int


@dataclass
class Routing:
    width: int
    terminals: list
    metal1: dict  # net -> rects
    labels: dict  # net -> (x, y)
    diffusion: dict  # (row, column) -> (net, height)
    stats: object = None


def _rect_distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return (dx * dx + dy * dy) ** 0.5


def _clash(rects_a, rects_b):
    return any(_rect_distance(a, b) < T.M1_SPACE for a in rects_a for b in rects_b)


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
        for column, net in ((2 * item.slot, item.left), (2 * item.slot + 2, item.right)):
            previous = columns.get((row, column))
            if previous and previous[0] != net:
                raise RouteError(f"diffusion column {column} holds {previous[0]} and {net}")
            height = max(item.finger.width, previous[1] if previous else 0)
            columns[row, column] = (net, height)
    return columns


def _contacts(row, column, height):
    x = T.column_x(column)
    if row == "n":
        low, high = T.NMOS_BAND[0] + T.ACTIV_ENCLOSURE, T.NMOS_BAND[0] + height - T.ACTIV_ENCLOSURE
    else:
        low, high = T.PMOS_BAND[1] - height + T.ACTIV_ENCLOSURE, T.PMOS_BAND[1] - T.ACTIV_ENCLOSURE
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
        gates.setdefault(2 * item.slot + 1, set()).add(item.finger.gate)
    for column, nets in gates.items():
        (net,) = nets
        uses.setdefault(net, set()).add(("gate", None, column))
    terminals = []
    half = T.M1_WIDTH // 2
    for (row, column), (net, height) in sorted(diffusion.items()):
        leaves = net in POWER or net in pins or len(uses[net]) > 1
        if not leaves:
            continue
        contacts = _contacts(row, column, height)
        x = T.column_x(column)
        low, high = contacts[0][1] - T.M1_ENDCAP, contacts[-1][3] + T.M1_ENDCAP
        if net == "VSS":
            low = T.VSS_RAIL[1] if row == "n" else None
        if net == "VDD":
            high = T.VDD_RAIL[0] if row == "p" else None
        if low is None or high is None:
            raise RouteError(f"{net} reaches a diffusion of the {'n' if row == 'n' else 'p'} row, which the template does not route")
        terminals.append(Terminal(net, column, (x - half, low, x + half, high), contacts))
    for column, nets in sorted(gates.items()):
        (net,) = nets
        if net in POWER:
            raise RouteError(f"a gate is tied to {net}; use a tie cell")
        x = T.column_x(column)
        contact = (x - T.CONT // 2, T.GATE_CONTACT_Y - T.CONT // 2, x + T.CONT // 2, T.GATE_CONTACT_Y + T.CONT // 2)
        rect = (x - half, contact[1] - T.M1_ENDCAP, x + half, contact[3] + T.M1_ENDCAP)
        terminals.append(Terminal(net, column, rect, [contact], "gate"))
    return terminals, diffusion


def net_options(net, terminals, tracks, width, is_pin):
    rects = [t.rect for t in terminals]
    x_low = min(r[0] for r in rects)
    x_high = max(r[2] for r in rects)
    pin_points = T.pin_grid(width) if is_pin else [None]
    options = []
    for track in tracks:
        y = T.track_y(track)
        for point in pin_points:
            low, high = x_low, x_high
            if point is not None:
                low, high = min(low, point - T.VIA_LANDING_HALF), max(high, point + T.VIA_LANDING_HALF)
            shapes = []
            length = high - low
            for rect in rects:
                bottom, top = min(rect[1], y - T.TRUNK_HALF), max(rect[3], y + T.TRUNK_HALF)
                shapes.append((rect[0], bottom, rect[2], top))
                length += (top - bottom) - (rect[3] - rect[1])
            trunk = [low, y - T.TRUNK_HALF, high, y + T.TRUNK_HALF]
            while _area(shapes + [tuple(trunk)]) < T.M1_MIN_AREA:
                if trunk[2] + 10 <= width - T.EDGE_MARGIN:
                    trunk[2] += 10
                elif trunk[0] - 10 >= T.EDGE_MARGIN:
                    trunk[0] -= 10
                else:
                    break
                length += 10
            shapes.append(tuple(trunk))
            if _area(shapes) < T.M1_MIN_AREA:
                continue
            if min(s[0] for s in shapes) < T.EDGE_MARGIN or max(s[2] for s in shapes) > width - T.EDGE_MARGIN:
                continue
            options.append(Option(track, point, shapes, length))
    return options


def route(cell, placement, recipe, width, backend, budget):
    pins = set(recipe.pins)
    terminals, diffusion = terminals_of(placement, pins)
    by_net = {}
    for terminal in terminals:
        by_net.setdefault(terminal.net, []).append(terminal)

    # FIXED SHAPES
    fixed = {net: [t.rect for t in items] for net, items in by_net.items()}
    nets = sorted(net for net in by_net if net not in POWER)
    for index, net in enumerate(sorted(fixed)):
        for other in sorted(fixed)[index + 1:]:
            if _clash(fixed[net], fixed[other]):
                raise RouteError(f"{cell}: placed terminals of {net} and {other} are too close")

    # OPTIONS
    options = {}
    for net in nets:
        candidates = net_options(net, by_net[net], recipe.tracks, width, net in pins)
        others = [rect for other, rects in fixed.items() if other != net for rect in rects]
        options[net] = [option for option in candidates if not _clash(option.rects, others)]

    choice = ModelBuilder(nets, options).model
    picks, stats = choice.solve(backend, budget, cell, "routing")
    metal1 = {net: list(fixed[net]) for net in POWER if net in fixed}
    labels = {}
    for net, pick in zip(nets, picks):
        option = options[net][pick]
        metal1[net] = option.rects
        if option.pin_x is not None:
            labels[net] = (option.pin_x, T.track_y(option.track))
    return Routing(width, terminals, metal1, labels, diffusion, stats)


class ModelBuilder:
    def __init__(self, nets, options):
        model = ChoiceModel()
        groups = {net: model.add_group(net, len(options[net])) for net in nets}
        for index, net in enumerate(nets):
            for other in nets[index + 1:]:
                for i, first in enumerate(options[net]):
                    for j, second in enumerate(options[other]):
                        if _clash(first.rects, second.rects):
                            model.forbid((groups[net], i), (groups[other], j))
        model.add_objective("metal1 length", {(groups[net], i): option.length // 10
                                              for net in nets for i, option in enumerate(options[net])})
        for net in nets:
            model.add_objective(f"order {net}", {(groups[net], i): i for i in range(len(options[net]))})
        self.model = model
