import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from ulpmemtest.char import characterise, energy
from ulpmemtest.char.bench import full_ramp
from ulpmemtest.char.cells import CellError, load
from ulpmemtest.char.characterise import CharError
from ulpmemtest.char.compare import interpolate
from ulpmemtest.char.measure import MeasureError
from ulpmemtest.char.ngspice import SimulationError
from ulpmemtest.char.reader import parse, table

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SETTINGS = energy.Settings(vdd=1.2, period=100.0, clock_slew=0.1, data_slew=0.1, warmup=2, held_cycles=4,
                           cycles=8, seed=1, max_step=2.0, settle=2.0, quiet=5.0)


def subject(function="!A", inputs=("A",), clock="", move="low"):
    return energy.Subject("dut", [], list(inputs), ["Y"], {"Y": 0.002}, clock, function, move)


# RISING-EDGE CHARGE

def pulse_train(edges, charge, width=50e-12):
    """Current of a source that delivers charge on each rising ramp and takes it back on each fall."""
    points = [(0.0, 0.0)]
    for first, _, sign in sorted(edges):
        level = sign * charge / width
        points += [(first, 0.0), (first, level), (first + width, level), (first + width, 0.0)]
    points.append((400e-9, 0.0))
    time, current = (np.array(values) for values in zip(*points))
    return time, current


def test_source_that_gives_its_charge_back_counts_the_rise():
    rises = [(100e-9, 100.2e-9), (300e-9, 300.2e-9)]
    falls = [(200e-9, 200.2e-9), (380e-9, 380.2e-9)]
    time, current = pulse_train([(a, b, 1) for a, b in rises] + [(a, b, -1) for a, b in falls], 6e-15)

    net = energy.measure.integral(time, current, 50e-9, 390e-9)
    charged = energy.rising_charge(time, current, rises, 2e-9, 50e-9, 390e-9)

    assert abs(net) < 1e-20
    assert charged == pytest.approx(12e-15, rel=1e-9)


@pytest.mark.parametrize("start, counted", [(100e-9, 1), (100e-9 + 1e-12, 0)])
def test_rise_counts_from_the_window_start_on(start, counted):
    edges = [(100e-9, 100.2e-9)]
    time, current = pulse_train([(100e-9, 100.2e-9, 1)], 6e-15)

    charged = energy.rising_charge(time, current, edges, 2e-9, start, 300e-9)

    assert charged == pytest.approx(counted * 6e-15, rel=1e-9, abs=1e-24)


def test_garbled_current_fails():
    time, current = pulse_train([(100e-9, 100.2e-9, 1)], 6e-15)
    current[2] = np.nan

    with pytest.raises(MeasureError):
        energy.rising_charge(time, current, [(100e-9, 100.2e-9)], 2e-9, 50e-9, 300e-9)


# OUTPUT RISES

@pytest.mark.parametrize("peak, rises", [(0.81, 1), (0.79, 0)])
def test_a_rise_must_pass_the_upper_threshold(peak, rises):
    time = np.linspace(0, 10e-9, 11)
    values = np.array([0, 0, 0, peak, peak, peak, 0, 0, 0, 0, 0]) * VDD

    assert energy.count_rises(time, values, VDD, 0, 10e-9) == rises


def test_a_glitch_that_does_not_fall_through_the_lower_threshold_is_one_rise():
    time = np.linspace(0, 10e-9, 11)
    values = np.array([0, 1, 1, 0.21, 1, 1, 0.19, 1, 1, 1, 1]) * VDD

    assert energy.count_rises(time, values, VDD, 0, 10e-9) == 2


# SEQUENCES

@pytest.mark.parametrize("seed", [1, 2, 7, 11, 12345])
def test_each_input_toggles_in_exactly_half_the_cycles(seed):
    toggles = energy.toggle_cycles(["A0", "A1", "A2"], 32, seed)

    for cycles in toggles.values():
        assert len(cycles) == 16
        assert len(set(cycles)) == 16
        assert all(0 <= cycle < 32 for cycle in cycles)
    assert toggles["A0"] != toggles["A1"]


@pytest.mark.parametrize("cycles", [31, 0, 1])
def test_odd_or_empty_cycle_count_is_refused(cycles):
    with pytest.raises(energy.EnergyError, match="even"):
        energy.toggle_cycles(["A"], cycles, 1)


@pytest.mark.parametrize("inputs", [("A", "B", "C"), ("C", "B", "A")])
def test_held_output_takes_the_fewest_inputs_at_one(inputs):
    held = energy.held_inputs(subject("A|(B&C)", inputs), 1)

    assert held == {"A": 1, "B": 0, "C": 0}


def test_held_level_that_no_input_gives_fails():
    with pytest.raises(energy.EnergyError, match="no input vector"):
        energy.held_inputs(subject("A|!A"), 0)


@pytest.mark.parametrize("move, level", [("low", 0), ("high", 1)])
def test_block_inputs_move_only_in_their_clock_phase(move, level):
    dut = subject("A0|A1", ("A0", "A1", "CLK"), "CLK", move)
    stimulus = energy.Stimulus(SETTINGS, dut, 8, {}, energy.toggle_cycles(dut.data, 8, 3))
    clock = stimulus.waves["CLK"].points
    times, clock_levels = [t for t, _ in clock], [v for _, v in clock]
    ramp = full_ramp(SETTINGS.data_slew * 1e-9)

    moves = [t for pin in dut.data for t, _ in stimulus.waves[pin].points[1:]]
    assert len(moves) == 2 * 2 * 4
    for moment in moves:
        for edge in (moment, moment - ramp, moment + ramp):
            assert np.interp(edge, times, clock_levels) == pytest.approx(level * VDD)
    assert all(stimulus.start < moment < stimulus.end for moment in moves)


