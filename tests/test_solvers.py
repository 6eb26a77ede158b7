import random

import pytest

from ulpmemtest.synth.solvers import Budget, ChoiceModel, SolveError

BACKENDS = ["cpsat", "z3"]


def two_objective_model(costs):
    model = ChoiceModel()
    group = model.add_group("g", len(costs))
    model.add_objective("first", {(group, i): first for i, (first, _) in enumerate(costs)})
    model.add_objective("second", {(group, i): second for i, (_, second) in enumerate(costs)})
    return model


@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("costs, expected", [
    ([(1, 0), (2, 0)], 0),
    ([(2, 0), (1, 0)], 1),
    ([(1, 5), (1, 3)], 1),
    ([(1, 3), (1, 5)], 0),
    ([(0, 9), (1, 0)], 0),
    ([(1, 0), (0, 9)], 1),
])
def test_least_in_objective_order(backend, costs, expected):
    picks, stats = two_objective_model(costs).solve(backend, Budget(), "case", "routing")
    assert picks == [expected]
    assert stats.objectives["first"] == min(first for first, _ in costs)


@pytest.mark.parametrize("backend", BACKENDS)
def test_forbidden_pair_and_requirement(backend):
    model = ChoiceModel()
    a = model.add_group("a", 2)
    b = model.add_group("b", 2)
    model.forbid((a, 0), (b, 0))
    model.require((a, 1), [(b, 1)])
    model.add_objective("cost", {(a, 1): 10, (b, 1): 1})
    picks, _ = model.solve(backend, Budget(), "case", "routing")
    assert picks == [0, 1]


@pytest.mark.parametrize("backend", BACKENDS)
def test_infeasible(backend):
    model = ChoiceModel()
    a = model.add_group("a", 1)
    b = model.add_group("b", 1)
    model.forbid((a, 0), (b, 0))
    model.add_objective("cost", {})
    with pytest.raises(SolveError) as error:
        model.solve(backend, Budget(), "case", "routing")
    assert error.value.outcome == "infeasible"


def colouring(nodes=40, colours=6, seed=1):
    """A random graph to colour; leaving a node blank costs 1. Any blank-all
    answer is found at once, while proving the least count is hard."""
    generator = random.Random(seed)
    model = ChoiceModel()
    groups = [model.add_group(f"n{i}", colours + 1) for i in range(nodes)]
    for i in range(nodes):
        for j in range(i + 1, nodes):
            if generator.random() < 0.5:
                for colour in range(colours):
                    model.forbid((groups[i], colour), (groups[j], colour))
    model.add_objective("blank", {(group, colours): 1 for group in groups})
    return model


@pytest.mark.parametrize("backend, budget", [
    ("cpsat", Budget(cpsat_conflicts=100, cpsat_deterministic_time=1.0)),
    ("z3", Budget(routing_rlimit=1_000_000)),
])
def test_reached_limit_after_a_solution(backend, budget):
    with pytest.raises(SolveError) as error:
        colouring().solve(backend, budget, "case", "routing")
    assert error.value.outcome == "limit"
    assert "not proven" in str(error.value)


@pytest.mark.parametrize("backend, budget", [
    ("cpsat", Budget(cpsat_deterministic_time=1e-9)),
    ("z3", Budget(routing_rlimit=1)),
])
def test_unknown_without_a_solution(backend, budget):
    with pytest.raises(SolveError) as error:
        colouring().solve(backend, budget, "case", "routing")
    assert error.value.outcome == "unknown"


def test_unknown_backend():
    with pytest.raises(ValueError, match="unknown solver 'nosolver'"):
        colouring(3, 2).solve("nosolver", Budget(), "case", "routing")


# FEASIBILITY

@pytest.mark.parametrize("backend", BACKENDS)
@pytest.mark.parametrize("forbidden, expected", [([], True), ([((0, 0), (1, 0))], False)])
def test_feasible_is_proven_both_ways(backend, forbidden, expected):
    model = ChoiceModel()
    a = model.add_group("a", 1)
    b = model.add_group("b", 1)
    for pair in forbidden:
        model.forbid(*pair)
    assert model.feasible(backend, Budget(), "case", "routing") is expected


@pytest.mark.parametrize("backend, budget", [
    ("cpsat", Budget(cpsat_deterministic_time=1e-9)),
    ("z3", Budget(routing_rlimit=1)),
])
def test_undecided_feasibility_is_unknown(backend, budget):
    with pytest.raises(SolveError) as error:
        colouring(nodes=60, colours=4).feasible(backend, budget, "case", "routing")
    assert error.value.outcome == "unknown"


def test_feasible_refuses_an_unknown_backend():
    with pytest.raises(ValueError, match="unknown solver"):
        ChoiceModel().feasible("nosolver", Budget(), "case", "routing")
