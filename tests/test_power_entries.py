import json
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches/power"))
import entries  # noqa: E402

LIBRARIES = {"tt": "ulm_tt_1p20V_25C", "ss": "ulm_ss_1p08V_125C"}
MEMORY = {"tt": "ulm_mem_tt_1p20V_25C", "ss": "ulm_mem_ss_1p08V_125C"}
RELATIVE, FLOOR = entries.RELATIVE, entries.FLOOR

SMALL = """\
library (small) {
  cell (inv) {
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (power) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \\
            "0.002, 0.0021", \\
            "0.0019, 0.002" \\
          );
        }
        fall_power (power) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \\
            "-0.0002, -0.0001", \\
            "0.00001, -0.0003" \\
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D&Q";
        rise_power (clock_power) {
          index_1 ("0.01, 0.1");
          values ( \\
            "0.001, 0.0011" \\
          );
        }
        fall_power (clock_power) {
          index_1 ("0.01, 0.1");
          values ( \\
            "0.0012, 0.0013" \\
          );
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.0005");
        }
        fall_power (scalar) {
          values ("0.0004");
        }
      }
    }
  }
}
"""


def small_fresh():
    fresh = {}
    for (x, y), rise, fall in zip([(0.01, 0.001), (0.01, 0.01), (0.1, 0.001), (0.1, 0.01)],
                                  [0.002, 0.0021, 0.0019, 0.002], [-0.0002, -0.0001, 0.00001, -0.0003]):
        fresh[("Y", "A", None, "rise_power", x, y)] = rise
        fresh[("Y", "A", None, "fall_power", x, y)] = fall
    for x, rise, fall in ((0.01, 0.001, 0.0012), (0.1, 0.0011, 0.0013)):
        fresh[("CLK", None, "D&Q", "rise_power", x, None)] = rise
        fresh[("CLK", None, "D&Q", "fall_power", x, None)] = fall
    fresh[("D", None, "!CLK", "rise_power", None, None)] = 0.0005
    fresh[("D", None, "!CLK", "fall_power", None, None)] = 0.0004
    return {"inv": fresh}


# BOUND

@pytest.mark.parametrize("fresh", [2e-3, -0.45e-3, 14.6e-3])
def test_entry_just_inside_the_bound_passes_on_either_side(fresh):
    assert entries.within(fresh + 0.99 * RELATIVE * abs(fresh), fresh)
    assert entries.within(fresh - 0.99 * RELATIVE * abs(fresh), fresh)


@pytest.mark.parametrize("fresh", [2e-3, -0.45e-3, 14.6e-3])
def test_entry_just_past_the_bound_fails_on_either_side(fresh):
    assert not entries.within(fresh + 1.01 * RELATIVE * abs(fresh), fresh)
    assert not entries.within(fresh - 1.01 * RELATIVE * abs(fresh), fresh)


@pytest.mark.parametrize("fresh", [0.0, 4e-6, -4e-6])
def test_entry_near_zero_is_held_to_the_floor(fresh):
    assert entries.within(fresh + 0.99 * FLOOR, fresh)
    assert entries.within(fresh - 0.99 * FLOOR, fresh)
    assert not entries.within(fresh + 1.01 * FLOOR, fresh)
    assert not entries.within(fresh - 1.01 * FLOOR, fresh)


def test_bound_is_judged_on_the_fresh_value_in_either_order():
    assert not entries.within(1.0, 1.2)
    assert not entries.within(1.2, 1.0)
    assert entries.within(1.0, 1.0 + 0.9 * RELATIVE)
    assert entries.within(1.0 + 0.9 * RELATIVE, 1.0)


def test_not_a_number_fails():
    assert not entries.within(float("nan"), 1e-3)
    assert not entries.within(1e-3, float("nan"))


# PICKS

def test_worst_entry_whichever_comes_first():
    near, far = ("a",), ("b",)
    pairs = {near: (1.0, 1.01), far: (1.0, 1.03)}
    assert entries.worst(pairs) == far
    assert entries.worst(dict(reversed(pairs.items()))) == far
    with pytest.raises(entries.EntriesError):
        entries.worst({})


