#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# block_check.py    Structure of the routed crest7 block
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import traceback
from collections import Counter
from decimal import Decimal, InvalidOperation

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Routing grid in nm, as platform/crest7/make_tracks.tcl builds it
COLUMN_PITCH  = 480
COLUMN_OFFSET = 240
TRACK_PITCH   = 420
TRACK_OFFSET  = 0
GRID_LAYERS   = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

LOGIC    = ["INV_X1", "BUF_X2", "TIEL"]
PHYSICAL = ["TAP", "FILL"]
TAP      = "TAP"
SUPPLIES = {"VDD", "VSS"}

ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
SHOWN   = 5


class InputError(Exception):
    pass


def um(value, units=1000):
    return f"{value / units:.3f}"


def listed(items):
    shown = ", ".join(items[:SHOWN])
    return shown + (f" and {len(items) - SHOWN} more" if len(items) > SHOWN else "")


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read {what} ({error.strerror})")


def integer(word, path, number):
    if not re.fullmatch(r"-?\d+", word):
        raise InputError(f"{path}:{number}: '{word}' is not a whole number")
    return int(word)

# ------------------------------------------------------------------------------
# DEF
# ------------------------------------------------------------------------------

DEF_SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS",
                "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS",
                "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}
DEF_IGNORED  = {"VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY", "GCELLGRID",
                "COMPONENTMASKSHIFT"}
COMPONENT_OPTIONS = {"SOURCE", "WEIGHT", "EEQMASTER", "REGION", "HALO", "ROUTEHALO",
                     "MASKSHIFT", "PROPERTY"}


def dump_def(odb, work):
    """DEF text of an OpenROAD database, written by openroad into work."""
    if not os.path.isfile(odb):
        raise InputError(f"{odb}: no such file")
    os.makedirs(work, exist_ok=True)
    target = os.path.join(work, os.path.splitext(os.path.basename(odb))[0] + ".def")
    script = os.path.join(work, "dump_def.tcl")
    if os.path.exists(target):
        os.remove(target)
    with open(script, "w") as handle:
        handle.write(f"read_db {{{os.path.abspath(odb)}}}\nwrite_def {{{target}}}\n")

    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", script],
                                capture_output=True, text=True)
    except OSError as error:
        raise InputError(f"cannot run openroad ({error.strerror})")
    with open(os.path.join(work, "dump_def.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(\[ERROR|Error)", line)]
    if result.returncode != 0 or errors or not os.path.isfile(target):
        raise InputError(f"{odb}: openroad wrote no DEF (exit {result.returncode}): "
                         f"{'; '.join(errors[:2]) or 'no error line'}")
    return target


def statements(lines, first, path):
    """Statements ended by ';' as (line number, words), from lines that start at first."""
    words, start = [], None
    for number, line in enumerate(lines, first):
        for word in line.split("#", 1)[0].split():
            if start is None:
                start = number
            if word == ";" or word.endswith(";"):
                if word != ";":
                    words.append(word[:-1])
                yield start, words
                words, start = [], None
            else:
                words.append(word)
    if words:
        raise InputError(f"{path}:{start}: statement has no ';': {' '.join(words[:8])}")


def read_row(words, path, number):
    if len(words) < 6 or words[5] not in ORIENTS:
        raise InputError(f"{path}:{number}: cannot read ROW: {' '.join(words)}")
    x, y = integer(words[3], path, number), integer(words[4], path, number)
    rest = words[6:]
    if rest[:1] != ["DO"] or rest[2:3] != ["BY"] or rest[4:5] != ["STEP"] or len(rest) < 7:
        raise InputError(f"{path}:{number}: ROW {words[1]} has no 'DO n BY 1 STEP x y'")
    count, rows = integer(rest[1], path, number), integer(rest[3], path, number)
    step = integer(rest[5], path, number)
    integer(rest[6], path, number)
    if rows != 1:
        raise InputError(f"{path}:{number}: ROW {words[1]} is {rows} sites high, "
                         f"only rows one site high are read")
    if rest[7:] and rest[7] != "+":
        raise InputError(f"{path}:{number}: cannot read ROW: {' '.join(words)}")
    return {"name": words[1], "x": x, "y": y, "orient": words[5], "end": x + count * step,
            "step": step}


