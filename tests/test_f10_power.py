import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches/block"))
import power  # noqa: E402

REPORT = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.273691e-06 2.957563e-07 2.602376e-08 1.595471e-06  40.2%
------------------------------------------------------------------------
Total                {internal} 2.223820e-06 2.681162e-08 {total} 100.0%
                            43.3%        56.0%         0.7%
"""


def test_total_row_of_report_power():
    text = REPORT.format(internal="1.721363e-06", total="3.971994e-06")
    assert power.parse_power(text) == pytest.approx(3.971994e-06)


@pytest.mark.parametrize("text, message", [
    ("no report\n", "no single Total row"),
    (REPORT.format(internal="1.72e-06", total="3.971994e-06") * 2, "no single Total row"),
    (REPORT.format(internal="1.72x-06", total="3.971994e-06"), "unreadable"),
    (REPORT.format(internal="2.721363e-06", total="3.971994e-06"), "do not add up"),
])
def test_missing_or_garbled_report_power_fails(text, message):
    with pytest.raises(power.PowerError, match=message):
        power.parse_power(text)


def test_block_subject_maps_every_instance_pin_to_its_net(tmp_path):
    spef = tmp_path / "b.spef"
    spef.write_text("*C_UNIT 1 FF\n*NAME_MAP\n*1 q\n*2 n\n\n*D_NET *1 2.0\n*END\n*D_NET *2 1.5\n*END\n")
    netlist = tmp_path / "b.v"
    netlist.write_text("module b (A, CLK, Y);\n input A;\n input CLK;\n output Y;\n wire q;\n wire n;\n"
                       " ulm_tspc_dff_x1 r (.D(A), .CLK(CLK), .Q(q));\n ulm_inv_x1 i (.A(q), .Y(Y));\nendmodule\n")
    subject = power.block_subject(netlist, spef, ROOT / "build/extracted")
    assert (subject.inputs, subject.outputs, subject.clock) == (["A", "CLK"], ["Y"], "CLK")
    assert [part.ports for part in subject.parts] == [["A", "CLK", "q", "VDD", "VSS"], ["q", "Y", "VDD", "VSS"]]
    assert subject.wires == {"q": pytest.approx(2e-15)}


def test_unconnected_pin_fails(tmp_path):
    spef = tmp_path / "b.spef"
    spef.write_text("*C_UNIT 1 FF\n*D_NET q 2.0\n*END\n")
    netlist = tmp_path / "b.v"
    netlist.write_text("module b (A, CLK, Y);\n input A;\n input CLK;\n output Y;\n"
                       " ulm_tspc_dff_x1 r (.D(A), .CLK(CLK));\nendmodule\n")
    with pytest.raises(power.PowerError, match="r.Q is not connected"):
        power.block_subject(netlist, spef, ROOT / "build/extracted")


@pytest.fixture(scope="module")
def figures():
    """What make power wrote for block f10 at tt."""
    path = ROOT / "build/block/f10/power.json"
    assert path.is_file(), f"{path}: not built (make power)"
    return json.loads(path.read_text())


def test_report_power_against_ngspice_on_block_f10(figures):
    spice, sta = figures["spice"]["total"], figures["sta_fj"]
    assert figures["cycles"] == power.CYCLES and figures["activity"] == 0.5
    assert power.within(sta, spice)


def test_power_check_would_catch_a_factor_of_two(figures):
    spice, sta = figures["spice"]["total"], figures["sta_fj"]
    assert not power.within(2 * sta, spice)
    assert not power.within(sta / 2, spice)