def test_slowest_pin_whichever_comes_first_and_a_tie_to_the_later_name():
    assert entries.slowest({"A0": 0.30, "A1": 0.31}) == "A1"
    assert entries.slowest({"A1": 0.31, "A0": 0.30}) == "A1"
    assert entries.slowest({"A1": 0.30, "A0": 0.30}) == "A1"
    with pytest.raises(entries.EntriesError):
        entries.slowest({})


def test_worst_side_state_whichever_comes_first():
    assert entries.worst_of([1.0, 2.0]) == entries.worst_of([2.0, 1.0]) == 2.0
    with pytest.raises(entries.EntriesError):
        entries.worst_of([])


# LIBERTY

def test_small_library_against_its_own_figures_passes():
    assert entries.compare(SMALL, small_fresh()) == []


def test_missing_group_fails():
    text = re.sub(r"    pin \(D\) \{.*?\n    \}\n", "    pin (D) {\n      direction : input;\n    }\n", SMALL,
                  flags=re.S)
    failures = entries.compare(text, small_fresh())
    assert len(failures) == 2 and all("D when !CLK" in f and "no Liberty entry" in f for f in failures)


def test_missing_table_fails():
    text = re.sub(r"        fall_power \(clock_power\) \{.*?\n        \}\n", "", SMALL, flags=re.S)
    failures = entries.compare(text, small_fresh())
    assert len(failures) == 2 and all("CLK when D&Q fall_power" in f for f in failures)


def test_missing_cell_fails():
    assert entries.compare(SMALL, {**small_fresh(), "other": {}}) == ["other: not in the Liberty file"]


def test_missing_fresh_figure_fails():
    fresh = small_fresh()
    del fresh["inv"][("Y", "A", None, "fall_power", 0.1, 0.01)]
    assert entries.compare(SMALL, fresh) == ["inv: Y from A fall_power at 0.1, 0.01: no fresh figure"]


@pytest.mark.parametrize("old, new", [
    ('"0.0019, 0.002"', '"0.0019, 0.0o2"'),      # not a number
    ('"0.0019, 0.002"', '"0.0019"'),             # ragged
    ('"0.001, 0.0011"', '"0.001, 0.0011, 0.0012"'),  # longer than its index
    ('values ("0.0005");', 'values ("0.0005", "0.0006");'),
    ('index_2 ("0.001, 0.01");', ''),
    ('  cell (inv) {', '  cell (inv) {{'),
])
def test_garbled_table_fails(old, new):
    assert old in SMALL
    with pytest.raises(entries.EntriesError):
        entries.compare(SMALL.replace(old, new, 1), small_fresh())


def test_entry_moved_in_a_copy_fails_in_either_direction():
    for new in ('"0.0019, 0.0022"', '"0.0019, 0.0018"'):
        failures = entries.compare(SMALL.replace('"0.0019, 0.002"', new), small_fresh())
        assert len(failures) == 1 and failures[0].startswith("inv: Y from A rise_power at 0.1, 0.01")


# FRESH FIGURES FILE

def test_written_figures_read_back(tmp_path):
    path = tmp_path / "entries_tt.json"
    entries.write(path, entries.CORNERS["tt"], small_fresh(), entries.liberty_entries(SMALL), {}, {})
    fresh, _ = entries.read(path)
    assert fresh == small_fresh()
    assert entries.compare(SMALL, fresh) == []


@pytest.mark.parametrize("text", [None, "{", '{"entries": []}', '{"rows": []}',
                                  '{"entries": [{"cell": "inv", "pin": "Y", "related_pin": "A", "when": null, '
                                  '"table": "rise_power", "index_1": 0.01, "index_2": 0.001, "fresh": null}]}'])
def test_missing_or_garbled_figures_file_fails(tmp_path, text):
    path = tmp_path / "entries_tt.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(entries.EntriesError):
        entries.read(path)


# SIMULATION

