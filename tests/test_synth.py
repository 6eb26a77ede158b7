import json
import subprocess
import sys

import klayout.db as db
import pytest

from ulpmemtest.synth import template
from ulpmemtest.synth.netlist import Device, NetlistError, read_cdl
from ulpmemtest.synth.place import cut_of, fingers_of, fold, least_slots, place
from ulpmemtest.synth.recipe import load_recipe
from ulpmemtest.synth.route import core_nets, routing_model
from ulpmemtest.synth.solvers import Budget, SolveError
from ulpmemtest.synth.cell import all_cells, outputs, synth_cell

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
@pytest.mark.parametrize("case, says", [("nor2_narrow", "no solution"), ("nor2_one_track", "after 2 cuts")])
def test_infeasible_leaves_no_layout(tmp_path, solver, case, says):
    plant_stale(case, solver, tmp_path)
    with pytest.raises(SolveError) as error:
        synth_cell(case, solver, CASES / "infeasible", tmp_path)
    assert (error.value.outcome, error.value.stage, error.value.cell) == ("infeasible", "placement", case)
    assert says in str(error.value)
    assert_nothing_left(case, solver, tmp_path)


# CUTS
# nor2_one_track has one track and five sites, so every placement is cut in turn.

def one_track_placement(cuts=()):
    subckt = read_cdl(CASES / "infeasible/cdl/nor2_one_track.cdl", "nor2_one_track")
    return place("nor2_one_track", subckt, Budget(), 5, cuts)


def test_cut_limit_is_a_reached_limit(tmp_path):
    plant_stale("nor2_one_track", "cpsat", tmp_path)
    with pytest.raises(SolveError) as error:
        synth_cell("nor2_one_track", "cpsat", CASES / "infeasible", tmp_path, Budget(placement_cuts=1))
    assert (error.value.outcome, error.value.stage, error.value.cell) == ("limit", "placement", "nor2_one_track")
    assert "1 cuts made" in str(error.value)
    assert_nothing_left("nor2_one_track", "cpsat", tmp_path)


@pytest.mark.parametrize("solver", ["cpsat", "z3"])
def test_both_solvers_find_the_same_core(solver):
    placement = one_track_placement()
    recipe = load_recipe(CASES / "infeasible/cells/nor2_one_track.py")
    width = 5 * template.SITE_WIDTH
    assert core_nets("nor2_one_track", placement, recipe, width, solver, Budget()) == ["B", "Y"]
    choice, _, terminals, _ = routing_model("nor2_one_track", placement, recipe, width, ["B"])
    assert {terminal.net for terminal in terminals} == {"B"}
    assert choice.feasible(solver, Budget(), "nor2_one_track", "routing")


def test_cut_names_the_fingers_of_its_nets():
    placement = one_track_placement()
    cut = cut_of(placement, ["B"])
    assert cut.slots == placement.slots
    assert sorted(name for name, _, _ in cut.fingers) == ["MN1", "MP1"]
    assert all(flip is None for _, _, flip in cut.fingers)
    oriented = {name: flip for name, _, flip in cut_of(placement, ["Y"]).fingers}
    assert set(oriented) == {"MN0", "MN1", "MP1"} and None not in oriented.values()


def test_a_cut_placement_is_not_placed_again():
    first = one_track_placement()
    cut = cut_of(first, ["B", "Y"])
    second = one_track_placement([cut])
    placed = {p.finger.name: p for p in second.placed}
    repeated = all(placed[name].slot == slot and flip in (None, placed[name].flipped)
                   for name, slot, flip in cut.fingers)
    assert not (repeated and second.slots == cut.slots)


