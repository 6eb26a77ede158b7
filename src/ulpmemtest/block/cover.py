import re
import time
import tomllib
from dataclasses import dataclass, field
from itertools import combinations, product

from ortools.sat.python import cp_model

from ..synth.solvers import SEED

# The stage-1 cell takes one literal per data pin and the stage-2 cell one cube
# per data pin, and the output NOR joins the two stage-2 cells.
LITERALS = 4
CUBES_PER_CELL = 8
STAGE_TWO_CELLS = 2
AND_CELL = "ulm_andp4_x1"
OR_CELL = "ulm_orp8_x1"

# SPICE and LVS fold case, so no two net names may differ in case only
RESERVED = {"clk", "clock", "one", "zero"}
IDENTIFIER = re.compile(r"[A-Za-z][A-Za-z0-9]*")
MODULE = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class CoverError(Exception):
    pass


@dataclass
class Budget:
    conflicts: int = 100_000  # each solve
    deterministic_time: float = 20.0  # each solve, in CP-SAT work units
    solves: int = 2_000


@dataclass(frozen=True)
class Block:
    name: str
    inputs: tuple
    output: str
    minterms: tuple
    source: str = ""

    @property
    def width(self):
        return len(self.inputs)


@dataclass(frozen=True)
class Cube:
    # literals as (input index, polarity), input 0 the most significant bit
    literals: tuple

    def contains(self, vector, width):
        return all(((vector >> (width - 1 - index)) & 1) == polarity for index, polarity in self.literals)

    def key(self):
        return len(self.literals), tuple((index, 1 - polarity) for index, polarity in self.literals)

    def text(self, inputs):
        return "&".join(inputs[index] if polarity else f"!{inputs[index]}" for index, polarity in self.literals)

    @property
    def support(self):
        return {index for index, _ in self.literals}


@dataclass
class Cover:
    block: Block
    groups: list  # lists of Cube, one list per stage-2 cell
    primes: int = 0
    solves: int = 0
    conflicts: int = 0
    seconds: float = 0.0
    objectives: dict = field(default_factory=dict)

    @property
    def cubes(self):
        return [cube for group in self.groups for cube in group]

    def value(self, vector):
        width = self.block.width
        return not any(any(cube.contains(vector, width) for cube in group) for group in self.groups)


# DEFINITION
def read_block(path, name=None):
    try:
        text = open(path).read()
    except OSError as error:
        raise CoverError(f"{path}: cannot read the block definition ({error.strerror})") from error
    try:
        settings = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CoverError(f"{path}: {error}") from error
    unknown = set(settings) - {"inputs", "output", "minterms"}
    if unknown:
        raise CoverError(f"{path}: unknown setting {', '.join(sorted(unknown))}")
    for key in ("inputs", "output", "minterms"):
        if key not in settings:
            raise CoverError(f"{path}: no {key}")
    block_name = name or str(path).rsplit("/", 1)[-1].removesuffix(".toml")
    return make_block(block_name, settings["inputs"], settings["output"], settings["minterms"], str(path))


def make_block(name, inputs, output, minterms, source=""):
    where = source or name
    if not MODULE.fullmatch(name) or name.lower().startswith("ulm_") or name == "truth_table":
        raise CoverError(f"{where}: '{name}' cannot name a block (a letter and then letters, digits or "
                         f"underscores, not starting with ulm_ and not truth_table)")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(i, str) for i in inputs):
        raise CoverError(f"{where}: inputs must be a list of names")
    bad = [i for i in inputs + [output] if not isinstance(i, str) or not IDENTIFIER.fullmatch(i) or i.lower() in RESERVED
           or i.endswith(("_q", "_n"))]
    if bad:
        raise CoverError(f"{where}: {', '.join(map(str, bad))} cannot name a port "
                         f"(a letter and then letters or digits, not ending in _q or _n, none of "
                         f"{', '.join(sorted(RESERVED))})")
    names = [i.lower() for i in inputs + [output]]
    if len(set(names)) != len(names):
        raise CoverError(f"{where}: port names repeat, counting upper and lower case as one")
    if not isinstance(minterms, list) or not minterms:
        raise CoverError(f"{where}: the minterm list is empty")
    garbled = [m for m in minterms if not isinstance(m, int) or isinstance(m, bool)]
    if garbled:
        raise CoverError(f"{where}: minterms must be integers, not {', '.join(repr(m) for m in garbled)}")
    repeated = sorted({m for m in minterms if minterms.count(m) > 1})
    if repeated:
        raise CoverError(f"{where}: minterm {', '.join(map(str, repeated))} given twice")
    size = 1 << len(inputs)
    outside = [m for m in minterms if not 0 <= m < size]
    if outside:
        raise CoverError(f"{where}: minterm {', '.join(map(str, outside))} lies outside 0 to {size - 1} "
                         f"for {len(inputs)} inputs")
    if len(minterms) == size:
        raise CoverError(f"{where}: every minterm is true, so there is no off-set for the block to cover")
    return Block(name, tuple(inputs), output, tuple(sorted(minterms)), source)