def test_ramp_crosses_the_middle_at_its_time_and_takes_the_slew_from_20_to_80_percent():
    points = entries.pwl(0.0, [(1e-9, 1.2, 0.1), (3e-9, 0.0, 0.1)])
    time, volts = np.array([t for t, _ in points]), np.array([v for _, v in points])
    assert np.interp(0.6, volts[:3], time[:3]) == pytest.approx(1e-9)
    assert np.interp(0.96, volts[:3], time[:3]) - np.interp(0.24, volts[:3], time[:3]) == pytest.approx(0.1e-9)
    with pytest.raises(entries.EntriesError, match="overlaps"):
        entries.pwl(0.0, [(1e-9, 1.2, 0.1), (1.1e-9, 0.0, 0.1)])


def test_window_energy_takes_off_leakage_and_the_load():
    time = np.linspace(0, 2e-9, 2001)
    supply = np.full_like(time, 1e-6) + np.where((time > 0.5e-9) & (time < 0.6e-9), 1e-4, 0.0)
    window = entries.Window(("Y",), 0.4e-9, 1.5e-9)
    assert entries.window_energy(time, supply, 1.2, window) == pytest.approx(0.012, rel=0.02)
    loaded = entries.Window(("Y",), 0.4e-9, 1.5e-9, load=0.002)
    assert entries.window_energy(time, supply, 1.2, loaded) == pytest.approx(0.012 - 0.002 * 1.44, rel=0.03)
    with pytest.raises(entries.EntriesError, match="outside the run"):
        entries.window_energy(time, supply, 1.2, entries.Window(("Y",), 1.5e-9, 2.5e-9))


def test_output_that_did_not_switch_fails():
    grid, cells = entries.cell_table.load(ROOT)
    cell = entries.Cell(next(cell for cell in cells if cell.name == "ulm_inv_x1"), grid, 1.2)
    copy = cell.arc_copies()[0]
    time = np.linspace(0, copy.stop, 1001)
    waves = {"time": time, "i(vvdd_0)": np.full_like(time, -1e-9), "v(y_0)": np.full_like(time, 1.2)}
    with pytest.raises(entries.EntriesError, match="Y at 1.00 VDD at the end of a window, not 0"):
        entries.copy_figures(cell, [copy], waves)


def test_inverter_copy_is_the_arc_that_char_defines():
    grid, cells = entries.cell_table.load(ROOT)
    settings = next(cell for cell in cells if cell.name == "ulm_inv_x1")
    cell = entries.Cell(settings, grid, 1.2)
    copies = cell.arc_copies()
    assert len(copies) == len(grid.slew) * len(grid.load)
    copy = copies[0]
    rising, falling = copy.windows
    # the input rises first, so the output falls in the first window
    assert rising.key == ("Y", "A", None, "fall_power", grid.slew[0], grid.load[0]) and rising.load == 0
    assert falling.key == ("Y", "A", None, "rise_power", grid.slew[0], grid.load[0])
    assert falling.load == grid.load[0] and falling.end == copy.stop


def test_deck_gives_each_copy_its_own_supply_sources_and_load(tmp_path):
    grid, cells = entries.cell_table.load(ROOT)
    settings = next(cell for cell in cells if cell.name == "ulm_nor2_x1")
    cell = entries.Cell(settings, grid, 1.2)
    copies = cell.arc_copies()[:2]
    netlist = tmp_path / "nor2.spice"
    netlist.write_text(".subckt ulm_nor2_x1 B A Y VDD VSS\n.ends\n")
    text, vectors = entries.deck_text(cell, entries.CORNERS["ss"], copies, netlist, "out.txt", 5e-12)
    assert "x0 b_0 a_0 y_0 vdd_0 0 ulm_nor2_x1" in text and "x1 b_1 a_1 y_1 vdd_1 0 ulm_nor2_x1" in text
    assert text.count("\nvvdd_") == 2 and text.count(" 0 pwl(") == 4 and text.count("\ncy_") == 2
    assert "mos_ss" in text and ".temp 125" in text and "set num_threads=1" in text
    assert vectors == ["i(vvdd_0)", "v(y_0)", "i(vvdd_1)", "v(y_1)"]


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nokit A Y VDD VSS\n.ends\n")
    with pytest.raises(entries.EntriesError, match="no .subckt ulm_inv_x1"):
        entries.subckt_ports(netlist, "ulm_inv_x1")
    with pytest.raises(entries.EntriesError):
        entries.subckt_ports(tmp_path / "missing.spice", "ulm_inv_x1")