# SETTINGS

def write_settings(tmp_path, **changes):
    text = (ROOT / "cells/char.toml").read_text()
    for key, value in changes.items():
        lines = [line for line in text.splitlines() if not line.startswith(f"{key} = ")]
        if value is not None:
            lines.insert(lines.index("[energy]") + 1, f"{key} = {value}")
        text = "\n".join(lines) + "\n"
    (tmp_path / "cells").mkdir(exist_ok=True)
    (tmp_path / "cells/char.toml").write_text(text)
    return tmp_path


def test_settings_of_the_library_read():
    settings, kits = energy.read_settings(ROOT)

    assert settings.vdd == 1.2 and settings.period == 100.0
    assert settings.cycles % 2 == 0
    assert "sg13g2_dfrbpq_1" in kits


@pytest.mark.parametrize("changes, message", [
    ({"cycles": 33}, "even"),
    ({"cycles": 0}, "positive"),
    ({"seed": None}, "needs exactly"),
    ({"max_step": 25.0}, "max_step"),
    ({"settle": 12.5 - 0.1 / 0.6 + 0.001}, "eighth"),
    ({"quiet": 25.0 - 0.1 / 0.6 + 0.001}, "quiet"),
])
def test_settings_just_past_a_limit_fail(tmp_path, changes, message):
    root = write_settings(tmp_path, **changes)

    with pytest.raises(energy.EnergyError, match=message):
        energy.read_settings(root)


def test_settings_just_inside_the_limits_read(tmp_path):
    root = write_settings(tmp_path, settle=12.5 - 0.1 / 0.6 - 0.001, quiet=25.0 - 0.1 / 0.6 - 0.001,
                          max_step=24.9, cycles=2)

    assert energy.read_settings(root)[0].cycles == 2


