"""Variants of a built hbt_array_16 for the return check, edited with klayout.db."""

import klayout.db as db

from turlix.layout import kit

PIN_LAYERS = ((67, 2), (67, kit.TEXT_PURPOSE))


def edit(source, target, keep_pins=None, strap=None, pin_layers=PIN_LAYERS):
    """Copy source to target; keep_pins picks the shapes and texts on pin_layers to keep
    by their x in um, and strap = (x, width) narrows the full-height Metal5 strap centred at x."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    if keep_pins is not None:
        for spec in pin_layers:
            shapes = top.shapes(layout.layer(*spec))
            for shape in list(shapes.each()):
                if not keep_pins(shape.dbbox().center().x):
                    shapes.erase(shape)
    if strap is not None:
        x, width = strap
        shapes = top.shapes(layout.layer(*kit.METAL5))
        found = [shape for shape in shapes.each()
                 if shape.dbbox().height() > 50 and abs(shape.dbbox().center().x - x) < 0.01]
        if len(found) != 1:
            raise ValueError(f"{len(found)} straps at x = {x} um")
        box = found[0].dbbox()
        shapes.erase(found[0])
        side = (box.width() - width) / 2
        shapes.insert(db.DBox(box.left + side, box.bottom, box.right - side, box.top))
    layout.write(str(target))
    return target


def strap(path, length, width, ports):
    """One Metal5 strip from (0, 0), with the given port boxes, as extractor inputs."""
    layout = db.Layout()
    layout.dbu = 0.001
    shapes = {index: db.Region() for index in range(9)}
    shapes[8] = db.Region(db.DBox(0, 0, length, width).to_itype(layout.dbu))
    return shapes, {8: [db.Polygon(db.DBox(*box).to_itype(layout.dbu)) for box in ports]}
