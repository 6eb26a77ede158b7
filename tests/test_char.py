import json
import re
import shutil
import tomllib
from contextlib import contextmanager

import numpy as np
import pytest

from conftest import ROOT
from ulpmemtest.char import cells, characterise, liberty, reader, run, specify
from ulpmemtest.char.bench import CORNERS, Result, Wave, full_ramp
from ulpmemtest.char.characterise import CharError, Register, _arc_point, side_states


@pytest.fixture
def char_project(project):
    shutil.copytree(ROOT / "lef", project / "lef")
    return project


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def small_project(root, entries):
    """The library grid and the cells given, on the committed CDL, each cell with a LEF of its own."""
    text = (ROOT / "cells/char.toml").read_text()
    (root / "cells").mkdir()
    (root / "cells/char.toml").write_text(text[text.index("[grid]"):text.index("[cell.")] + entries)
    shutil.copytree(ROOT / "cdl", root / "cdl")
    (root / "lef").mkdir()
    for name in re.findall(r"^\[cell\.(\w+)\]", entries, re.M):
        (root / f"lef/{name}.lef").write_text(f"MACRO {name}\n  SIZE 1.44 BY 3.78 ;\nEND {name}\n")
    return root


class FakeBench:
    """A buffer without ngspice, whose X follows A 20 ps late on a rise and 10 ps late on a fall.

    The supply pays C V2 of the load on the rise only, and A draws 1 fF.
    """

    vdd = 1.2

    def run(self, waves, loads, stop, max_step=None):
        (_, _), (rise_start, _), (rise_end, _), (fall_start, _), (fall_end, _) = waves["A"].points
        result = Result.__new__(Result)
        result.vdd = self.vdd
        result.time = np.linspace(0.0, stop, 40001)
        levels = [0.0, 0.0, self.vdd, self.vdd, 0.0]
        a = np.interp(result.time, [0.0, rise_start, rise_end, fall_start, fall_end], levels)
        x = np.interp(result.time, [0.0, rise_start + 20e-12, rise_end + 20e-12, fall_start + 10e-12,
                                    fall_end + 10e-12], levels)
        result.nodes = {"A": a, "X": x}
        result.supply = loads["X"] * np.clip(np.gradient(x, result.time), 0.0, None)
        result.sources = {"A": 1e-15 * np.gradient(a, result.time)}
        return result

    def operating_point(self, levels, output=None):
        return 10.5e-12, None


# CELL TABLE
def test_every_library_cell_is_described(char_project):
    grid, described = cells.load(char_project)
    names = {cell.name for cell in described}
    assert {"ulm_inv_x1", "ulm_nor2_x1", "ulm_orp8_x1", "ulm_andp4_x1", "ulm_tspc_dff_x1"} <= names
    assert grid.clock_slew[-1] <= grid.clock_max_transition


@pytest.mark.parametrize("old, new, message", [
    ("clock_slew = [0.01, 0.1, 0.225]", "clock_slew = [0.01, 0.225, 0.1]", "ascend"),
    ("clock_slew = [0.01, 0.1, 0.225]", "clock_slew = [0.01, 0.1, 0.226]", "max_transition"),
    ('next_state = "A0&A1&A2&A3"', 'next_state = "A0&A1&A2"', "next_state uses"),
    ('outputs = { Y = "!A" }', 'outputs = { Y = "!C" }', "not an input"),
    ('opens = "rise"', 'opens = "both"', "opens"),
    ("data_max_transition = 0.5", "", "needs exactly"),
    ("constraint_data_slew = [0.01, 0.1, 0.5]", "constraint_data_slew = [0.01, 0.1, 0.51]", "max_transition"),
    ("[cell.ulm_inv_x1]", "[cell.ulm_inv_x1]\ndrive = 1", "unknown setting"),
    ("[cell.ulm_fill1]", "[cell.ulm_fill1", "char.toml"),
])
def test_bad_cell_table_fails(char_project, old, new, message):
    edit(char_project / "cells/char.toml", old, new)
    with pytest.raises(cells.CellError, match=message):
        cells.load(char_project)


@pytest.mark.parametrize("grid_load, cell_load, message", [
    ("[0.0005, 0.002, 0.005, 0.01, 0.02]", "[0.002, 0.02, 0.008]", "ulm_inv_x1: grid load must ascend"),
    ("[0.0005, 0.002, 0.005, 0.01, 0.02]", "[0.001, 0.008, 0.02]", "ulm_inv_x1: grid load must hold 0.002"),
    ("[0.0005, 0.001, 0.005, 0.01, 0.02]", "[0.002, 0.008, 0.02]", "grid load must hold 0.002"),
])
def test_bad_load_grid_fails(tmp_path, grid_load, cell_load, message):
    small_project(tmp_path, f'[cell.ulm_inv_x1]\noutputs = {{ Y = "!A" }}\nload = {cell_load}\n')
    edit(tmp_path / "cells/char.toml", "load = [0.0005, 0.002, 0.005, 0.01, 0.02]", f"load = {grid_load}")
    with pytest.raises(cells.CellError, match=message):
        cells.load(tmp_path)


