import os
import subprocess
import sys

import klayout.db as db
import pytest

from ulpmemtest import template
from ulpmemtest.netlist import NetlistError
from ulpmemtest.solvers import Budget, SolveError
from ulpmemtest.synth import outputs, synth_cell

from conftest import CASES, ROOT

CELLS = ["ulm_inv_x1", "ulm_nor2_x1", "ulm_tap", "ulm_fill1", "ulm_fill2", "ulm_fill4"]


def built(name, solver, out):
    gds, lef = outputs(name, solver, out)
    return gds.read_bytes(), lef.read_text()


def plant_stale(name, solver, out):
    for path in outputs(name, solver, out):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")


def assert_nothing_left(name, solver, out):
    for path in outputs(name, solver, out):
        assert not path.exists()
    assert not list(out.rglob("*.part"))


# FORCED SOLVER OUTCOMES

@pytest.mark.parametrize("solver, stage, budget", [
    ("z3", "placement", Budget(placement_rlimit=1)),
    ("cpsat", "routing", Budget(cpsat_deterministic_time=1e-9)),
    ("z3", "routing", Budget(routing_rlimit=1)),
])
def test_unknown_leaves_no_layout(tmp_path, solver, stage, budget):
    plant_stale("ulm_nor2_x1", solver, tmp_path)
    with pytest.raises(SolveError) as error:
        synth_cell("ulm_nor2_x1", solver, ROOT, tmp_path, budget)
    assert (error.value.outcome, error.value.stage, error.value.cell) == ("unknown", stage, "ulm_nor2_x1")
    assert_nothing_left("ulm_nor2_x1", solver, tmp_path)


