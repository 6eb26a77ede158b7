import json
import math
import shutil

import numpy as np
import pytest

from conftest import ROOT
from ulpmemtest.char import droop, run
from ulpmemtest.char.cells import Hold, State
from ulpmemtest.char.measure import MeasureError
from ulpmemtest.char.ngspice import SimulationError

VDD = 1.08
STOP = 1e-3
EDGE = 5e-9
START = 7e-9


def fall(drop, rising=False):
    """A held level that moves linearly by drop (share of VDD) from START to STOP."""
    time = np.concatenate(([0.0], np.linspace(START, STOP, 2001)))
    moved = np.clip((time - START) / (STOP - START), 0, 1) * drop * VDD
    return time, moved if rising else VDD - moved


def levels(pins, level, **others):
    return {**{pin: level for pin in pins}, **others}


def row(cell, node, time, beyond=False):
    return {"corner": "ss_1p08V_125C", "cell": cell, "node": node, "held": 1, "watch": "l",
            "state": "none active", "time": time, "beyond": beyond}


# CROSSING
@pytest.mark.parametrize("rising", [False, True])
def test_droop_time_is_the_ten_percent_crossing(rising):
    time, values = fall(0.4, rising)
    span, beyond = droop.droop_time(time, values, EDGE, START, VDD, STOP)
    assert not beyond
    assert span == pytest.approx(START + (STOP - START) / 4 - EDGE, rel=1e-6)


@pytest.mark.parametrize("drop, beyond", [(0.0999, True), (0.1001, False)])
def test_ten_percent_limit(drop, beyond):
    time, values = fall(drop)
    span, bound = droop.droop_time(time, values, EDGE, START, VDD, STOP)
    assert bound is beyond
    if beyond:
        assert span == STOP - EDGE
    else:
        assert span == pytest.approx(START + (STOP - START) * 0.1 / drop - EDGE, rel=1e-6)


def test_move_toward_the_rail_is_not_droop():
    time, values = fall(-0.2)
    assert droop.droop_time(time, values, EDGE, START, VDD, STOP) == (STOP - EDGE, True)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "length"])
def test_garbled_waveform_fails(garble):
    time, values = fall(0.4)
    if garble == "nan":
        values[100] = np.nan
    elif garble == "backwards":
        time[100] = time[98]
    elif garble == "short":
        time, values = time[:1000], values[:1000]
    else:
        values = values[:-1]
    with pytest.raises(MeasureError):
        droop.droop_time(time, values, EDGE, START, VDD, STOP)


@pytest.mark.parametrize("level, works", [(1.08 - 0.1079, True), (1.08 - 0.1081, False)])
def test_watched_node_off_its_rail_fails(level, works):
    time = np.array([0.0, STOP])
    values = np.array([level, level])
    if works:
        assert droop.held_level(time, values, START, 1, VDD, "lb") == pytest.approx(level)
    else:
        with pytest.raises(MeasureError, match="lb at 0.972 V, not held at 1"):
            droop.held_level(time, values, START, 1, VDD, "lb")


# WORST NODE AND RATE
@pytest.mark.parametrize("times", [(4e-6, 9e-6), (9e-6, 4e-6)])
def test_worst_node_in_either_order(times):
    rows = [row("ulm_orp8_x1", "x", times[0]), row("ulm_orp8_x1", "l", times[1])]
    assert droop.worst(rows)["node"] == ("x" if times[0] < times[1] else "l")


@pytest.mark.parametrize("first", [0, 1])
def test_measured_node_beats_a_bound(first):
    rows = [row("ulm_tspc_dff_x1", "qb", STOP - EDGE, True), row("ulm_tspc_dff_x1", "x1", 4.46e-6)]
    rows = rows[first:] + rows[:first]
    assert droop.worst(rows)["node"] == "x1"


def test_nothing_to_choose_from_fails():
    with pytest.raises(MeasureError, match="no droop rows"):
        droop.worst([])