@pytest.mark.parametrize("entries, message", [
    ('[cell.ulm_inv_x1]\noutputs = { Y = "1" }\n', "constant output Y = 1 beside inputs A"),
    ('[cell.ulm_tie]\noutputs = { HI = "1" }\n', "constant output HI = 1 beside inputs LO"),
    ('[cell.ulm_tie]\noutputs = { HI = "1", LO = "1x" }\n', "unexpected '1x'"),
    ("[cell.ulm_tie]\ndynamic = true\n", "no outputs"),
])
def test_bad_constant_cell_fails(tmp_path, entries, message):
    small_project(tmp_path, entries)
    with pytest.raises(cells.CellError, match=message):
        cells.load(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    # missing
    ('watch = "qb"\n', "", "ulm_tspc_dff_x1: droop.x2.watch must name a net"),
    ('[cell.ulm_andp4_x1.droop.x]\nwatch = "l"\nheld_0 = [{ name = "none active", edges = 1, start = { all = 1 } }]\n',
     "", "ulm_andp4_x1: no droop.x for held node x"),
    ('{ name = "D = 0", edges = 1, start', '{ name = "D = 0", start',
     "ulm_tspc_dff_x1: droop.x1.held_1[0] needs edges"),
    ("start = { all = 1, A0 = 0 }", "start = { A0 = 0 }",
     "ulm_andp4_x1: droop.l.held_0[0].start gives no level for A1, A2, A3"),
    # garbled
    ('"A0 held", edges = 2, start = { all = 0, A0 = 1 }', '"A0 held", edges = 2, start = { all = 0, A0 = 2 }',
     "ulm_orp8_x1: droop.l.held_1[1].start.A0 must be 0 or 1"),
    ("late = { A0 = 1 }", "late = { A9 = 1 }", "ulm_orp8_x1: droop.l.held_0[1].late.A9: not a data input"),
    ("start = { D = 0 } }]", "start = { D = 0, CLK = 1 } }]",
     "ulm_tspc_dff_x1: droop.x1.held_1[0].start.CLK: not a data input"),
    ("late = { D = 1 }", "lates = { D = 1 }", "ulm_tspc_dff_x1: droop.qb.held_1[1]: unknown setting lates"),
    ("edges = 1, start = { D = 0 }", "edges = 3, start = { D = 0 }",
     "ulm_tspc_dff_x1: droop.x1.held_1[0].edges must be 1 or 2"),
    ("early = { A0 = 0 }", "early = { A1 = 0 }",
     "ulm_orp8_x1: droop.l.held_1[0].early moves A1 to 0, where it already is"),
    ('watch = "x2"', 'watch = "qb"', "ulm_tspc_dff_x1: droop.x1.watch must name a net that a gate on x1 drives"),
    ("[cell.ulm_orp8_x1.droop.x]", "[cell.ulm_orp8_x1.droop.foot]",
     "ulm_orp8_x1: droop.foot: foot is not a held node"),
    ("check = true", "check = 1", "ulm_orp8_x1: droop.x.check must be true or false"),
    ('watch = "lb"\nheld_1 = [\n    { name = "A0 falls', 'watch = "lb"\ncheck = true\nheld_1 = [\n    { name = "A0 falls',
     "ulm_orp8_x1: droop.l.check needs a node held at one level only"),
    ('[cell.ulm_andp4_x1.droop.x]\n', '[cell.ulm_andp4_x1.droop.x]\ncheck = true\n',
     "droop check is set on ulm_orp8_x1 x and ulm_andp4_x1 x"),
    ('kit = ["sg13g2_inv_1"]\n', 'kit = ["sg13g2_inv_1"]\n\n[cell.ulm_inv_x1.droop.x]\nwatch = "Y"\n',
     "ulm_inv_x1: droop is for clocked cells only"),
    # unknown
    ('watch = "lb"', 'watch = "lb"\nlevel = 1', "ulm_orp8_x1: droop.l: unknown setting level"),
    ('held_1 = [{ name = "D = 0"', 'held_2 = [{ name = "D = 0"', "ulm_tspc_dff_x1: droop.x1: unknown setting held_2"),
])
def test_bad_droop_settings_fail(char_project, old, new, message):
    edit(char_project / "cells/char.toml", old, new)
    with pytest.raises(cells.CellError, match=re.escape(f"char.toml: {message}")):
        cells.load(char_project)


def test_missing_lef_fails(char_project):
    (char_project / "lef/ulm_nor2_x1.lef").unlink()
    with pytest.raises(cells.CellError, match="no LEF"):
        cells.load(char_project)


def test_side_states_of_the_blocks():
    assert side_states("A0|A1|A2", "A1", ["A0", "A1", "A2"]) == [({"A0": 0, "A2": 0}, "positive_unate")]
    assert side_states("!(A&B)", "A", ["A", "B"]) == [({"B": 1}, "negative_unate")]
    assert side_states("A|!A", "A", ["A"]) == []


# WAVES
def test_edges_are_placed_by_their_middle():
    wave = Wave(0.0).edge(1e-9, 1.2, 0.06e-9)
    assert wave.points == [(0.0, 0.0), (pytest.approx(0.95e-9), 0.0), (pytest.approx(1.05e-9), 1.2)]


def test_overlapping_edges_are_refused():
    with pytest.raises(ValueError, match="overlaps"):
        Wave(0.0).edge(1e-9, 1.2, 0.06e-9).edge(1.04e-9, 0.0, 0.06e-9)


# LIBERTY TEXT
def _measured():
    table = {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.002], "values": [[0.02, 0.03], [0.04, 0.05]]}
    pin_y = {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.02, "clock": False,
             "timings": [{"related_pin": "A", "timing_sense": "negative_unate", "timing_type": "combinational",
                          "template": None, "tables": {k: table for k in
                                                       ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}],
             "powers": []}
    pin_a = {"name": "A", "direction": "input", "capacitance": 0.0017, "rise_capacitance": 0.0017,
             "fall_capacitance": 0.0017, "max_transition": 0.5, "timings": [], "powers": [], "clock": False,
             "function": None, "max_capacitance": None}
    return [{"name": "ulm_inv_x1", "area": 7.2576, "physical": False, "ff": None, "pins": [pin_y, pin_a],
             "leakage": [{"when": "!A&Y", "value": 11.7}], "cell_leakage": 11.7},
            {"name": "ulm_fill1", "area": 2.4192, "physical": True, "ff": None, "pins": []}]


def _grid():
    grid = cells.Grid(**tomllib.loads((ROOT / "cells/char.toml").read_text())["grid"])
    grid.slew, grid.load = [0.01, 0.1], [0.0005, 0.002]
    return grid


def test_liberty_reads_back():
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), _measured())
    assert text.startswith("/* Generated by ulpmemtest char")
    library = reader.parse(text)
    inverter = library.find("cell", "ulm_inv_x1")[0]
    timing = inverter.find("pin", "Y")[0].find("timing")[0]
    indexes, rows = reader.table(timing.find("cell_fall")[0])
    assert indexes["index_2"] == [0.0005, 0.002] and rows == [[0.02, 0.03], [0.04, 0.05]]
    assert library.find("cell", "ulm_fill1")[0].attributes["is_filler_cell"] == "true"


