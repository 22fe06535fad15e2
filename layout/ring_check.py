#!/usr/bin/env python3
"""Ring contact check of the drawn stage.

    python3 layout/ring_check.py build/layout/stage.gds build/extracted/stage_merged.spice

Finds the deep n-well ring, every n-well bar inside the deep n-well and the
substrate ring around it, and prints for each the longest stretch of its tap
without a contact from local interconnect to metal 1 over the tap, in um.
The netlist is read only to make sure that the layout is the cell it names.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
}

# band around the deep n-well's edge that holds its ring, in um
RING_BAND = 1.0


def fail(message):
    print(f"ring_check: {message}")
    sys.exit(1)


def read_layers(path):
    """Flattened regions of the top cell, by layer name, and the database unit."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} holds {len(tops)} top cells, not one")
    top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    print(f"ring_check: read {path}, top cell {top.name}")
    return regions, layout.dbu, top.name


def netlist_cells(path):
    """Names of the subcircuits in a SPICE netlist."""
    text = path.read_text()
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


def outline(polygon, dbu):
    """Centreline of a rectangular ring: the mean of its outer and inner boxes, in um."""
    if polygon.holes() != 1:
        return None
    outer = polygon.bbox()
    inner = db.Polygon([point for point in polygon.each_point_hole(0)]).bbox()
    return tuple(dbu * value / 2.0 for value in (
        outer.left + inner.left, outer.bottom + inner.bottom,
        outer.right + inner.right, outer.top + inner.top))


def loop_position(box, line):
    """Position of a contact along a closed centreline, and its extent along it."""
    x1, y1, x2, y2 = line
    cx, cy = box.center().x, box.center().y
    sides = [
        (abs(cy - y1), cx - x1, box.width()),
        (abs(cx - x2), (x2 - x1) + (cy - y1), box.height()),
        (abs(cy - y2), (x2 - x1) + (y2 - y1) + (x2 - cx), box.width()),
        (abs(cx - x1), 2 * (x2 - x1) + (y2 - y1) + (y2 - cy), box.height()),
    ]
    _, position, extent = min(sides)
    return position, extent


def longest_gap(intervals, length, closed):
    """Longest stretch of [0, length] that no interval covers."""
    intervals = sorted(intervals)
    gaps = []
    reach = intervals[0][1]
    for start, end in intervals[1:]:
        gaps.append(start - reach)
        reach = max(reach, end)
    if closed:
        gaps.append(length - reach + intervals[0][0])
    else:
        gaps += [intervals[0][0], length - reach]
    return max(0.0, max(gaps))


def contact_boxes(regions, tap, dbu):
    """Contacts over a tap, each inside both local interconnect and metal 1, in um."""
    contacts = regions["mcon"].inside(regions["li"]).inside(regions["m1"]) & tap
    return [box.to_dtype(dbu) for box in (polygon.bbox() for polygon in contacts.each())]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ring_check.py LAYOUT.gds NETLIST.spice")
    path, netlist = Path(sys.argv[1]), Path(sys.argv[2])
    for given in (path, netlist):
        if not given.is_file():
            fail(f"{given} is missing")
    regions, dbu, cell = read_layers(path)
    if cell not in netlist_cells(netlist):
        fail(f"{netlist} holds no subcircuit {cell}, so the layout is not the cell under test")
    band = int(round(RING_BAND / dbu))

    # taps by type
    ntap = regions["tap"] & regions["nsdm"] & regions["nwell"]
    ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    dnwell = regions["dnwell"]
    if dnwell.is_empty():
        fail("no deep n-well found")
    if len(list(dnwell.each())) != 1:
        fail("more than one deep n-well found")
    dnw_box = dnwell.bbox().to_dtype(dbu)

    # the deep n-well ring, its bars and the substrate ring around it
    rings = []
    edge = dnwell.sized(band) - dnwell.sized(-band)
    dnw_rings = list((ntap & edge).merged().each())
    if len(dnw_rings) != 1 or outline(dnw_rings[0], dbu) is None:
        fail("no closed deep n-well ring found")
    rings.append(("dnw_ring", db.Region(dnw_rings[0]), outline(dnw_rings[0], dbu), True))

    bars = sorted((ntap & dnwell.sized(-band)).merged().each(), key=lambda bar: bar.bbox().left)
    for number, bar in enumerate(bars, 1):
        box = bar.bbox().to_dtype(dbu)
        if box.height() < box.width():
            fail(f"n-well bar {number} at x = {box.center().x:.3f} um does not run across the ring")
        rings.append((f"bar_{number}", ntap, (box.left, box.bottom - RING_BAND, box.right,
                                             box.top + RING_BAND), False))

    substrate = []
    for ring in ptap.each():
        line = outline(ring, dbu)
        if line and db.DBox(*line).contains(dnw_box.p1) and db.DBox(*line).contains(dnw_box.p2):
            substrate.append(ring)
    if len(substrate) != 1:
        fail(f"{len(substrate)} substrate rings found around the deep n-well, not one")
    rings.append(("substrate_ring", db.Region(substrate[0]), outline(substrate[0], dbu), True))
    print(f"ring_check: deep n-well ring, {len(bars)} n-well bars and the substrate ring")

    # longest stretch of each without a contact
    longest = 0.0
    for name, tap, line, closed in rings:
        x1, y1, x2, y2 = line
        boxes = contact_boxes(regions, tap, dbu)
        if closed:
            length = 2 * (x2 - x1) + 2 * (y2 - y1)
            placed = [loop_position(box, line) for box in boxes]
        else:
            length = y2 - y1
            boxes = [box for box in boxes if x1 <= box.center().x <= x2 and y1 <= box.center().y <= y2]
            placed = [(box.center().y - y1, box.height()) for box in boxes]
        if not placed:
            fail(f"{name} has no contact to metal 1")
        gap = longest_gap([(position - extent / 2, position + extent / 2) for position, extent in placed],
                          length, closed)
        print(f"ring_check: {name} {length:.1f} um long, {len(placed)} contacts")
        print(f"{name}_gap_um = {gap:.3f}")
        longest = max(longest, gap)
    print(f"longest_gap_um = {longest:.3f}")


if __name__ == "__main__":
    main()
