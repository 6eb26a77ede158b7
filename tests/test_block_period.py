import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches/block"))
import period  # noqa: E402
from ulpmemtest.block.spef import SpefError, read_spef  # noqa: E402

PATH = {"startpoint": "and_0/Y", "endpoint": "or_0/A0",
        "source_path": [{"instance": "and_0", "pin": "and_0/CLK"}, {"instance": "and_0", "pin": "and_0/Y"}]}


def sta_text(value="0.6660", path=PATH):
    return f"OpenSTA 3.1.0\nPERIOD {value}\n" + json.dumps({"checks": [path]}) + "\n"


def spice_text(samples=None, opens=None, end=True):
    literal = [1 - bit for bit in period.BITS]
    samples = samples or {cycle: 1.2 * (1 - literal[cycle]) for cycle in range(period.SPICE_CYCLES - 1)}
    opens = opens or {edge: (1.2 * literal[edge - 2], 1.2 * literal[edge - 1])
                      for edge in range(2, period.SPICE_CYCLES)}
    lines = [f"SAMPLE {cycle} {value}" for cycle, value in samples.items()]
    lines += [f"OPEN {edge} {n} {p}" for edge, (n, p) in opens.items()]
    return "\n".join(lines + (["END"] if end else [])) + "\n"


F10 = """
module f10 (CLK, A, B, Y);
  input CLK, A, B;
  output Y;
  wire clock, A_q, B_q, B_n, one, zero, cube_0, cube_1, group_0, out_next, out_q;
  ulm_clkbuf_x8 clock_buffer (.A(CLK), .X(clock));
  ulm_tspc_dff_x1 reg_A (.D(A), .CLK(clock), .Q(A_q));
  ulm_tspc_dff_x1 reg_B (.D(B), .CLK(clock), .Q(B_q));
  ulm_inv_x1 inv_B (.A(B_q), .Y(B_n));
  ulm_andp4_x1 and_0 (.A0(A_q), .A1(B_n), .A2(one), .A3(one), .CLK(clock), .Y(cube_0));
  ulm_andp4_x1 and_1 (.A0(B_q), .A1(A_q), .A2(one), .A3(one), .CLK(clock), .Y(cube_1));
  ulm_orp8_x1 or_0 (.A0(cube_0), .A1(cube_1), .A2(zero), .A3(zero), .A4(zero), .A5(zero), .A6(zero), .A7(zero),
    .CLK(clock), .Y(group_0));
  ulm_nor2_x1 nor_out (.A(group_0), .B(zero), .Y(out_next));
  ulm_tspc_dff_x1 reg_out (.D(out_next), .CLK(clock), .Q(out_q));
  ulm_inv_x4 buf_0 (.A(out_q), .Y(Y));
endmodule
"""


@pytest.fixture
def f10(tmp_path):
    path = tmp_path / "f10.v"
    path.write_text(F10)
    return period.read_netlist(path)


# OPENSTA OUTPUT
def test_sta_period_and_path():
    value, path = period.parse_sta(sta_text())
    assert value == pytest.approx(0.666) and path["endpoint"] == "or_0/A0"


@pytest.mark.parametrize("text, message", [
    ("OpenSTA\n", "no period"),
    (sta_text("fast"), "not a number"),
    ("PERIOD 0.6\n", "no path report"),
    ("PERIOD 0.6\n{\"checks\": [\n", "unreadable"),
    ("PERIOD 0.6\n{\"checks\": []}\n", "no path"),
])
def test_bad_sta_output_fails(text, message):
    with pytest.raises(period.PeriodError, match=message):
        period.parse_sta(text)


# PARASITICS
def test_spef_caps_in_farads(tmp_path):
    path = tmp_path / "f10.spef"
    path.write_text("*C_UNIT 1 FF\n*NAME_MAP\n*1 clock\n*2 A_q\n\n*D_NET *1 45.5\n*END\n*D_NET *2 2.25\n*END\n")
    assert read_spef(path) == {"clock": pytest.approx(45.5e-15), "A_q": pytest.approx(2.25e-15)}


@pytest.mark.parametrize("text, message", [
    ("*D_NET *1 45.5\n", "no \\*C_UNIT"),
    ("*C_UNIT 1 XF\n*D_NET *1 1\n", "unknown capacitance unit"),
    ("*C_UNIT 1 PF\n", "no \\*D_NET"),
])
def test_bad_spef_fails(tmp_path, text, message):
    path = tmp_path / "f10.spef"
    path.write_text(text)
    with pytest.raises(SpefError, match=message):
        read_spef(path)


# SLICE
def test_slice_follows_the_complemented_literal(f10):
    chosen = period.choose_slice(PATH, f10)
    assert (chosen.register, chosen.inverter, chosen.block_p, chosen.block_n) == ("reg_B", "inv_B", "and_0", "or_0")