def test_placement_limit_after_a_solution(tmp_path):
    full = synth_cell("ulm_nor2_x1", "z3", ROOT, tmp_path)
    plant_stale("ulm_nor2_x1", "z3", tmp_path)
    with pytest.raises(SolveError) as error:
        synth_cell("ulm_nor2_x1", "z3", ROOT, tmp_path, Budget(placement_rlimit=full["placement"]["rlimit"] // 3))
    assert (error.value.outcome, error.value.stage) == ("limit", "placement")
    assert_nothing_left("ulm_nor2_x1", "z3", tmp_path)


@pytest.mark.parametrize("solver", ["cpsat", "z3"])
@pytest.mark.parametrize("case, stage", [("nor2_narrow", "placement"), ("nor2_one_track", "routing")])
def test_infeasible_leaves_no_layout(tmp_path, solver, case, stage):
    plant_stale(case, solver, tmp_path)
    with pytest.raises(SolveError) as error:
        synth_cell(case, solver, CASES / "infeasible", tmp_path)
    assert (error.value.outcome, error.value.stage) == ("infeasible", stage)
    assert_nothing_left(case, solver, tmp_path)


def test_command_fails_with_the_cell_name(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ulpmemtest", "synth", "nor2_narrow", "--solver", "z3",
                             "--root", str(CASES / "infeasible"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "nor2_narrow: placement infeasible" in result.stderr


# DETERMINISM

def test_two_runs_are_identical(tmp_path):
    for name in CELLS:
        first = synth_cell(name, "cpsat", ROOT, tmp_path / "a")
        second = synth_cell(name, "cpsat", ROOT, tmp_path / "b")
        assert built(name, "cpsat", tmp_path / "a") == built(name, "cpsat", tmp_path / "b")
        assert first["sites"] == second["sites"]


def test_reordered_cdl_gives_the_same_layout(project, tmp_path):
    path = project / "cdl" / "ulm_nor2_x1.cdl"
    lines = path.read_text().splitlines()
    devices = [line for line in lines if line.startswith("M")]
    others = [line for line in lines if not line.startswith("M")]
    path.write_text("\n".join(others[:2] + devices[::-1] + others[2:]) + "\n")
    synth_cell("ulm_nor2_x1", "cpsat", ROOT, tmp_path / "a")
    synth_cell("ulm_nor2_x1", "cpsat", project, tmp_path / "b")
    assert built("ulm_nor2_x1", "cpsat", tmp_path / "a") == built("ulm_nor2_x1", "cpsat", tmp_path / "b")


STRESS = ["t_dff", "t_or8", "t_inv_x4", "t_buf_x8"]


@pytest.mark.parametrize("root, name", [(ROOT, "ulm_nor2_x1")] + [(CASES / "stress", name) for name in STRESS])
def test_both_solvers_find_the_same_optimum(tmp_path, root, name):
    synth_cell(name, "cpsat", root, tmp_path)
    synth_cell(name, "z3", root, tmp_path)
    gds_cpsat, _ = outputs(name, "cpsat", tmp_path)
    gds_z3, _ = outputs(name, "z3", tmp_path)
    assert gds_cpsat.read_bytes() == gds_z3.read_bytes()


# TEMPLATE

def activ_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    layer = layout.find_layer(*template.LAYERS["Activ"])
    region = db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()
    return [polygon.bbox() for polygon in region.each()]


@pytest.mark.parametrize("root, name", [(ROOT, "ulm_inv_x1"), (ROOT, "ulm_nor2_x1"), (CASES / "wide", "wide_inv")])
def test_device_activ_stays_in_its_band(tmp_path, root, name):
    synth_cell(name, "cpsat", root, tmp_path)
    gds, _ = outputs(name, "cpsat", tmp_path)
    devices = [box for box in activ_boxes(gds) if template.PTAP_ACTIV[1] < box.bottom < template.NTAP_ACTIV[0]]
    assert devices
    for box in devices:
        inside_n = template.NMOS_BAND[0] <= box.bottom and box.top <= template.NMOS_BAND[1]
        inside_p = template.PMOS_BAND[0] <= box.bottom and box.top <= template.PMOS_BAND[1]
        assert inside_n or inside_p, box


def test_fingers_off_the_grid_are_refused(project, tmp_path):
    path = project / "cdl" / "ulm_inv_x1.cdl"
    path.write_text(path.read_text().replace("W=0.42u", "W=4.48u"))
    with pytest.raises(NetlistError, match="3 equal fingers on the 5 nm grid"):
        synth_cell("ulm_inv_x1", "cpsat", project, tmp_path)


def test_wide_devices_are_folded(tmp_path):
    synth_cell("wide_inv", "cpsat", CASES / "wide", tmp_path)
    gds, _ = outputs("wide_inv", "cpsat", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    poly = layout.find_layer(*template.LAYERS["GatPoly"])
    activ = db.Region(layout.top_cell().shapes(layout.find_layer(*template.LAYERS["Activ"])))
    gates = db.Region(layout.top_cell().shapes(poly)) & activ
    heights = sorted(polygon.bbox().height() for polygon in gates.each())
    assert heights == [1000, 1000, 1700, 1700]


# LEF

def test_lef_pins_land_on_the_grid(tmp_path):
    synth_cell("ulm_nor2_x1", "cpsat", ROOT, tmp_path)
    _, lef = outputs("ulm_nor2_x1", "cpsat", tmp_path)
    text = lef.read_text()
    assert text.startswith("# Written by ulpmemtest synth")
    width = float(text.split("SIZE ")[1].split()[0])
    assert round(width * 1000) % template.SITE_WIDTH == 0
    for pin in ("A", "B", "Y"):
        block = text.split(f"PIN {pin}\n")[1].split(f"END {pin}")[0]
        rects = [[round(float(v) * 1000) for v in line.split()[1:5]] for line in block.splitlines() if line.split()[:1] == ["RECT"]]
        region = db.Region()
        for rect in rects:
            region.insert(db.Box(*rect))
        landings = [db.Box(g - template.VIA_LANDING_HALF, y - template.TRUNK_HALF, g + template.VIA_LANDING_HALF, y + template.TRUNK_HALF)
                    for g in template.pin_grid(round(width * 1000)) for y in map(template.track_y, template.FREE_TRACKS)]
        assert any((db.Region(landing) - region).is_empty() for landing in landings), pin
