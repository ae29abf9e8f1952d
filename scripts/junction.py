#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# junction.py    Drawn junction perimeter of the ESD structures
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

ACTIV   = (1, 0)
GATPOLY = (5, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
DIODE   = (99, 31)

LAYER_NAMES = {ACTIV: "Activ", GATPOLY: "GatPoly", PSD: "pSD", NWELL: "NWell",
               DIODE: "Recog.diode"}

# A NORMAL structure has no gate, and an N type needs neither pSD nor NWell.
REQUIRED = {"n": [ACTIV, DIODE], "p": [ACTIV, PSD, NWELL, DIODE]}

DIFFUSION_NAMES = {"n": "N+", "p": "P+"}

FIGURES = ["perimeter_um", "area_um2", "sti_um", "poly_um", "diffusion_um",
           "marked_perimeter_um", "marked_area_um2"]

# A marker nearer a gate than this takes that side's MOS terminal away
MARKER_SETBACK = 0.30


class MeasureError(Exception):
    pass

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def junction_kind(cell):
    if cell.startswith("DN_"):
        return "n"
    if cell.startswith("DP_"):
        return "p"
    raise MeasureError("the name starts with neither DN_ nor DP_, so the junction type is unknown")


def read_top(cell, path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read GDS ({str(error).splitlines()[0]})")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(top.name for top in tops) or "none"
        raise MeasureError(f"{path}: {len(tops)} top cells ({names}), not one")
    if tops[0].name != cell:
        raise MeasureError(f"{path}: the top cell is {tops[0].name}, not {cell}")
    return layout, tops[0]


def flat_layers(layout, top, kind):
    """Merged regions of the top cell with its hierarchy flattened, by layer."""
    layers = {}
    for number in LAYER_NAMES:
        index = layout.find_layer(db.LayerInfo(*number))
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
        layers[number] = region

    missing = [f"{LAYER_NAMES[number]} ({number[0]}/{number[1]})"
               for number in REQUIRED[kind] if layers[number].is_empty()]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} in the top cell")
    return layers

# ------------------------------------------------------------------------------
# Junction
# ------------------------------------------------------------------------------

def junction_region(layers, kind):
    activ, psd = layers[ACTIV], layers[PSD]
    diffusion = (activ & psd if kind == "p" else activ - psd) - layers[GATPOLY]
    name = DIFFUSION_NAMES[kind]

    marked = diffusion.overlapping(layers[DIODE])
    if marked.count() != 1:
        raise MeasureError(f"{marked.count()} {name} diffusion polygons overlap the diode marker,"
                           f" not one")

    nwell = layers[NWELL]
    if kind == "p" and not (marked - nwell).is_empty():
        raise MeasureError(f"the {name} junction is not wholly inside NWell")
    if kind == "n" and not (marked & nwell).is_empty():
        raise MeasureError(f"the {name} junction lies in NWell")
    return marked


def length_um(edges, dbu):
    return sum(edge.to_dtype(dbu).length() for edge in edges.each())


def bounded_lengths(junction, layers, dbu):
    """Perimeter split by what lies across each edge just outside the junction."""
    activ, poly = layers[ACTIV], layers[GATPOLY]
    gate  = poly & activ
    field = poly - activ
    other = activ - poly - junction

    # Across a shared boundary the two regions lie on opposite sides, because
    # the junction overlaps none of them. Edge booleans split the segments.
    outline  = junction.edges()
    by_gate  = outline & gate.edges()
    by_field = outline & field.edges()
    by_other = outline & other.edges()
    by_sti   = outline - gate.edges() - field.edges() - other.edges()

    # GatPoly over STI on the junction edge is neither a gate nor a bare STI edge
    if not by_field.is_empty():
        first = next(by_field.each()).to_dtype(dbu)
        raise MeasureError(f"{length_um(by_field, dbu):.3f} um of the junction edge has GatPoly"
                           f" over STI across it (first at {first}), so it cannot be classed")

    return {"perimeter_um": length_um(outline, dbu), "sti_um": length_um(by_sti, dbu),
            "poly_um": length_um(by_gate, dbu), "diffusion_um": length_um(by_other, dbu)}


def measure(cell, path):
    kind = junction_kind(cell)
    layout, top = read_top(cell, path)
    layers = flat_layers(layout, top, kind)
    junction = junction_region(layers, kind)

    figures = bounded_lengths(junction, layers, layout.dbu)
    polygon = next(junction.each())
    figures["area_um2"] = polygon.area2() / 2 * layout.dbu ** 2
    figures.update(marker_figures(junction, layers, layout.dbu))
    return figures


def marker_figures(junction, layers, dbu):
    """The one diode marker, inside the junction and clear of every gate."""
    markers = layers[DIODE]
    if markers.count() != 1:
        raise MeasureError(f"{markers.count()} diode marker polygons, not one, so the model"
                           f" would see {markers.count()} instances")
    if not (markers - junction).is_empty():
        raise MeasureError("the diode marker reaches outside the junction")
    reach = int(round((MARKER_SETBACK - 0.0005) / dbu))
    if not (markers.sized(reach) & layers[GATPOLY]).is_empty():
        raise MeasureError(f"the diode marker lies under {MARKER_SETBACK:.2f} um from a gate")
    marker = next(markers.each())
    return {"marked_perimeter_um": marker.perimeter() * dbu,
            "marked_area_um2": marker.area2() / 2 * dbu ** 2}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def netlist_cells(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error.strerror}")
    return {name.upper() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def parse_pairs(words):
    pairs = []
    for word in words:
        cell, equals, path = word.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", cell) or not path:
            raise ValueError(f"'{word}' is not CELL=GDS")
        if cell in (name for name, _ in pairs):
            raise ValueError(f"{cell} is given twice")
        pairs.append((cell, path))
    return pairs


def main():
    parser = argparse.ArgumentParser(
        description="Measure the drawn junction of each ESD structure in its GDS.")
    parser.add_argument("pairs", nargs="+", metavar="CELL=GDS")
    parser.add_argument("--signoff", action="store_true",
                        help="run as a signoff bench command: names without the bench name,"
                             " which signoff adds, and each cell must be in $SIGNOFF_NETLIST")
    arguments = parser.parse_args()
    try:
        pairs = parse_pairs(arguments.pairs)
    except ValueError as error:
        parser.error(str(error))

    # signoff judges no figure of a command that never opened the netlist
    known = None
    if arguments.signoff:
        netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not netlist:
            print("junction: --signoff needs $SIGNOFF_NETLIST", file=sys.stderr)
            return 1
        try:
            known = netlist_cells(netlist)
        except MeasureError as error:
            print(f"junction: {error}", file=sys.stderr)
            return 1
    prefix = "" if arguments.signoff else "junction."

    failed = 0
    for cell, path in pairs:
        try:
            if known is not None and cell.upper() not in known:
                raise MeasureError(f"no .subckt {cell} in {os.environ['SIGNOFF_NETLIST']}")
            figures = measure(cell, path)
        except MeasureError as error:
            print(f"junction: {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        for name in FIGURES:
            places = 6 if name.endswith("area_um2") else 3
            print(f"{prefix}{cell}_{name} = {figures[name]:.{places}f}")

    if failed:
        print(f"junction: {failed} of {len(pairs)} cells not measured", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