def test_garbled_settings_fail(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/char.toml").write_text("[energy\nvdd = 1.2\n")

    with pytest.raises(energy.EnergyError):
        energy.read_settings(tmp_path)


def test_energy_bench_on_a_physical_cell_fails(project):
    path = project / "cells/char.toml"
    path.write_text(path.read_text().replace("[cell.ulm_tap]\nphysical = true",
                                             "[cell.ulm_tap]\nphysical = true\nkit = [\"sg13g2_inv_1\"]"))
    (project / "lef").symlink_to(ROOT / "lef")

    with pytest.raises(CellError, match="no energy bench"):
        load(project)


# SUBJECTS

def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="signoff extract sg13g2_inv_1"):
        energy.subckt_ports(tmp_path / "sg13g2_inv_1.spice", "sg13g2_inv_1")


def test_kit_cells_with_other_outputs_than_the_cell_fail(tmp_path):
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/sg13g2_tiehi.spice").write_text(".subckt sg13g2_tiehi L_HI VDD VSS\n.ends\n")
    own = energy.Subject("ulm_tie", [], [], ["HI", "LO"], {"HI": 0.03, "LO": 0.007}, "", "1")
    cell = type("Cell", (), {"name": "ulm_tie"})()
    kits = {"sg13g2_tiehi": {"outputs": {"L_HI": "1"}}}

    with pytest.raises(energy.EnergyError, match="1 outputs, the cell 2"):
        energy.kit_subject(["sg13g2_tiehi"], cell, own, kits, tmp_path)


# WIRED KIT CELLS
LATCH_KITS = {"sg13g2_dlhq_1": {"clock": "GATE", "opens": "rise", "output": "Q", "next_state": "D"},
              "sg13g2_ebufn_2": {"outputs": {"Z": "A"}, "tied": {"TE_B": 0}, "wired": {"A": "sg13g2_dlhq_1.Q"}}}


def latch_kit_project(tmp_path):
    (tmp_path / "build/extracted").mkdir(parents=True)
    for name, ports in (("sg13g2_dlhq_1", "Q D GATE VDD VSS"), ("sg13g2_ebufn_2", "Z A TE_B VDD VSS"),
                        ("ulm_latbit_x1", "D WE RE RBL VDD VSS")):
        (tmp_path / f"build/extracted/{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
    return tmp_path


def latch_cell():
    from ulpmemtest.char.cells import Cell
    return Cell("ulm_latbit_x1", ["D", "WE", "RE", "RBL", "VDD", "VSS"], 1.0, inputs=["D", "WE", "RE"], clock="WE",
                opens="rise", output="RBL", next_state="D", latch=True, enable="RE", held=["q", "qb"],
                energy_load={"RBL": 0.01}, kit=["sg13g2_dlhq_1", "sg13g2_ebufn_2"])


def test_latch_bit_drives_its_enable_high_and_the_kit_latch_drives_the_kit_driver(tmp_path):
    root = latch_kit_project(tmp_path)
    own = energy.own_subject(latch_cell(), root)
    kit = energy.kit_subject(latch_cell().kit, latch_cell(), own, LATCH_KITS, root)

    assert own.inputs == ["D", "WE"] and own.data == ["D"] and own.parts[0].tied == {"RE": 1}
    assert kit.inputs == ["D", "GATE"] and kit.outputs == ["Z"] and kit.loads == {"Z": 0.01}
    assert kit.clock == "GATE" and kit.function == "D"
    bench = energy.EnergyBench.__new__(energy.EnergyBench)
    bench.subject, bench.settings = kit, SETTINGS
    lines = bench.circuit()
    assert lines[:2] == ["xdut0 q d gate vdd 0 sg13g2_dlhq_1", "xdut1 z q 0 vdd 0 sg13g2_ebufn_2"]
    assert [line for line in lines if line.startswith("cload")] == ["cloadz z 0 1e-14"]
    own_bench = energy.EnergyBench.__new__(energy.EnergyBench)
    own_bench.subject, own_bench.settings = own, SETTINGS
    assert own_bench.circuit()[0] == "xdut0 d we vdd rbl vdd 0 ulm_latbit_x1"


@pytest.mark.parametrize("wired, message", [
    ({"A": "sg13g2_dfrbpq_1.Q"}, "no output of a kit cell before it"),
    ({"A": "sg13g2_dlhq_1.D"}, "no output of a kit cell before it"),
    ({"TE_B": "sg13g2_dlhq_1.Q"}, "wired port TE_B is tied or an output"),
    ({"Z": "sg13g2_dlhq_1.Q"}, "wired port Z is tied or an output"),
    ({"B": "sg13g2_dlhq_1.Q"}, "B not among the ports"),
])
def test_kit_cell_wired_to_no_earlier_output_fails(tmp_path, wired, message):
    root = latch_kit_project(tmp_path)
    kits = {**LATCH_KITS, "sg13g2_ebufn_2": dict(LATCH_KITS["sg13g2_ebufn_2"], wired=wired)}
    own = energy.own_subject(latch_cell(), root)
    with pytest.raises(energy.EnergyError, match=message):
        energy.kit_subject(latch_cell().kit, latch_cell(), own, kits, root)


def test_kit_cell_wired_to_a_later_one_fails(tmp_path):
    root = latch_kit_project(tmp_path)
    own = energy.own_subject(latch_cell(), root)
    with pytest.raises(energy.EnergyError, match="no output of a kit cell before it in sg13g2_ebufn_2, sg13g2_dlhq_1"):
        energy.kit_subject(["sg13g2_ebufn_2", "sg13g2_dlhq_1"], latch_cell(), own, LATCH_KITS, root)


@pytest.mark.parametrize("wired", ['"sg13g2_dlhq_1.Q"', '{ A = "Q" }', '{ A = "sg13g2_dlhq_1." }',
                                   '{ A = "a.b.c" }', "{ A = 1 }"])
def test_garbled_wiring_fails(tmp_path, wired):
    text = (ROOT / "cells/char.toml").read_text()
    old = 'wired = { A = "sg13g2_dlhq_1.Q" }'
    assert old in text
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/char.toml").write_text(text.replace(old, f"wired = {wired}"))
    with pytest.raises(energy.EnergyError, match="wired must map input ports to PART.OUTPUT"):
        energy.read_settings(tmp_path)


def test_settings_of_the_library_wire_the_kit_latch_to_its_driver():
    _, kits = energy.read_settings(ROOT)
    assert kits["sg13g2_ebufn_2"]["wired"] == {"A": "sg13g2_dlhq_1.Q"}


# RESULTS

class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors
        self.decks = []

    def load(self, deck):
        self.decks.append(deck)

    def run(self, analysis):
        pass

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"no vector {name}")
        return self.vectors[name]


def fake_bench(vectors, stimulus_cycles=2):
    dut = subject()
    bench = energy.EnergyBench.__new__(energy.EnergyBench)
    bench.session, bench.subject, bench.settings = FakeSession(vectors), dut, SETTINGS
    stimulus = energy.Stimulus(SETTINGS, dut, stimulus_cycles, {"A": 0}, {})
    return bench, stimulus


def good_vectors(stop):
    time = np.linspace(0, stop, 2001)
    return {"time": time, "vvdd#branch": np.full_like(time, -1e-12), "va#branch": np.zeros_like(time),
            "a": np.zeros_like(time), "y": np.full_like(time, VDD)}


def test_a_quiet_cell_gives_its_supply_energy():
    bench, stimulus = fake_bench({})
    bench.session.vectors = good_vectors(stimulus.stop)

    figures = bench._measure(stimulus)

    assert figures["vdd"] == pytest.approx(1.2e-12 * 100e-9)
    assert figures["rises"] == 0
    assert figures["edges"] == {}


@pytest.mark.parametrize("damage, error", [
    (lambda v: v.pop("vvdd#branch"), SimulationError),
    (lambda v: v.update(time=v["time"][:1000], y=v["y"][:1000]), SimulationError),
    (lambda v: v["vvdd#branch"].__setitem__(700, np.nan), MeasureError),
    (lambda v: v["a"].__setitem__(slice(0, None), VDD), SimulationError),
])
def test_missing_or_garbled_result_fails(damage, error):
    bench, stimulus = fake_bench({})
    vectors = good_vectors(stimulus.stop)
    damage(vectors)
    bench.session.vectors = vectors

    with pytest.raises(error):
        bench._measure(stimulus)


# CLOCK EDGES

def clocked_bench(supply):
    dut = subject("D", ("D", "CLK"), "CLK")
    bench = energy.EnergyBench.__new__(energy.EnergyBench)
    stimulus = energy.Stimulus(SETTINGS, dut, 2, {"D": 0}, {})
    corners, levels = zip(*stimulus.waves["CLK"].points)
    time = np.union1d(np.linspace(0, stimulus.stop, 40001), corners)
    clock = np.interp(time, corners, levels)
    vectors = {"time": time, "vvdd#branch": -supply(time, stimulus), "vd#branch": np.zeros_like(time),
               "vclk#branch": np.zeros_like(time), "d": np.zeros_like(time), "clk": clock,
               "y": np.zeros_like(time)}
    bench.session, bench.subject, bench.settings = FakeSession(vectors), dut, SETTINGS
    return bench, stimulus


def test_each_window_starts_on_its_own_clock_edge():
    bench, stimulus = clocked_bench(lambda time, stimulus: np.zeros_like(time))
    clock = stimulus.waves["CLK"].points
    times, levels = [t for t, _ in clock], [v for _, v in clock]
    ramp = full_ramp(SETTINGS.clock_slew * 1e-9)

    windows = stimulus.edge_windows()

    for edge, rising in (("rise", True), ("fall", False)):
        assert len(windows[edge]) == stimulus.cycles
        for first, last in windows[edge]:
            assert last - first == pytest.approx(SETTINGS.period * 1e-9 / 2)
            assert np.interp(first, times, levels) == pytest.approx(0.0 if rising else VDD)
            assert np.interp(first + ramp, times, levels) == pytest.approx(VDD if rising else 0.0)


@pytest.mark.parametrize("rise, fall", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_each_edge_gets_the_charge_of_its_own_window(rise, fall):
    def supply(time, stimulus):
        current = np.zeros_like(time)
        for (first, _), (second, _) in zip(stimulus.edge_windows()["rise"], stimulus.edge_windows()["fall"]):
            current[(time >= first + 1e-9) & (time < first + 2e-9)] = rise / 1e-9
            current[(time >= second + 1e-9) & (time < second + 2e-9)] = fall / 1e-9
        return current

    bench, stimulus = clocked_bench(supply)

    edges = bench._measure(stimulus)["edges"]

    assert edges["rise"] == pytest.approx(VDD * rise, rel=1e-3)
    assert edges["fall"] == pytest.approx(VDD * fall, rel=1e-3)


@pytest.mark.parametrize("static", [{0: 2e-12, 1: 5e-12}, {0: 5e-12, 1: 2e-12}])
def test_each_edge_is_less_the_static_power_of_the_state_that_ends_its_window(static):
    figures = {"edges": {"rise": 10e-15, "fall": 20e-15}}
    entries = [{"clock": clock, "power": power / 1e-12} for clock, power in static.items()]
    window = SETTINGS.period * 1e-9 / 2

    edges = energy.edge_energy(figures, entries, SETTINGS)

    assert edges["rise"] == pytest.approx((10e-15 - static[1] * window) / 1e-15)
    assert edges["fall"] == pytest.approx((20e-15 - static[0] * window) / 1e-15)


def test_a_missing_edge_window_fails():
    with pytest.raises(KeyError):
        energy.edge_energy({"edges": {"rise": 1e-15}}, [{"clock": 0, "power": 1.0}, {"clock": 1, "power": 1.0}],
                           SETTINGS)


@pytest.mark.parametrize("clock, level", [(0, 0.0), (1, VDD)])
def test_a_held_state_is_read_at_its_own_clock_level(clock, level):
    dut = subject("D", ("D", "CLK"), "CLK")
    stimulus = energy.Stimulus(SETTINGS, dut, 4, {"D": 1}, {})
    times, levels = zip(*stimulus.waves["CLK"].points)

    moment = stimulus.state_times()[clock]

    assert np.interp(moment, times, levels) == pytest.approx(level)
    assert np.interp(moment + 1e-12, times, levels) == pytest.approx(level)
    assert stimulus.start < moment < stimulus.end


# LEAKAGE

@pytest.mark.parametrize("volts, rail", [(0.2999, 0.0), (0.9001, VDD), (-0.05, 0.0), (1.25, VDD)])
def test_held_node_within_a_quarter_of_vdd_takes_its_rail(volts, rail):
    assert characterise.rails("dut", {"x": volts}, VDD) == {"x": rail}


@pytest.mark.parametrize("volts", [0.3001, 0.8999, float("nan")])
def test_held_node_off_both_rails_or_unread_fails(volts):
    with pytest.raises(CharError, match="held node x"):
        characterise.rails("dut", {"x": volts}, VDD)


class StaticBench:
    """A bench whose operating points give fixed powers, by clock level."""

    def __init__(self, powers, outputs=None):
        self.subject = subject("D", ("D", "CLK"), "CLK")
        self.settings = SETTINGS
        self.powers, self.outputs = powers, outputs or {}
        self.cases = []

    def static_powers(self, cases):
        self.cases += cases
        return [(self.powers[levels["CLK"]], self.outputs.get(levels["CLK"], {"Y": 1})) for levels, _, _ in cases]


def held_runs():
    states = {clock: {"held": {"x": 1.19}, "outputs": {"Y": 1}, "nets": {"dut0.m": 0.6}} for clock in (0, 1)}
    return [(1, {"D": 1}, states)]


@pytest.mark.parametrize("power", [-1e-18, -1e-12])
def test_a_static_power_just_below_zero_fails_the_corner(power):
    bench = StaticBench({0: 1e-12, 1: power})

    with pytest.raises(CharError, match="output 1, CLK 1: static power reads"):
        energy.held_static(bench, held_runs())


def test_a_static_power_of_zero_and_above_reads():
    bench = StaticBench({0: 0.0, 1: 1e-18})

    entries = energy.held_static(bench, held_runs())

    assert [entry["power"] for entry in entries] == pytest.approx([0.0, 1e-6])
    assert [case[0] for case in bench.cases] == [{"D": 1, "CLK": 0}, {"D": 1, "CLK": 1}]
    assert all(case[1] == {"x": VDD} for case in bench.cases)


def test_a_missing_static_power_fails_the_corner():
    with pytest.raises(CharError, match="static power reads nan"):
        energy.held_static(StaticBench({0: 1e-12, 1: float("nan")}), held_runs())


def test_a_missing_operating_point_fails_the_corner():
    bench = StaticBench({0: 1e-12, 1: 1e-12})
    bench.static_powers = lambda cases: [(1e-12, {"Y": 1})]

    with pytest.raises(energy.EnergyError, match="1 operating points for 2 held states"):
        energy.held_static(bench, held_runs())


def test_an_operating_point_in_another_state_than_the_run_fails():
    bench = StaticBench({0: 1e-12, 1: 1e-12}, {1: {"Y": 0}})

    with pytest.raises(energy.EnergyError, match="output 1, CLK 1: outputs"):
        energy.held_static(bench, held_runs())


def op_bench(vectors):
    dut = subject("D", ("D", "CLK"), "CLK")
    dut.held = ["x"]
    bench = energy.EnergyBench.__new__(energy.EnergyBench)
    bench.session, bench.subject, bench.settings = FakeSession(vectors), dut, SETTINGS
    bench.models = ["* dut"]
    return bench


def op_vectors():
    vectors = {}
    for index, scale in enumerate((1, 3)):
        copy = f"s{index}_"
        vectors.update({f"v{copy}vdd#branch": np.array([-1e-12 * scale]), f"v{copy}d#branch": np.array([-1e-15]),
                        f"v{copy}clk#branch": np.array([0.0]), f"v{copy}force_x#branch": np.array([2e-13]),
                        f"{copy}y": np.array([VDD * (1 - index)])})
    return vectors


OP_CASES = [({"D": 1, "CLK": 0}, {"x": VDD}, {"dut0.x": 1.19, "dut0.m": 0.61}),
            ({"D": 1, "CLK": 1}, {"x": 0.0}, {"dut0.x": 0.01, "dut0.m": 0.02})]


def test_static_power_sums_every_source_of_each_copy_with_the_held_node_pinned():
    bench = op_bench(op_vectors())

    (first, first_outputs), (second, second_outputs) = bench.static_powers(OP_CASES)

    assert first == pytest.approx(VDD * 1e-12 + VDD * 1e-15 - VDD * 2e-13)
    assert second == pytest.approx(3 * VDD * 1e-12 + VDD * 1e-15)
    assert (first_outputs, second_outputs) == ({"Y": 1}, {"Y": 0})
    deck = bench.session.decks[-1]
    assert len(bench.session.decks) == 1
    assert "vs0_force_x xs0_dut0.x 0 1.2" in deck and "vs1_force_x xs1_dut0.x 0 0" in deck
    assert ".nodeset v(xs0_dut0.m)=0.61" in deck and "v(xs0_dut0.x)" not in deck
    assert "vs1_clk s1_clk 0 1.2" in deck and "vs1_vdd s1_vdd 0 1.2" in deck


@pytest.mark.parametrize("vector", ["vs1_vdd#branch", "vs0_force_x#branch", "vs1_d#branch", "s0_y"])
def test_static_power_with_a_missing_vector_fails(vector):
    vectors = op_vectors()
    del vectors[vector]

    with pytest.raises(SimulationError):
        op_bench(vectors).static_powers(OP_CASES)


NETLIST = """* dut
.subckt dut A Y VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 Y n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 n1 n2 1e-18
.ends
"""


def test_inner_nets_leave_out_the_ports(tmp_path):
    path = tmp_path / "dut.spice"
    path.write_text(NETLIST)

    assert energy.inner_nets(path, "dut") == ["n1", "n2"]


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("Cw0", "L0"), "no net reading"),
    (NETLIST.replace(".subckt dut", ".subckt other"), "no subcircuit"),
    (NETLIST.replace(".ends", ""), "no subcircuit"),
])
def test_garbled_netlist_gives_no_inner_nets(tmp_path, text, message):
    path = tmp_path / "dut.spice"
    path.write_text(text)

    with pytest.raises(energy.EnergyError, match=message):
        energy.inner_nets(path, "dut")