def read_tracks(words, path, number):
    if len(words) < 6 or words[1] not in ("X", "Y") or words[3] != "DO" or words[5] != "STEP":
        raise InputError(f"{path}:{number}: cannot read TRACKS: {' '.join(words)}")
    start, step = integer(words[2], path, number), integer(words[6], path, number)
    integer(words[4], path, number)
    rest = words[7:]
    if rest[:1] == ["MASK"]:
        rest = rest[3:] if rest[2:3] == ["SAMEMASK"] else rest[2:]
    if rest[:1] != ["LAYER"] or len(rest) < 2:
        raise InputError(f"{path}:{number}: TRACKS without LAYER: {' '.join(words)}")
    return [{"axis": words[1], "start": start, "step": step, "layer": layer}
            for layer in rest[1:]]


def read_component(words, path, number):
    if len(words) < 3 or words[0] != "-":
        raise InputError(f"{path}:{number}: cannot read component: {' '.join(words)}")
    component = {"name": words[1], "master": words[2], "place": None}
    rest = words[3:]
    while rest:
        if rest[0] != "+" or len(rest) < 2:
            raise InputError(f"{path}:{number}: cannot read component: {' '.join(words)}")
        keyword = rest[1]
        if keyword in ("PLACED", "FIXED", "COVER"):
            place = rest[2:7]
            if len(place) < 5 or place[0] != "(" or place[3] != ")" or place[4] not in ORIENTS:
                raise InputError(f"{path}:{number}: cannot read the placement of {words[1]}")
            component["place"] = (integer(place[1], path, number),
                                  integer(place[2], path, number), place[4])
            rest = rest[7:]
        elif keyword == "UNPLACED":
            rest = rest[2:]
        elif keyword in COMPONENT_OPTIONS:
            rest = rest[2:]
            while rest and rest[0] != "+":
                rest = rest[1:]
        else:
            raise InputError(f"{path}:{number}: unknown component option + {keyword}")
    return component


def read_components(lines, first, header, path):
    components = [read_component(words, path, number)
                  for number, words in statements(lines, first, path)]
    if len(header) != 2 or not header[1].isdigit() or int(header[1]) != len(components):
        raise InputError(f"{path}:{first - 1}: COMPONENTS says {' '.join(header[1:])}, "
                         f"the section holds {len(components)}")
    return components