def test_lowest_rate_is_half_the_inverse_of_the_worst_time():
    rows = [row("ulm_andp4_x1", "x", 8e-6), row("ulm_andp4_x1", "l", 70e-6), row("ulm_orp8_x1", "x", 20e-6)]
    rates = {rate["cell"]: rate for rate in droop.lowest_rates(rows)}
    assert rates["ulm_andp4_x1"]["rate"] == pytest.approx(62.5e3)
    assert rates["ulm_orp8_x1"]["rate"] == pytest.approx(25e3)


def test_bound_is_reported_as_more_than():
    text = droop.render([row("ulm_tspc_dff_x1", "qb", droop.STOP, True)])
    assert "more than 1000 us" in text
    assert "below 0.5 kHz" in text
    assert "| 4.46 us |" in droop.render([row("ulm_tspc_dff_x1", "x1", 4.46e-6)])


# INTEGRAL
def test_integral_of_linear_leakage_is_a_logarithm():
    volts = np.linspace(0.4, 1.2, 81)
    capacitance = np.full_like(volts, 5e-15)
    conductance = 1e-10
    expected = 5e-15 / conductance * math.log(1.1 / 0.5)
    assert droop.integral_time(volts, capacitance, conductance * volts, 1.1, 0.5) == pytest.approx(expected, rel=1e-3)


def test_integral_of_a_rising_node_takes_the_range_either_way():
    volts = np.linspace(0.0, 1.0, 11)
    capacitance = np.full_like(volts, 2e-15)
    assert droop.integral_time(volts, capacitance, np.full_like(volts, 1e-12), 0.1, 0.3) == pytest.approx(400e-6)


@pytest.mark.parametrize("start, end, pull, message", [
    (1.1, 0.5, -1e-12, "does not pull"),
    (1.21, 0.5, 1e-12, "outside the sweep"),
    (1.1, 0.39, 1e-12, "outside the sweep"),
])
def test_bad_integral_fails(start, end, pull, message):
    volts = np.linspace(0.4, 1.2, 81)
    with pytest.raises(MeasureError, match=message):
        droop.integral_time(volts, np.full_like(volts, 5e-15), np.full_like(volts, pull), start, end)