@pytest.mark.parametrize("cut", ["}\n}\n", "values"])
def test_garbled_liberty_fails(cut):
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), _measured())
    broken = text[: text.rindex(cut)] if cut != "values" else text.replace('"0.02, 0.03"', '"0.02, zz"', 1)
    with pytest.raises(reader.LibertyError):
        library = reader.parse(broken)
        pin = library.find("cell", "ulm_inv_x1")[0].find("pin", "Y")[0]
        reader.table(pin.find("timing")[0].find("cell_rise")[0])


def test_tie_cell_has_function_and_leakage_only(tmp_path):
    small_project(tmp_path, '[cell.ulm_tie]\noutputs = { HI = "1", LO = "0" }\n')
    _, (tie,) = cells.load(tmp_path)
    assert tie.constant and tie.inputs == []
    entry = liberty.measure_cell(FakeBench(), tie, _grid())
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), [entry])
    cell_text = text[text.index("cell (ulm_tie)"):]
    assert "when" not in cell_text and "timing" not in cell_text and "max_capacitance" not in cell_text
    cell = reader.parse(text).find("cell", "ulm_tie")[0]
    assert cell.attributes["cell_leakage_power"] == "10.5"
    assert [(p.names[0], p.attributes["function"]) for p in cell.find("pin")] == [("HI", "1"), ("LO", "0")]
    model = "module ulm_tie (output HI, output LO);\n  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n"
    assert specify.rewrite(model, cell, "lib/ulm_tt_1p20V_25C.lib") == model


# BUFFER
def test_buffer_output_follows_its_input():
    figures = _arc_point(FakeBench(), "A", "X", {}, "positive_unate", 0.1, 0.002)
    assert figures["cell_rise"] == pytest.approx(0.02, abs=1e-4)
    assert figures["cell_fall"] == pytest.approx(0.01, abs=1e-4)
    assert figures["rise_transition"] == pytest.approx(0.1, abs=1e-4)
    assert figures["rise_capacitance"] == pytest.approx(0.001, rel=1e-3)
    assert figures["fall_capacitance"] == pytest.approx(0.001, rel=1e-3)
    assert abs(figures["rise_power"]) < 1e-5 and abs(figures["fall_power"]) < 1e-5


def test_buffer_liberty_uses_its_own_loads():
    cell = cells.Cell(name="ulm_clkbuf_x8", ports=["A", "X", "VDD", "VSS"], area=14.5152, inputs=["A"],
                      outputs={"X": "A"}, load=[0.002, 0.2])
    grid = _grid()
    grid.slew = [0.1]
    entry = liberty.measure_cell(FakeBench(), cell, grid)
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], grid, [entry])
    buffer = reader.parse(text).find("cell", "ulm_clkbuf_x8")[0]
    pin = buffer.find("pin", "X")[0]
    timing = pin.find("timing")[0]
    indexes, rows = reader.table(timing.find("cell_rise")[0])
    assert pin.attributes["max_capacitance"] == "0.2" and timing.attributes["timing_sense"] == "positive_unate"
    assert indexes["index_2"] == [0.002, 0.2] and rows[0][0] == pytest.approx(0.02, abs=1e-4)
    model = "module ulm_clkbuf_x8 (input A, output X);\n  assign X = A;\nendmodule\n"
    assert "(A => X) = (0.020, 0.010);" in specify.rewrite(model, buffer, "lib/ulm_tt_1p20V_25C.lib")


# SPECIFY
def test_specify_takes_the_stated_point():
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), _measured())
    inverter = reader.parse(text).find("cell", "ulm_inv_x1")[0]
    model = (ROOT / "verilog/ulm_inv_x1.v").read_text()
    once = specify.rewrite(model, inverter, "lib/ulm_tt_1p20V_25C.lib")
    assert "(A => Y) = (0.050, 0.050);" in once
    assert specify.rewrite(once, inverter, "lib/ulm_tt_1p20V_25C.lib") == once


def test_specify_without_the_point_fails():
    measured = _measured()
    table = measured[0]["pins"][0]["timings"][0]["tables"]["cell_rise"]
    measured[0]["pins"][0]["timings"][0]["tables"]["cell_rise"] = dict(table, index_2=[0.0005, 0.003])
    text = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), measured)
    inverter = reader.parse(text).find("cell", "ulm_inv_x1")[0]
    with pytest.raises(specify.SpecifyError, match="no point"):
        specify.block(inverter)


# PLANTED FAULT
def test_internal_power_fault_halves_one_table_only():
    import importlib.util
    spec = importlib.util.spec_from_file_location("fault", ROOT / "scripts/fault_internal_power.py")
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    text = """  cell (c) {
    pin (CLK) {
      internal_power () {
        when : "A";
        rise_power (clock_power) {
          values ("0.004, 0.002");
        }
        fall_power (clock_power) {
          values ("0.01, -0.003");
        }
      }
    }
  }
"""
    bad = fault.halve(text, "c", "CLK", "A", "fall_power")
    assert 'values ("0.005, -0.0015");' in bad
    assert 'values ("0.004, 0.002");' in bad
    with pytest.raises(ValueError):
        fault.halve(text, "c", "CLK", "B", "fall_power")


# COMMAND
def test_unknown_corner_is_refused(capsys):
    from ulpmemtest.char.run import char
    assert char(["nokit_tt"], ROOT, "build") == 2
    assert "unknown corner" in capsys.readouterr().err


def test_missing_netlist_fails_the_corner(char_project, capsys):
    from ulpmemtest.char.run import char
    shutil.copytree(ROOT / "verilog", char_project / "verilog")
    out = char_project / "build"
    assert char(["tt"], char_project, out, ["ulm_inv_x1"]) == 1
    assert "ulm_inv_x1.spice: no extracted netlist" in capsys.readouterr().err
    assert not (out / "lib/ulm_tt_1p20V_25C.lib").exists()
    assert not (out / "char/partial/ulm_tt_1p20V_25C.lib").exists()


# WORST AND SLOWEST
@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_takes_each_largest_in_either_order(order):
    from ulpmemtest.char.characterise import worst_of
    states = [{"cell_rise": 0.10, "cell_fall": 0.30}, {"cell_rise": 0.20, "cell_fall": 0.05}]
    if order:
        states.reverse()
    assert worst_of(states) == {"cell_rise": 0.20, "cell_fall": 0.30}