# CANDIDATE CUBES
def prime_cubes(block):
    """Cubes of at most LITERALS literals that hold no on-set minterm and lose that on dropping any literal."""
    width = block.width
    clear = set()
    for count in range(LITERALS + 1):
        for indices in combinations(range(width), count):
            mask = sum(1 << (width - 1 - index) for index in indices)
            taken = {vector & mask for vector in block.minterms}
            for polarities in product((0, 1), repeat=count):
                value = sum(polarity << (width - 1 - index) for index, polarity in zip(indices, polarities))
                if value not in taken:
                    clear.add(Cube(tuple(zip(indices, polarities))))
    primes = [cube for cube in clear
              if not any(Cube(cube.literals[:position] + cube.literals[position + 1:]) in clear
                         for position in range(len(cube.literals)))]
    return sorted(primes, key=Cube.key)


# EXACT COVER
class _Solver:
    def __init__(self, budget, block):
        self.budget, self.block = budget, block
        self.solves = self.conflicts = 0

    def run(self, model, purpose):
        if self.solves >= self.budget.solves:
            raise CoverError(f"{self.block.name}: cover stopped at {self.budget.solves} solves, during {purpose}")
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_number_of_conflicts = self.budget.conflicts
        solver.parameters.max_deterministic_time = self.budget.deterministic_time
        solver.parameters.linearization_level = 2
        status = solver.Solve(model)
        self.solves += 1
        self.conflicts += solver.NumConflicts()
        return solver, status

    def optimum(self, model, expression, purpose):
        model.Minimize(expression)
        solver, status = self.run(model, purpose)
        if status != cp_model.OPTIMAL:
            detail = {cp_model.FEASIBLE: "optimum not proven within the count",
                      cp_model.UNKNOWN: "no answer within the count"}.get(status, solver.StatusName(status))
            raise CoverError(f"{self.block.name}: {purpose}: {detail}")
        best = round(solver.ObjectiveValue())
        model.Add(expression == best)
        model.ClearObjective()
        return solver, best


def _least_cover(block, primes, budget):
    width = block.width
    on_set = set(block.minterms)
    model = cp_model.CpModel()
    chosen = [model.NewBoolVar(f"cube{index}") for index in range(len(primes))]
    rows = set()
    for vector in range(1 << width):
        if vector in on_set:
            continue
        holders = frozenset(index for index, cube in enumerate(primes) if cube.contains(vector, width))
        if not holders:
            raise CoverError(f"{block.name}: minterm {vector} of the off-set lies in no cube of {LITERALS} literals "
                             f"or fewer that is free of the on-set, so {AND_CELL} cannot build the cover")
        rows.add(holders)

    # A minterm whose cubes include all those of another minterm is covered
    # with it, so only the least rows go into the model.
    for row in sorted(rows, key=lambda r: (len(r), sorted(r))):
        if not any(other < row for other in rows):
            model.AddBoolOr([chosen[index] for index in sorted(row)])

    solvers = _Solver(budget, block)
    solver, count = solvers.optimum(model, sum(chosen), "least cube count")
    solver, literals = solvers.optimum(model, sum(len(cube.literals) * x for cube, x in zip(primes, chosen)),
                                       "least literal count")

    # Equal covers are ranked by the cube order, earlier cubes first, so the
    # netlist never depends on which optimum the solver met first.
    values = [solver.BooleanValue(x) for x in chosen]
    taken = 0
    for index, x in enumerate(chosen):
        if taken == count:
            model.Add(x == 0)
            continue
        if not values[index]:
            model.AddAssumption(x)
            trial, status = solvers.run(model, "cube order")
            if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                values = [trial.BooleanValue(y) for y in chosen]
            elif status != cp_model.INFEASIBLE:
                raise CoverError(f"{block.name}: cube order: no answer within the count at cube {index}")
            model.ClearAssumptions()
        model.Add(x == int(values[index]))
        taken += values[index]
    cubes = [cube for cube, value in zip(primes, values) if value]
    objectives = {"cubes": count, "literals": literals}
    return cubes, objectives, solvers


