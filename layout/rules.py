#!/usr/bin/env python3

import math
import os
import re
import sys

import klayout.db as db

LATCHUP_DISTANCE = 20.0      # um, LU.b
DISC_SIDES = 64              # inscribed polygon, so the disc is at most 0.12 % short off-axis

# name, layer, wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00),
]

DEVICE_LAYERS = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "nBuLay"]


class LayoutError(Exception):
    pass


# KIT LAYER TABLE
def kit_layers():
    """Drawing layers by name and every layer/datatype the kit's KLayout layer properties know."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"kit layer table not readable: {error}")
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)[^<]*</source>", text)
    if not pairs:
        raise LayoutError("kit layer table holds no layers")
    drawing = {}
    known = set()
    for name, layer, datatype in pairs:
        known.add((int(layer), int(datatype)))
        if name.endswith(".drawing"):
            drawing[name[: -len(".drawing")]] = (int(layer), int(datatype))
    for name in DEVICE_LAYERS + sorted({rule[1] for rule in WIDE_SPACING}):
        if name not in drawing:
            raise LayoutError(f"kit layer table has no {name}.drawing")
    return drawing, known


# LAYOUT
def read_layout(path, top_name, known):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}".splitlines()[0])
    top = layout.cell(top_name)
    if top is None:
        raise LayoutError(f"{path} has no cell {top_name}")

    used = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if top.bbox_per_layer(index).empty() and not _has_texts(layout, top, index):
            continue
        used.append(info)
        if (info.layer, info.datatype) not in known:
            raise LayoutError(f"layer {info.layer}/{info.datatype} is not a kit layer")
    if not used:
        raise LayoutError(f"cell {top_name} is empty")
    return layout, top


def _has_texts(layout, top, index):
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    return not shapes.at_end()


def region(layout, top, drawing, name):
    layer, datatype = drawing[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# LU.B
def disc(radius):
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def uncovered(nplus, ties, radius):
    reach = ties.minkowski_sum(disc(radius)) if radius > 0 else ties.dup()
    return nplus - reach


def latchup(layout, top, drawing):
    """Worst distance in um from N+ active outside the wells to a contacted substrate tie."""
    activ = region(layout, top, drawing, "Activ")
    psd = region(layout, top, drawing, "pSD")
    wells = region(layout, top, drawing, "NWell") + region(layout, top, drawing, "nBuLay")
    poly = region(layout, top, drawing, "GatPoly")
    contacts = region(layout, top, drawing, "Cont")

    nplus = activ - psd - wells - poly
    ties = ((activ & psd) - wells).interacting(contacts)
    if nplus.is_empty():
        return None, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    dbu = layout.dbu
    limit = round(LATCHUP_DISTANCE / dbu)
    violations = uncovered(nplus, ties, limit).count()

    # worst distance to 10 nm
    low, high = 0, limit
    if violations:
        box = nplus.bbox() + ties.bbox()
        high = round(math.hypot(box.width(), box.height())) + 1
    step = round(0.01 / dbu)
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


# WIDE-METAL SPACING
def wide_spacing(layout, top, drawing, layer_name, width, run, space):
    """Violation count and least space in um beside lines wider than width over a run above run."""
    dbu = layout.dbu
    metal = region(layout, top, drawing, layer_name)
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0

    # a pair counts where its edge on the wide part runs beside the other over more than run
    longest = round(run / dbu)
    reach = round(3 * space / dbu)
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, longest + 1, None)
    distances = []
    for pair in pairs.each():
        beside = max(_length(wide_edges & db.Edges([edge])) for edge in (pair.first, pair.second))
        if beside > longest and pair.distance() > 0:
            distances.append(pair.distance())
    if not distances:
        return math.inf, 0
    least = min(distances)
    violations = sum(1 for distance in distances if distance < round(space / dbu))
    return least * dbu, violations


def _length(edges):
    return sum(edge.length() for edge in edges.each())


# REPORT
def measure(path, top_name):
    drawing, known = kit_layers()
    layout, top = read_layout(path, top_name, known)
    lines = []
    failed = False

    worst, violations = latchup(layout, top, drawing)
    if worst is None:
        figure = "no N+ active outside the wells"
    elif worst == math.inf:
        figure = "N+ active outside the wells but no substrate tie"
    else:
        figure = f"worst distance from N+ active to a substrate tie {worst:.2f} um"
    status = "FAIL" if violations else "pass"
    failed |= bool(violations)
    lines.append(f"LU.b    {status}  {figure} (max {LATCHUP_DISTANCE:g} um)")

    for name, layer_name, width, run, space in WIDE_SPACING:
        least, violations = wide_spacing(layout, top, drawing, layer_name, width, run, space)
        if least is None:
            figure = f"no {layer_name} wider than {width:g} um"
        elif least == math.inf:
            figure = f"no space under {3 * space:g} um beside {layer_name} wider than {width:g} um"
        else:
            figure = (f"least space {least:.3f} um beside {layer_name} wider than {width:g} um, "
                      f"run over {run:g} um, {violations} under the limit")
        status = "FAIL" if violations else "pass"
        failed |= bool(violations)
        lines.append(f"{name:<7} {status}  {figure} (min {space:g} um)")
    return lines, failed


# Exit status 0 when every rule holds, 1 on a violation, 2 when the layout can't be measured.
def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        lines, failed = measure(argv[1], argv[2])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
