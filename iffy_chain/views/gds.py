"""GDS of a drawn row cell, one merged region a layer, with Metal1 pins and labels."""

from .. import tech
from ..layout.geometry import merged


def component(drawing):
    """The drawn cell as a gdsfactory Component, so that blocks and the die can place it."""
    import gdsfactory as gf
    import klayout.db as db

    layers = tech.layer_map()
    cell = gf.Component(drawing.name)

    def shapes(name):
        return cell.shapes(cell.kcl.layer(*layers[name]))

    by_layer = {}
    for layer, rect, _ in drawing.shapes:
        by_layer.setdefault(layer, []).append(rect)
    for layer, rects in by_layer.items():
        shapes(layer).insert(merged(rects))
    for port, rects in drawing.pins.items():
        shapes("Metal1.pin").insert(merged(rects))
        x, y = drawing.labels[port]
        shapes("Metal1.text").insert(db.Text(port, db.Trans(db.Vector(x, y))))
    shapes("prBoundary").insert(db.Box(0, 0, drawing.width, drawing.height))
    return cell


def write(drawing, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    component(drawing).write_gds(str(path))
    return path