WAVES = "time i(vvdd_0) v(y_0)\n0 1e-9 1.2\n1e-9 2e-9 0.6\n2e-9 1e-9 0\n"


@pytest.mark.parametrize("text, message", [
    (WAVES, None),
    (WAVES.replace("0.6", "0.6x"), "unreadable line"),
    (WAVES.replace("1e-9 2e-9 0.6", "1e-9 2e-9"), "columns"),
    (WAVES.replace("v(y_0)", "v(a_0)"), "header"),
    (WAVES.replace("2e-9 1e-9 0", "0.5e-9 1e-9 0"), "backwards"),
    ("", "header"),
])
def test_missing_or_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    if message is None:
        waves = entries.read_waves(path, ["i(vvdd_0)", "v(y_0)"])
        assert list(waves["v(y_0)"]) == [1.2, 0.6, 0.0]
        return
    with pytest.raises(entries.EntriesError, match=message):
        entries.read_waves(path, ["i(vvdd_0)", "v(y_0)"])
    with pytest.raises(entries.EntriesError):
        entries.read_waves(tmp_path / "missing.txt", ["i(vvdd_0)"])


@pytest.mark.parametrize("code, log, stop, message", [
    (0, "", 2e-9, None),
    (1, "", 2e-9, "code 1"),
    (0, "Error: no such vector\n", 2e-9, "no such vector"),
    (0, "doAnalyses: TRAN:  Timestep too small\n", 2e-9, "Timestep too small"),
    (0, "", 3e-9, "stopped at"),
])
def test_failed_or_short_run_fails(tmp_path, monkeypatch, code, log, stop, message):
    deck, data = tmp_path / "deck.sp", tmp_path / "deck.txt"
    deck.write_text("* deck\n.end\n")

    def ngspice(*args, **kwargs):
        data.write_text(WAVES)
        return subprocess.CompletedProcess(args, code, log, "")

    monkeypatch.setattr(entries.subprocess, "run", ngspice)
    if message is None:
        assert len(entries.run_deck(deck, ["i(vvdd_0)", "v(y_0)"], data, stop)["time"]) == 3
        return
    with pytest.raises(entries.EntriesError, match=message):
        entries.run_deck(deck, ["i(vvdd_0)", "v(y_0)"], data, stop)


# THE BUILD
# make entries writes build/char/entries_CORNER.json, which is judged against the committed
# Liberty files here and on copies of them with one entry moved.

def library_cells(library):
    _, found = entries.cell_table.load(ROOT)
    return {cell.name for cell in found if cell.library == library}


def built(key, library):
    """Fresh entries and three-state figures of a corner for the cells of one library."""
    path = entries.entries_path(ROOT / "build", key)
    assert path.is_file(), f"{path}: not built (make entries)"
    fresh, _ = entries.read(path)
    figures = entries.read_figures(path)
    names = library_cells(library)
    return ({name: value for name, value in fresh.items() if name in names},
            {name: value for name, value in figures.items() if name in names})


@pytest.fixture(scope="module", params=sorted(LIBRARIES))
def corner(request):
    fresh, _ = built(request.param, "")
    text = (ROOT / "lib" / f"{LIBRARIES[request.param]}.lib").read_text()
    return request.param, fresh, text


@pytest.fixture(scope="module", params=sorted(MEMORY))
def memory(request):
    fresh, figures = built(request.param, "mem")
    text = (ROOT / "lib" / f"{MEMORY[request.param]}.lib").read_text()
    return request.param, fresh, figures, text


