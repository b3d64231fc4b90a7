# ==============================================================================
# check_guard.py  Guard rings of the guarded device groups
# ==============================================================================

import fnmatch
import os
import sys

import klayout.db as db

# sky130 GDS layers
LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {"li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
          "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)]}
CHAIN = ["tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
CAPM = (89, 44)

# Largest stretch of the ring's centre line without a contact, edge to
# edge, um: about four pitches of the kit's 0.17 um contacts. The kit
# generator leaves up to 1.025 um round a corner of the pair's ring.
CONTACT_GAP = 1.5


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_groups(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    groups = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            words = line.split()
            if len(words) != 4 or words[1] not in ("p", "n"):
                raise CheckError(f"{path} line {number} is no group, tap type (p or n), net and cell pattern: '{line}'")
            groups.append({"name": words[0], "type": words[1], "net": words[2], "cells": words[3]})
    if not groups:
        raise CheckError(f"{path} names no guarded group")
    return groups


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def extract(layout, top):
    """Connectivity from the tap up to metal4, named by the labels."""
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CHAIN + ["capm"]:
        pair = CAPM if name == "capm" else LAYERS[name]
        index = layout.find_layer(*pair)
        if index is None:
            index = layout.layer(*pair)
        layers[name] = nets.make_layer(index, name)

    # A via3 on a MiM's top plate reaches the plate, not the metal3 below.
    plate_via = layers["via3"] & layers["capm"]
    plain_via = layers["via3"] - layers["capm"]
    nets.register(plate_via, "plate_via")
    nets.register(plain_via, "plain_via")
    chain = [layers[name] for name in CHAIN[:-2]] + [plain_via, layers["met4"]]
    for layer in chain + [layers["capm"], plate_via]:
        nets.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        nets.connect(lower, upper)
    nets.connect(layers["capm"], plate_via)
    nets.connect(plate_via, layers["met4"])
    for name, pairs in LABELS.items():
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is not None:
                text = nets.make_text_layer(index, f"{name}_{pair[1]}")
                nets.connect(layers[name], text)
    nets.extract_netlist()
    return nets, layers


def net_name(nets, layer, point):
    net = nets.probe_net(layer, point)
    if net is None:
        return "no net"
    return net.name or f"an unnamed net ({net.expanded_name()})"


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def devices(layout, top, pattern):
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = layout.cell(iterator.inst_cell().cell_index())
        if fnmatch.fnmatch(cell.name, pattern):
            box = cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
            found.append((cell.name, box))
        iterator.next()
    return found


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def centre_line(polygon):
    """Centre line of a rectangular ring as x0, y0, x1, y1, or None."""
    if polygon.holes() != 1:
        return None
    outer = polygon.bbox()
    hole = hole_box(polygon)
    if polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
        return None
    return ((outer.left + hole.left) / 2, (outer.bottom + hole.bottom) / 2,
            (outer.right + hole.right) / 2, (outer.top + hole.top) / 2)


def along(box, line):
    """Start and end of a box on the ring's centre line, measured from its
    lower left corner anticlockwise."""
    x0, y0, x1, y1 = line
    width = x1 - x0
    height = y1 - y0
    centre = box.center()
    distance = {"bottom": abs(centre.y - y0), "right": abs(centre.x - x1),
                "top": abs(centre.y - y1), "left": abs(centre.x - x0)}
    side = min(distance, key=distance.get)
    if side == "bottom":
        return box.left - x0, box.right - x0
    if side == "right":
        return width + box.bottom - y0, width + box.top - y0
    if side == "top":
        return width + height + x1 - box.right, width + height + x1 - box.left
    return 2 * width + height + y1 - box.top, 2 * width + height + y1 - box.bottom


def contact_gaps(contacts, line):
    """Stretches of the centre line between neighbouring contacts, in dbu,
    largest first, as (length, start)."""
    x0, y0, x1, y1 = line
    perimeter = 2 * ((x1 - x0) + (y1 - y0))
    spans = sorted(along(shape.bbox(), line) for shape in contacts.each())
    if not spans:
        return [(perimeter, 0)]
    gaps = []
    for index, (start, end) in enumerate(spans):
        following = spans[(index + 1) % len(spans)][0]
        if index + 1 == len(spans):
            following += perimeter
        gaps.append((following - end, end))
    return sorted(gaps, reverse=True)


def uncovered(strap, line):
    """Length of the ring's centre line that a layer does not cover, in dbu."""
    x0, y0, x1, y1 = (int(round(value)) for value in line)
    path = db.Region(db.Box(x0 - 1, y0 - 1, x1 + 1, y1 + 1)) - db.Region(db.Box(x0 + 1, y0 + 1, x1 - 1, y1 - 1))
    return sum(max(piece.bbox().width(), piece.bbox().height()) for piece in (path - strap).each())


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check_group(layout, top, group, nets, layers):
    dbu = layout.dbu
    name = group["name"]
    members = devices(layout, top, group["cells"])
    if not members:
        return [f"group {name}: no device matches {group['cells']}"], f"group {name}: no device"

    implant = region(layout, top, "psdm" if group["type"] == "p" else "nsdm")
    taps = (region(layout, top, "tap") & implant).merged()
    span = db.Box()
    for _, box in members:
        span += box
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0
             and any(hole_box(polygon).contains(box.center()) for _, box in members)]

    errors = []
    if not rings:
        near = taps & db.Region(span.enlarged(db.Vector(int(5 / dbu), int(5 / dbu))))
        near -= db.Region(span)
        if near.is_empty():
            return [f"group {name}: no {group['type']}+ ring around its {len(members)} devices"], \
                f"group {name}: {len(members)} devices, no ring"
        box = near.bbox()
        # width of a thin strip: twice its area over its perimeter
        width = int(round(2 * near.area() / near.perimeter()))
        closed = db.Region(box) - db.Region(box.enlarged(db.Vector(-width, -width)))
        gaps = sorted((max(piece.bbox().width(), piece.bbox().height()) * dbu, piece.bbox().center())
                      for piece in (closed - taps).each())
        text = ", ".join(f"{length:.3f} um at ({point.x * dbu:.3f}, {point.y * dbu:.3f})" for length, point in gaps)
        return [f"group {name}: the {group['type']}+ tap around it is open, "
                f"{len(gaps)} gaps in a ring of {box.width() * dbu:.3f} um x {box.height() * dbu:.3f} um: {text}"], \
            f"group {name}: {len(members)} devices, open ring"
    if len(rings) > 1:
        errors.append(f"group {name}: {len(rings)} rings hold its devices, not one")
    ring = rings[0]
    hole = hole_box(ring)
    outside = [cell for cell, box in members if not hole.contains(box.p1) or not hole.contains(box.p2)]
    if outside:
        errors.append(f"group {name}: the ring does not enclose {len(outside)} of its {len(members)} devices")
    line = centre_line(ring)
    if line is None:
        errors.append(f"group {name}: the ring is no rectangle, so its straps cannot be judged")
        return errors, f"group {name}: irregular ring"

    band = db.Region(ring)
    net = net_name(nets, layers["tap"], db.DPoint(line[0] * dbu, (line[1] + line[3]) / 2 * dbu))
    if net != group["net"]:
        errors.append(f"group {name}: the ring is on {net}, not {group['net']}")

    figures = [f"group {name}: {len(members)} devices, ring {ring.bbox().width() * dbu:.3f} um x "
               f"{ring.bbox().height() * dbu:.3f} um on {net}"]
    for layer, text in (("li", "li"), ("met1", "metal1")):
        pieces = (region(layout, top, layer) & band).merged()
        closed = any(polygon.holes() > 0 and hole_box(polygon).contains(span.center())
                     for polygon in pieces.each())
        figures.append(f"{text} {'closed' if closed else 'open'}, "
                       f"{uncovered(pieces, line) * dbu:.3f} um of the centre line uncovered")
        if not closed:
            errors.append(f"group {name}: the {text} strap is open on the ring")
    for layer in ("licon", "mcon"):
        contacts = region(layout, top, layer) & band
        gaps = contact_gaps(contacts, line)
        largest = gaps[0][0] * dbu
        figures.append(f"{contacts.count()} {layer}, largest gap {largest:.3f} um")
        if largest > CONTACT_GAP + 1e-9:
            errors.append(f"group {name}: {largest:.3f} um of the ring without a {layer} "
                          f"from {gaps[0][1] * dbu:.3f} um along it, past {CONTACT_GAP} um")
    return errors, ", ".join(figures)


def main(arguments):
    if len(arguments) != 2:
        print("usage: check_guard.py LAYOUT.gds GROUPS", file=sys.stderr)
        return 2
    try:
        groups = read_groups(arguments[1])
        layout, top = read_layout(arguments[0])
        nets, layers = extract(layout, top)
        errors = []
        for group in groups:
            found, figures = check_group(layout, top, group, nets, layers)
            print(figures)
            errors += found
    except CheckError as error:
        print(f"FAILED {error}")
        print("guard-ring check: FAILED, 1 error")
        return 1
    for error in errors:
        print(f"FAILED {error}")
    if errors:
        print(f"guard-ring check: FAILED, {len(errors)} errors")
        return 1
    print("guard-ring check: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