@pytest.mark.parametrize("delays, pin", [({"A0": 0.2, "A5": 0.3}, "A5"), ({"A5": 0.3, "A0": 0.2}, "A5"),
                                         ({"A0": 0.31, "A5": 0.3}, "A0")])
def test_slowest_pin_in_either_order(delays, pin):
    from ulpmemtest.char.characterise import slowest
    assert slowest(delays) == pin


def test_nothing_to_choose_from_fails():
    from ulpmemtest.char.characterise import CharError, slowest, worst_of
    with pytest.raises(CharError):
        slowest({})
    with pytest.raises(CharError):
        worst_of([])


@pytest.mark.parametrize("width, expected", [(0.1, 0.106), (0.2, 0.206), (0.2001, 0.206103)])
def test_pulse_margin_is_three_percent_or_six_picoseconds(width, expected):
    assert liberty.margin(width) == pytest.approx(expected)


# CONSTRAINT SEARCH
def register(dynamic, edge):
    """A register whose runs pass exactly when the data move lies on the passing side of edge (ns)."""
    cell = cells.Cell("ulm_reg", ["D", "CLK", "Q", "VDD", "VSS"], 1.0, inputs=["D", "CLK"], clock="CLK",
                      opens="rise", output="Q", next_state="D", dynamic=dynamic)
    reg = Register.__new__(Register)
    reg.cell, reg.vdd, reg.open_level, reg.sides = cell, 1.2, 1, {"D": {}}
    reg.grid = cells.Grid([0.1], [0.0005, 0.002], [0.1], [0.1], [0.1], 0.225, 0.5)
    reg.runs = []

    def simulate(openings, widths, data, initial, clock_slew, load, stop, max_step=None):
        move = data[-1][0]
        reg.runs.append(move)
        return {"setup": openings[1] - move}

    def judge(result, t_open, value, reference, hold_until):
        return (edge is not None and result["setup"] >= edge * 1e-9), 1e-10

    reg.simulate, reg._judge = simulate, judge
    return reg


@pytest.mark.parametrize("dynamic", [False, True])
@pytest.mark.parametrize("hint", [None, 0.031, 0.0, 0.06, -0.2, 0.3])
def test_setup_search_finds_the_edge_from_any_start(dynamic, hint):
    reg = register(dynamic, 0.03)
    found = reg.setup("D", True, 0.1, 0.1, hint)
    assert 0.03 - 1e-9 <= found <= 0.03 + 0.0011


def test_close_start_takes_fewer_runs_than_the_full_range():
    close, full = register(False, 0.03), register(False, 0.03)
    close.setup("D", True, 0.1, 0.1, 0.031)
    full.setup("D", True, 0.1, 0.1)
    assert len(close.runs) <= 6 < len(full.runs)


def test_dynamic_constraint_passing_at_zero_is_zero_after_two_runs():
    reg = register(True, -0.05)
    assert reg.setup("D", True, 0.1, 0.1, 0.02) == 0.0
    assert len(reg.runs) == 2


@pytest.mark.parametrize("dynamic", [False, True])
@pytest.mark.parametrize("edge, message", [(None, "passing end"), (-5.0, "failing end")])
def test_grid_point_with_no_edge_in_range_names_cell_pin_and_point(dynamic, edge, message):
    reg = register(dynamic, edge)
    if dynamic and edge is not None:
        assert reg.setup("D", True, 0.1, 0.1) == 0.0  # an edge below zero is floored there
        return
    with pytest.raises(CharError, match=f"ulm_reg: D setup rise at clock slew 0.1 ns, data slew 0.1 ns: .*{message}"):
        reg.setup("D", True, 0.1, 0.1, 0.02)


# CLOCK LEVEL OF THE FLIP-FLOP
def test_flip_flop_runs_its_constraints_at_the_10_mhz_level(char_project):
    _, described = cells.load(char_project)
    levels = {cell.name: cell.clock_level for cell in described if cell.clock_level}
    assert levels == {"ulm_tspc_dff_x1": 50.0}


@pytest.mark.parametrize("old, new, message", [
    ("clock_level = 50.0", "clock_level = -0.001", "clock_level must be a time"),
    ("clock_level = 50.0", 'clock_level = "50"', "clock_level must be a time"),
    ("clock_level = 50.0", "clock_level = true", "clock_level must be a time"),
    ("[cell.ulm_inv_x1]", "[cell.ulm_inv_x1]\nclock_level = 50.0", "ulm_inv_x1: clock_level is for flip-flops only"),
    ('next_state = "A0|A1|A2|A3|A4|A5|A6|A7"', 'next_state = "A0|A1|A2|A3|A4|A5|A6|A7"\nclock_level = 50.0',
     "ulm_orp8_x1: clock_level is for flip-flops only"),
    ('enable = "RE"', 'enable = "RE"\nclock_level = 50.0', "ulm_latbit_x1: clock_level is for flip-flops only"),
])
def test_bad_clock_level_fails(char_project, old, new, message):
    edit(char_project / "cells/char.toml", old, new)
    with pytest.raises(cells.CellError, match=message):
        cells.load(char_project)


def test_zero_clock_level_is_the_settle_time(char_project):
    edit(char_project / "cells/char.toml", "clock_level = 50.0", "clock_level = 0")
    _, described = cells.load(char_project)
    assert all(not cell.clock_level for cell in described)


@pytest.mark.parametrize("level", [0.0, 50.0])
@pytest.mark.parametrize("held", [False, True])
def test_frame_holds_the_clock_level_from_the_capturing_edge_of_a_hold_run(level, held):
    reg = register(False, 0.03)
    reg.cell.clock_level = level
    load, half, first, openings, widths, stop = reg._frame(0.1, 0.04, held)
    ramp = 0.1 / 0.6 * 1e-9
    assert half == pytest.approx(characterise.settle_time(0.002, 0.1))
    assert openings == [first, pytest.approx(first + 2 * half)]
    kept = level * 1e-9 if level and held else half
    assert widths == [half, pytest.approx(kept)]
    # the run stops where the next opening would start
    assert stop == pytest.approx(openings[1] + 2 * kept - ramp)


