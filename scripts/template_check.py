#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# template_check.py    Hold cell GDS to the crest7 row template
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and keys
# ------------------------------------------------------------------------------

LAYERS = {
    "boundary": [(189, 4)],
    "metal1":   [(8, 0), (8, 2)],
    "activ":    [(1, 0)],
    "poly":     [(5, 0)],
    "nwell":    [(31, 0)],
    "psd":      [(14, 0)],
}

KEYS = ["row_height", "site_width", "rail_width", "activ_margin",
        "n_zone_bottom", "n_zone_top", "p_zone_bottom", "p_zone_top",
        "well_edge", "nwell_top", "nwell_side_overhang", "psd_band_top",
        "side_activ_min", "side_pdiff_min", "side_poly_min", "side_metal1_min"]

DBU       = 0.001
TEMPLATE  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tech",
                         "template.tcl")

SET_LINE = re.compile(r"set\s+(\w+)\s+([^\s;]+)\s*(;\s*#.*)?")
NUMBER   = re.compile(r"-?(\d+\.?\d*|\.\d+)")


class InputError(Exception):
    pass


def um(*values):
    return "..".join(f"{value * DBU:.3f}" for value in values)


def where(box):
    return f"x {um(box.left, box.right)} y {um(box.bottom, box.top)}"