def set_entry(text, cell, pin, label, table, row, column, scale):
    """The Liberty text with one entry scaled, its group found by the line label, or by labels in turn."""
    lines = text.splitlines(keepends=True)
    at = lines.index(f"  cell ({cell}) {{\n")
    labels = (label,) if isinstance(label, str) else label
    for start in (f"pin ({pin}) {{", *labels, f"{table} (", "values ("):
        at = next(k for k in range(at, len(lines)) if lines[k].strip().startswith(start))
    if not lines[at].strip().startswith('values ("'):
        at += 1 + row
    quoted = re.search(r'"([^"]*)"', lines[at])
    numbers = quoted.group(1).split(", ")
    numbers[column] = f"{float(numbers[column]) * scale:.6g}"
    lines[at] = lines[at][:quoted.start(1)] + ", ".join(numbers) + lines[at][quoted.end(1):]
    return "".join(lines)


def test_committed_liberty_against_fresh_simulation(corner):
    _, fresh, text = corner
    assert entries.compare(text, fresh) == []


def test_every_entry_raised_by_half_or_cut_to_two_thirds_fails(corner):
    _, fresh, text = corner
    moved = 0
    for cell, liberty in entries.liberty_entries(text).items():
        for key, value in liberty.items():
            for factor in (1.5, 2 / 3):
                if abs(value * factor - value) >= 2 * FLOOR:
                    assert not entries.within(value * factor, fresh[cell][key]), (cell, key, factor)
                    moved += 1
    assert moved > 700


@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_inv_x4_entry_at_10_ps_and_40_ff_raised_by_half_fails(corner, table):
    _, fresh, text = corner
    mutated = set_entry(text, "ulm_inv_x4", "Y", 'related_pin : "A";', table, 0, 3, 1.5)
    assert mutated != text
    failures = entries.compare(mutated, fresh)
    assert len(failures) == 1 and failures[0].startswith(f"ulm_inv_x4: Y from A {table} at 0.01, 0.04:")


def test_inv_x1_fall_power_at_100_ps_and_20_ff_raised_by_half_fails(corner):
    _, fresh, text = corner
    mutated = set_entry(text, "ulm_inv_x1", "Y", 'related_pin : "A";', "fall_power", 2, 4, 1.5)
    failures = entries.compare(mutated, fresh)
    assert len(failures) == 1 and failures[0].startswith("ulm_inv_x1: Y from A fall_power at 0.1, 0.02:")


@pytest.mark.parametrize("cell, pin, label, table, row, column, name", [
    ("ulm_orp8_x1", "CLK", 'when : "A0|A1|A2|A3|A4|A5|A6|A7";', "fall_power", 0, 1,
     "CLK when A0|A1|A2|A3|A4|A5|A6|A7 fall_power at 0.1"),
    ("ulm_tspc_dff_x1", "Q", 'related_pin : "CLK";', "rise_power", 2, 4, "Q from CLK rise_power at 0.225, 0.02"),
    ("ulm_tspc_dff_x1", "D", 'when : "!CLK";', "rise_power", 0, 0, "D when !CLK rise_power"),
    ("ulm_andp4_x1", "A2", 'internal_power () {', "fall_power", 0, 0, "A2 fall_power"),
])
def test_entry_cut_to_two_thirds_fails(corner, cell, pin, label, table, row, column, name):
    _, fresh, text = corner
    failures = entries.compare(set_entry(text, cell, pin, label, table, row, column, 2 / 3), fresh)
    assert len(failures) == 1 and failures[0].startswith(f"{cell}: {name}:")


@pytest.mark.parametrize("side", [1, -1])
def test_entry_just_inside_the_bound_passes_and_just_past_it_fails(corner, side):
    _, fresh, text = corner
    key = ("Y", "A", None, "rise_power", 0.01, 0.04)
    liberty = entries.liberty_entries(text)["ulm_inv_x4"][key]
    for share, failures in ((0.95, 0), (1.05, 1)):
        target = fresh["ulm_inv_x4"][key] * (1 + side * share * RELATIVE)
        moved = set_entry(text, "ulm_inv_x4", "Y", 'related_pin : "A";', "rise_power", 0, 3, target / liberty)
        assert moved != text
        assert len(entries.compare(moved, fresh)) == failures