def recorded_runs(kind, level):
    """Widths, stop and step limit of every run of one search, and the edge found."""
    reg = register(False, 0.03)
    reg.cell.clock_level = level
    seen = []
    simulate = reg.simulate

    def recording(openings, widths, data, initial, clock_slew, load, stop, max_step=characterise.COARSE_STEP):
        seen.append((widths, stop, max_step))
        return simulate(openings, widths, data, initial, clock_slew, load, stop)

    reg.simulate = recording
    if kind == "hold":
        # data that moves at least 30 ps before the edge is too early
        reg._judge = lambda result, t_open, value, reference, hold_until: (result["setup"] <= 0.03e-9, 1e-10)
    found = getattr(reg, kind)("D", False, 0.1, 0.1, 0.031)
    return reg, seen, found


def test_hold_runs_judge_the_output_to_the_next_rising_edge_at_the_clock_level():
    reg, seen, found = recorded_runs("hold", 50.0)
    assert found == pytest.approx(-0.03, abs=0.0011)
    _, half, _, openings, _, stop = reg._frame(0.1, 0.1, held=True)
    assert stop > openings[1] + 99e-9
    assert seen and all(run == ([half, pytest.approx(50e-9)], stop, characterise.LEVEL_STEP) for run in seen)


@pytest.mark.parametrize("kind, level", [("setup", 50.0), ("hold", 0.0)])
def test_other_constraint_runs_keep_settle_time_levels(kind, level):
    reg, seen, found = recorded_runs(kind, level)
    assert found == pytest.approx(0.03 if kind == "setup" else -0.03, abs=0.0011)
    _, half, _, openings, _, stop = reg._frame(0.1, 0.1)
    assert stop == pytest.approx(openings[1] + 2 * half - 0.1 / 0.6 * 1e-9)
    assert seen and all(run == ([half, half], stop, characterise.COARSE_STEP) for run in seen)


def test_predicted_start_from_the_neighbours():
    rows = [[1.0, 2.0], [4.0]]
    assert liberty.predicted(rows, 0, 0) == (0.0, liberty.FAR_STEP)
    assert liberty.predicted(rows, 0, 1) == (1.0, liberty.FAR_STEP)
    assert liberty.predicted([[1.0]], 1, 0) == (1.0, liberty.FAR_STEP)
    assert liberty.predicted(rows, 1, 1) == (5.0, liberty.NEAR_STEP)


@pytest.mark.parametrize("key, name", [("tt", "energy_tt_1p20V_25C.md"), ("ss", "energy_ss_1p20V_125C.md"),
                                       ("ff", "energy_ff_1p20V_m40C.md"), ("fs", "energy_fs_1p20V_25C.md")])
def test_energy_report_names_its_corner_at_one_point_two_volts(key, name):
    assert run.energy_report_name(key) == name


# HELD-STATE LEAKAGE
def test_settled_power_takes_the_first_run_that_agrees_with_the_one_before():
    lasts = iter([1.5e-10, 1.2e-10, 1.0e-10, 1.0099e-10, 1.0e-10])
    runs = []

    def run(stop):
        runs.append(stop)
        last = next(lasts)
        return last, last  # each run's own tenths agree, which settles nothing

    assert characterise.settled_power("ulm_reg: state CLK", run) == 1.0099e-10
    assert runs == list(characterise.SETTLE_STOPS[:4])


@pytest.mark.parametrize("lasts, message", [
    ([1e-10 * 1.0102 ** k for k in range(5)], "static power has not settled"),
    ([1e-10, float("nan")], "settling run gave"),
])
def test_unsettled_or_garbled_power_names_cell_and_state(lasts, message):
    values = iter(lasts)

    def run(stop):
        last = next(values)
        return last, 1e-10 if last == last else float("inf")

    with pytest.raises(CharError, match=f"ulm_reg: state CLK&Q: {message}"):
        characterise.settled_power("ulm_reg: state CLK&Q", run)


class InnerBench:
    vdd = 1.2

    def __init__(self, levels):
        self.levels = levels

    def inner_level(self, node, at):
        return self.levels[node]


@pytest.mark.parametrize("volts, rail", [(0.299, 0.0), (-0.299, 0.0), (0.901, 1.2), (1.499, 1.2)])
def test_held_node_within_a_quarter_of_a_rail_is_pinned_there(volts, rail):
    reg = register(False, 0.0)
    reg.cell.held, reg.bench = ["x1"], InnerBench({"x1": volts})
    assert reg.held_rails("ulm_reg: state CLK", 1e-9) == {"x1": rail}


@pytest.mark.parametrize("volts", [0.301, 0.899, -0.301, 1.501, float("nan")])
def test_held_node_off_both_rails_names_cell_state_and_node(volts):
    reg = register(False, 0.0)
    reg.cell.held, reg.bench = ["x1"], InnerBench({"x1": volts})
    with pytest.raises(CharError, match="ulm_reg: state CLK: held node x1"):
        reg.held_rails("ulm_reg: state CLK", 1e-9)


@pytest.mark.parametrize("power", [-1e-16, float("nan")])
def test_negative_or_garbled_static_power_fails_with_the_state(power):
    with pytest.raises(CharError, match="ulm_reg: state CLK&D&Q: static power reads"):
        characterise.picowatts("ulm_reg: state CLK&D&Q", power)


def test_zero_static_power_stands():
    assert characterise.picowatts("ulm_reg: state CLK&D&Q", 0.0) == 0.0


def lost_states():
    """Leakage states of make char's registers that carry the second figure, at both corners."""
    found = []
    for corner in ("tt_1p20V_25C", "ss_1p08V_125C"):
        path = ROOT / f"build/char/{corner}.json"
        assert path.is_file(), f"{path}: not built (make char)"
        for cell in json.loads(path.read_text()):
            found += [(corner, cell["name"], state) for state in cell.get("leakage") or [] if "second" in state]
    return found


def test_every_register_state_the_operating_point_loses_has_its_second_figure():
    names = {name for _, name, _ in lost_states()}
    assert names == {"ulm_tspc_dff_x1", "ulm_orp8_x1", "ulm_andp4_x1"}