def read_def(path):
    lines = read_text(path, "DEF").splitlines()
    design = {"name": None, "units": None, "die": None, "rows": [],
              "tracks": [], "components": None}
    index, ended = 0, False
    while index < len(lines):
        words = lines[index].split("#", 1)[0].split()
        if not words:
            index += 1
            continue

        # Sections, read or passed over whole
        if words[0] in DEF_SECTIONS:
            end = next((later for later in range(index + 1, len(lines))
                        if lines[later].split()[:2] == ["END", words[0]]), None)
            if end is None:
                raise InputError(f"{path}:{index + 1}: {words[0]} has no END {words[0]}")
            if words[0] == "COMPONENTS":
                header = " ".join(words).rstrip(";").split()
                design["components"] = read_components(lines[index + 1:end], index + 2,
                                                       header, path)
            index = end + 1
            continue

        if words == ["END", "DESIGN"]:
            ended = True
            break

        # Statements
        start = index
        while not re.search(r";\s*(#.*)?$", lines[index]):
            index += 1
            if index == len(lines):
                raise InputError(f"{path}:{start + 1}: statement has no ';'")
        index += 1
        for number, words in statements(lines[start:index], start + 1, path):
            keyword = words[0]
            if keyword == "DESIGN" and len(words) == 2:
                design["name"] = words[1]
            elif keyword == "UNITS":
                if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4:
                    raise InputError(f"{path}:{number}: cannot read UNITS")
                design["units"] = integer(words[3], path, number)
                if design["units"] <= 0 or design["units"] % 50:
                    raise InputError(f"{path}:{number}: {words[3]} DEF units to the micron "
                                     f"do not hold the grid in whole units")
            elif keyword == "DIEAREA":
                numbers = [word for word in words[1:] if word not in ("(", ")")]
                if len(numbers) < 4 or len(numbers) % 2:
                    raise InputError(f"{path}:{number}: cannot read DIEAREA")
                values = [integer(word, path, number) for word in numbers]
                design["die"] = (min(values[0::2]), min(values[1::2]))
            elif keyword == "ROW":
                design["rows"].append(read_row(words, path, number))
            elif keyword == "TRACKS":
                design["tracks"] += read_tracks(words, path, number)
            elif keyword not in DEF_IGNORED:
                raise InputError(f"{path}:{number}: unexpected statement {keyword}")

    # Parts the items need
    missing = [part for part, value in (("END DESIGN", ended), ("DESIGN", design["name"]),
                                        ("UNITS", design["units"]), ("DIEAREA", design["die"]),
                                        ("ROW", design["rows"]),
                                        ("COMPONENTS", design["components"] is not None))
               if not value]
    if missing:
        raise InputError(f"{path}: no {', no '.join(missing)}")
    return design

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

NAME        = r"(\\\S+|[A-Za-z_][\w$]*)"
NET         = rf"({NAME}(\s*\[\d+\])?|\d*'[bh][0-9a-fA-F]+|\{{[^{{}};]*\}})"
CONNECTION  = rf"\.{NAME}\s*\(\s*({NET})?\s*\)"
MODULE      = re.compile(rf"module\s+{NAME}\s*(\(\s*({NAME}(\s*,\s*{NAME})*)?\s*\))?")
DECLARATION = re.compile(rf"(input|output|inout|wire|tri|supply0|supply1)\s*"
                         rf"(\[\s*\d+\s*:\s*\d+\s*\]\s*)?{NAME}(\s*,\s*{NAME})*")
ASSIGN      = re.compile(rf"assign\s+{NET}\s*=\s*{NET}")
INSTANCE    = re.compile(rf"{NAME}\s+{NAME}\s*\(\s*({CONNECTION}(\s*,\s*{CONNECTION})*)?\s*\)")


def read_netlist(path):
    """Module name and instance count of each master of a flat Verilog netlist."""
    text = read_text(path, "netlist")
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)

    modules, masters, number = [], Counter(), 1
    pieces = text.split(";")
    for piece in pieces:
        statement = piece.strip()
        line = number + piece[:len(piece) - len(piece.lstrip())].count("\n")
        number += piece.count("\n")
        if not statement or statement == "endmodule":
            continue
        if piece is pieces[-1]:
            raise InputError(f"{path}:{line}: statement has no ';': {statement[:40]}")
        module = MODULE.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if module:
            modules.append(module.group(1))
        elif DECLARATION.fullmatch(statement) or ASSIGN.fullmatch(statement):
            continue
        elif instance:
            masters[instance.group(1)] += 1
        else:
            raise InputError(f"{path}:{line}: cannot read '{' '.join(statement.split())[:60]}'")

    if len(modules) != 1:
        raise InputError(f"{path}: holds {len(modules)} modules, the check reads one flat module")
    return modules[0], masters

# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

LEF_IGNORED   = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
                 "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "CLEARANCEMEASURE",
                 "USEMINSPACING"}
LEF_BLOCKS    = {"UNITS", "PROPERTYDEFINITIONS"}
MACRO_IGNORED = {"CLASS", "FOREIGN", "SYMMETRY", "SITE", "SOURCE", "EEQ", "PROPERTY",
                 "FIXEDMASK"}