def test_fresh_figures_name_their_corner():
    for key, library in LIBRARIES.items():
        found = json.loads(entries.entries_path(ROOT / "build", key).read_text())
        assert f"ulm_{found['corner']}" == library


# MEMORY LIBRARY

def test_memory_liberty_against_fresh_simulation(memory):
    _, fresh, figures, text = memory
    # 50 entries from D and 50 from RE to RBL, 30 from WE, and 12 of WE, 4 of D and 2 of RE alone
    assert set(fresh) == {"ulm_latbit_x1"} and len(fresh["ulm_latbit_x1"]) == 148
    assert entries.compare(text, fresh) == []


def test_every_memory_entry_raised_by_half_or_cut_to_two_thirds_fails(memory):
    _, fresh, _, text = memory
    moved = 0
    for cell, liberty in entries.liberty_entries(text).items():
        for key, value in liberty.items():
            for factor in (1.5, 2 / 3):
                if abs(value * factor - value) >= 2 * FLOOR:
                    assert not entries.within(value * factor, fresh[cell][key]), (cell, key, factor)
                    moved += 1
    assert moved > 140


@pytest.mark.parametrize("pin, label, table, row, column, name", [
    # timing groups come first and name the same related pins, so the search starts at the power groups
    ("RBL", ("internal_power", 'related_pin : "RE";'), "fall_power", 2, 1, "RBL from RE fall_power at 0.1, 0.002"),
    ("RBL", ("internal_power", 'related_pin : "D";'), "rise_power", 4, 4, "RBL from D rise_power at 0.5, 0.02"),
    ("RBL", ("internal_power", 'related_pin : "WE";'), "rise_power", 1, 3, "RBL from WE rise_power at 0.1, 0.01"),
    ("WE", 'when : "D&RBL";', "fall_power", 0, 2, "WE when D&RBL fall_power at 0.225"),
    ("D", 'when : "WE&!RE";', "fall_power", 0, 0, "D when WE&!RE fall_power"),
    ("RE", "internal_power () {", "fall_power", 0, 0, "RE fall_power"),
])
def test_memory_entry_cut_to_two_thirds_fails(memory, pin, label, table, row, column, name):
    _, fresh, _, text = memory
    failures = entries.compare(set_entry(text, "ulm_latbit_x1", pin, label, table, row, column, 2 / 3), fresh)
    assert len(failures) == 1 and failures[0].startswith(f"ulm_latbit_x1: {name}:")


def test_three_state_figures_against_fresh_simulation(memory):
    _, _, figures, text = memory
    assert len(figures["ulm_latbit_x1"]) == 2 + 4 * 25
    assert entries.compare_figures(text, figures) == []


def test_disable_delays_swapped_or_doubled_fail(memory):
    _, _, figures, text = memory
    fresh = figures["ulm_latbit_x1"]
    liberty = entries.liberty_figures(text)["ulm_latbit_x1"]
    one = ("RBL", "RE", "three_state_disable", "cell_fall", 0.1, 0.002)
    zero = ("RBL", "RE", "three_state_disable", "cell_rise", 0.1, 0.002)
    assert not entries.figure_within(one, liberty[zero], fresh[one])
    for key in (one, ("RBL", "RE", "three_state_disable", "fall_transition", 0.1, 0.002)):
        assert not entries.figure_within(key, 2 * liberty[key], fresh[key])
        assert not entries.figure_within(key, liberty[key] / 2, fresh[key])


@pytest.mark.parametrize("table", ["rise_capacitance", "fall_capacitance"])
def test_floating_capacitance_doubled_or_halved_fails(memory, table):
    _, _, figures, text = memory
    key = ("RBL", None, "capacitance", table, None, None)
    liberty = entries.liberty_figures(text)["ulm_latbit_x1"][key]
    fresh = figures["ulm_latbit_x1"][key]
    assert entries.figure_within(key, liberty, fresh)
    assert not entries.figure_within(key, 2 * liberty, fresh)
    assert not entries.figure_within(key, liberty / 2, fresh)


