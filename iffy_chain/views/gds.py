"""GDS of a drawn row cell, one merged region a layer, with Metal1 pins and labels."""

from .. import tech
from ..layout.geometry import merged


def write(drawing, path):
    import klayout.db as db
    layers = tech.layer_map()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawing.name)
    indexes = {}

    def index(name):
        if name not in indexes:
            number, datatype = layers[name]
            indexes[name] = layout.layer(number, datatype)
        return indexes[name]

    by_layer = {}
    for layer, rect, _ in drawing.shapes:
        by_layer.setdefault(layer, []).append(rect)
    for layer, rects in by_layer.items():
        top.shapes(index(layer)).insert(merged(rects))
    for port, rects in drawing.pins.items():
        top.shapes(index("Metal1.pin")).insert(merged(rects))
        x, y = drawing.labels[port]
        top.shapes(index("Metal1.text")).insert(db.Text(port, db.Trans(db.Vector(x, y))))
    top.shapes(index("prBoundary")).insert(db.Box(0, 0, drawing.width, drawing.height))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