def test_slice_of_a_register_path(f10):
    path = {"startpoint": "reg_B/Q", "endpoint": "and_0/A1",
            "source_path": [{"instance": "reg_B"}, {"instance": "inv_B"}]}
    chosen = period.choose_slice(path, f10)
    assert (chosen.register, chosen.inverter, chosen.block_p) == ("reg_B", "inv_B", "and_0")


def test_slice_without_a_block_fails(f10):
    path = {"startpoint": "reg_out/Q", "endpoint": "Y", "source_path": [{"instance": "reg_out"}]}
    with pytest.raises(period.PeriodError, match="no P-block"):
        period.choose_slice(path, f10)


def test_slice_loads_add_the_pins_left_out(f10):
    directions, capacitance = period.pin_table(ROOT / "lib/ulm_tt_1p20V_25C.lib")
    chosen = period.choose_slice(PATH, f10)
    wires = {net: 1e-15 for net in ("B_q", "B_n", "cube_0", "group_0", "out_next", "out_q", "clock")}
    caps = period.slice_loads(chosen, f10, directions, capacitance, wires)
    # B_q drives the inverter in the slice and and_1.A0 outside it
    assert caps["q"] == pytest.approx(1e-15 + capacitance[("ulm_andp4_x1", "A0")])
    assert caps["n"] == pytest.approx(1e-15)
    del wires["cube_0"]
    with pytest.raises(period.PeriodError, match="no net cube_0"):
        period.slice_loads(chosen, f10, directions, capacitance, wires)


# NGSPICE OUTPUT
def test_clean_run_works_crosses_and_settles():
    assert period.judge_samples(spice_text(), 1.2, True) == period.Judged(True, True, True)


@pytest.mark.parametrize("miss, works", [(0.099, True), (0.101, False)])
def test_sample_level_limit(miss, works):
    literal = [1 - bit for bit in period.BITS]
    samples = {cycle: 1.2 * (1 - literal[cycle]) for cycle in range(period.SPICE_CYCLES - 1)}
    samples[3] = 1.2 * abs((1 - literal[3]) - miss)
    assert period.judge_samples(spice_text(samples=samples), 1.2, True).works is works


@pytest.mark.parametrize("miss, crossed, settled", [(0.099, True, True), (0.101, True, False),
                                                    (0.499, True, False), (0.501, False, False)])
def test_opening_edge_level_limits(miss, crossed, settled):
    literal = [1 - bit for bit in period.BITS]
    opens = {edge: (1.2 * literal[edge - 2], 1.2 * literal[edge - 1]) for edge in range(2, period.SPICE_CYCLES)}
    opens[5] = (1.2 * abs(literal[3] - miss), opens[5][1])
    assert period.judge_samples(spice_text(opens=opens), 1.2, True) == period.Judged(True, crossed, settled)


def test_a_wrong_output_neither_crosses_nor_settles():
    literal = [1 - bit for bit in period.BITS]
    samples = {cycle: 1.2 * (1 - literal[cycle]) for cycle in range(period.SPICE_CYCLES - 1)}
    samples[0] = 1.2 * literal[0]
    assert period.judge_samples(spice_text(samples=samples), 1.2, True) == period.Judged(False, False, False)


@pytest.mark.parametrize("text, message", [
    (spice_text(end=False), "ended early"),
    (spice_text().replace("SAMPLE 4 ", "SAMPLX 4 "), "samples"),
    (spice_text().replace("OPEN 4 ", "OPEN4 "), "opening-edge"),
    (spice_text().replace("SAMPLE 4 0.0", "SAMPLE 4 nan?").replace("SAMPLE 4 1.2", "SAMPLE 4 nan?"),
     "not a number"),
])
def test_bad_spice_output_fails(text, message):
    with pytest.raises(period.PeriodError, match=message):
        period.judge_samples(text, 1.2, True)


# SEARCH
@pytest.mark.parametrize("edge", [0.61, 0.93])
def test_shortest_period_within_the_resolution(edge):
    found = period.shortest(lambda candidate: candidate >= edge, 0.5, 1.0, 0.001)
    assert edge <= found <= edge + 0.001


@pytest.mark.parametrize("edge, message", [(1.01, "fails at"), (0.49, "works at")])
def test_search_outside_its_range_fails(edge, message):
    with pytest.raises(period.PeriodError, match=message):
        period.shortest(lambda candidate: candidate >= edge, 0.5, 1.0, 0.001)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "f10.v"
    path.write_text(F10.replace(".CLK(clock), .Q(A_q));", ".CLK(clock) .Q(A_q));"))
    with pytest.raises(period.PeriodError, match="f10.v"):
        period.read_netlist(path)
