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
    assert set(figures) == {"high", "low", "setup", "hold"}
    assert figures["high"] > 0 and figures["low"] > 0


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text((ROOT / "lib/ulm_tt_1p20V_25C.lib").read_text()[:5000])
    with pytest.raises(reader.LibertyError):
        constraints.liberty_figures(broken, "ulm_orp8_x1")
