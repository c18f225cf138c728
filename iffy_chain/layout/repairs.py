"""Repairs after routing: more diffusion contacts, same-net notches, minimum area."""

from .. import tech
from .geometry import Rect, merged
from .board import M1, M2, LayoutError


def fill_contacts(board, channel, nets):
    """More contacts up each diffusion from its rail-side contact, on the contact pitch, where the board allows."""
    rule = channel.rules
    pitch = rule["Cnt_a"] + rule["Cnt_b"]
    for net, found in nets.items():
        for terminal in found:
            if terminal.kind == "gate":
                continue
            row, sign = (channel.n_row, 1) if terminal.kind == "bottom" else (channel.p_row, -1)
            y = row + sign * pitch
            while terminal.low <= y <= terminal.high:
                shapes = [*channel.diffusion_contact(terminal.x, y, net), channel.m1(terminal.x, row, terminal.x, y, net)]
                if not board.all_clear(shapes):
                    break
                board.add_all(shapes)
                y += sign * pitch


def fix_areas(board, rules, name):
    """Lengthens Metal1 and Metal2 islands under the kit's minimum area at their narrow end."""
    for layer in (M1, M2):
        least = rules.area(layer)
        nets = sorted({shape.net for shape in board.layers[layer] if not shape.wide and not shape.net.startswith("<")})
        for net in nets:
            for _ in range(16):
                small = [polygon for polygon in merged(board.shapes(net, layer)).each() if polygon.area() < least]
                if not small:
                    break
                if not all(_stretch(board, net, layer, polygon, least) for polygon in small):
                    where = [str(polygon.bbox()) for polygon in small]
                    raise LayoutError(f"{name}: {layer} of net {net} stays under the minimum area at {where}")
            else:
                raise LayoutError(f"{name}: {layer} of net {net} did not reach the minimum area")


def _stretch(board, net, layer, polygon, least):
    box = polygon.bbox()
    short = least - polygon.area()
    for horizontal in (box.width() >= box.height(), box.width() < box.height()):
        side = box.height() if horizontal else box.width()
        reach = -(-short // side)
        reach += -reach % 5
        for sign in (1, -1):
            if horizontal:
                rect = Rect(box.right, box.bottom, box.right + reach, box.top) if sign > 0 else \
                    Rect(box.left - reach, box.bottom, box.left, box.top)
            else:
                rect = Rect(box.left, box.top, box.right, box.top + reach) if sign > 0 else \
                    Rect(box.left, box.bottom - reach, box.right, box.bottom)
            if board.clear(layer, rect, net):
                board.add(layer, rect, net)
                return True
    return False


def _snap(value, direction):
    grid = round(tech.GRID * 1000)
    return value - value % grid if direction < 0 else value + (-value) % grid


def fill_notches(board, rules, name):
    """Same-net gaps narrower than the spacing rule are filled, where the other nets' spacing allows."""
    import klayout.db as db
    for layer, space in ((M1, rules.rule["M1_b"]), (M2, rules.rule["M2_b"])):
        nets = sorted({shape.net for shape in board.layers[layer] if not shape.net.startswith("<")})
        for net in nets:
            for _ in range(8):
                pairs = merged(board.shapes(net, layer)).space_check(space, False, db.Metrics.Euclidian)
                if pairs.is_empty():
                    break
                for pair in pairs.each():
                    box = _facing(pair) or pair.bbox()
                    rect = Rect(_snap(box.left, -1), _snap(box.bottom, -1), _snap(box.right, 1), _snap(box.top, 1))
                    if not board.clear(layer, rect, net):
                        raise LayoutError(f"{name}: a notch of net {net} on {layer} at {rect} cannot be filled")
                    board.add(layer, rect, net)
            else:
                raise LayoutError(f"{name}: notches of net {net} on {layer} remain")


def _facing(pair):
    """The gap between the parts of two parallel edges that face each other, or None where they only
    meet corner to corner; filling just that stays in the shadow of both shapes."""
    import klayout.db as db
    first, second = pair.first, pair.second
    if first.dy() == 0 and second.dy() == 0:
        low = max(min(first.x1, first.x2), min(second.x1, second.x2))
        high = min(max(first.x1, first.x2), max(second.x1, second.x2))
        if low < high:
            return db.Box(low, min(first.y1, second.y1), high, max(first.y1, second.y1))
    if first.dx() == 0 and second.dx() == 0:
        low = max(min(first.y1, first.y2), min(second.y1, second.y2))
        high = min(max(first.y1, first.y2), max(second.y1, second.y2))
        if low < high:
            return db.Box(min(first.x1, second.x1), low, max(first.x1, second.x1), high)
    return None
