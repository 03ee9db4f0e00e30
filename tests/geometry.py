"""Shape helpers shared by the cell tests."""

import klayout.db as kdb


def loop_around(shapes, box):
    """None when the shapes merge into one polygon with one hole that holds box (a Region), else what is wrong."""
    merged = shapes.merged()
    if merged.count() != 1:
        return f"{merged.count()} polygons"
    polygon = next(iter(merged.each()))
    if polygon.holes() != 1:
        return f"{polygon.holes()} holes"
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    if not (box - hole).is_empty():
        return "the hole does not hold the box"
    return None