THREE_STATE = """\
library (small) {
  cell (bit) {
    pin (RBL) {
      direction : output;
      three_state : "!RE";
      rise_capacitance : 0.0012;
      fall_capacitance : 0.0013;
      timing () {
        related_pin : "RE";
        timing_type : three_state_disable;
        cell_rise (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \\
            "0, 0", \\
            "0, 0" \\
          );
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ( \\
            "0.05, 0.05", \\
            "0.08, 0.08" \\
          );
        }
      }
    }
  }
}
"""


def small_figures():
    fresh = {("RBL", None, "capacitance", "rise_capacitance", None, None): 0.0012,
             ("RBL", None, "capacitance", "fall_capacitance", None, None): 0.0013}
    for (x, y), rise, fall in zip([(0.01, 0.001), (0.01, 0.01), (0.1, 0.001), (0.1, 0.01)],
                                  [0, 0, 0, 0], [0.05, 0.05, 0.08, 0.08]):
        fresh[("RBL", "RE", "three_state_disable", "cell_rise", x, y)] = rise
        fresh[("RBL", "RE", "three_state_disable", "cell_fall", x, y)] = fall
    return {"bit": fresh}


def test_small_three_state_library_against_its_own_figures_passes():
    assert entries.compare_figures(THREE_STATE, small_figures()) == []


@pytest.mark.parametrize("old, new, failed", [
    ('"0.08, 0.08"', '"0.08, 0.0841"', "bit: RBL from RE three_state_disable cell_fall at 0.1, 0.01: Liberty"),
    ('"0.08, 0.08"', '"0.08, 0.0759"', "bit: RBL from RE three_state_disable cell_fall at 0.1, 0.01: Liberty"),
    ('"0, 0", \\\n            "0, 0"', '"0, 0", \\\n            "0, 0.0021"',
     "bit: RBL from RE three_state_disable cell_rise at 0.1, 0.01: Liberty"),
    ("rise_capacitance : 0.0012;", "rise_capacitance : 0.001261;", "bit: RBL capacitance rise_capacitance: Liberty"),
    ("timing_type : three_state_disable;", "timing_type : three_state_enable;", "no Liberty figure"),
])
def test_three_state_figure_just_past_its_bound_or_missing_fails(old, new, failed):
    assert old in THREE_STATE
    failures = entries.compare_figures(THREE_STATE.replace(old, new), small_figures())
    assert failures and all(failed in failure for failure in failures)


@pytest.mark.parametrize("old, new", [('"0.08, 0.08"', '"0.08, 0.0839"'), ('"0.08, 0.08"', '"0.08, 0.0761"'),
                                      ('"0, 0", \\\n            "0, 0"', '"0, 0", \\\n            "0, 0.0019"'),
                                      ("rise_capacitance : 0.0012;", "rise_capacitance : 0.001259;")])
def test_three_state_figure_just_inside_its_bound_passes(old, new):
    assert entries.compare_figures(THREE_STATE.replace(old, new), small_figures()) == []


def test_missing_fresh_three_state_figure_fails():
    fresh = small_figures()
    del fresh["bit"][("RBL", None, "capacitance", "fall_capacitance", None, None)]
    assert entries.compare_figures(THREE_STATE, fresh) == ["bit: RBL capacitance fall_capacitance: no fresh figure"]


@pytest.mark.parametrize("old, new", [("rise_capacitance : 0.0012;", ""),
                                      ("rise_capacitance : 0.0012;", "rise_capacitance : x;"),
                                      ('"0.05, 0.05", \\', '"0.05", \\'), ('"0.05, 0.05", \\', '"0.05, zz", \\')])
def test_garbled_three_state_library_fails(old, new):
    assert old in THREE_STATE
    with pytest.raises(entries.EntriesError):
        entries.compare_figures(THREE_STATE.replace(old, new), small_figures())