def test_command_fails_with_the_cell_name(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ulpmemtest", "synth", "nor2_narrow", "--solver", "z3",
                             "--root", str(CASES / "infeasible"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "nor2_narrow: placement infeasible" in result.stderr


def test_all_goes_on_past_a_failing_cell(tmp_path):
    root = tmp_path / "root"
    for folder, suffix in (("cdl", ".cdl"), ("cells", ".py")):
        (root / folder).mkdir(parents=True)
        for source in (ROOT / folder / f"ulm_inv_x1{suffix}", CASES / "infeasible" / folder / f"nor2_narrow{suffix}"):
            (root / folder / source.name).write_text(source.read_text())
    stats = tmp_path / "stats.json"
    result = subprocess.run([sys.executable, "-m", "ulpmemtest", "synth", "--all", "--solver", "z3", "--root", str(root),
                             "--out", str(tmp_path / "out"), "--stats", str(stats)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "nor2_narrow: placement infeasible" in result.stderr
    assert "1 of 2 cells failed: nor2_narrow" in result.stderr
    rows = {row["cell"]: row for row in json.loads(stats.read_text())}
    assert "placement infeasible" in rows["nor2_narrow"]["failed"]
    assert "failed" not in rows["ulm_inv_x1"] and rows["ulm_inv_x1"]["sites"] == 3
    assert outputs("ulm_inv_x1", "z3", tmp_path / "out")[0].exists()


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


# The miss stands in signoff/pending. t_dffr, the 26-device register, does not
# prove its net span within the placement count (about nine minutes of CPU, too
# long for CI).
STRESS = ["t_dff", "t_or8", "t_inv_x4", "t_buf_x8", "t_orp8", "t_keeper", "t_latbit", "t_cambit"]


# make library solves every cell with both solvers and make stress-layouts every
# stress case, so these compare what the build wrote rather than solving again.
BUILD = ROOT / "build"


def built_gds(folder, solver, name):
    path = folder / "gds" / solver / f"{name}.gds"
    assert path.is_file(), f"{path}: not built (make library, make stress-layouts)"
    return path.read_bytes()


@pytest.mark.parametrize("folder, name", [(BUILD, name) for name in all_cells(ROOT)]
                         + [(BUILD / "stress", name) for name in STRESS])
def test_both_solvers_found_the_same_optimum(folder, name):
    assert built_gds(folder, "cpsat", name) == built_gds(folder, "z3", name)


def test_solver_comparison_fails_on_a_differing_layout(tmp_path):
    for solver, text in (("cpsat", "one"), ("z3", "two")):
        (tmp_path / "gds" / solver).mkdir(parents=True)
        (tmp_path / "gds" / solver / "x.gds").write_text(text)
    assert built_gds(tmp_path, "cpsat", "x") != built_gds(tmp_path, "z3", "x")
    with pytest.raises(AssertionError, match="not built"):
        built_gds(tmp_path, "cpsat", "y")


def built_stats(solver):
    path = BUILD / "stress" / f"synth_{solver}.json"
    assert path.is_file(), f"{path}: not built (make stress-layouts)"
    return {row["cell"]: row for row in json.loads(path.read_text())}


@pytest.mark.parametrize("solver", ["cpsat", "z3"])
def test_latch_routes_after_cuts(solver):
    row = built_stats(solver)["t_latbit"]
    assert "failed" not in row
    assert row["placement"]["cuts"] >= 1


# TEMPLATE

def activ_boxes(gds):
    layout = db.Layout()
    layout.read(str(gds))
    layer = layout.find_layer(*template.LAYERS["Activ"])
    region = db.Region(layout.top_cell().begin_shapes_rec(layer)).merged()
    return [polygon.bbox() for polygon in region.each()]


@pytest.mark.parametrize("root, name", [(ROOT, "ulm_inv_x1"), (ROOT, "ulm_nor2_x1"), (ROOT, "ulm_clkbuf_x8"),
                                        (CASES / "wide", "wide_inv")])
def test_device_activ_stays_in_its_band(tmp_path, root, name):
    synth_cell(name, "cpsat", root, tmp_path)
    gds, _ = outputs(name, "cpsat", tmp_path)
    devices = [box for box in activ_boxes(gds) if template.PTAP_ACTIV[1] < box.bottom < template.NTAP_ACTIV[0]]
    assert devices
    for box in devices:
        inside_n = template.NMOS_BAND[0] <= box.bottom and box.top <= template.NMOS_BAND[1]
        inside_p = template.PMOS_BAND[0] <= box.bottom and box.top <= template.PMOS_BAND[1]
        assert inside_n or inside_p, box


def gate_sizes(gds):
    """(length, width) of every channel, in nm, sorted."""
    layout = db.Layout()
    layout.read(str(gds))
    poly = db.Region(layout.top_cell().shapes(layout.find_layer(*template.LAYERS["GatPoly"])))
    activ = db.Region(layout.top_cell().shapes(layout.find_layer(*template.LAYERS["Activ"])))
    return sorted((p.bbox().width(), p.bbox().height()) for p in (poly & activ).each())


def test_width_with_no_equal_split_is_refused(project, tmp_path):
    path = project / "cdl" / "ulm_inv_x1.cdl"
    path.write_text(path.read_text().replace("W=0.30u", "W=1.595u"))
    with pytest.raises(NetlistError, match="cannot be split into equal fingers of at most 1.59 um"):
        synth_cell("ulm_inv_x1", "cpsat", project, tmp_path)


def test_common_x4_width_folds_four_ways(project, tmp_path):
    path = project / "cdl" / "ulm_inv_x1.cdl"
    path.write_text(path.read_text().replace("W=0.42u", "W=4.48u"))
    synth_cell("ulm_inv_x1", "cpsat", project, tmp_path)
    gds, _ = outputs("ulm_inv_x1", "cpsat", tmp_path)
    assert gate_sizes(gds) == [(130, 300)] + [(130, 1120)] * 4


@pytest.mark.parametrize("kind, width, fingers", [
    ("n", 1590, (1, 1590)),
    ("n", 1600, (2, 800)),
    ("p", 1730, (1, 1730)),
    ("p", 1740, (2, 870)),
    ("p", 4480, (4, 1120)),
    ("n", 300, (1, 300)),
])
def test_least_equal_fingers_on_the_grid(kind, width, fingers):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    device = Device("M0", "Y", "A", "VSS", "VSS", model, width, 130)
    assert fold(device, "case.cdl") == fingers


def test_width_below_a_contact_is_refused():
    device = Device("M0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 295, 130)
    with pytest.raises(NetlistError, match="M0 W is below 0.3 um"):
        fold(device, "case.cdl")


# LONG GATES

@pytest.mark.parametrize("length, span", [(130, 1), (360, 1), (365, 2), (1000, 2), (1100, 2), (1105, 3)])
def test_long_gate_takes_whole_slots(length, span):
    assert template.gate_span(length) == span


def test_gate_shorter_than_the_least_is_refused(project, tmp_path):
    path = project / "cdl" / "ulm_inv_x1.cdl"
    path.write_text(path.read_text().replace("W=0.30u L=0.13u", "W=0.30u L=0.12u"))
    with pytest.raises(NetlistError, match="MN0 L is below 0.13 um"):
        synth_cell("ulm_inv_x1", "cpsat", project, tmp_path)


def test_odd_length_stays_on_the_grid(project, tmp_path):
    path = project / "cdl" / "ulm_inv_x1.cdl"
    path.write_text(path.read_text().replace("W=0.30u L=0.13u", "W=0.30u L=0.135u"))
    synth_cell("ulm_inv_x1", "cpsat", project, tmp_path)
    gds, _ = outputs("ulm_inv_x1", "cpsat", tmp_path)
    assert gate_sizes(gds) == [(130, 420), (135, 300)]


def test_no_other_gate_inside_a_long_span():
    placement = place("t_keeper", read_cdl(CASES / "stress" / "cdl" / "t_keeper.cdl", "t_keeper"), Budget())
    spans = [item for item in placement.placed if item.finger.span > 1]
    assert spans
    for long in spans:
        for other in placement.placed:
            if other.finger.kind != long.finger.kind and long.left_column < other.gate_column < long.right_column:
                assert other.gate_column == long.gate_column and other.finger.gate == long.finger.gate


def test_long_gates_are_drawn_at_their_length(tmp_path):
    synth_cell("t_keeper", "cpsat", CASES / "stress", tmp_path)
    gds, _ = outputs("t_keeper", "cpsat", tmp_path)
    assert gate_sizes(gds) == [(130, 300), (130, 420), (130, 600), (150, 300), (150, 420), (500, 300), (1000, 300)]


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


# PLACEMENT

@pytest.mark.parametrize("root, name, least", [
    (ROOT, "ulm_nor2_x1", 2),
    (CASES / "stress", "t_orp8", 15),
    (CASES / "stress", "t_latbit", 10),
    (CASES / "stress", "t_keeper", 5),
])
def test_width_bound_from_diffusion_trails(root, name, least):
    assert least_slots(fingers_of(read_cdl(root / "cdl" / f"{name}.cdl", name))) == least


@pytest.mark.parametrize("length, least", [("0.45u", 3), ("1.90u", 4)])
def test_two_separate_diffusions_need_a_gap(tmp_path, length, least):
    # N: two fingers on separate diffusions, so one gap; P: one finger of span 2 or 4
    path = tmp_path / "two.cdl"
    path.write_text(".SUBCKT two A B Y Z W VDD VSS\n"
                    "MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u\n"
                    "MN1 Z B W VSS sg13_lv_nmos W=0.30u L=0.13u\n"
                    f"MP0 Y A VDD VDD sg13_lv_pmos W=0.30u L={length}\n"
                    ".ENDS\n")
    assert least_slots(fingers_of(read_cdl(path))) == least


def test_placement_reaches_the_width_bound():
    # from the statistics of make stress-layouts
    path = BUILD / "stress" / "synth_cpsat.json"
    assert path.is_file(), f"{path}: not built (make stress-layouts)"
    result = next(entry for entry in json.loads(path.read_text()) if entry["cell"] == "t_orp8")
    assert result["placement"]["slots"] == 15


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