PIN_IGNORED   = {"DIRECTION", "SHAPE", "MUSTJOIN", "TAPERRULE", "NETEXPR",
                 "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "PROPERTY"}


class Words:
    """LEF words with their line numbers, read one at a time."""

    def __init__(self, path):
        self.path = path
        self.words = [(number, word)
                      for number, line in enumerate(read_text(path, "LEF").splitlines(), 1)
                      for word in line.split("#", 1)[0].replace(";", " ; ").split()]
        self.index = 0

    def next(self):
        if self.index == len(self.words):
            raise InputError(f"{self.path}: ends inside a statement")
        self.index += 1
        return self.words[self.index - 1][1]

    def line(self):
        return self.words[min(self.index, len(self.words)) - 1][0] if self.words else 0

    def statement(self):
        words = []
        while (word := self.next()) != ";":
            words.append(word)
        return words

    def until_end(self, name):
        while not (self.next() == "END" and (name is None or self.next() == name)):
            pass

    def fail(self, text):
        raise InputError(f"{self.path}:{self.line()}: {text}")

    def nm(self, word):
        try:
            value = Decimal(word) * 1000
        except InvalidOperation:
            self.fail(f"'{word}' is not a number")
        if value != value.to_integral_value():
            self.fail(f"{word} is finer than 1 nm")
        return int(value)


def read_port(words, pin):
    layer = None
    while (word := words.next()) != "END":
        if word == "LAYER":
            layer = words.statement()[0]
        elif word == "CLASS":
            words.statement()
        elif word == "RECT" and layer is not None:
            values = words.statement()
            if values[:1] == ["MASK"]:
                values = values[2:]
            if len(values) != 4:
                words.fail(f"RECT of {pin['name']} needs four numbers")
            if layer == "Metal1":
                x1, y1, x2, y2 = (words.nm(value) for value in values)
                pin["rects"].append((min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)))
        else:
            words.fail(f"cannot read {word} in a port of pin {pin['name']}")


def read_pin(words, name):
    pin = {"name": name, "use": "SIGNAL", "rects": []}
    while (word := words.next()) != "END":
        if word == "PORT":
            read_port(words, pin)
        elif word == "USE":
            pin["use"] = words.statement()[0]
        elif word in PIN_IGNORED or word.startswith("ANTENNA"):
            words.statement()
        else:
            words.fail(f"cannot read {word} in pin {name}")
    if words.next() != name:
        words.fail(f"pin {name} ends with another name")
    return pin


def read_macro(words, name):
    macro = {"name": name, "size": None, "origin": (0, 0), "pins": []}
    while (word := words.next()) != "END":
        if word == "SIZE":
            values = words.statement()
            if len(values) != 3 or values[1] != "BY":
                words.fail(f"cannot read SIZE of {name}")
            macro["size"] = (words.nm(values[0]), words.nm(values[2]))
        elif word == "ORIGIN":
            values = words.statement()
            if len(values) != 2:
                words.fail(f"cannot read ORIGIN of {name}")
            macro["origin"] = (words.nm(values[0]), words.nm(values[1]))
        elif word == "PIN":
            macro["pins"].append(read_pin(words, words.next()))
        elif word == "OBS":
            words.until_end(None)
        elif word in MACRO_IGNORED:
            words.statement()
        else:
            words.fail(f"cannot read {word} in macro {name}")
    if words.next() != name:
        words.fail(f"macro {name} ends with another name")
    if macro["size"] is None:
        words.fail(f"macro {name} has no SIZE")

    # Shapes are drawn from the placement point, which ORIGIN moves.
    dx, dy = macro["origin"]
    for pin in macro["pins"]:
        pin["rects"] = [(x1 + dx, x2 + dx, y1 + dy, y2 + dy) for x1, x2, y1, y2 in pin["rects"]]
    return macro