# REPORT

def row(cell, active, beside=""):
    return {"cell": cell, "beside": beside, "held_0": 0.1, "held_1": 0.2, "active": active, "vdd": active,
            "clock": 0.0, "data": 0.0, "leakage": 0.001, "rises": 8, "cycles": 32, "held_cycles": 4,
            "supply": 1.2, "period": 100.0}


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_least_and_greatest_ratio_in_either_order(order):
    rows = [row("ulm_a", 1.0), row("kit_a", 4.0, "ulm_a"), row("ulm_b", 3.0), row("kit_b", 1.5, "ulm_b")]
    pairs = [rows[:2], rows[2:]][::order]

    text = energy.render({"tt": pairs[0] + pairs[1]}, "Run of the test.")

    assert "| ulm_a |" in text and "| kit_a |" in text
    assert "from 0.25 (ulm_a) to 2.00 (ulm_b)" in text
    assert text.count("\n## ") == 1 and "Run of the test." in text


def test_report_without_rows_or_with_a_missing_figure_fails():
    with pytest.raises(energy.EnergyError):
        energy.render({}, "run")
    broken = row("ulm_a", 1.0)
    del broken["leakage"]
    with pytest.raises(KeyError):
        energy.render({"tt": [broken]}, "run")


@pytest.mark.parametrize("leakage", [-1e-9, float("nan")])
def test_report_with_a_negative_or_unread_leakage_fails(leakage):
    broken = dict(row("ulm_a", 1.0), leakage=leakage)

    with pytest.raises(energy.EnergyError, match="ulm_a: leakage reads"):
        energy.render({"tt": [broken]}, "run")


