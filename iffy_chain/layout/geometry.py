"""Rectangles in integer nanometres."""

import math
from dataclasses import dataclass


def nm(value_um):
    return int(round(value_um * 1000))


def um(value_nm):
    return value_nm / 1000


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @classmethod
    def centred(cls, x, y, width, height):
        if width % 2 or height % 2:
            raise ValueError(f"odd size {width} x {height} nm cannot be centred on the grid")
        return cls(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height

    def distance(self, other):
        """Euclidean gap; zero where the two touch or overlap."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


def merged(rects):
    """The rectangles as one merged KLayout region."""
    import klayout.db as db
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged()