def read_lef(path):
    words = Words(path)
    macros = []

    # END LIBRARY is required, so that a file cut between two macros is refused.
    while True:
        if words.index == len(words.words):
            raise InputError(f"{path}: no END LIBRARY")
        word = words.next()
        if word == "END":
            if words.next() == "LIBRARY":
                break
            words.fail("END outside a block")
        elif word == "MACRO":
            macros.append(read_macro(words, words.next()))
        elif word == "SITE":
            words.until_end(words.next())
        elif word in LEF_BLOCKS:
            words.until_end(word)
        elif word in LEF_IGNORED:
            words.statement()
        else:
            words.fail(f"cannot read {word}")
    if not macros:
        raise InputError(f"{path}: no MACRO")
    return macros

# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------

def check_counts(design, module, netlist):
    placed = Counter(component["master"] for component in design["components"])
    problems = []
    if design["name"] != module:
        problems.append(f"DEF of {design['name']}, netlist of {module}")
    for master in LOGIC:
        if placed[master] != netlist[master]:
            problems.append(f"{master} {placed[master]} in the DEF, "
                            f"{netlist[master]} in the netlist")
    problems += [f"{master} in the DEF" for master in sorted(set(placed) - set(LOGIC + PHYSICAL))]
    problems += [f"{master} in the netlist" for master in sorted(set(netlist) - set(LOGIC))]
    summary = ", ".join(f"{master} {netlist[master]}" for master in LOGIC)
    return problems, summary + " as in the netlist"


def check_rows(design):
    units = design["units"]
    members = {row["name"]: [] for row in design["rows"]}
    problems = []
    for component in design["components"]:
        if component["place"] is None:
            problems.append(f"{component['name']} is not placed")
            continue
        x, y, _ = component["place"]
        row = next((row for row in design["rows"] if row["y"] == y and row["x"] <= x < row["end"]),
                   None)
        if row is None:
            problems.append(f"{component['name']} at ({um(x, units)}, {um(y, units)}) in no row")
        else:
            members[row["name"]].append((x, component["master"], component["name"]))

    for row in design["rows"]:
        cells = sorted(members[row["name"]])
        if not cells:
            problems.append(f"{row['name']} holds no cell")
            continue
        for side, cell, others in (("starts", cells[0], cells[1:]),
                                   ("ends", cells[-1], cells[:-1])):
            x, master, name = cell
            if any(other[0] == x for other in others):
                problems.append(f"{row['name']} {side} with two cells at x {um(x, units)}")
            elif master != TAP:
                problems.append(f"{row['name']} ({row['orient']}) {side} with {master} {name} "
                                f"at x {um(x, units)}")
    return problems, f"{len(design['rows'])} rows start and end with {TAP}"


def distance(value, pitch):
    """Signed distance of value from the nearest multiple of pitch."""
    rest = value % pitch
    return rest - pitch if 2 * rest > pitch else rest


def check_pitch(design):
    units = design["units"]

    def scaled(nm):
        return nm * units // 1000

    columns, tracks = scaled(COLUMN_PITCH), scaled(TRACK_PITCH)
    die_x, die_y = design["die"]
    problems = []
    for row in design["rows"]:
        off_x, off_y = distance(row["x"] - die_x, columns), distance(row["y"] - die_y, tracks)
        if off_x or off_y:
            problems.append(f"{row['name']} origin ({um(row['x'], units)}, {um(row['y'], units)}) "
                            f"off by {um(off_x, units)} in x and {um(off_y, units)} in y")
        if row["step"] != columns:
            problems.append(f"{row['name']} steps {um(row['step'], units)} um")

    wanted = {"X": (columns, scaled(COLUMN_OFFSET), die_x),
              "Y": (tracks, scaled(TRACK_OFFSET), die_y)}
    for layer in GRID_LAYERS:
        for axis, (pitch, offset, origin) in wanted.items():
            found = [track for track in design["tracks"]
                     if track["layer"] == layer and track["axis"] == axis]
            if not found:
                problems.append(f"no {layer} {axis} tracks")
            for track in found:
                off = distance(track["start"] - origin - offset, pitch)
                if track["step"] != pitch or off:
                    problems.append(f"{layer} {axis} tracks step {um(track['step'], units)} "
                                    f"off by {um(off, units)}")
    return problems, (f"{len(design['rows'])} row origins on {um(COLUMN_PITCH)} by "
                  f"{um(TRACK_PITCH)} um, {GRID_LAYERS[0]} to {GRID_LAYERS[-1]} tracks on the grid")


