# Drawn MOS devices of a GDS: devices.py GDS TOP TABLE
import sys

import klayout.db as db

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def fail(message):
    sys.exit(f"devices.py: {message}")


def device_cells(layout):
    active = layout.layer(1, 0)
    poly = layout.layer(5, 0)
    cells = {}
    for cell in layout.each_cell():
        model = cell.name.rsplit("_", 1)[0]
        if model not in MODELS:
            continue
        gates = (db.Region(cell.begin_shapes_rec(active)) & db.Region(cell.begin_shapes_rec(poly))).merged()
        boxes = [polygon.bbox() for polygon in gates.each()]
        if not boxes:
            fail(f"{cell.name} has no gate over active")
        for polygon in gates.each():
            if not polygon.is_box():
                fail(f"{cell.name} has a gate that is no rectangle")
        # poly runs along y in the kit's generators: a gate's height is its w
        widths = {box.height() for box in boxes}
        lengths = {box.width() for box in boxes}
        if len(widths) != 1 or len(lengths) != 1:
            fail(f"{cell.name} mixes finger sizes {sorted(widths)} by {sorted(lengths)}")
        cells[cell.cell_index()] = (model, widths.pop() * layout.dbu, lengths.pop() * layout.dbu, boxes)
    return cells


def walk(layout, cell, trans, path, cells, rows):
    for instance in cell.each_inst():
        child = instance.cell_index
        name = layout.cell(child).name
        placements = []
        if instance.is_regular_array():
            for i in range(instance.na):
                for j in range(instance.nb):
                    shift = db.ICplxTrans(db.Trans(instance.a * i + instance.b * j))
                    placements.append((f"{name}[{i},{j}]", trans * shift * instance.cplx_trans))
        else:
            placements.append((name, trans * instance.cplx_trans))
        for label, placed in placements:
            where = f"{path}/{label}@{placed.disp.x},{placed.disp.y}"
            if child in cells:
                model, w, l, boxes = cells[child]
                gates = [(placed * box).to_dtype(layout.dbu) for box in boxes]
                rows.append((model, w, l, len(gates), where, gates))
            else:
                walk(layout, layout.cell(child), placed, where, cells, rows)


def main():
    if len(sys.argv) != 4:
        fail("usage: devices.py GDS TOP TABLE")
    gds, top, table = sys.argv[1:]
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = layout.cell(top)
    if cell is None:
        fail(f"{gds} has no cell {top}")
    rows = []
    walk(layout, cell, db.ICplxTrans(), "", device_cells(layout), rows)
    if not rows:
        fail(f"{top} holds no drawn MOS device")
    # model, finger w and l, fingers, path, then every gate's box in the top's um
    with open(table, "w") as handle:
        handle.write(f"# drawn MOS devices of {top}, written by layout/devices.py\n")
        for model, w, l, fingers, where, gates in rows:
            boxes = " ".join(f"{g.left:.3f} {g.bottom:.3f} {g.right:.3f} {g.top:.3f}" for g in gates)
            handle.write(f"{model} {w:.3f} {l:.3f} {fingers} {where} {boxes}\n")


main()