def test_report_with_zero_leakage_reads():
    assert "| ulm_a |" in energy.render({"tt": [dict(row("ulm_a", 1.0), leakage=0.0)]}, "run")


# HAND CHECKS

@pytest.fixture(scope="module")
def measured():
    """Rows of the energy bench at tt as make char wrote them, which the hand checks judge."""
    path = ROOT / "build/char/energy_tt.json"
    assert path.is_file(), f"{path}: not built (make char)"
    rows = {item["cell"]: item for item in json.loads(path.read_text())}
    for cell in ("ulm_inv_x1", "ulm_tspc_dff_x1", "sg13g2_dfrbpq_1", "ulm_orp8_x1", "ulm_andp4_x1", "ulm_latbit_x1"):
        assert cell in rows, f"{path}: no row of {cell}"
    return rows


def ulm_liberty():
    return parse((ROOT / "lib/ulm_tt_1p20V_25C.lib").read_text())


def power_value(group, slew, load=None):
    indexes, rows = table(group)
    if "index_2" in indexes:
        return interpolate(indexes["index_1"], indexes["index_2"], rows, slew, load)
    if "index_1" in indexes:
        return float(np.interp(slew, indexes["index_1"], rows[0]))
    return rows[0][0]


def within(measured_value, hand, bound=0.25):
    return abs(measured_value - hand) <= bound * abs(hand)