def covers(low, high, offset, pitch):
    """Whether low..high holds offset + k * pitch for a whole k."""
    first = offset - ((offset - low) // pitch) * pitch
    return first <= high


def check_pins(macros):
    problems, judged = [], 0
    for macro in macros:
        width, height = macro["size"]
        flips = {"N":  lambda x1, x2, y1, y2: (x1, x2, y1, y2),
                 "FN": lambda x1, x2, y1, y2: (width - x2, width - x1, y1, y2),
                 "FS": lambda x1, x2, y1, y2: (x1, x2, height - y2, height - y1),
                 "S":  lambda x1, x2, y1, y2: (width - x2, width - x1, height - y2, height - y1)}
        for pin in macro["pins"]:
            if pin["name"] in SUPPLIES or pin["use"] in ("POWER", "GROUND"):
                continue
            judged += 1
            if not pin["rects"]:
                problems.append(f"{macro['name']}.{pin['name']} has no Metal1")
                continue
            missed = []
            for orient, flip in flips.items():
                inside = [(max(x1, 0), min(x2, width), max(y1, 0), min(y2, height))
                          for x1, x2, y1, y2 in (flip(*rect) for rect in pin["rects"])]
                if not any(covers(x1, x2, COLUMN_OFFSET, COLUMN_PITCH) and
                           covers(y1, y2, TRACK_OFFSET, TRACK_PITCH)
                           for x1, x2, y1, y2 in inside):
                    missed.append(orient)
            if missed:
                problems.append(f"{macro['name']}.{pin['name']} off the grid in {' '.join(missed)}")
    if not judged:
        problems.append("no signal pin in the LEF")
    return problems, f"{judged} signal pins on a column and a track in N, FN, FS and S"

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def judge(arguments):
    layout = arguments.layout
    if layout.endswith(".odb"):
        if not arguments.work:
            raise InputError(f"{layout}: an .odb needs --work for its DEF")
        layout = dump_def(layout, arguments.work)
    design = read_def(layout)
    module, netlist = read_netlist(arguments.netlist)
    macros = read_lef(arguments.lef)

    items = [("counts",   check_counts(design, module, netlist)),
             ("row_ends", check_rows(design)),
             ("pitch",    check_pitch(design)),
             ("pins",     check_pins(macros))]
    failed = []
    for name, (problems, summary) in items:
        if problems:
            print(f"{name:<9} FAIL  {listed(problems)}")
            failed.append(name)
        else:
            print(f"{name:<9} pass  {summary}")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Check the structure of the routed block.")
    parser.add_argument("layout", help="6_final.odb, or DEF text")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "block", "chain.v"))
    parser.add_argument("--lef", default=os.path.join(ROOT, "build", "lef", "crest7.lef"))
    parser.add_argument("--work", help="folder for the DEF written from an .odb")
    arguments = parser.parse_args()

    try:
        failed = judge(arguments)
    except InputError as error:
        print(f"error: {error}")
        print("block_check: FAIL, input not readable")
        return 2
    # Any other fault of the check also stops it with exit 2, never with a pass.
    except Exception as error:
        traceback.print_exc()
        print(f"error: the check stopped on {type(error).__name__}: {error}")
        print("block_check: FAIL, not judged")
        return 2

    if failed:
        print(f"block_check: FAIL ({', '.join(failed)})")
        return 1
    print("block_check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