def test_held_state_leakage_against_its_settled_transient():
    for corner, name, state in lost_states():
        assert state["value"] >= 0, (corner, name, state)
        assert abs(state["second"] - state["value"]) <= 0.25 * state["value"], (corner, name, state)
        assert abs(2 * state["second"] - state["value"]) > 0.25 * state["value"]
        assert abs(state["second"] / 2 - state["value"]) > 0.25 * state["value"]


@pytest.mark.parametrize("edge, expected", [(-0.05, 0.0), (0.0, 0.0), (0.1, 0.106), (0.2, 0.206), (0.3, 0.309)])
def test_dynamic_constraint_is_floored_or_carries_the_margin(edge, expected):
    assert liberty.floored(edge) == pytest.approx(expected)


# MEMORY CELLS
LATCH = """[cell.ulm_latbit_x1]
library = "mem"
clock = "WE"
opens = "rise"
latch = true
output = "RBL"
next_state = "D"
enable = "RE"
held = ["q", "qb"]
"""


def test_latch_bit_reads_with_its_library_enable_and_drivers(tmp_path):
    small_project(tmp_path, LATCH)
    _, (latch,) = cells.load(tmp_path)
    assert latch.library == "mem" and latch.latch and latch.enable == "RE"
    assert latch.data == ["D"] and latch.inputs == ["D", "WE", "RE"]
    assert latch.drivers == {1: "reb", 0: "RE"}


@pytest.mark.parametrize("old, new, message", [
    ('library = "mem"', 'library = "rom"', "library must be one of mem"),
    ('library = "mem"', "library = 1", "library must be one of mem"),
    ('enable = "RE"', 'enable = "RX"', "enable RX is not an input"),
    ('enable = "RE"', 'enable = "RBL"', "enable RBL is not an input"),
    ('enable = "RE"', 'enable = "WE"', "enable and clock are both WE"),
    ('clock = "WE"\n', "", "a latch needs clock"),
    ("latch = true", 'latch = "yes"', "latch must be true or false"),
    ("latch = true", "latch = true\ndynamic = true", "a latch is static"),
    ("latch = true", "", "three-state output is handled on latches only"),
    ('enable = "RE"', 'enable = "RE"\nlatches = true', "unknown setting latches"),
    ('next_state = "D"', 'next_state = "D&RE"', "next_state uses"),
    ('held = ["q", "qb"]', 'held = ["q", "qb"]\n[cell.ulm_latbit_x1.droop.q]\nwatch = "qb"\n'
     'held_1 = [{ name = "D = 1", edges = 1, start = { D = 1 } }]', "a latch holds its state statically"),
])
def test_bad_latch_settings_fail(tmp_path, old, new, message):
    small_project(tmp_path, LATCH)
    edit(tmp_path / "cells/char.toml", old, new)
    with pytest.raises(cells.CellError, match=message):
        cells.load(tmp_path)


@pytest.mark.parametrize("device, message", [
    ("MP8 RBL web VDD VDD sg13_lv_pmos W=0.30u L=0.13u", "RBL has reb, web and RE"),
    ("MN8 RBL web VSS VSS sg13_lv_nmos W=0.30u L=0.13u", "RBL has reb and RE, web"),
])
def test_three_state_output_with_a_second_driver_fails(tmp_path, device, message):
    small_project(tmp_path, LATCH)
    edit(tmp_path / "cdl/ulm_latbit_x1.cdl", ".ENDS", f"{device}\n.ENDS")
    with pytest.raises(cells.CellError, match=message):
        cells.load(tmp_path)


def test_library_names_at_a_corner():
    assert run.library_name(CORNERS["tt"]) == "ulm_tt_1p20V_25C"
    assert run.library_name(CORNERS["ss"], "mem") == "ulm_mem_ss_1p08V_125C"


def latch(bench=None):
    """The latch bit, transparent while WE is high, on a bench that a test gives."""
    cell = cells.Cell("ulm_latbit_x1", ["D", "WE", "RE", "RBL", "VDD", "VSS"], 1.0, inputs=["D", "WE", "RE"],
                      clock="WE", opens="rise", output="RBL", next_state="D", latch=True, enable="RE",
                      held=["q", "qb"], drivers={1: "reb", 0: "RE"}, library="mem")
    found = characterise.Latch.__new__(characterise.Latch)
    found.cell, found.vdd, found.open_level, found.closed_level, found.sides = cell, 1.2, 1, 0, {"D": {}}
    found.grid = cells.Grid([0.04, 0.1], [0.0005, 0.002], [0.1], [0.1], [0.1], 0.225, 0.5)
    found.bench = bench
    return found


class ClosingResult:
    """A run of the latch that stores a data move on the passing side of edge (ns) of the closing edge,
    the output following it after delay (s)."""

    def __init__(self, move, closing, edge, setup, delay=0.1e-9):
        self.move, self.closing, self.delay = move, closing, delay
        self.stored = (closing - move if setup else move - closing) >= edge * 1e-9

    def cross(self, pin, share, rising, after, before=None):
        if pin == "D":
            return self.move
        if not self.stored:
            raise characterise.measure.MeasureError("no crossing")
        return self.move + self.delay

    def holds(self, pin, value, start, end, tolerance=0.1):
        return self.stored


def closing_latch(edge, setup, delay=0.1e-9):
    found = latch()
    found.runs = []

    def closing_run(closing, data, initial, clock_slew, load, stop):
        found.runs.append(data[-1][0] - closing)
        found.stop = stop
        return ClosingResult(data[-1][0], closing, edge, setup, delay)

    found._closing_run = closing_run
    return found


@pytest.mark.parametrize("hint", [None, 0.031, 0.0, -0.2, 0.3])
@pytest.mark.parametrize("edge", [0.03, -0.05])
def test_latch_setup_to_the_closing_edge_finds_the_edge(edge, hint):
    found = closing_latch(edge, True).setup("D", True, 0.1, 0.1, hint)
    assert edge - 1e-9 <= found <= edge + max(0.0011, 0.021 * abs(edge))


