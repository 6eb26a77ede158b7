import numpy as np
import pytest

from ulpmemtest.char import functions, measure


def ramp(rising=True):
    time = np.linspace(0, 1e-9, 101)
    values = np.clip((time - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    return time, values if rising else 1.2 - values


# CROSSINGS
def test_crossing_is_interpolated():
    time, values = ramp()
    assert measure.crossing(time, values, 0.6, True) == pytest.approx(0.45e-9)


def test_crossing_in_the_other_sense_is_not_taken():
    time, values = ramp()
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(time, values, 0.6, False)


def test_crossing_just_before_the_window_is_not_taken():
    time, values = ramp()
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, values, 0.6, True, after=0.451e-9)
    assert measure.crossing(time, values, 0.6, True, after=0.44e-9) == pytest.approx(0.45e-9)


def test_transition_between_thresholds_both_senses():
    time, values = ramp()
    assert measure.transition(time, values, 0.24, 0.96, True) == pytest.approx(0.3e-9)
    time, values = ramp(False)
    assert measure.transition(time, values, 0.24, 0.96, False) == pytest.approx(0.3e-9)


# INTEGRALS
def test_integral_of_a_constant_with_interpolated_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.integral(time, np.full(4, 2.0), 0.5, 2.25) == pytest.approx(3.5)


def test_window_past_the_run_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, np.ones(3), 0.5, 2.01)


@pytest.mark.parametrize("values", [np.array([0.0, np.nan, 1.0]), np.array([0.0, 1.0])])
def test_garbled_waveform_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.integral(np.array([0.0, 1.0, 2.0]), values, 0.0, 1.0)


def test_time_running_backwards_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5, True)


def test_settled_just_inside_and_just_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.settled(time, np.array([0.0, 0.099, 0.05]), 0.0, 0.1, 0.0, 2.0)
    assert not measure.settled(time, np.array([0.0, 0.101, 0.05]), 0.0, 0.1, 0.0, 2.0)


# BISECTION
@pytest.mark.parametrize("good, bad", [(10.0, -10.0), (-10.0, 10.0)])
def test_bisection_finds_the_edge_from_either_side(good, bad):
    edge = 3.3
    passes = (lambda x: x >= edge) if good > bad else (lambda x: x <= edge)
    found = measure.bisect(passes, good, bad, 0.01)
    assert abs(found - edge) <= 0.01
    assert passes(found)


def test_bisection_with_both_ends_passing_fails():
    with pytest.raises(measure.MeasureError, match="failing end"):
        measure.bisect(lambda x: True, 1.0, 0.0, 0.01)


def test_bisection_with_both_ends_failing_fails():
    with pytest.raises(measure.MeasureError, match="passing end"):
        measure.bisect(lambda x: False, 1.0, 0.0, 0.01)


# FUNCTIONS
@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, False),
    ("!(A|B)", {"A": 0, "B": 0}, True),
    ("A0&A1&A2&A3", {"A0": 1, "A1": 1, "A2": 0, "A3": 1}, False),
    ("A B + C", {"A": 1, "B": 0, "C": 1}, True),
    ("A'", {"A": 0}, True),
    ("A^B", {"A": 1, "B": 1}, False),
    ("1", {}, True),
    ("0", {}, False),
    ("!0 & A", {"A": 1}, True),
    ("A|1", {"A": 0}, True),
])
def test_functions_evaluate(text, values, expected):
    assert functions.evaluate(text, values) is expected


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A $ B", "A|)", "2", "1x", "A&10"])
def test_garbled_function_fails(text):
    with pytest.raises(functions.FunctionError):
        functions.evaluate(text, {"A": 1, "B": 0})


def test_function_pins_in_order():
    assert functions.pins("!(B|A)&B") == ["B", "A"]


def test_constants_have_no_pins():
    assert functions.pins("1") == []
    assert functions.pins("A&0") == ["A"]


def test_bisection_with_known_ends_runs_neither_end():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 3.0

    measure.bisect(passes, 10.0, 0.0, 1.0, known=True)
    assert 10.0 not in calls and 0.0 not in calls


# SEARCH FROM A HINT
@pytest.mark.parametrize("good, bad", [(10.0, -10.0), (-10.0, 10.0)])
@pytest.mark.parametrize("hint", [3.31, 2.0, 4.5, -9.0, 9.9, 25.0, -25.0])
def test_search_from_a_hint_on_either_side_finds_the_edge(good, bad, hint):
    edge = 3.3
    passes = (lambda x: x >= edge) if good > bad else (lambda x: x <= edge)
    found = measure.bracketed(passes, good, bad, hint, 0.05, 0.01)
    assert abs(found - edge) <= 0.01
    assert passes(found)


def test_search_from_a_close_hint_takes_few_runs():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 3.3

    measure.bracketed(passes, 10.0, -10.0, 3.32, 0.04, 0.01)
    assert len(calls) <= 4


def test_search_with_a_passing_failing_end_fails():
    with pytest.raises(measure.MeasureError, match="failing end"):
        measure.bracketed(lambda x: True, 10.0, 0.0, 5.0, 0.1, 0.01)


def test_search_stops_at_its_run_limit():
    with pytest.raises(measure.MeasureError, match="within 6 runs"):
        measure.bracketed(lambda x: x >= 3.3, 10.0, 0.0, 9.0, 0.001, 1e-6, limit=6)


def test_search_never_runs_a_known_failing_end():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 0.5

    found = measure.bracketed(passes, 10.0, 0.0, -3.0, 0.1, 0.01, bad_known=True)
    assert 0.0 not in calls and -3.0 not in calls
    assert 0.5 <= found <= 0.51


def test_search_stays_inside_the_range():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 7.0

    measure.bracketed(passes, 8.0, 0.0, 2.0, 0.5, 0.01)
    assert all(0.0 <= x <= 8.0 for x in calls)


@pytest.mark.parametrize("edge", [50.0, -50.0])
def test_relative_resolution_stops_within_its_share_of_the_edge(edge):
    calls = []

    def passes(x):
        calls.append(x)
        return x >= edge

    found = measure.bisect(passes, 100.0, -100.0, 0.01, known=True, relative=0.02)
    assert edge <= found <= edge + 0.02 * abs(edge) + 1e-9
    absolute = len(calls)
    calls.clear()
    measure.bisect(passes, 100.0, -100.0, 0.01, known=True)
    assert absolute < len(calls)


def test_absolute_resolution_stands_where_the_relative_one_is_finer():
    runs = {}
    for relative in (0.0, 0.02):
        calls = []
        found = measure.bisect(lambda x: calls.append(x) or x >= 0.3, 10.0, -10.0, 0.01, known=True,
                               relative=relative)
        assert 0.3 <= found <= 0.31
        runs[relative] = len(calls)
    assert runs[0.0] == runs[0.02]
