"""Write reports/synth.md from the statistics of ulpmemtest synth --stats."""

import json
import os
import re
import sys
from pathlib import Path

from ulpmemtest.char.compare import cell_figures, read_library, slew_thresholds, together
from ulpmemtest.char.reader import LibertyError

KIT = {"ulm_inv_x1": "sg13g2_inv_1", "ulm_inv_x4": "sg13g2_inv_4", "ulm_nor2_x1": "sg13g2_nor2_1",
       "ulm_clkbuf_x8": "sg13g2_buf_8", "ulm_orp8_x1": "sg13g2_or4_1", "ulm_andp4_x1": "sg13g2_and4_1",
       "ulm_tspc_dff_x1": "sg13g2_dfrbpq_1", "ulm_fill1": "sg13g2_fill_1", "ulm_fill2": "sg13g2_fill_2",
       "ulm_fill4": "sg13g2_fill_4", "ulm_latbit_x1": ("sg13g2_dlhq_1", "sg13g2_ebufn_2")}
SITE_UM = 0.48
HEIGHT_UM = 5.04

# Static cells beside the kit cells that do their work
BESIDE = [("ulm_inv_x1", ["sg13g2_inv_1"]), ("ulm_inv_x4", ["sg13g2_inv_4"]), ("ulm_nor2_x1", ["sg13g2_nor2_1"]),
          ("ulm_clkbuf_x8", ["sg13g2_buf_8"]), ("ulm_tie", ["sg13g2_tiehi", "sg13g2_tielo"])]
KIT_LIBERTY = ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"]
SLEW_NS = 0.1
LOAD_PF = 0.02


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def kit_sizes():
    lef = kit_root() / "lef/sg13g2_stdcell.lef"
    sizes = {}
    for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.S):
        sizes[name] = (float(width), float(height))
    return sizes


def load(path):
    return {row["cell"]: row for row in json.loads(Path(path).read_text())}


def solver_cells(row):
    if "failed" in row:
        return "", "", "", f"{row['cpu_s']:.2f}"
    if "placement" not in row:
        return "", "", "", ""
    placement, routing = row["placement"], row["routing"]
    return (f"{placement['checks']} / {placement['rlimit']}", str(placement["cuts"]),
            f"{routing['checks']} / {routing['work']:.0f}", f"{placement['cpu_s'] + routing['cpu_s']:.2f}")


def kit_cells(kit, name):
    """Name and summed area of the kit cells that do the work of cell name."""
    names = kit.get("names", {}).get(name, "none")
    names = (names,) if isinstance(names, str) else names
    if not all(item in kit["sizes"] for item in names):
        return " + ".join(names), ""
    return " + ".join(names), f"{sum(kit['sizes'][item][0] * kit['sizes'][item][1] for item in names):.2f}"


def outcome(row, other):
    failed = [f"{solver}: {item['failed']}" for solver, item in (("CP-SAT", row), ("z3", other)) if "failed" in item]
    if failed:
        return "failed (" + "; ".join(failed) + ")"
    cpu = [item["placement"]["cpu_s"] + item["routing"]["cpu_s"] for item in (row, other) if "placement" in item]
    return "over 30 s" if any(value > 30 for value in cpu) else "proven"


