"""Lexicographic solving with a proven optimum, for z3 and CP-SAT."""

from dataclasses import dataclass, field

import z3
from ortools.sat.python import cp_model

SEED = 1


class SolveError(Exception):
    """The solver gave no proven optimum: outcome is unknown, limit or infeasible."""

    def __init__(self, cell, stage, outcome, detail=""):
        self.cell, self.stage, self.outcome = cell, stage, outcome
        super().__init__(f"{stage} {outcome}" + (f" ({detail})" if detail else ""))


@dataclass
class Budget:
    placement_rlimit: int = 200_000_000  # z3, whole lexicographic solve
    routing_rlimit: int = 200_000_000  # z3, whole lexicographic solve
    cpsat_conflicts: int = 2_000_000  # each objective
    cpsat_deterministic_time: float = 100.0  # each objective, in CP-SAT work units
    placement_cuts: int = 32  # unroutable placements cut before placement gives up


@dataclass
class Stats:
    solver: str
    checks: int = 0
    work: float = 0.0  # z3 rlimit count or CP-SAT conflicts
    objectives: dict = field(default_factory=dict)


def _rlimit_count(solver, checked=True):
    statistics = solver.statistics()
    for key in statistics.keys():
        if key == "rlimit count":
            return statistics.get_key_value(key)
    if checked:
        raise RuntimeError("z3 gave no resource count, so its limit cannot be held")
    return 0


def _value(expression, model):
    if isinstance(expression, PseudoBoolean):
        return expression.value(model)
    return model.eval(expression, model_completion=True).as_long()


def z3_lex_minimize(solver, objectives, rlimit, cell, stage, solved=False):
    """objectives: (name, expression, lower bound); returns the model and Stats.

    solved: an earlier call on this solver found a solution, so running out
    of the count here is a reached limit, not an unknown outcome.
    """
    stats = Stats("z3")

    def check():
        remaining = rlimit - _rlimit_count(solver, checked=stats.checks > 0)
        if remaining <= 0:
            return z3.unknown
        solver.set("rlimit", remaining)
        stats.checks += 1
        result = solver.check()
        stats.work = _rlimit_count(solver)
        return result

    result = check()
    if result == z3.unsat:
        raise SolveError(cell, stage, "infeasible", "no solution meets the constraints")
    if result != z3.sat:
        raise SolveError(cell, stage, "limit" if solved else "unknown", solver.reason_unknown())
    model = solver.model()
    for name, expression, lower in objectives:
        best = _value(expression, model)
        while lower < best:
            middle = (lower + best) // 2
            solver.push()
            solver.add(expression <= middle)
            result = check()
            if result == z3.sat:
                model = solver.model()
                best = _value(expression, model)
            elif result == z3.unsat:
                lower = middle + 1
            solver.pop()
            if result not in (z3.sat, z3.unsat):
                raise SolveError(cell, stage, "limit", f"optimum of {name} not proven, {solver.reason_unknown()}")
        solver.add(expression == best)
        stats.objectives[name] = best
    return model, stats


class ChoiceModel:
    """Solver-neutral model: pick one option per group, some pairs forbidden.

    Objectives are linear in the option choices and are minimised in order.
    """

    def __init__(self):
        self.groups = []  # list of option counts
        self.names = []
        self.forbidden = []  # ((group, option), (group, option))
        self.required = []  # (group, option) -> one of [(group, option)]
        self.objectives = []  # (name, {(group, option): coefficient})

    def add_group(self, name, count):
        self.groups.append(count)
        self.names.append(name)
        return len(self.groups) - 1

    def forbid(self, first, second):
        self.forbidden.append((first, second))

    def require(self, option, alternatives):
        self.required.append((option, list(alternatives)))

    def add_objective(self, name, coefficients):
        self.objectives.append((name, dict(coefficients)))

    def feasible(self, backend, budget, cell, stage):
        """True or False, proven; anything else is a SolveError."""
        if backend == "cpsat":
            return _feasible_cpsat(self, budget, cell, stage)
        if backend == "z3":
            return _feasible_z3(self, budget, cell, stage)
        raise ValueError(f"unknown solver '{backend}'")

    def solve(self, backend, budget, cell, stage):
        if backend == "cpsat":
            return _solve_cpsat(self, budget, cell, stage)
        if backend == "z3":
            return _solve_z3(self, budget, cell, stage)
        raise ValueError(f"unknown solver '{backend}'")