def test_garbled_sweep_fails():
    volts = np.linspace(0.4, 1.2, 81)
    capacitance = np.full_like(volts, 5e-15)
    capacitance[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        droop.integral_time(volts, capacitance, np.full_like(volts, 1e-12), 1.1, 0.5)


def test_within_the_bound():
    assert droop.within(1.249, 1.0) and droop.within(0.751, 1.0)
    assert not droop.within(1.251, 1.0) and not droop.within(0.749, 1.0)


# SETTINGS
ORP8 = tuple(f"A{k}" for k in range(8))
ORP8_HOLDS = (
    Hold("x", 1, "l", (State("none active", 1, levels(ORP8, 0)),), check=True),
    Hold("l", 1, "lb", (
        State("A0 falls while open", 2, levels(ORP8, 0, A0=1), early={"A0": 0}),
        State("A0 held", 2, levels(ORP8, 0, A0=1)),
        State("all held", 2, levels(ORP8, 1)),
    )),
    Hold("l", 0, "lb", (
        State("none active", 2, levels(ORP8, 0)),
        State("A0 rises while closed", 2, levels(ORP8, 0), late={"A0": 1}),
        State("all rise while closed", 2, levels(ORP8, 0), late=levels(ORP8, 1)),
    )),
)


def test_droop_settings_of_the_block_as_listed():
    assert droop.dynamic_cells(ROOT)["ulm_orp8_x1"] == droop.Dynamic("ulm_orp8_x1", ORP8, 0, ORP8_HOLDS)


def test_droop_settings_of_every_clocked_cell():
    dynamics = droop.dynamic_cells(ROOT)
    assert list(dynamics) == ["ulm_orp8_x1", "ulm_andp4_x1", "ulm_tspc_dff_x1"]
    assert {name: (dynamic.inputs, dynamic.precharge) for name, dynamic in dynamics.items()} == {
        "ulm_orp8_x1": (ORP8, 0), "ulm_andp4_x1": (ORP8[:4], 1), "ulm_tspc_dff_x1": (("D",), 0)}
    holds = {name: [(hold.node, hold.level, hold.watch, len(hold.states)) for hold in dynamic.holds]
             for name, dynamic in dynamics.items()}
    assert holds["ulm_andp4_x1"] == [("x", 0, "l", 1), ("l", 1, "lb", 3), ("l", 0, "lb", 3)]
    assert holds["ulm_tspc_dff_x1"] == [("x1", 1, "x2", 1), ("x1", 0, "x2", 1), ("x2", 1, "qb", 2),
                                        ("qb", 0, "Q", 2), ("qb", 1, "Q", 2)]
    checked = [(name, hold.node) for name, dynamic in dynamics.items() for hold in dynamic.holds if hold.check]
    assert checked == [("ulm_orp8_x1", "x")]


def test_integral_check_without_a_marked_node_fails(project):
    shutil.copytree(ROOT / "lef", project / "lef")
    path = project / "cells/char.toml"
    path.write_text(path.read_text().replace("check = true\n", ""))
    with pytest.raises(droop.DroopError, match="no droop node is marked"):
        droop.integral_check(None, droop.CORNERS["ss"], project)


# STATES AND NETLIST
def test_inputs_move_on_the_allowed_side_of_the_floating_edge():
    dynamic = droop.dynamic_cells(ROOT)["ulm_orp8_x1"]
    falls, rises = dynamic.holds[1].states[0], dynamic.holds[2].states[2]
    clock, inputs, edge = droop.waves(dynamic, falls, VDD)
    assert edge == droop.OPEN + droop.PHASE and clock.level == 0.0
    assert inputs["A0"].level == 0.0 and inputs["A0"].points[1][0] < edge
    clock, inputs, edge = droop.waves(dynamic, rises, VDD)
    assert all(wave.level == VDD and wave.points[1][0] > edge for wave in inputs.values())


def test_schematic_devices_become_subcircuits():
    body = droop.flat_cell(ROOT / "cdl/ulm_orp8_x1.cdl", "ulm_orp8_x1")
    assert len(body) == 17 and all(line.startswith("XM") for line in body)


@pytest.mark.parametrize("text, message", [
    (".subckt other A VDD VSS\nM0 A A VSS VSS sg13_lv_nmos\n.ends\n", "no complete subcircuit"),
    (".subckt ulm_orp8_x1 A VDD VSS\nM0 A A VSS VSS sg13_lv_nmos\n", "no complete subcircuit"),
    (".subckt ulm_orp8_x1 A VDD VSS\n.subckt inner A\n.ends\n.ends\n", "nested"),
    (".subckt ulm_orp8_x1 A VDD GND\nM0 A A GND GND sg13_lv_nmos\n.ends\n", "no VDD or VSS"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "ulm_orp8_x1.spice"
    path.write_text(text)
    with pytest.raises(droop.DroopError, match=message):
        droop.flat_cell(path, "ulm_orp8_x1")


def test_missing_netlist_fails(project):
    shutil.copytree(ROOT / "lef", project / "lef")
    with pytest.raises(SimulationError, match="no netlist of ulm_orp8_x1"):
        droop.droop_table(None, "ss", project)


def test_unknown_corner_fails():
    with pytest.raises(droop.DroopError, match="unknown corner nokit"):
        droop.droop_table(None, "nokit", ROOT)


class FakeSession:
    """Stands in for ngspice and returns vectors as told."""

    models = "/nowhere"

    def __init__(self, vectors):
        self.vectors = vectors
        self.decks = 0

    def load(self, deck):
        self.decks += 1

    def run(self, analysis):
        pass

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"no vector {name}")
        return self.vectors[name]


def run_fake(vectors):
    netlist = ROOT / "cdl/ulm_tspc_dff_x1.cdl"
    dynamic = droop.dynamic_cells(ROOT)["ulm_tspc_dff_x1"]
    return droop.droop_rows(FakeSession(vectors), droop.CORNERS["ss"], netlist, dynamic)


def dff_vectors(x1=VDD):
    time = np.linspace(0, droop.OPEN + droop.PHASE + droop.STOP, 101)
    flat = np.ones_like(time)
    return {"time": time, "x1": x1 * flat, "x2": 0 * flat, "qb": 0 * flat, "q": VDD * flat}


def test_run_that_stops_short_fails():
    vectors = dff_vectors()
    vectors["time"] = vectors["time"] / 2
    with pytest.raises(SimulationError, match="run stopped"):
        run_fake(vectors)


def test_missing_vector_fails():
    vectors = dff_vectors()
    del vectors["qb"]
    with pytest.raises(SimulationError, match="no vector qb"):
        run_fake(vectors)


def test_garbled_vector_fails():
    vectors = dff_vectors()
    vectors["x2"] = vectors["x2"].copy()
    vectors["x2"][50] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        run_fake(vectors)


def test_state_not_reached_fails():
    with pytest.raises(MeasureError, match="x1 held 1, D = 0"):
        run_fake(dff_vectors(x1=0.3))


def test_state_that_two_holds_share_runs_once():
    holds = tuple(Hold("x1", 1, "x2", (State("D = 0", 1, {"D": 0}),)) for _ in range(2))
    session = FakeSession(dff_vectors())
    rows = droop.droop_rows(session, droop.CORNERS["ss"], ROOT / "cdl/ulm_tspc_dff_x1.cdl",
                            droop.Dynamic("ulm_tspc_dff_x1", ("D",), 0, holds))
    assert len(rows) == 2 and session.decks == 1


# INTEGRAL CHECK
@pytest.fixture(scope="module")
def orp8_x_at_ss():
    """The check of node x of ulm_orp8_x1 at ss that make char ran on the extracted cell."""
    path = ROOT / "build/char/droop_ss.json"
    assert path.is_file(), f"{path}: not built (make char)"
    check = json.loads(path.read_text())["integral"]
    assert check, f"{path}: no integral check"
    return check


def test_droop_time_against_the_integral(orp8_x_at_ss):
    check = orp8_x_at_ss
    assert check["end"] < check["start"] - droop.SHARE * droop.CORNERS["ss"].vdd
    assert droop.within(check["integral"], check["transient"])


def test_single_operating_point_misses_the_bound(orp8_x_at_ss):
    check = orp8_x_at_ss
    assert not droop.within(check["single"], check["transient"])
    assert not droop.within(2 * check["integral"], check["transient"])
    assert not droop.within(check["integral"] / 2, check["transient"])


# REPORT
def test_droop_report_of_both_corners(tmp_path):
    row = {"corner": "tt_1p20V_125C", "cell": "ulm_orp8_x1", "node": "x", "held": 1, "watch": "l",
           "state": "none active", "time": 2.17e-6, "beyond": False}
    check = {"cell": "ulm_orp8_x1", "node": "x", "transient": 22.1e-6, "integral": 22.0e-6, "single": 1.55e-6}
    (tmp_path / "char").mkdir()
    (tmp_path / "char/droop_tt.json").write_text(json.dumps({"rows": [row], "integral": None}))
    (tmp_path / "char/droop_ss.json").write_text(json.dumps({"rows": [dict(row, corner="ss_1p08V_125C",
                                                                           time=22.1e-6)], "integral": check}))
    text = run.write_droop_report(["tt", "ss"], tmp_path).read_text()
    assert "| tt_1p20V_125C | ulm_orp8_x1 | x held 1 | 2.17 us | 230 kHz |" in text
    assert "node x of ulm_orp8_x1 droops in 22.1 us" in text and "22 us (-0.5%)" in text


@pytest.mark.parametrize("text", [None, "{\"rows\": [", "{\"integral\": null}"])
def test_missing_or_garbled_droop_figures_fail(tmp_path, text):
    (tmp_path / "char").mkdir()
    if text is not None:
        (tmp_path / "char/droop_tt.json").write_text(text)
    with pytest.raises((OSError, ValueError, KeyError)):
        run.write_droop_report(["tt"], tmp_path)