@pytest.mark.parametrize("hint", [None, -0.02, 0.2])
@pytest.mark.parametrize("edge", [0.01, -0.08])
def test_latch_hold_to_the_closing_edge_finds_the_edge(edge, hint):
    found = closing_latch(edge, False).hold("D", False, 0.1, 0.1, hint)
    assert edge - 1e-9 <= found <= edge + max(0.0011, 0.021 * abs(edge))


@pytest.mark.parametrize("late, passes", [(-0.001, True), (0.001, False)])
def test_latch_setup_whose_output_settles_past_the_run_fails(late, passes):
    # the output is seen settled 1.5 delays and 0.1 ns after the data move, and the last 0.1 ns of
    # the run is kept for it, so a passing end exactly that late is the last that passes
    probe = closing_latch(0.03, True)
    probe.setup("D", True, 0.1, 0.1)
    load, half, closing, stop = probe._closing_frame(0.1, 0.1)
    move = closing - 0.45 * half
    delay = (stop - 0.2e-9 - move + late * 1e-9) / 1.5
    found = closing_latch(0.03, True, delay)
    if passes:
        # later moves settle past the run, so the edge lies at the passing end
        assert found.setup("D", True, 0.1, 0.1) == pytest.approx(0.45 * half / 1e-9, rel=0.021)
    else:
        with pytest.raises(CharError, match="passing end"):
            found.setup("D", True, 0.1, 0.1)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_latch_constraint_without_an_edge_in_range_names_the_point(kind):
    found = closing_latch(5.0, kind == "setup")
    with pytest.raises(CharError, match=f"ulm_latbit_x1: D {kind} rise at clock slew 0.1 ns.*passing end"):
        getattr(found, kind)("D", True, 0.1, 0.1)


class LeakageBench:
    """Operating points of the latch bit: the open latch stores D, a closed one lands on landing (a
    stored value, or None for the middle), and each state leaks 100 pW plus 200 pW with 1 stored."""

    vdd = 1.2

    def __init__(self, landing=0, open_off_rail=False):
        self.landing, self.open_off_rail = landing, open_off_rail
        self.forced = []

    def operating_point(self, levels, output=None):
        self.levels = levels
        value = levels["D"] if levels["WE"] else self.landing
        self.value = value
        return (100e-12 + 200e-12 * (value or 0) + 10e-12 * levels["RE"]), None

    def op_level(self, node):
        if self.value is None or (self.open_off_rail and self.levels["WE"]):
            return 0.6
        return 1.2 * (self.value if node == "q" else 1 - self.value)

    def forced_power(self, levels, forced, settle, steps):
        self.forced.append((dict(levels), forced))
        assert settle(None) is None
        return 100e-12 + 200e-12 * (forced["q"] > 0.6) + 10e-12 * levels["RE"], None


@pytest.mark.parametrize("landing", [0, 1, None])
def test_latch_leakage_names_driven_states_and_averages_hidden_ones(landing):
    bench = LeakageBench(landing)
    states = {state["when"]: state["value"] for state in latch(bench).leakage("D")}
    assert states == pytest.approx({
        "!D&WE&RE&!RBL": 110, "D&WE&RE&RBL": 310,
        "!D&!WE&RE&!RBL": 110, "!D&!WE&RE&RBL": 310, "D&!WE&RE&!RBL": 110, "D&!WE&RE&RBL": 310,
        "!D&WE&!RE": 100, "D&WE&!RE": 300, "!D&!WE&!RE": 200, "D&!WE&!RE": 200})
    # every closed state whose operating point lands elsewhere is pinned, and only those
    pinned = [(levels["RE"], forced["q"]) for levels, forced in bench.forced]
    expected = [(re, 1.2 * value) for re in (1, 0) for _ in (0, 1) for value in (0, 1) if value != landing]
    assert pinned == expected


def test_latch_leakage_with_an_open_state_off_the_rails_fails():
    with pytest.raises(CharError, match=r"state !D&WE&RE&!RBL: held node q at 0.600 V is near neither rail"):
        latch(LeakageBench(open_off_rail=True)).leakage("D")


@pytest.mark.parametrize("charges, expected", [
    ([(1.2e-15, -2.4e-15), (2.4e-15, -1.2e-15)], (0.002, 0.002)),
    ([(2.4e-15, -1.2e-15), (1.2e-15, -2.4e-15)], (0.002, 0.002)),
])
def test_floating_capacitance_takes_the_larger_over_both_stored_values(charges, expected):
    class ChargeBench:
        def __init__(self):
            self.calls = []

        def output_charge(self, output, levels, slew):
            self.calls.append((output, levels))
            return charges[levels["D"]]

    bench = ChargeBench()
    rise, fall = latch(bench).floating_capacitance("D")
    assert (rise, fall) == pytest.approx(expected)
    assert [levels for _, levels in bench.calls] == [{"D": 0, "WE": 1, "RE": 0}, {"D": 1, "WE": 1, "RE": 0}]


class EnableBench:
    """Waves of one enable run: RE rises at 1 ns and falls at 3 ns, RBL moves to value 60 ps after
    the rise, and the driver of value lets go 30 ps after the fall (reb rising for 1, RE falling for 0)."""

    vdd = 1.2

    def __init__(self, value, droop=False):
        self.time = np.linspace(0, 4.5e-9, 45001)
        ramp = full_ramp(0.1e-9)

        def wave(at, rising, delay=0.0):
            start = at + delay - ramp / 2
            up = np.clip((self.time - start) / ramp, 0, 1)
            return 1.2 * (up if rising else 1 - up)

        self.re = wave(1e-9, True) * (1 - wave(3e-9, True) / 1.2)
        out = wave(1e-9, bool(value), 60e-12) if value else 1.2 - wave(1e-9, True, 60e-12)
        if droop:
            out = out * np.where(self.time > 3.5e-9, 0.5, 1.0) if value else out + np.where(self.time > 3.5e-9, 0.6, 0)
        self.rbl = out
        self.reb = 1.2 - self.re if not value else np.maximum(1.2 - wave(1e-9, True), wave(3e-9, True, 30e-12))

    def result(self):
        result = Result.__new__(Result)
        result.vdd, result.time = 1.2, self.time
        result.nodes = {"RE": self.re, "RBL": self.rbl, "D": np.zeros_like(self.time),
                        "WE": np.full_like(self.time, 1.2)}
        result.supply = np.full_like(self.time, 1e-9)
        result.sources = {"RE": np.zeros_like(self.time)}
        return result

    def wave(self, node):
        return {"reb": self.reb, "RE": self.re}[node]