def table(cpsat, z3, kit):
    lines = ["| Cell | Devices | Sites | Area (um2) | Kit cell | Kit area (um2) | Placement checks / z3 rlimit | Cuts | "
             "CP-SAT routing solves / conflicts | CP-SAT CPU (s) | z3 routing checks / rlimit | z3 CPU (s) | Result |",
             "| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
    for name in sorted(cpsat):
        row, other = cpsat[name], z3[name]
        if "sites" in row and "sites" in other and row["sites"] != other["sites"]:
            raise SystemExit(f"{name}: the two solvers disagree on the width")
        sites = row.get("sites", other.get("sites"))
        area = f"{sites * SITE_UM * HEIGHT_UM:.2f}" if sites else ""
        kit_name, kit_area = kit_cells(kit, name)
        place_c, cuts_c, route_c, time_c = solver_cells(row)
        place_z, cuts_z, route_z, time_z = solver_cells(other)
        if cuts_c and cuts_z and cuts_c != cuts_z:
            raise SystemExit(f"{name}: the two solvers made different cuts")
        lines.append(f"| {name} | {row.get('devices', '')} | {sites or ''} | {area} | {kit_name} | {kit_area} | "
                     f"{place_c or place_z} | {cuts_c or cuts_z} | {route_c} | {time_c} | {route_z} | {time_z} | "
                     f"{outcome(row, other)} |")
    return lines


def corner_library(path):
    library = read_library(path)
    if slew_thresholds(library) != (20.0, 80.0):
        raise LibertyError(f"{library.names[0]}: slews are not measured from 20% to 80%")
    return library


def nominal(library):
    try:
        return float(library.attributes["nom_voltage"]), float(library.attributes["nom_temperature"])
    except (KeyError, ValueError) as error:
        raise LibertyError(f"{library.names[0]}: no readable nom_voltage and nom_temperature") from error


def delays(figures):
    if figures.rise is None:
        return "none"
    return f"{figures.rise * 1e3:.1f} / {figures.fall * 1e3:.1f}"


def capacitance(figures):
    return "none" if figures.capacitance is None else f"{figures.capacitance * 1e3:.2f}"


def corner_table(ours_path, kit_path):
    ours, kit = corner_library(ours_path), corner_library(kit_path)
    if nominal(ours) != nominal(kit):
        raise LibertyError(f"{ours.names[0]} and {kit.names[0]} are not at the same voltage and temperature")

    lines = [f"### {ours.names[0]} beside {kit.names[0]}", "",
             "| Cell | Kit cell | Area (um2) | Kit area (um2) | Delay rise / fall (ps) | Kit delay rise / fall (ps) | "
             "Input capacitance (fF) | Kit input capacitance (fF) | Leakage (pW) | Kit leakage (pW) |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for name, kit_names in BESIDE:
        mine = cell_figures(ours, name, SLEW_NS, LOAD_PF)
        theirs = together([cell_figures(kit, kit_name, SLEW_NS, LOAD_PF) for kit_name in kit_names])
        lines.append(f"| {name} | {' and '.join(kit_names)} | {mine.area:.2f} | {theirs.area:.2f} | {delays(mine)} | "
                     f"{delays(theirs)} | {capacitance(mine)} | {capacitance(theirs)} | {mine.leakage:.1f} | "
                     f"{theirs.leakage:.1f} |")
    return lines


def beside_kit(tt_liberty, ss_liberty):
    lines = ["## Beside the kit", "",
             f"Each static cell is set beside the kit cell that does its work, at an input slew of {SLEW_NS} ns "
             f"(20% to 80%) and a load of {LOAD_PF} pF on every cell. The figures are read from the Liberty files "
             "by scripts/synth_report.py. Ours are those that `ulpmemtest char` wrote and that signoff arcs "
             "simulates again, and the kit's are those of its sg13g2_stdcell library. A delay is the worst arc of "
             "the cell, and the input capacitance is that of its largest input pin. Our tie cell drives a high and "
             "a low output, so it is set against sg13g2_tiehi and sg13g2_tielo together, with their areas and "
             "leakages summed."]
    for ours_path, kit_name in zip((tt_liberty, ss_liberty), KIT_LIBERTY):
        try:
            lines += [""] + corner_table(ours_path, kit_root() / "lib" / kit_name)
        except (LibertyError, OSError) as error:
            raise SystemExit(f"{ours_path} beside {kit_name}: {error}") from error
    return lines


def main(cpsat, z3, stress_cpsat, stress_z3, tt_liberty, ss_liberty, run):
    kit = {"names": KIT, "sizes": kit_sizes()}
    lines = [f"<!-- Written by scripts/synth_report.py from {cpsat}, {z3}, {stress_cpsat}, {stress_z3}, "
             f"{tt_liberty} and {ss_liberty} -->",
             "# Layout synthesis figures", "",
             f"Figures of {run}. Each solve ran on one thread. Placement is always z3, so its figures are those of the "
             "CP-SAT run (the z3 run repeats the same placement). Cuts counts the placements that routing proved "
             "unroutable, each cut and placed again. CPU time is the process time of placement and routing "
             "together. Our cells are 5.04 um tall and the kit's 3.78 um, so areas are given beside the widths.", "",
             "## Library cells", ""]
    lines += table(load(cpsat), load(z3), kit)
    lines += [""] + beside_kit(tt_liberty, ss_liberty)
    lines += ["", "## Stress cases", "",
              "These netlists in tests/cases/stress are not library cells. They size the solver effort for the "
              "flip-flop (t_dff), the eight-input N-block without and with its dip-removal device and static output "
              "(t_or8, t_orp8), an inverter at kit x4 sizes (t_inv_x4), a two-stage x8 buffer (t_buf_x8), a static "
              "latch with a three-state read port (t_latbit), that latch with the match pull-down of a CAM bit (t_cambit), "
              "a master-slave register with asynchronous reset "
              "(t_dffr) and a matchline keeper with long gates (t_keeper). A result of 'over 30 s' misses the "
              "benchmark of 30 s of CPU per cell and solver.", ""]
    lines += table(load(stress_cpsat), load(stress_z3), {"names": {}, "sizes": {}})
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 8:
        raise SystemExit("usage: synth_report.py CPSAT.json Z3.json STRESS_CPSAT.json STRESS_Z3.json TT.lib SS.lib "
                         "'run description'")
    main(*sys.argv[1:])