@pytest.mark.parametrize("row", [None, {"kind": "three_state_enable"}, {"fresh": None}, {"fresh": float("nan")}])
def test_missing_or_garbled_three_state_figures_fail(tmp_path, row):
    path = tmp_path / "entries_tt.json"
    good = {"cell": "bit", "pin": "RBL", "related_pin": None, "kind": "capacitance", "table": "rise_capacitance",
            "index_1": None, "index_2": None, "fresh": 0.0012}
    path.write_text(json.dumps({"entries": []} if row is None else {"figures": [dict(good, **row)]}))
    with pytest.raises(entries.EntriesError):
        entries.read_figures(path)


def latch_settings():
    grid, found = entries.cell_table.load(ROOT)
    return grid, next(cell for cell in found if cell.name == "ulm_latbit_x1")


@pytest.mark.parametrize("value, table, delay", [(1, "cell_fall", 30e-12), (0, "cell_rise", 0.0)])
def test_disable_runs_from_the_enable_to_the_gate_of_the_driver_it_lets_go(value, table, delay):
    grid, settings = latch_settings()
    cell = entries.Cell(settings, grid, 1.2)
    copy = next(c for c in cell.enable_copies("D") if c.release and c.release[0] == value)
    _, fall_at, slew, load = copy.release
    time = np.linspace(0, copy.stop, 200001)
    ramp = entries.full_ramp(slew) * 1e-9

    def falling(at):
        return 1.2 * np.clip((at + ramp / 2 - time) / ramp, 0, 1)

    enable = falling(fall_at)
    gate = enable if value == 0 else 1.2 - falling(fall_at + delay)
    waves = {"time": time, "v(re_0)": enable, "v(x0.reb)": gate}
    figures = entries.three_state_figures(cell, [copy], waves)
    key = ("RBL", "RE", "three_state_disable", table, slew, load)
    assert figures[key] == [pytest.approx(delay / 1e-9, abs=1e-4)]
    transition = key[:3] + (("fall" if value else "rise") + "_transition",) + key[4:]
    assert figures[transition] == [pytest.approx(slew, rel=1e-3)]


def test_floating_capacitance_is_the_charge_of_the_output_source_over_its_swing():
    grid, settings = latch_settings()
    cell = entries.Cell(settings, grid, 1.2)
    copies = cell.floating_copies("D")
    time = np.linspace(0, copies[0].stop, 20001)
    ramp = entries.full_ramp(entries.DATA_SLEW) * 1e-9
    current = np.zeros_like(time)
    for at, sign in zip(copies[0].openings, (1, -1)):
        current += sign * np.where(np.abs(time - at) < ramp / 2, 2e-15 * 1.2 / ramp, 0.0)
    waves = {"time": time, "i(vdriverbl_0)": -current, "i(vdriverbl_1)": -2 * current}
    figures = entries.three_state_figures(cell, copies, waves)
    rise, fall = (figures[("RBL", None, "capacitance", table, None, None)]
                  for table in ("rise_capacitance", "fall_capacitance"))
    assert rise == pytest.approx([0.002, 0.004], rel=3e-3)
    assert entries.worst_of(fall) == pytest.approx(0.004, rel=3e-3)


def test_enable_copies_start_the_output_at_the_other_rail():
    grid, settings = latch_settings()
    cell = entries.Cell(settings, grid, 1.2)
    switched = [c for c in cell.enable_copies("D") if c.release]
    assert len(switched) == 2 * len(grid.slew) * len(grid.load)
    assert {(c.release[0], c.ic["RBL"]) for c in switched} == {(1, 0.0), (0, 1.2)}
    netlist = ROOT / "build/extracted/ulm_latbit_x1.spice"
    text, vectors = entries.deck_text(cell, entries.CORNERS["tt"], switched[:1], netlist, "out.txt", 5e-12)
    assert ".ic v(rbl_0)=0" in text and "v(x0.reb)" in vectors and "v(re_0)" in vectors
