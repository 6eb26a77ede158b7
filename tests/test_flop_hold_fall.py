import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("hold_fall", ROOT / "benches/flop/hold_fall.py")
hold_fall = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_fall)

VDD = 1.2


def values(tout_at=1.05e-10, qlow_at=1.08, qpre_at=0.0, qlow_ref=1.2, qpre_ref=0.0, tout_ref=1e-10):
    found = {"tclk": 0.0, "qpre_ref": qpre_ref, "tout_ref": tout_ref, "qlow_ref": qlow_ref,
             "qpre_at": qpre_at, "qlow_at": qlow_at}
    if tout_at is not None:
        found["tout_at"] = tout_at
    return found


# JUDGE
@pytest.mark.parametrize("tout_at, qlow_at, expected", [
    (1.1e-10, 1.08, True),        # delay 1.1 times the reference, Q exactly 0.9 VDD
    (1.1002e-10, 1.08, False),    # delay just past
    (1.0e-10, 1.0799, False),     # Q just below 0.9 VDD
    (None, 1.2, False),           # Q never rose
])
def test_entry_works_at_and_past_each_limit(tout_at, qlow_at, expected):
    assert hold_fall.works(values(tout_at, qlow_at), VDD)[0] is expected


def test_ratio_is_the_delay_over_the_reference():
    assert hold_fall.works(values(tout_at=1.07e-10), VDD)[1] == pytest.approx(1.07)


@pytest.mark.parametrize("changed, message", [
    ({"qpre_ref": 0.1201}, "ref copy is not 0"),
    ({"qpre_at": 0.1201}, "at copy is not 0"),
    ({"qlow_ref": 1.0799}, "reference copy does not hold"),
    ({"tout_ref": -1e-12}, "reference delay"),
])
def test_a_run_that_says_nothing_fails(changed, message):
    with pytest.raises(hold_fall.BenchError, match=message):
        hold_fall.works(values(**changed), VDD)


def test_limits_of_the_start_are_inside():
    assert hold_fall.works(values(qpre_ref=0.12, qpre_at=0.12, qlow_ref=1.08), VDD)[0]


# READING
def printed(**changed):
    found = values(**changed)
    return "\n".join(f"{name} = {value}" for name, value in found.items()) + "\n"


def test_measures_are_read():
    assert hold_fall.read(printed()) == values()


def test_missing_tout_at_is_a_rise_that_never_came():
    assert "tout_at" not in hold_fall.read(printed(tout_at=None))


@pytest.mark.parametrize("text, message", [
    ("tclk = 1e-10\n", "measures missing"),
    (printed().replace("qlow_at = 1.08", "qlow_at = failed"), "qlow_at reads failed"),
    ("", "measures missing"),
])
def test_missing_or_garbled_measures_fail(text, message):
    with pytest.raises(hold_fall.BenchError, match=message):
        hold_fall.read(text)


def test_entries_come_from_the_hold_table_of_d():
    found = hold_fall.entries(ROOT / "lib/ulm_tt_1p20V_25C.lib")
    assert len(found) == 9
    assert {e.data_slew for e in found} == {0.01, 0.1, 0.5}
    assert {e.clock_slew for e in found} == {0.01, 0.1, 0.225}
    assert all(e.hold < 0 for e in found)
    # data slew is index_1, clock slew index_2
    assert found[1].data_slew == 0.01 and found[1].clock_slew == 0.1


def hold_group_changed(tmp_path, old, new):
    """The tt Liberty file with the first old after the hold_rising group's fall table start."""
    text = (ROOT / "lib/ulm_tt_1p20V_25C.lib").read_text()
    group = text.index("timing_type : hold_rising", text.index("cell (ulm_tspc_dff_x1)"))
    at = text.index(old, group if old.startswith(("timing_type", "fall")) else text.index("fall_constraint", group))
    path = tmp_path / "changed.lib"
    path.write_text(text[:at] + new + text[at + len(old):])
    return path


@pytest.mark.parametrize("old, new, message", [
    ("fall_constraint", "fall_unknown", "no fall_constraint"),
    ("timing_type : hold_rising", "timing_type : hold_falling", "0 hold_rising groups"),
    ('index_2 ("0.01, 0.1, 0.225");', 'index_2 ("0.01, 0.1");', "does not fit"),
])
def test_a_missing_or_garbled_hold_table_fails(tmp_path, old, new, message):
    with pytest.raises(hold_fall.BenchError, match=message):
        hold_fall.entries(hold_group_changed(tmp_path, old, new))


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(OSError):
        hold_fall.entries(tmp_path / "none.lib")


# DECK
def test_ports_follow_the_subcircuit(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ulm_tspc_dff_x1 CLK D Q VSS VDD\n.ends\n")
    assert hold_fall.ports(netlist) == ["CLK", "D", "Q", "VSS", "VDD"]


@pytest.mark.parametrize("text, message", [
    (".subckt ulm_inv_x1 A Y VDD VSS\n", "no subcircuit"),
    (".subckt ulm_tspc_dff_x1 D CLK QN VDD VSS\n", "has ports"),
])
def test_a_wrong_subcircuit_fails(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(hold_fall.BenchError, match=message):
        hold_fall.ports(netlist)


def test_overlapping_ramps_fail():
    with pytest.raises(hold_fall.BenchError, match="overlap"):
        hold_fall.ramp_points([(1.0, 1), (1.5, 0)], 0, 0.5)


def test_deck_runs_one_cycle_past_the_capture_with_50_ns_levels():
    entry = hold_fall.Entry(-0.1, 0.1, 0.01)
    text = hold_fall.deck(entry, VDD, ["D", "CLK", "Q", "VDD", "VSS"], "h.spice", "n.spice")
    capture = hold_fall.FIRST + 100.0
    assert f"{capture + 100.0 - 0.01 / 0.6 / 2:.6g}n" in text.split("tran 1p ")[1].split()[0]
    assert "xat d_at clk q_at vdd 0 ulm_tspc_dff_x1" in text
    # D of the entry copy falls at the capture plus the hold, 50% to 50%
    ramp = 0.1 / 0.6
    assert f"{capture - 0.1 + ramp / 2:.6g}n 0" in text