def inverter_hand_value(row):
    # C_out is the switched output capacitance of the cell itself: (rise_power + fall_power) / V2
    # of its A to Y arc at the smallest slew and load of lib/ulm_tt_1p20V_25C.lib
    cell = ulm_liberty().find("cell", "ulm_inv_x1")[0]
    arc = cell.find("pin", "Y")[0].find("internal_power")[0]
    energy_pj = sum(table(arc.find(edge)[0])[1][0][0] for edge in ("rise_power", "fall_power"))
    c_out = energy_pj / VDD ** 2 * 1e3
    c_load = 2.1
    return row["rises"] * (c_load + c_out) * VDD ** 2 / row["cycles"]


def test_inverter_vdd_share_against_its_switched_capacitance(measured):
    row = measured["ulm_inv_x1"]

    assert row["rises"] > 0
    assert within(row["vdd"], inverter_hand_value(row))


def test_inverter_check_would_catch_a_factor_of_two(measured):
    row = measured["ulm_inv_x1"]
    hand = inverter_hand_value(row)

    assert not within(2 * row["vdd"], hand)
    assert not within(row["vdd"] / 2, hand)


def clock_hand_value():
    cell = ulm_liberty().find("cell", "ulm_tspc_dff_x1")[0]
    capacitance_pf = float(cell.find("pin", "CLK")[0].attributes["capacitance"])
    return capacitance_pf * 1e3 * VDD ** 2


def test_flop_clock_share_against_its_clock_capacitance(measured):
    assert within(measured["ulm_tspc_dff_x1"]["clock"], clock_hand_value())


def test_flop_clock_check_would_catch_both_clock_edges_counted(measured):
    share = measured["ulm_tspc_dff_x1"]["clock"]

    assert not within(2 * share, clock_hand_value())
    assert not within(share / 2, clock_hand_value())


def latch_clock_hand_value():
    cell = parse((ROOT / "lib/ulm_mem_tt_1p20V_25C.lib").read_text()).find("cell", "ulm_latbit_x1")[0]
    return float(cell.find("pin", "WE")[0].attributes["capacitance"]) * 1e3 * VDD ** 2


def test_latch_bit_clock_share_against_its_write_enable_capacitance(measured):
    share = measured["ulm_latbit_x1"]["clock"]

    assert within(share, latch_clock_hand_value())
    assert not within(2 * share, latch_clock_hand_value())
    assert not within(share / 2, latch_clock_hand_value())