class PseudoBoolean:
    """A weighted sum of z3 Booleans, bounded through PbLe."""

    def __init__(self, terms, context):
        self.terms = terms
        self.context = context

    def __le__(self, bound):
        return z3.PbLe(self.terms, bound) if self.terms else z3.BoolVal(0 <= bound, self.context)

    def __eq__(self, bound):
        return z3.PbEq(self.terms, bound) if self.terms else z3.BoolVal(bound == 0, self.context)

    def value(self, model):
        return sum(weight for variable, weight in self.terms if z3.is_true(model.eval(variable, model_completion=True)))


def _literals(choice, solver, context):
    literal = {}
    for group, count in enumerate(choice.groups):
        options = [z3.Bool(f"g{group}_{option}", context) for option in range(count)]
        solver.add(z3.PbEq([(variable, 1) for variable in options], 1) if options else z3.BoolVal(False, context))
        for option, variable in enumerate(options):
            literal[group, option] = variable
    for first, second in choice.forbidden:
        solver.add(z3.Or(z3.Not(literal[first]), z3.Not(literal[second])))
    for option, alternatives in choice.required:
        solver.add(z3.Or([z3.Not(literal[option])] + [literal[key] for key in alternatives]))
    return literal


def _solve_z3(choice, budget, cell, stage):
    # Objectives that weigh options of several groups go to z3's core-guided
    # MaxSAT as weighted soft clauses, one priority level each. Bisecting a
    # pseudo-Boolean bound did not prove the Metal1 length of an eight-input
    # N-block within 200 million units, where MaxSAT needs about four million.
    # The objectives of one group each, the choice order, are then met one
    # group at a time on a plain solver, cheapest option first.
    for name, coefficients in choice.objectives:
        if any(coefficient < 0 for coefficient in coefficients.values()):
            raise ValueError(f"objective {name} has a negative coefficient")
    if not choice.objectives:
        raise ValueError("a choice model needs at least one objective")
    local = [len({group for group, _ in coefficients}) <= 1 for _, coefficients in choice.objectives]
    shared = len(local) - local[::-1].index(False) if False in local else 0
    stats = Stats("z3")
    spent = 0

    def check(solver, *assumptions):
        remaining = budget.routing_rlimit - spent - _rlimit_count(solver, checked=False)
        if remaining <= 0:
            return z3.unknown
        solver.set("rlimit", remaining)
        stats.checks += 1
        result = solver.check(*assumptions)
        stats.work = spent + _rlimit_count(solver)
        return result

    # FEASIBILITY AND SHARED OBJECTIVES
    context = z3.Context()
    optimizer = z3.Optimize(ctx=context)
    optimizer.set("random_seed", SEED)
    optimizer.set("maxsat_engine", "maxres")
    optimizer.set("priority", "lex")
    literal = _literals(choice, optimizer, context)
    result = check(optimizer)
    if result == z3.unsat:
        raise SolveError(cell, stage, "infeasible", "no solution meets the constraints")
    if result != z3.sat:
        raise SolveError(cell, stage, "unknown", optimizer.reason_unknown())
    for index, (name, coefficients) in enumerate(choice.objectives[:shared]):
        for key, coefficient in sorted(coefficients.items()):
            if coefficient:
                optimizer.add_soft(z3.Not(literal[key]), coefficient, id=f"objective{index}")
    if shared:
        result = check(optimizer)
        if result != z3.sat:
            raise SolveError(cell, stage, "limit", f"optimum of the objectives not proven, {optimizer.reason_unknown()}")
    model = optimizer.model()
    chosen = {key for key, variable in literal.items() if z3.is_true(model.eval(variable, model_completion=True))}
    spent = stats.work

    # CHOICE ORDER
    context = z3.Context()
    solver = z3.SolverFor("QF_FD", ctx=context)
    solver.set("random_seed", SEED)
    literal = _literals(choice, solver, context)
    for name, coefficients in choice.objectives[:shared]:
        best = sum(coefficient for key, coefficient in coefficients.items() if key in chosen)
        terms = [(literal[key], coefficient) for key, coefficient in sorted(coefficients.items()) if coefficient]
        solver.add(z3.PbLe(terms, best) if terms else z3.BoolVal(best == 0, context))
        stats.objectives[name] = best
    for key, variable in literal.items():
        solver.set_initial_value(variable, key in chosen)
    for name, coefficients in choice.objectives[shared:]:
        if not coefficients:
            stats.objectives[name] = 0
            continue
        (group,) = {group for group, _ in coefficients}
        cost = {option: coefficients.get((group, option), 0) for option in range(choice.groups[group])}
        while True:
            current = next(cost[option] for option in cost if (group, option) in chosen)
            cheaper = [literal[group, option] for option in cost if cost[option] < current]
            result = check(solver, z3.Or(cheaper)) if cheaper else z3.unsat
            if result == z3.unsat:
                solver.add(z3.Or([literal[group, option] for option in cost if cost[option] == current]))
                stats.objectives[name] = current
                break
            if result != z3.sat:
                raise SolveError(cell, stage, "limit", f"optimum of {name} not proven, {solver.reason_unknown()}")
            model = solver.model()
            chosen = {key for key, variable in literal.items() if z3.is_true(model.eval(variable, model_completion=True))}
    picks = [next(option for option in range(count) if (group, option) in chosen)
             for group, count in enumerate(choice.groups)]
    return picks, stats


