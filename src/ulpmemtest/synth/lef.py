"""LEF abstracts written from the drawn shapes."""

import klayout.db as db

from . import template as T

CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
POWER_USE = {"VDD": "POWER", "VSS": "GROUND"}


def _um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rects(region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def _rect_lines(rects, indent):
    return [f"{indent}RECT {_um(r[0])} {_um(r[1])} {_um(r[2])} {_um(r[3])} ;" for r in rects]


def site_lef():
    return "\n".join([
        "# Written by ulpmemtest synth from the template",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "SITE ulm_site",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(T.SITE_WIDTH)} BY {_um(T.CELL_HEIGHT)} ;",
        "END ulm_site",
        "END LIBRARY",
        "",
    ])


def cell_lef(layout, cell, kind, ports, directions, sources):
    index = {name: layout.find_layer(*pair) for name, pair in T.LAYERS.items()}
    metal = db.Region(cell.shapes(index["Metal1"])).merged()
    pin_area = db.Region(cell.shapes(index["Metal1.pin"])).merged()
    labels = {}
    for shape in cell.shapes(index["Metal1.text"]).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    width = cell.bbox_per_layer(index["prBoundary"]).width()
    lines = [
        f"# Written by ulpmemtest synth from {' and '.join(sources)}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {CLASSES[kind]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(T.CELL_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        "  SITE ulm_site ;",
    ]
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled or set(labels) - set(ports):
        raise ValueError(f"{cell.name}: labels {sorted(labels)} differ from ports {ports}")
    labelled = db.Region()
    for name in ports:
        pieces = db.Region()
        for polygon in pin_area.each():
            if any(polygon.inside(point) for point in labels[name]):
                pieces.insert(polygon)
        if pieces.is_empty():
            raise ValueError(f"{cell.name}: label {name} lies on no pin shape")
        labelled += pieces
        lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;"]
        if name in POWER_USE:
            lines += [f"    USE {POWER_USE[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", "      LAYER Metal1 ;"] + _rect_lines(_rects(pieces), "        ")
        lines += ["    END", f"  END {name}"]
    # pin pieces joined only through Metal2 stay obstructions
    obstruction = metal - labelled
    metal2 = db.Region(cell.shapes(index["Metal2"])).merged()
    via1 = db.Region(cell.shapes(index["Via1"])).merged()
    if not (obstruction.is_empty() and metal2.is_empty()):
        lines.append("  OBS")
        for name, region in (("Metal1", obstruction), ("Via1", via1), ("Metal2", metal2)):
            if not region.is_empty():
                lines += [f"    LAYER {name} ;"] + _rect_lines(_rects(region), "      ")
        lines.append("  END")
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)