# STAGE-2 GROUPS
def _components(cubes):
    # cubes that share an input stay in one component
    components = []
    for cube in cubes:
        joined = [c for c in components if any(cube.support & other.support for other in c)]
        merged = [cube]
        for c in joined:
            merged.extend(c)
            components.remove(c)
        components.append(merged)
    for c in components:
        c.sort(key=Cube.key)
    return sorted(components, key=lambda c: min(index for cube in c for index in cube.support))


def split(block, cubes):
    limit = CUBES_PER_CELL * STAGE_TWO_CELLS
    if len(cubes) > limit:
        raise CoverError(f"{block.name}: the least cover has {len(cubes)} cubes, but {STAGE_TWO_CELLS} {OR_CELL} "
                         f"cells hold {limit} cubes at most")
    components = _components(cubes)
    if len(components) == 1 and len(cubes) <= CUBES_PER_CELL:
        return [components[0]]

    # Whole components go to one cell each where they fit, the split closest
    # to even first, then the first in order.
    best = None
    for sides in product((0, 1), repeat=len(components) - 1):
        sides = (0,) + sides
        groups = [[cube for c, side in zip(components, sides) if side == s for cube in c] for s in (0, 1)]
        if not groups[1] or any(len(g) > CUBES_PER_CELL for g in groups):
            continue
        balance = abs(len(groups[0]) - len(groups[1]))
        if best is None or balance < best[0]:
            best = (balance, groups)
    if best is not None:
        return best[1]

    # A component too large for one cell is cut in cube order.
    ordered = [cube for c in components for cube in c]
    return [ordered[:CUBES_PER_CELL], ordered[CUBES_PER_CELL:]]


# CHECK
def check(cover):
    block = cover.block
    on_set = set(block.minterms)
    for vector in range(1 << block.width):
        if cover.value(vector) != (vector in on_set):
            raise CoverError(f"{block.name}: the cover gives {int(cover.value(vector))} at minterm {vector}, "
                             f"the function {int(vector in on_set)}")
    for group in cover.groups:
        if not group or len(group) > CUBES_PER_CELL:
            raise CoverError(f"{block.name}: a stage-2 group of {len(group)} cubes does not fit {OR_CELL}")
    if len(cover.groups) > STAGE_TWO_CELLS:
        raise CoverError(f"{block.name}: {len(cover.groups)} stage-2 groups for {STAGE_TWO_CELLS} cells")
    for cube in cover.cubes:
        if not 1 <= len(cube.literals) <= LITERALS:
            raise CoverError(f"{block.name}: cube {cube.text(block.inputs) or '1'} does not fit {AND_CELL}")


def cover(block, budget=None):
    budget = budget or Budget()
    started = time.perf_counter()
    primes = prime_cubes(block)
    cubes, objectives, solvers = _least_cover(block, primes, budget)
    result = Cover(block, split(block, cubes), primes=len(primes), solves=solvers.solves,
                   conflicts=solvers.conflicts, objectives=objectives)
    check(result)
    result.seconds = time.perf_counter() - started
    return result