ENABLE_WINDOWS = {"rise": (0.9e-9, 2.85e-9), "fall": (2.9e-9, 4.5e-9)}


@pytest.mark.parametrize("value, disable, gate_delay", [(1, "disable_fall", 30.0), (0, "disable_rise", 0.0)])
def test_enable_point_takes_the_output_and_the_release_of_its_driver(value, disable, gate_delay):
    bench = EnableBench(value)
    found = latch(bench)
    found.enable_run = lambda pin, v, slew, load, settled=True: (bench.result(), ENABLE_WINDOWS)
    figures = found.enable_point("D", value, 0.1, 0.002)
    key = "rise" if value else "fall"
    assert figures[f"enable_{key}"] == pytest.approx(0.06, abs=1e-4)
    assert figures[f"enable_{key}_transition"] == pytest.approx(0.1, abs=1e-3)
    assert figures[disable] == pytest.approx(gate_delay / 1000, abs=1e-4)
    assert figures[f"{disable}_transition"] == pytest.approx(0.1, abs=1e-3)
    assert set(figures) == {f"enable_{key}", f"enable_{key}_transition", f"enable_{key}_power", disable,
                            f"{disable}_transition"}


@pytest.mark.parametrize("value", [0, 1])
def test_output_that_leaves_its_level_after_the_disable_fails(value):
    bench = EnableBench(value, droop=True)
    found = latch(bench)
    found.enable_run = lambda pin, v, slew, load, settled=True: (bench.result(), ENABLE_WINDOWS)
    with pytest.raises(CharError, match=f"the output leaves {value} after the enable falls"):
        found.enable_point("D", value, 0.1, 0.002)


@pytest.mark.parametrize("order", [0, 1])
def test_enable_pin_energy_and_capacitance_take_the_larger_stored_value(order):
    steady = {0: {"rise": 0.001, "fall": 0.004, "charge": 3.6e-15},
              1: {"rise": 0.003, "fall": 0.002, "charge": 2.4e-15}}
    if order:
        steady = {0: steady[1], 1: steady[0]}

    class SteadyBench:
        @contextmanager
        def preset(self, volts):
            yield self

    class SteadyResult:
        def __init__(self, value):
            self.value = value

        def source_charge(self, pin, begin, end):
            return steady[self.value]["charge"] * (1 if begin < 1e-9 else -1)

    found = latch(SteadyBench())
    found.grid = cells.Grid([0.04], [0.0005, 0.002], [0.1], [0.1], [0.1], 0.225, 0.5)
    keys = ("enable_rise", "enable_rise_transition", "enable_rise_power", "enable_fall", "enable_fall_transition",
            "enable_fall_power", "disable_rise", "disable_rise_transition", "disable_fall", "disable_fall_transition")
    found.enable_point = lambda pin, value, slew, load: {key: 0.1 for key in keys}
    windows = {"rise": (0.5e-9, 1.5e-9), "fall": (1.6e-9, 3e-9)}
    found.enable_run = lambda pin, value, slew, load, settled=True: (SteadyResult(value), windows)
    found._energy = lambda result, begin, end: steady[result.value]["rise" if begin < 1e-9 else "fall"]
    timings, power, pin_power, rise, fall = found.enable_arcs("D")
    assert pin_power["tables"]["rise_power"]["values"] == [[0.003]]
    assert pin_power["tables"]["fall_power"]["values"] == [[0.004]]
    assert (rise, fall) == pytest.approx((0.003, 0.003))
    assert [t["timing_type"] for t in timings] == ["three_state_enable", "three_state_disable"]
    assert power["related_pin"] == "RE" and set(power["tables"]) == {"rise_power", "fall_power"}


def test_latch_liberty_has_its_latch_group_and_three_state_output():
    measured = _measured()
    table = {"index_1": [0.01, 0.1], "index_2": [0.0005, 0.002], "values": [[0.02, 0.03], [0.04, 0.05]]}
    delay = {k: table for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    entry = {"name": "ulm_latbit_x1", "area": 45.9648, "physical": False, "ff": None,
             "latch": {"enable": "WE", "data_in": "D"}, "cell_leakage": 80.0,
             "leakage": [{"when": "!D&WE&!RE", "value": 80.0}],
             "pins": [{"name": "RBL", "direction": "output", "function": "IQ", "three_state": "!RE",
                       "max_capacitance": 0.02, "capacitance": 0.0012, "rise_capacitance": 0.0011,
                       "fall_capacitance": 0.0013, "clock": False,
                       "timings": [{"related_pin": "RE", "timing_sense": "positive_unate",
                                    "timing_type": "three_state_enable", "template": None, "tables": delay},
                                   {"related_pin": "RE", "timing_sense": "negative_unate",
                                    "timing_type": "three_state_disable", "template": None, "tables": delay}],
                       "powers": []}]}
    text = liberty.render("ulm_mem_tt_1p20V_25C", CORNERS["tt"], _grid(), [entry])
    bit = reader.parse(text).find("cell", "ulm_latbit_x1")[0]
    assert bit.find("latch")[0].names == ["IQ", "IQN"]
    assert bit.find("latch")[0].attributes == {"enable": "WE", "data_in": "D"}
    pin = bit.find("pin", "RBL")[0]
    assert pin.attributes["three_state"] == "!RE" and pin.attributes["capacitance"] == "0.0012"
    assert "max_transition" not in pin.attributes
    model = "module ulm_latbit_x1 (input D, input WE, input RE, output RBL);\nendmodule\n"
    assert "(RE => RBL) = (0.050, 0.050, 0.050, 0.050, 0.050, 0.050);" in specify.rewrite(model, bit, "lib")
    # a logic cell renders as before, with no three-state lines
    logic = liberty.render("ulm_tt_1p20V_25C", CORNERS["tt"], _grid(), measured)
    assert "three_state" not in logic and "latch (" not in logic