# The held run of a dynamic block with its function true (ulm_orp8_x1) or false (ulm_andp4_x1)
# discharges and precharges its node in every cycle. The VDD energy of the window after each clock
# edge, less static power, is that edge's entry in the CLK group whose when holds the state.
CLOCK_GROUPS = [("ulm_orp8_x1", "held_1", 1), ("ulm_andp4_x1", "held_0", 0)]
EDGE_BOUND = 0.25
# The held run settles each phase for 50 ns and char's Liberty run for about 1.45 ns, so the small
# closing edge of ulm_andp4_x1 reads 0.74 fJ in the held run against its entry of 0.48 fJ at tt.
# An edge is therefore also passed within 5% of the group's two entries together.
EDGE_FLOOR = 0.05


def clock_group(cell_name, steady, liberty=None):
    """The CLK internal_power group whose when holds the steady output."""
    cell = (liberty or ulm_liberty()).find("cell", cell_name)[0]
    groups = [group for group in cell.find("pin", "CLK")[0].find("internal_power")
              if energy.functions.evaluate(group.attributes["when"], held_state(cell_name, steady))]
    assert len(groups) == 1, f"{cell_name}: {len(groups)} CLK groups hold the state with Y = {steady}"
    return groups[0]


def held_state(cell_name, steady):
    _, cells = load(ROOT)
    cell = next(c for c in cells if c.name == cell_name)
    own = energy.own_subject(cell, ROOT)
    return {**energy.held_inputs(own, steady), "Y": steady}


def edge_misses(edges, group):
    """Clock edges whose held-run energy in fJ has no figure or lies outside the bound around the
    same edge's entry of group, at the bench's clock slew."""
    entries = {edge: power_value(group.find(f"{edge}_power")[0], SETTINGS.clock_slew) * 1e3
               for edge in ("rise", "fall")}
    floor = EDGE_FLOOR * sum(abs(entry) for entry in entries.values())
    misses = []
    for edge, entry in entries.items():
        held = edges.get(edge)
        if isinstance(held, bool) or not isinstance(held, (int, float)) or not math.isfinite(held):
            misses.append(f"{edge}: no figure ({held})")
        elif abs(held - entry) > max(EDGE_BOUND * abs(entry), floor):
            misses.append(f"{edge}: {held:.4g} fJ in the held run, {entry:.4g} fJ in Liberty")
    return misses


def held_edges(row, key):
    return row.get("edges", {}).get(key, {})


@pytest.mark.parametrize("cell_name, key, steady", CLOCK_GROUPS)
def test_dynamic_block_clock_group_against_its_held_run(measured, cell_name, key, steady):
    misses = edge_misses(held_edges(measured[cell_name], key), clock_group(cell_name, steady))

    assert not misses, f"{cell_name}: " + "; ".join(misses)


@pytest.mark.parametrize("cell_name, key, steady", CLOCK_GROUPS)
def test_dynamic_block_clock_check_would_catch_a_factor_of_two(measured, cell_name, key, steady):
    edges = held_edges(measured[cell_name], key)
    group = clock_group(cell_name, steady)
    assert not edge_misses(edges, group)

    for factor in (2, 0.5):
        assert edge_misses({edge: factor * value for edge, value in edges.items()}, group)


@pytest.mark.parametrize("cell_name, key, steady", CLOCK_GROUPS)
def test_dynamic_block_clock_check_would_catch_the_edges_swapped(measured, cell_name, key, steady):
    edges = held_edges(measured[cell_name], key)
    group = clock_group(cell_name, steady, ulm_liberty())
    assert not edge_misses(edges, group)
    rise, fall = group.find("rise_power")[0], group.find("fall_power")[0]
    rise.kind, fall.kind = "fall_power", "rise_power"

    misses = edge_misses(edges, group)

    assert [miss.split(":")[0] for miss in misses] == ["rise", "fall"]


CLOCK_GROUP_TEXT = """library (test) {
  cell (dut) {
    pin (CLK) {
      internal_power () {
        when : "A";
        rise_power (clock_power) { index_1 ("0.01, 0.1, 0.225"); values ("0.002, 0.001, 0.0005"); }
        fall_power (clock_power) { index_1 ("0.01, 0.1, 0.225"); values ("0.016, 0.015, 0.014"); }
      }
    }
  }
}
"""


def small_group():
    """A CLK group of 1 fJ on the rising and 15 fJ on the falling edge at 0.1 ns, so the rising edge
    is held to the floor of 0.8 fJ and the falling edge to 25%, 3.75 fJ."""
    return parse(CLOCK_GROUP_TEXT).find("cell", "dut")[0].find("pin", "CLK")[0].find("internal_power")[0]


@pytest.mark.parametrize("edge, bound", [("rise", 0.8), ("fall", 3.75)])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_edge_just_past_its_bound_fails(edge, bound, sign):
    entries = {"rise": 1.0, "fall": 15.0}

    inside = dict(entries, **{edge: entries[edge] + sign * bound * 0.999})
    outside = dict(entries, **{edge: entries[edge] + sign * bound * 1.001})

    assert edge_misses(inside, small_group()) == []
    assert [miss.split(":")[0] for miss in edge_misses(outside, small_group())] == [edge]


@pytest.mark.parametrize("edges", [{"rise": 1.0}, {"fall": 15.0}, {}, {"rise": 1.0, "fall": float("nan")},
                                   {"rise": None, "fall": 15.0}, {"rise": "1.0", "fall": 15.0}])
def test_a_missing_window_figure_fails(edges):
    assert edge_misses(edges, small_group())


