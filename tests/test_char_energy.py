import json
import os
from pathlib import Path

import numpy as np
import pytest

from ulpmemtest.char import energy
from ulpmemtest.char.bench import full_ramp
from ulpmemtest.char.cells import CellError, load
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


# RESULTS

class FakeSession:
    def __init__(self, vectors):
        self.vectors = vectors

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


def test_a_quiet_cell_gives_its_leakage():
    bench, stimulus = fake_bench({})
    bench.session.vectors = good_vectors(stimulus.stop)

    figures = bench._measure(stimulus)

    assert figures["leakage"] == pytest.approx(1.2e-12 * 100e-9)
    assert figures["vdd"] == pytest.approx(1.2e-12 * 100e-9)
    assert figures["rises"] == 0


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


# HAND CHECKS

@pytest.fixture(scope="module")
def measured():
    """Rows of the energy bench at tt as make char wrote them, which the hand checks judge."""
    path = ROOT / "build/char/energy_tt.json"
    assert path.is_file(), f"{path}: not built (make char)"
    rows = {item["cell"]: item for item in json.loads(path.read_text())}
    for cell in ("ulm_inv_x1", "ulm_tspc_dff_x1", "sg13g2_dfrbpq_1", "ulm_orp8_x1", "ulm_andp4_x1"):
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


# The held run of a dynamic block with its function true (ulm_orp8_x1) or false (ulm_andp4_x1)
# discharges and precharges its node in every cycle. Less the clock share, which is the CLK pin
# capacitance times V2, its energy per cycle is the CLK group of Liberty whose when holds it.
CLOCK_GROUPS = [("ulm_orp8_x1", "held_1", 1), ("ulm_andp4_x1", "held_0", 0)]


def clock_group_energy(cell_name, steady):
    """rise_power plus fall_power in fJ of the CLK group whose when holds the steady output, at the
    bench's clock slew, and the CLK pin capacitance times V2 in fJ."""
    cell = ulm_liberty().find("cell", cell_name)[0]
    clock = cell.find("pin", "CLK")[0]
    groups = [group for group in clock.find("internal_power")
              if energy.functions.evaluate(group.attributes["when"], held_state(cell_name, steady))]
    assert len(groups) == 1, f"{cell_name}: {len(groups)} CLK groups hold the state with Y = {steady}"
    internal = sum(power_value(groups[0].find(edge)[0], SETTINGS.clock_slew) for edge in ("rise_power", "fall_power"))
    return internal * 1e3, float(clock.attributes["capacitance"]) * 1e3 * VDD ** 2


def held_state(cell_name, steady):
    _, cells = load(ROOT)
    cell = next(c for c in cells if c.name == cell_name)
    own = energy.own_subject(cell, ROOT)
    return {**energy.held_inputs(own, steady), "Y": steady}


@pytest.mark.parametrize("cell_name, key, steady", CLOCK_GROUPS)
def test_dynamic_block_clock_group_against_its_held_run(measured, cell_name, key, steady):
    internal, clock = clock_group_energy(cell_name, steady)
    assert within(measured[cell_name][key] - clock, internal)


@pytest.mark.parametrize("cell_name, key, steady", CLOCK_GROUPS)
def test_dynamic_block_clock_check_would_catch_a_factor_of_two(measured, cell_name, key, steady):
    internal, clock = clock_group_energy(cell_name, steady)
    held = measured[cell_name][key] - clock
    assert not within(2 * held, internal)
    assert not within(held / 2, internal)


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
