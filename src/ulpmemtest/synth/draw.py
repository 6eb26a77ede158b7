"""Cell drawing through klayout.db on the kit's layers."""

import klayout.db as db

from . import template as T


def _box(rect):
    return db.Box(*[int(v) for v in rect])


def new_layout():
    layout = db.Layout()
    layout.dbu = T.DBU_UM
    layers = {name: layout.layer(*pair) for name, pair in T.LAYERS.items()}
    return layout, layers


def draw_frame(cell, layers, width):
    """Rails, tap strips, wells and implants shared by every cell."""
    shapes = lambda name: cell.shapes(layers[name])
    shapes("prBoundary").insert(_box((0, 0, width, T.CELL_HEIGHT)))
    shapes("Metal1").insert(_box((0, T.VSS_RAIL[0], width, T.VSS_RAIL[1])))
    shapes("Metal1").insert(_box((0, T.VDD_RAIL[0], width, T.VDD_RAIL[1])))
    shapes("Activ").insert(_box((0, T.PTAP_ACTIV[0], width, T.PTAP_ACTIV[1])))
    shapes("Activ").insert(_box((0, T.NTAP_ACTIV[0], width, T.NTAP_ACTIV[1])))
    overhang = T.IMPLANT_OVERHANG
    shapes("pSD").insert(_box((-overhang, T.PTAP_PSD[0], width + overhang, T.PTAP_PSD[1])))
    shapes("pSD").insert(_box((-overhang, T.PMOS_PSD_Y[0], width + overhang, T.PMOS_PSD_Y[1])))
    shapes("NWell").insert(_box((-T.NWELL_OVERHANG, T.NWELL_Y[0], width + T.NWELL_OVERHANG, T.NWELL_Y[1])))
    half = T.CONT // 2
    for x in T.pin_grid(width):
        for low, high in T.TAP_CONT_Y.values():
            shapes("Cont").insert(_box((x - half, low, x + half, high)))
    for net, y in (("VSS", 0), ("VDD", T.CELL_HEIGHT)):
        rail = T.VSS_RAIL if net == "VSS" else T.VDD_RAIL
        shapes("Metal1.pin").insert(_box((0, rail[0], width, rail[1])))
        shapes("Metal1.text").insert(db.Text(net, db.Trans(width // 2, y)))


def draw_devices(cell, layers, placement, routing):
    shapes = lambda name: cell.shapes(layers[name])
    for item in placement.placed:
        finger = item.finger
        left, right = T.column_x(item.left_column), T.column_x(item.right_column)
        edge = T.CONT // 2 + T.ACTIV_ENCLOSURE
        if finger.kind == "n":
            low, high = T.NMOS_BAND[0], T.NMOS_BAND[0] + finger.width
            neck = (high, T.GATE_CONTACT_Y + T.POLY_PAD_HALF)
        else:
            low, high = T.PMOS_BAND[1] - finger.width, T.PMOS_BAND[1]
            neck = (T.GATE_CONTACT_Y - T.POLY_PAD_HALF, low)
        shapes("Activ").insert(_box((left - edge, low, right + edge, high)))
        gate_x = T.column_x(item.gate_column)
        # A long gate narrows to the least length between its channel and its
        # pad, and fills the gap to the pad where a notch would be too narrow.
        half = finger.length // 10 * 5
        wide = [low - T.GATE_EXTENSION, high + T.GATE_EXTENSION]
        pad = (T.GATE_CONTACT_Y - T.POLY_PAD_HALF, T.GATE_CONTACT_Y + T.POLY_PAD_HALF)
        if finger.kind == "n" and pad[0] - wide[1] < T.POLY_SPACE:
            wide[1] = max(wide[1], pad[0])
        if finger.kind == "p" and wide[0] - pad[1] < T.POLY_SPACE:
            wide[0] = min(wide[0], pad[1])
        shapes("GatPoly").insert(_box((gate_x - half, wide[0], gate_x + finger.length - half, wide[1])))
        neck_half = T.GATE_LENGTH // 2
        shapes("GatPoly").insert(_box((gate_x - neck_half, min(neck), gate_x + neck_half, max(neck))))
        shapes("GatPoly").insert(_box((gate_x - T.POLY_PAD_HALF, T.GATE_CONTACT_Y - T.POLY_PAD_HALF,
                                       gate_x + T.POLY_PAD_HALF, T.GATE_CONTACT_Y + T.POLY_PAD_HALF)))
    for terminal in routing.terminals:
        for contact in terminal.contacts:
            shapes("Cont").insert(_box(contact))
    layer_names = {"M1": "Metal1", "M2": "Metal2", "V1": "Via1"}
    for net, by_layer in sorted(routing.shapes.items()):
        for layer, rects in sorted(by_layer.items()):
            for rect in rects:
                shapes(layer_names[layer]).insert(_box(rect))
                if layer == "M1" and net in routing.labels:
                    shapes("Metal1.pin").insert(_box(rect))
    for net, (x, y) in sorted(routing.labels.items()):
        shapes("Metal1.text").insert(db.Text(net, db.Trans(x, y)))


def merge_layers(layout, cell):
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            continue
        region = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def write_gds(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