def kit_flop_states(row):
    """D and Q before each rising clock edge of the window, from the sequence of D."""
    levels = [0, 0] + row["levels"]["D"]
    return [{"D": levels[k + 1], "Q": levels[k]} for k in range(row["cycles"])]


def matching(groups, values):
    found = [group for group in groups if "when" in group.attributes
             and energy.functions.evaluate(group.attributes["when"], values)]
    if found:
        return found[0]
    plain = [group for group in groups if "when" not in group.attributes]
    assert plain, f"no internal_power group for {values}"
    return plain[0]


def kit_liberty_energy(row, slew=0.1, load=0.0054):
    """CLK internal power per edge, D internal power per toggle and the CLK to Q arc per Q edge, each
    from the group whose when the state meets, with C_load V2 per Q rise and the CLK and D pin
    capacitances times V2 per rise, which the bench charges to their sources. In fJ per cycle."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBERTY
    if not path.is_file():
        pytest.fail(f"{path}: no kit Liberty")
    cell = parse(path.read_text()).find("cell", "sg13g2_dfrbpq_1")[0]
    clock, data, output = (cell.find("pin", name)[0] for name in ("CLK", "D", "Q"))
    arc = [group for group in output.find("internal_power") if group.attributes.get("related_pin") == "CLK"][0]
    clock_groups, data_groups = clock.find("internal_power"), data.find("internal_power")

    total = 0.0
    states = kit_flop_states(row)
    for k, state in enumerate(states):
        values = dict(state, RESET_B=1)
        total += power_value(matching(clock_groups, values).find("rise_power")[0], slew)
        if state["D"] != state["Q"]:
            edge = "rise_power" if state["D"] else "fall_power"
            total += power_value(arc.find(edge)[0], slew, load)
            if state["D"]:
                total += load * VDD ** 2
        after = dict(values, Q=state["D"])
        total += power_value(matching(clock_groups, after).find("fall_power")[0], slew)
        following = row["levels"]["D"][k]
        if following != state["D"]:
            group = matching(data_groups, dict(after, CLK=0))
            total += power_value(group.find("rise_power" if following else "fall_power")[0], slew)
            if following:
                total += float(data.attributes["capacitance"]) * VDD ** 2
        total += float(clock.attributes["capacitance"]) * VDD ** 2
    return total * 1e3 / row["cycles"]


def test_kit_flop_energy_against_the_kit_liberty(measured):
    row = measured["sg13g2_dfrbpq_1"]
    states = kit_flop_states(row)
    assert row["rises"] == sum(1 for s in states if s["D"] and not s["Q"])

    assert within(row["active"], kit_liberty_energy(row))


def test_kit_flop_check_would_catch_a_factor_of_two(measured):
    row = measured["sg13g2_dfrbpq_1"]
    hand = kit_liberty_energy(row)

    assert not within(2 * row["active"], hand)
    assert not within(row["active"] / 2, hand)


# LEAKAGE OF THE BUILD

@pytest.fixture(scope="module", params=["tt", "ss"])
def built_rows(request):
    path = ROOT / f"build/char/energy_{request.param}.json"
    assert path.is_file(), f"{path}: not built (make char)"
    return json.loads(path.read_text())


def leakage_faults(rows):
    """Rows whose leakage share is not the positive mean static power of their held states times the period."""
    faults = []
    for item in rows:
        name = item.get("cell", "a row without a cell")
        powers = [state.get("power") for state in item.get("leakage_states") or []]
        if not powers or not all(isinstance(power, (int, float)) and power > 0 for power in powers):
            faults.append(f"{name}: held states {powers} pW")
            continue
        expected = float(np.mean(powers)) * 1e-12 * item["period"] * 1e-9 / 1e-15
        share = item.get("leakage")
        if not isinstance(share, (int, float)) or not share > 0 or abs(share - expected) > 1e-9 * expected:
            faults.append(f"{name}: leakage {share} fJ, held states give {expected:.4g} fJ")
    return faults


def test_every_leakage_share_of_the_build_is_positive(built_rows):
    assert built_rows
    assert not leakage_faults(built_rows)


def leakage_row(powers, leakage=None):
    states = [{"output": k // 2, "clock": k % 2, "power": power} for k, power in enumerate(powers)]
    share = float(np.mean(powers)) * 1e-12 * 100e-9 / 1e-15 if leakage is None else leakage
    return {"cell": "ulm_a", "period": 100.0, "leakage": share, "leakage_states": states}


@pytest.mark.parametrize("powers, faulty", [
    ([-1e-6, 50.0], True),
    ([50.0, -1e-6], True),
    ([0.0, 50.0], True),
    ([1e-6, 50.0], False),
    ([50.0, 1e-6], False),
])
def test_a_held_state_at_or_below_zero_is_a_fault(powers, faulty):
    assert bool(leakage_faults([leakage_row(powers)])) == faulty


@pytest.mark.parametrize("damage", [
    lambda item: item.pop("leakage"),
    lambda item: item.pop("leakage_states"),
    lambda item: item.update(leakage_states=[]),
    lambda item: item.update(leakage=float("nan")),
    lambda item: item.update(leakage=-0.0025),
    lambda item: item["leakage_states"][0].pop("power"),
    lambda item: item.update(leakage=0.121),
])
def test_a_missing_or_garbled_leakage_is_a_fault(damage):
    item = leakage_row([20.0, 30.0])
    damage(item)

    assert leakage_faults([item])