def _feasible_z3(choice, budget, cell, stage):
    context = z3.Context()
    solver = z3.SolverFor("QF_FD", ctx=context)
    solver.set("random_seed", SEED)
    _literals(choice, solver, context)
    solver.set("rlimit", budget.routing_rlimit)
    result = solver.check()
    if result == z3.unknown:
        raise SolveError(cell, stage, "unknown", f"feasibility not decided, {solver.reason_unknown()}")
    return result == z3.sat


def _cpsat_model(choice):
    model = cp_model.CpModel()
    literal = {}
    for group, count in enumerate(choice.groups):
        options = [model.NewBoolVar(f"g{group}_{option}") for option in range(count)]
        model.AddExactlyOne(options)
        for option, variable in enumerate(options):
            literal[group, option] = variable
    for first, second in choice.forbidden:
        model.AddBoolOr([literal[first].Not(), literal[second].Not()])
    for option, alternatives in choice.required:
        model.AddBoolOr([literal[option].Not()] + [literal[key] for key in alternatives])
    return model, literal


def _cpsat_solver(budget):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = budget.cpsat_conflicts
    solver.parameters.max_deterministic_time = budget.cpsat_deterministic_time
    return solver


def _feasible_cpsat(choice, budget, cell, stage):
    model, _ = _cpsat_model(choice)
    solver = _cpsat_solver(budget)
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        return False
    if status in (cp_model.FEASIBLE, cp_model.OPTIMAL):
        return True
    raise SolveError(cell, stage, "unknown", f"feasibility not decided, {solver.StatusName(status)}")


def _solve_cpsat(choice, budget, cell, stage):
    model, literal = _cpsat_model(choice)
    stats = Stats("cpsat")
    values = None
    for index, (name, coefficients) in enumerate(choice.objectives):
        expression = sum(coefficient * literal[key] for key, coefficient in sorted(coefficients.items()))
        model.Minimize(expression)
        solver = _cpsat_solver(budget)
        status = solver.Solve(model)
        stats.checks += 1
        stats.work += solver.NumConflicts()
        if status == cp_model.INFEASIBLE:
            raise SolveError(cell, stage, "infeasible", "no solution meets the constraints")
        if status == cp_model.UNKNOWN:
            outcome = "unknown" if index == 0 else "limit"
            raise SolveError(cell, stage, outcome, f"no answer within the count for {name}")
        if status == cp_model.FEASIBLE:
            raise SolveError(cell, stage, "limit", f"optimum of {name} not proven within the count")
        if status != cp_model.OPTIMAL:
            raise SolveError(cell, stage, "unknown", solver.StatusName(status))
        best = round(solver.ObjectiveValue())
        model.Add(expression == best)
        stats.objectives[name] = best
        values = [next(option for option in range(count) if solver.BooleanValue(literal[group, option]))
                  for group, count in enumerate(choice.groups)]
    if values is None:
        raise ValueError("a choice model needs at least one objective")
    return values, stats
