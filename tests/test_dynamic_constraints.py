import importlib.util

import pytest

from conftest import ROOT
from ulpmemtest.char import reader

spec = importlib.util.spec_from_file_location("constraints", ROOT / "benches/dynamic/constraints.py")
constraints = importlib.util.module_from_spec(spec)
spec.loader.exec_module(constraints)


def run(tout, yworst):
    return {"tclk": 0.0, "tout": tout, "yworst": yworst}


@pytest.mark.parametrize("tout, yworst, y_new, expected", [
    (0.11, 1.08, 1, True),     # delay exactly 1.1 times the reference, level exactly 0.9 VDD
    (0.1101, 1.08, 1, False),  # delay just past
    (0.05, 1.0799, 1, False),  # level just short of 0.9 VDD
    (0.05, 0.12, 0, True),
    (0.05, 0.1201, 0, False),
    (None, 1.2, 1, False),     # the output never crossed
])
def test_judged_at_and_past_each_limit(tout, yworst, y_new, expected):
    assert constraints.judged(run(tout, yworst), y_new, 0.1, 1.2) is expected


def test_short_pulse_becomes_a_triangle_of_the_same_slope():
    ramp = constraints.CLOCK_SLEW / 0.6
    points = constraints.clock([(1.0, 1), (1.0 + 0.5 * ramp, 0)], 0)
    assert points[-2] == (pytest.approx(1.0 + 0.25 * ramp, abs=1e-4), pytest.approx(0.75))
    times = [t for t, _ in points]
    assert times == sorted(times)


def test_figures_come_from_the_liberty_file():
    figures = constraints.liberty_figures(ROOT / "lib/ulm_tt_1p20V_25C.lib", "ulm_orp8_x1")
    assert set(figures) == {"high", "low", "setup", "hold", "pins_agree"}
    assert figures["high"] > 0 and figures["low"] > 0


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text((ROOT / "lib/ulm_tt_1p20V_25C.lib").read_text()[:5000])
    with pytest.raises(reader.LibertyError):
        constraints.liberty_figures(broken, "ulm_orp8_x1")


INDEX = {"index_1": [0.01, 0.5], "index_2": [0.01, 0.2]}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_table_takes_each_largest_entry_in_either_order(order):
    tables = [(INDEX, [[0.0, 0.0], [0.2, 0.1]]), (INDEX, [[0.0, 0.05], [0.3, 0.05]])]
    index, rows = constraints.worst_table([tables[k] for k in order])
    assert index == INDEX
    assert rows == [[0.0, 0.05], [0.3, 0.1]]
    assert constraints.entries((index, rows)) == [(0.0, 0.01, 0.01), (0.05, 0.01, 0.2), (0.3, 0.5, 0.01),
                                                  (0.1, 0.5, 0.2)]


def test_tables_on_different_indexes_or_none_fail():
    other = {"index_1": [0.01, 0.4], "index_2": [0.01, 0.2]}
    with pytest.raises(constraints.BenchError, match="different indexes"):
        constraints.worst_table([(INDEX, [[0.0, 0.0], [0.2, 0.1]]), (other, [[0.0, 0.0], [0.2, 0.1]])])
    with pytest.raises(constraints.BenchError, match="no data pin"):
        constraints.worst_table([])


@pytest.mark.parametrize("entry", [6, 7, 8])
def test_a_raised_entry_on_any_pin_reaches_the_bench(tmp_path, entry):
    lib = ROOT / "lib/ulm_tt_1p20V_25C.lib"
    text = lib.read_text()
    before = constraints.liberty_figures(lib, "ulm_orp8_x1")["setup"]
    value = before[entry][0]
    assert value > 0
    cell = text.index("cell (ulm_orp8_x1)")
    pin = text.index("pin (A4)", cell)
    written = next(f"{value:.{digits}g}" for digits in range(6, 0, -1) if float(f"{value:.{digits}g}") == value)
    at = text.index(written, pin)
    path = tmp_path / "raised.lib"
    path.write_text(text[:at] + f"{1.5 * value:.6g}" + text[at + len(written):])
    after = constraints.liberty_figures(path, "ulm_orp8_x1")["setup"]
    assert after[entry][0] == pytest.approx(1.5 * value, rel=1e-5)
    assert [e for k, e in enumerate(after) if k != entry] == [e for k, e in enumerate(before) if k != entry]


def test_frame_follows_the_char_clock_level():
    frame = constraints.frame_at(0.1, 0.04)
    assert frame.half == pytest.approx(constraints.HALF, abs=1e-4)
    assert frame.data_ramp == pytest.approx(0.04 / 0.6)


def lowered(tmp_path, factor):
    """The Liberty file with the largest setup entry of A4 of ulm_orp8_x1 scaled by factor."""
    lib = ROOT / "lib/ulm_tt_1p20V_25C.lib"
    text = lib.read_text()
    value = constraints.liberty_figures(lib, "ulm_orp8_x1")["setup"][6][0]
    written = next(f"{value:.{digits}g}" for digits in range(6, 0, -1) if float(f"{value:.{digits}g}") == value)
    at = text.index(written, text.index("pin (A4)", text.index("cell (ulm_orp8_x1)")))
    path = tmp_path / "changed.lib"
    path.write_text(text[:at] + f"{factor * value:.6g}" + text[at + len(written):])
    return path


def test_pins_agree_in_the_library():
    assert constraints.liberty_figures(ROOT / "lib/ulm_tt_1p20V_25C.lib", "ulm_orp8_x1")["pins_agree"]


@pytest.mark.parametrize("factor", [0.5, 1.5])
def test_an_entry_lowered_or_raised_on_one_pin_breaks_the_agreement(tmp_path, factor):
    figures = constraints.liberty_figures(lowered(tmp_path, factor), "ulm_orp8_x1")
    assert not figures["pins_agree"]