def outline(region):
    if region.is_empty():
        return "nothing"
    shape = "rectangle" if region.is_box() else f"{region.count()} polygons within"
    return f"{shape} {where(region.bbox())}"

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_template(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read template ({error.strerror})")

    values = {}
    problems = []
    for number, line in enumerate(lines, 1):
        match = SET_LINE.fullmatch(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
        elif line.strip() and not line.strip().startswith("#"):
            problems.append(f"{path}:{number}: not a 'set NAME VALUE' line: {line.strip()}")

    for key in KEYS:
        if key not in values:
            problems.append(f"{path}: key {key} is missing")
        elif not NUMBER.fullmatch(values[key]):
            problems.append(f"{path}: key {key} is not a number: {values[key]}")
    if problems:
        raise InputError("\n".join(problems))
    return {key: round(float(values[key]) / DBU) for key in KEYS}


def read_gds(path):
    """The layout and its one top cell, in database units of DBU."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read GDS ({error})")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: expected one top cell, found {len(tops)}")
    if abs(layout.dbu - DBU) > 1e-9:
        raise InputError(f"{path}: database unit is {layout.dbu} um, expected {DBU}")
    return layout, tops[0]


def read_cell(path):
    layout, cell = read_gds(path)

    def region(pairs):
        indexes = [layout.find_layer(*pair) for pair in pairs]
        parts = [db.Region(cell.begin_shapes_rec(index)) for index in indexes if index is not None]
        return sum(parts, db.Region()).merged()

    layers = {name: region(pairs) for name, pairs in LAYERS.items()}
    if layers["boundary"].is_empty():
        raise InputError(f"{path}: cell {cell.name} has no prBoundary (189/4)")
    return cell.name, layers

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def full_width_band(metal, width, y):
    """Largest y interval containing y over which metal covers x 0..width."""
    reach = max(abs(metal.bbox().bottom), abs(metal.bbox().top), abs(y)) + 1000
    low, high = -reach, reach
    for gap in (db.Region(db.Box(0, -reach, width, reach)) - metal).each():
        bottom, top = gap.bbox().bottom, gap.bbox().top
        if bottom < y < top:
            return None
        if top <= y:
            low = max(low, top)
        if bottom >= y:
            high = min(high, bottom)
    return (low, high) if low < high else None


def check_boundary(template, layers, width, found):
    boundary = layers["boundary"]
    box = boundary.bbox()
    site = template["site_width"]
    whole_sites = width > 0 and width % site == 0
    if not (boundary.is_box() and box.left == 0 and box.bottom == 0
            and box.top == template["row_height"] and whole_sites):
        found("boundary", outline(boundary), "x 0..N * site_width, y 0..row_height",
              "site_width", "row_height")


def check_rails(template, layers, width, found):
    metal1 = layers["metal1"]
    height = template["row_height"]
    rail = template["rail_width"]

    # Compare doubled coordinates, so an odd rail_width stays in whole dbu.
    for name, y in (("bottom", 0), ("top", height)):
        band = full_width_band(metal1, width, y)
        if band is None or (2 * band[0], 2 * band[1]) != (2 * y - rail, 2 * y + rail):
            shown = f"{name} rail y {um(*band)}" if band else f"no full-width Metal1 at y {um(y)}"
            found("rails", shown, f"y {um(y)} +/- rail_width/2", "rail_width")

    extent = metal1.bbox()
    inside = (metal1 & db.Region(db.Box(0, extent.bottom, width, extent.top))).bbox()
    if 2 * inside.bottom < -rail:
        found("rails", f"Metal1 down to y {um(inside.bottom)}", "-rail_width/2", "rail_width")
    if 2 * inside.top > 2 * height + rail:
        found("rails", f"Metal1 up to y {um(inside.top)}", "row_height + rail_width/2",
              "row_height", "rail_width")


def check_activ(template, layers, width, found):
    activ = layers["activ"]
    if activ.is_empty():
        return
    if activ.bbox().bottom < template["activ_margin"]:
        found("activ_margin", f"Activ bottom at y {um(activ.bbox().bottom)}", "activ_margin")
    if activ.bbox().top > template["row_height"] - template["activ_margin"]:
        found("activ_margin", f"Activ top at y {um(activ.bbox().top)}",
              "row_height - activ_margin", "row_height", "activ_margin")

    # Zones
    boxes = {"n": [], "p": []}
    for polygon in activ.each():
        shape = db.Region(polygon)
        if (shape & layers["nwell"]).is_empty():
            boxes["n"].append(polygon.bbox())
        elif (shape - layers["nwell"]).is_empty():
            boxes["p"].append(polygon.bbox())
        else:
            found("zones", f"Activ {where(polygon.bbox())} straddles the NWell edge", "well_edge")

    for kind, zone_boxes in boxes.items():
        if not zone_boxes:
            continue
        lowest = min(box.bottom for box in zone_boxes)
        highest = max(box.top for box in zone_boxes)
        if lowest < template[f"{kind}_zone_bottom"]:
            found("zones", f"{kind.upper()} Activ bottom at y {um(lowest)}", f"{kind}_zone_bottom")
        if highest > template[f"{kind}_zone_top"]:
            found("zones", f"{kind.upper()} Activ top at y {um(highest)}", f"{kind}_zone_top")


def check_nwell(template, layers, width, found):
    nwell = layers["nwell"]
    edge = template["well_edge"]
    height = template["row_height"]
    if nwell.is_empty():
        found("nwell", "no NWell", "well_edge")
        return

    inside = nwell & db.Region(db.Box(0, 0, width, height))
    if not (inside ^ db.Region(db.Box(0, edge, width, height))).is_empty():
        found("nwell", f"{outline(inside)} in the cell box",
              "x 0..W, y well_edge..row_height", "well_edge", "row_height")

    short = db.Region(db.Box(0, height, width, template["nwell_top"])) - nwell
    if not short.is_empty():
        found("nwell", f"NWell top at y {um(short.bbox().bottom)}", "nwell_top")

    overhang = template["nwell_side_overhang"]
    for name, x1, x2 in (("left", -overhang, 0), ("right", width, width + overhang)):
        open_part = db.Region(db.Box(x1, edge, x2, template["nwell_top"])) - nwell
        if not open_part.is_empty():
            found("nwell", f"{name} overhang open at {where(open_part.bbox())}",
                  "nwell_side_overhang")


def check_psd(template, layers, width, found):
    psd = layers["psd"]
    edge = template["well_edge"]
    for polygon in psd.each():
        if polygon.bbox().bottom < edge < polygon.bbox().top:
            found("psd", f"pSD {where(polygon.bbox())} crosses well_edge", "well_edge")

    p_plus = layers["activ"] & layers["nwell"] & psd
    open_parts = db.Region(db.Box(0, edge, width, template["psd_band_top"])) - psd
    if not p_plus.is_empty() and not open_parts.is_empty():
        found("psd", f"pSD band not fully covered within {where(open_parts.bbox())}",
              "x 0..W, y well_edge..psd_band_top", "well_edge", "psd_band_top")


def check_sides(template, layers, width, found):
    # A rail of the wrong width is the rails item's, so take the bands as drawn.
    rails = db.Region()
    for y in (0, template["row_height"]):
        band = full_width_band(layers["metal1"], width, y)
        if band:
            rails.insert(db.Box(0, band[0], width, band[1]))
    p_plus = layers["activ"] & layers["nwell"] & layers["psd"]

    for label, region, key in (("Activ", layers["activ"], "side_activ_min"),
                               ("P+ Activ", p_plus, "side_pdiff_min"),
                               ("GatPoly", layers["poly"], "side_poly_min"),
                               ("Metal1 off the rails", layers["metal1"] - rails,
                                "side_metal1_min")):
        if region.is_empty():
            continue
        box = region.bbox()
        if box.left < template[key]:
            found("sides", f"{label} at x {um(box.left)} from the left edge", key)
        if width - box.right < template[key]:
            found("sides", f"{label} at x {um(width - box.right)} from the right edge", key)


def check_cell(template, name, layers):
    violations = []

    def found(item, what, limit, *keys):
        if keys:
            limit += " (" + ", ".join(f"{key} {um(template[key])}" for key in keys) + ")"
        else:
            limit += f" {um(template[limit])}"
        violations.append(f"{name}: {item}: found {what}; template {limit}")

    # A boundary of no width leaves nothing else to measure.
    width = layers["boundary"].bbox().right
    check_boundary(template, layers, width, found)
    if width > 0:
        for check in (check_rails, check_activ, check_nwell, check_psd, check_sides):
            check(template, layers, width, found)
    return violations

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Check cell GDS against the row template.")
    parser.add_argument("--template", default=os.path.relpath(TEMPLATE))
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    # Read every input before checking, so an input error never comes with a pass.
    errors = []

    def attempt(read, path):
        try:
            return read(path)
        except InputError as error:
            errors.extend(str(error).splitlines())

    template = attempt(read_template, arguments.template)
    cells = [attempt(read_cell, path) for path in arguments.gds]
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for name, layers in cells:
        violations = check_cell(template, name, layers)
        for line in violations:
            print(line)
        print(f"{name}: {len(violations)} violations" if violations else f"{name}: pass")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
