import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from ulpmemtest.block.flow import FlowError, Routed, failed_step, read_report, route

REPORT = """utilisation 0.499
die_um 51.84 55.44
core_um 46.08 45.36
rows 9
strap VSS 24.24
strap VDD 26.64
cells ulm_fill1 28
cells ulm_tap 11
wirelength_um Metal2 495.71
wirelength_um total 962.59
violations 0
"""

PLACED = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN f10 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 5040 ) ;
COMPONENTS 1 ;
    - inv_A ulm_inv_x1 + PLACED ( 480 0 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture
def platform(tmp_path, monkeypatch):
    """A stand-in ORFS tree, enough for the input checks that run before any tool."""
    home = tmp_path / "orfs"
    for name in ("lef/sg13g2_tech.lef", "sg13g2.map"):
        path = home / "platforms/ihp-sg13g2" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    monkeypatch.setenv("FLOW_HOME", str(home))
    return home


def _project(tmp_path, lefs):
    root = tmp_path / "project"
    for name in ("flow/block.tcl", "flow/stream.py", "lib/ulm_tt_1p20V_25C.lib"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text("")
    (root / "lef").mkdir()
    for name in lefs:
        shutil.copy(ROOT / "lef" / name, root / "lef" / name)
    netlist = root / "f10.v"
    netlist.write_text("module f10 (); endmodule\n")
    return root, netlist


def _write(tmp_path, text):
    path = tmp_path / "flow.rpt"
    path.write_text(text)
    return path


# INPUTS
def test_missing_netlist_fails_before_any_tool(tmp_path, platform):
    with pytest.raises(FlowError, match=r"setup: .*absent\.v is missing"):
        route(tmp_path / "absent.v", tmp_path / "out", ROOT, "f10")
    assert not (tmp_path / "out").exists()


def test_missing_site_lef_fails(tmp_path, platform):
    root, netlist = _project(tmp_path, ["ulm_inv_x1.lef"])
    with pytest.raises(FlowError, match=r"setup: .*ulm_site\.lef is missing"):
        route(netlist, tmp_path / "out", root, "f10")


def test_missing_cell_lefs_fail(tmp_path, platform):
    root, netlist = _project(tmp_path, ["ulm_site.lef"])
    with pytest.raises(FlowError, match="setup: no cell LEF"):
        route(netlist, tmp_path / "out", root, "f10")


def test_missing_tech_lef_fails(tmp_path, platform):
    root, netlist = _project(tmp_path, ["ulm_site.lef", "ulm_inv_x1.lef"])
    (platform / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef").unlink()
    with pytest.raises(FlowError, match=r"setup: .*sg13g2_tech\.lef is missing"):
        route(netlist, tmp_path / "out", root, "f10")


def test_unset_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME is not set"):
        route(tmp_path / "f10.v", tmp_path / "out", ROOT, "f10")


# REPORT
def test_clean_report_is_read(tmp_path):
    figures = read_report(_write(tmp_path, REPORT))
    assert figures["violations"] == 0
    assert figures["die_um"] == (51.84, 55.44)
    assert figures["cells"] == {"ulm_fill1": 28, "ulm_tap": 11}
    assert figures["wirelength_um"]["total"] == 962.59


def test_one_violation_fails(tmp_path):
    with pytest.raises(FlowError, match="1 routing violations"):
        read_report(_write(tmp_path, REPORT.replace("violations 0", "violations 1")))


def test_garbled_report_line_fails(tmp_path):
    with pytest.raises(FlowError, match=r"flow\.rpt:10: cannot read 'wirelength_um total many'"):
        read_report(_write(tmp_path, REPORT.replace("total 962.59", "total many")))


def test_report_without_violation_count_fails(tmp_path):
    with pytest.raises(FlowError, match="lacks violations"):
        read_report(_write(tmp_path, REPORT.replace("violations 0\n", "")))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_report(tmp_path / "flow.rpt")


# FAILED STEP
def test_failure_is_named_by_the_last_step():
    log = "STEP placement\n[WARNING DPL-0037] fillers\nSTEP routing\nError: block.tcl, 212 routing: 3 violations\n"
    assert failed_step(log) == ("routing", "Error: block.tcl, 212 routing: 3 violations")
    log = "STEP routing\nError: block.tcl, 212 old\nSTEP fill\n[ERROR DPL-0033] overlap\n"
    assert failed_step(log) == ("fill", "[ERROR DPL-0033] overlap")


def test_failure_before_any_step_is_named_start():
    assert failed_step("Error: block.tcl, 2 setup: BLOCK_OUT is not set\n") == (
        "start", "Error: block.tcl, 2 setup: BLOCK_OUT is not set")


def test_routed_result_stands_for_its_netlist(tmp_path):
    routed = Routed(*(tmp_path / name for name in ("a.odb", "a.def", "a.v", "a.gds", "flow.rpt", "drc.rpt")),
                    logs=())
    assert Path(routed) == tmp_path / "a.v"


# STREAM
def test_cell_without_gds_fails_the_stream(tmp_path):
    spec = importlib.util.spec_from_file_location("stream", ROOT / "flow/stream.py")
    stream = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stream)
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"
    placed = tmp_path / "final.def"
    placed.write_text(PLACED)
    (tmp_path / "gds").mkdir()
    lefs = [platform / "lef/sg13g2_tech.lef", ROOT / "lef/ulm_site.lef", ROOT / "lef/ulm_inv_x1.lef"]
    with pytest.raises(stream.StreamError, match="no GDS in .*gds for ulm_inv_x1"):
        stream.stream(placed, "f10", tmp_path / "gds", platform / "sg13g2.map", lefs, tmp_path / "final.gds")
    assert not (tmp_path / "final.gds").exists()


def test_garbled_netlist_fails_in_the_read_step(tmp_path):
    netlist = tmp_path / "f10.v"
    netlist.write_text("module f10 (CLK, A;\n  ulm_inv_x1 inv_A (.A(A), .Y(\nendmodule\n")
    with pytest.raises(FlowError, match=r"openroad read: .*see .*openroad\.log"):
        route(netlist, tmp_path / "out", ROOT, "f10")
    assert not (tmp_path / "out/final.odb").exists()
