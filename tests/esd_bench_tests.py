# ------------------------------------------------------------------------------
# esd_bench_tests.py    ESD benches against gmin and single devices
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import leakage_tests

TESTS       = os.path.dirname(os.path.abspath(__file__))
ROOT        = os.path.dirname(TESTS)
LEAKAGE     = os.path.join(ROOT, "benches", "esd", "leakage.py")
CAPACITANCE = os.path.join(ROOT, "benches", "esd", "capacitance.sp")
RUN_DECK    = os.path.join(ROOT, "benches", "esd", "run_deck.py")
RUNS        = os.path.join(ROOT, "build", "esd_bench", "tests")
KIT         = "ihp-sg13g2"

# ESD_BENCH_CONFIG names another configuration to extract from, and
# ESD_BENCH_NETLISTS a folder of CELL.spice files to use without extraction.
CONFIG   = os.environ.get("ESD_BENCH_CONFIG", "signoff/esd.toml")
NETLISTS = os.environ.get("ESD_BENCH_NETLISTS", "")

STRUCTURES = ["DN_NORMAL", "DP_NORMAL", "DN_POLY_STI", "DP_POLY_STI"]
PAD_DIODES = ["sg13g2_DCNDiode", "sg13g2_DCPDiode"]
CELLS      = STRUCTURES + PAD_DIODES
GATED      = ["DN_POLY_STI", "DP_POLY_STI"]

SECTIONS    = {"cornerMOSlv.lib": "mos_tt", "cornerDIO.lib": "dio_tt"}
TEMPERATURE = 25
SUPPLY      = 1.20
SEED        = 1

GMIN        = 1e-18
GMIN_LOWER  = 1e-19
GMIN_HIGHER = 1e-12
GMIN_MOVE   = 0.01

# Bench and single devices share models and bias, so they agree to 1e-6. A
# bench that lost one of two gates would be 30% low.
DEVICE_TOLERANCE = 0.005

# The drawn sum stands within 1% of the bench on the diode-only cells, and the
# model's own terms within 3% on the gated ones. 25% still refuses half or
# twice the capacitance.
HAND_TOLERANCE = 0.25
BIAS           = 1.2

JUNCTIONS = {"dantenna": "n", "dpantenna": "p"}
GATES     = re.compile(r"sg13_lv_([np])mos", re.I)
ROLES     = {"a": "anode", "anode": "anode", "k": "cathode", "cathode": "cathode",
             "g": "gate", "guard": "guard"}
PADS      = {"n": "cathode", "p": "anode"}
LEVELS    = {
    "n": {"anode": 0, "cathode": 1, "gate": 0, "guard": 0},
    "p": {"anode": 0, "cathode": 1, "gate": 1, "guard": 0},
}

EPSILON_0    = 8.8541878128e-12
SCALES       = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOST_DEVICES = 16


# one refusal for both benches' tests, since they share the ngspice runner
Refusal = leakage_tests.Refusal

# ------------------------------------------------------------------------------
# Netlists and models
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise Refusal(f"'{text}' is not a number")
    return float(match[1]) * SCALES.get(match[2] or "", 1)


def cards(path):
    if not os.path.isfile(path):
        raise Refusal(f"netlist {path} is missing")
    joined = []
    with open(path, errors="replace") as handle:
        for line in handle:
            text = line.strip()
            if not text or text[0] == "*":
                continue
            if text[0] == "+" and joined:
                joined[-1] += " " + text[1:]
            else:
                joined.append(text)
    return joined


def subcircuit(path, name):
    """Ports and element cards of one .subckt in a file."""
    inside, ports, body = False, [], []
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    raise Refusal(f"{path} holds no .subckt {name}")


class Structure:
    """The devices of one cell's netlist, by role, with its pad."""

    def __init__(self, path, name):
        self.name = name
        self.ports, body = subcircuit(path, name)
        roles = {port: ROLES.get(port.lower()) for port in self.ports}
        if None in roles.values():
            raise Refusal(f"{name}: a port of {' '.join(self.ports)} has no known role")
        self.junctions, self.gates, self.capacitors, self.resistors = [], [], [], []
        for words in body:
            plain = [word for word in words if "=" not in word]
            parameters = [word for word in words if "=" in word]
            letter = words[0][0].lower()
            if letter == "x" and plain[-1].lower() in JUNCTIONS:
                self.junctions.append((plain[1:-1], plain[-1], parameters))
            elif letter == "x" and GATES.fullmatch(plain[-1]):
                self.gates.append((plain[1:-1], plain[-1], parameters))
            elif letter == "c":
                self.capacitors.append((words[1:3], number(words[3])))
            elif letter == "r":
                self.resistors.append(words[1:3])
            else:
                raise Refusal(f"{name}: {words[0]} is no device this check knows")

        kinds = {JUNCTIONS[model.lower()] for _, model, _ in self.junctions}
        if len(kinds) != 1:
            raise Refusal(f"{name}: {len(self.junctions)} junctions of {len(kinds)} types")
        self.kind = kinds.pop()
        self.pad = next((port for port, role in roles.items() if role == PADS[self.kind]), None)
        if self.pad is None:
            raise Refusal(f"{name}: no {PADS[self.kind]} port")
        self.levels = {port: LEVELS[self.kind][role] for port, role in roles.items()}
        if len(self.junctions) + len(self.gates) > MOST_DEVICES:
            raise Refusal(f"{name}: more than {MOST_DEVICES} devices")
        for nodes, model, _ in self.junctions + self.gates:
            if any(node not in self.levels for node in nodes):
                raise Refusal(f"{name}: {model} on a net that is no port")
        if any(self.pad in nodes for nodes in self.resistors):
            raise Refusal(f"{name}: the pad is split by resistors")

    def sense(self):
        """+1 where the figure flows into the pad (N types), -1 where it leaves it."""
        return 1 if self.kind == "n" else -1


def values(parameters):
    found = {}
    for word in parameters:
        key, _, value = word.partition("=")
        found[key.lower()] = number(value)
    return found


def model_file(pdk_root, name):
    return os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models", name)


def diode_models(pdk_root):
    """Zero-bias capacitance of each part of a kit diode, per unit of its area factor."""
    path = model_file(pdk_root, "diodes.lib")
    if not os.path.isfile(path):
        raise Refusal(f"no diode models at {path}")
    with open(path) as handle:
        text = handle.read()
    capacitance = {}
    for model, body in re.findall(r"(?im)^\.model\s+(\w+)\s+d\s*\((.*?)\)", text):
        parameters = {key.lower(): float(value) for key, value
                      in re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", body)}
        capacitance[model.lower()] = parameters.get("cj0", parameters.get("cj", 0.0))
    parts = {}
    for subckt in JUNCTIONS:
        _, body = subcircuit(path, subckt)
        parts[subckt] = {words[-1].split("=")[1].upper(): capacitance[words[3].lower()]
                         for words in body if words[0][0].lower() == "d"}
    return parts


def mos_defaults(pdk_root, model):
    """Parameters on the kit's .subckt line of a MOS, which sizes the junctions it fills in."""
    text = open(model_file(pdk_root, "sg13g2_moslv_mod.lib")).read()
    line = re.search(rf"(?im)^\.subckt\s+{model}\s.*\n((?:\+.*\n)*)", text)
    if not line:
        raise Refusal(f"the kit has no .subckt {model}")
    return {key.lower(): number(value) for key, value in re.findall(r"(\w+)=(\S+)", line[0])}


def mos_card(pdk_root, kind, pre_layout):
    """Overlap, fringe and junction parameters of the thin-oxide card at tt."""
    factors = {}
    corner = open(model_file(pdk_root, "cornerMOSlv.lib")).read()
    section = re.search(r"(?ims)^\.lib\s+mos_tt\s*$(.*?)^\s*\.endl", corner)
    for key, value in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", section[1]):
        factors[key.lower()] = float(value)

    text = open(model_file(pdk_root, "sg13g2_moslv_parm.lib")).read()
    card = re.search(rf"(?ims)^\.model\s+sg13g2_lv_{kind}mos_psp\s+\S+(.*?)(?=^\.model|\Z)", text)[1]
    names = {**factors, "pre_layout": pre_layout, "ng": 1, "rfmode": 0}
    wanted = ["epsroxo", "toxovo", "lov", "cfrw", "cjorbot", "cjorsti", "cjorgat", "swjuncap"]
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", card):
        if key.lower() in wanted:
            expression = value.strip("'")
            if not re.fullmatch(r"[\w.+\-*/() ]+", expression):
                raise Refusal(f"{key} = {value} is not plain arithmetic")
            found[key.lower()] = eval(expression, {"__builtins__": {}}, names)
    if sorted(found) != sorted(wanted):
        raise Refusal(f"the {kind}mos card lacks {set(wanted) - set(found)}")
    if found["swjuncap"] != 3:
        raise Refusal(f"swjuncap is {found['swjuncap']:g}, and the hand sum assumes 3")
    return found

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def header(pdk_root):
    lines = [f".lib {model_file(pdk_root, name)} {section}" for name, section in SECTIONS.items()]
    return lines + [f".option seed={SEED}", f".temp {TEMPERATURE}", f".param vdd={SUPPLY}"]


def printed(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise Refusal(f"{match[1]} is not a number: {match[2]}")
    return found


def cells_file(netlists, work):
    path = os.path.join(work, "cells.spice")
    with open(path, "w") as handle:
        for cell in CELLS:
            if not os.path.isfile(netlists[cell]):
                raise Refusal(f"netlist {netlists[cell]} is missing")
            with open(netlists[cell]) as source:
                handle.write(source.read() + "\n")
    return path


def bench_figures(arguments, netlists, work, pdk_root, gmin=None):
    """What a bench command prints, run as signoff runs it."""
    environment = leakage_tests.prepare(work, pdk_root)
    with open(os.path.join(work, "header.spice"), "w") as handle:
        handle.write("\n".join(header(pdk_root)) + "\n")
    environment.update({"SIGNOFF_NETLIST": cells_file(netlists, work),
                        "SIGNOFF_HEADER": os.path.join(work, "header.spice"), "SIGNOFF_DIR": work})
    if gmin is not None:
        environment["SIGNOFF_GMIN"] = f"{gmin:g}"
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise Refusal(f"{os.path.basename(arguments[0])} failed (exit {result.returncode}): "
                      f"{result.stderr.strip()[-300:]}")
    return printed(result.stdout)


def leakage_figures(netlists, work, pdk_root, gmin=GMIN):
    return bench_figures([LEAKAGE, *CELLS], netlists, work, pdk_root, gmin)


def capacitance_figures(netlists, work, pdk_root):
    return bench_figures([RUN_DECK, CAPACITANCE], netlists, work, pdk_root)


def extract():
    """Netlists of every cell, from signoff extract or from ESD_BENCH_NETLISTS."""
    if NETLISTS:
        return {cell: os.path.join(NETLISTS, cell + ".spice") for cell in CELLS}
    return leakage_tests.extract(RUNS, CONFIG, CELLS)

# ------------------------------------------------------------------------------
# Second sources
# ------------------------------------------------------------------------------

def device_current(structure, device, work, pdk_root, volts=BIAS):
    """pA of one device alone in the bench's bias, in the sense of the bench's figure."""
    nodes, model, parameters = device
    terminals = [f"t{index}" for index in range(len(nodes))]
    lines = [f"{model} alone, tt {TEMPERATURE} C", *header(pdk_root), f".option gmin={GMIN:g}"]
    for terminal, node in zip(terminals, nodes):
        lines.append(f"v{terminal} {terminal} 0 {structure.levels[node] * volts:g}")
    lines.append(f"xdevice {' '.join(terminals)} {model} {' '.join(parameters)}")
    pad = [terminal for terminal, node in zip(terminals, nodes) if node == structure.pad]
    if not pad:
        raise Refusal(f"{structure.name}: a {model} does not touch the pad")

    # a source's current is the current that leaves the device at its terminal
    leaving = " + ".join(f"i(v{terminal})" for terminal in pad)
    lines += [".control", "set num_threads=1", "set numdgt=12", "op",
              f"let current_pa = {-structure.sense()}*1e12*({leaving})", "print current_pa", ".endc", ".end"]
    figures = leakage_tests.run_ngspice("\n".join(lines) + "\n", work, pdk_root)
    if "current_pa" not in figures:
        raise Refusal(f"no current_pa printed in {os.path.relpath(work, ROOT)}")
    return figures["current_pa"]


def device_leakage(structure, work, pdk_root):
    """Junction and gate parts at 1.2 V, each summed over one-device runs."""
    parts = {"junction": 0.0, "channel": 0.0}
    for index, device in enumerate(structure.junctions + structure.gates):
        group = "junction" if device in structure.junctions else "channel"
        parts[group] += device_current(structure, device, os.path.join(work, f"device_{index}"), pdk_root)
    return parts


def drawn(cell):
    """Values of a structure's parameter file, as esd/params.tcl reads them, or None for a kit cell."""
    path = os.path.join(ROOT, "esd", cell + ".tcl")
    if not os.path.isfile(path):
        return None
    result = subprocess.run(["tclsh", os.path.join(ROOT, "esd", "params.tcl"), path],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise Refusal(f"esd/params.tcl refused {cell}: {result.stderr.strip()[-200:]}")
    return dict(line.split(None, 1) for line in result.stdout.splitlines() if line.strip())


def junction_capacitance(diodes, model, area, perimeter, corners=4):
    """F of one kit diode at 0 V, scaled as its subcircuit scales its parts (um2, um, corners)."""
    return sum(diodes[model][key] * factor
               for key, factor in (("DEV_A", area), ("DEV_P", perimeter), ("DEV_C", corners)))


def gate_edge(card, width):
    """F from one diffusion edge to the gate: overlap and outer fringe."""
    return EPSILON_0 * card["epsroxo"] * width * card["lov"] / card["toxovo"] + card["cfrw"] * width / 1e-6


def wiring(structure):
    return sum(farads for (first, second), farads in structure.capacitors
               if (first == structure.pad) != (second == structure.pad))


def hand_capacitance(structure, pdk_root):
    """fF at the pad at 0 V from the drawn junction, the drawn gate edges and the wiring."""
    diodes = diode_models(pdk_root)
    model = next(name for name, kind in JUNCTIONS.items() if kind == structure.kind)
    geometry = drawn(structure.name)
    parts = {"junction": 0.0, "gate": 0.0, "wiring": 1e15 * wiring(structure)}

    if geometry is None:
        for _, own, parameters in structure.junctions:
            size = values(parameters)
            length, width = size["l"] * 1e6, size["w"] * 1e6
            parts["junction"] += 1e15 * junction_capacitance(diodes, own.lower(), length * width,
                                                             2 * (length + width))
        return parts

    parts["junction"] = 1e15 * junction_capacitance(diodes, model, float(geometry["area"]),
                                                    float(geometry["perimeter"]))

    # One dummy gate runs along each long side with one diffusion edge. Its
    # G is held at the body, so no channel forms and the W x L x Cox under it
    # ends on the body, an AC ground like G, not on the pad.
    if geometry["family"].strip() == "poly_sti":
        card = mos_card(pdk_root, structure.kind, 0)
        parts["gate"] = 2e15 * gate_edge(card, float(geometry["length"]) * 1e-6)
    return parts


def model_capacitance(structure, pdk_root):
    """fF at the pad at 0 V from the model's own terms for the extracted devices."""
    diodes = diode_models(pdk_root)
    parts = {"junction": 0.0, "gate": 0.0, "wiring": 1e15 * wiring(structure)}
    for _, model, parameters in structure.junctions:
        size = values(parameters)
        length, width = size.get("l", 0.78e-6) * 1e6, size.get("w", 0.78e-6) * 1e6
        parts["junction"] += 1e15 * junction_capacitance(diodes, model.lower(), length * width,
                                                         2 * (length + width))

    # Each terminal on the pad adds a gate edge and its own junction.
    for nodes, model, parameters in structure.gates:
        size = values(parameters)
        drain, gate, source, body = nodes
        if structure.pad in (gate, body):
            raise Refusal(f"{structure.name}: a gate or body on the pad is outside the hand sum")
        card = mos_card(pdk_root, GATES.fullmatch(model)[1].lower(), size.get("pre_layout", 1))
        width = size["w"]

        # An as of 0 makes the kit's subcircuit size both junctions itself, and
        # Magic writes that for the second dummy gate of a POLY_STI strip.
        if size.get("as", 0) <= 1e-50:
            defaults = mos_defaults(pdk_root, model)
            if size.get("ng", 1) != 1:
                raise Refusal(f"{structure.name}: a {model} of {size['ng']:g} fingers and no as")
            finger = max(width, defaults["wmin"])
            size.update({"ad": finger * defaults["z1"], "as": finger * defaults["z1"],
                         "pd": 2 * (finger + defaults["z1"]), "ps": 2 * (finger + defaults["z1"])})
        for area, perimeter, node in ((size.get("ad", 0), size.get("pd", 0), drain),
                                      (size.get("as", 0), size.get("ps", 0), source)):
            if node == structure.pad:
                junction = (card["cjorbot"] * area + card["cjorsti"] * max(perimeter - width, 0)
                            + card["cjorgat"] * width)
                parts["gate"] += 1e15 * (gate_edge(card, width) + junction)
    return parts

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(name, bench, hand, tolerance, unit):
    if bench is None:
        return f"the bench printed no {name}"
    if not (bench > 0 and hand > 0) or math.isnan(bench):
        return f"{name}: bench {bench:.4g} {unit}, second source {hand:.4g} {unit}, both must be positive"
    if abs(bench - hand) > tolerance * hand:
        return (f"{name}: bench {bench:.4g} {unit} against {hand:.4g} {unit}, "
                f"{100 * (bench / hand - 1):+.2f}% (at most {100 * tolerance:g}%)")
    return None


def moved(base, other, names):
    """Each named figure's relative move from base to other."""
    shifts = {}
    for name in names:
        if name not in base or name not in other:
            raise Refusal(f"the leakage bench printed no {name}")
        if base[name] <= 0:
            raise Refusal(f"{name} is {base[name]:.4g} pA, not above 0")
        shifts[name] = other[name] / base[name] - 1
    return shifts


def leakage_names():
    return [f"{cell}_{tag}_pa".lower() for cell in CELLS for tag in ("1v2", "3v3")]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def tests(folder):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    extracted, leakage_runs, capacitance_runs = {}, {}, {}

    def netlists():
        if not extracted:
            extracted.update(extract())
        return dict(extracted)

    def leakage(gmin=GMIN):
        if gmin not in leakage_runs:
            work = os.path.join(RUNS, f"leakage_gmin_{gmin:g}")
            leakage_runs[gmin] = leakage_figures(netlists(), work, pdk_root, gmin)
        return leakage_runs[gmin]

    def capacitance():
        if not capacitance_runs:
            capacitance_runs.update(capacitance_figures(netlists(), os.path.join(RUNS, "capacitance"),
                                                        pdk_root))
        return capacitance_runs

    def guarded(test):
        def run():
            try:
                return test()
            except Refusal as error:
                return str(error)
        return run

    # gmin
    def gmin_lower(cell):
        names = [name for name in leakage_names() if name.startswith(cell.lower() + "_")]
        shifts = moved(leakage(), leakage(GMIN_LOWER), names)
        over = {name: shift for name, shift in shifts.items() if abs(shift) >= GMIN_MOVE}
        if over:
            worst = max(over, key=lambda name: abs(over[name]))
            return (f"{len(over)} figures move by {100 * GMIN_MOVE:g}% or more at gmin {GMIN_LOWER:g}, "
                    f"worst {worst} by {100 * over[worst]:+.2f}% "
                    f"({leakage()[worst]:.4g} to {leakage(GMIN_LOWER)[worst]:.4g} pA)")
        return None

    def gmin_bites():
        shifts = moved(leakage(), leakage(GMIN_HIGHER), leakage_names())
        if not any(abs(shift) > GMIN_MOVE for shift in shifts.values()):
            return f"no figure moves by over {100 * GMIN_MOVE:g}% at gmin {GMIN_HIGHER:g}"
        return None

    # leakage of the gated structures against single devices
    def leakage_source(cell, bench_netlists=None):
        def test():
            structure = Structure(netlists()[cell], cell)
            parts = device_leakage(structure, os.path.join(RUNS, f"devices_{cell}"), pdk_root)
            if bench_netlists is None:
                bench = leakage()
            else:
                bench = leakage_figures({**netlists(), **bench_netlists()},
                                        os.path.join(RUNS, f"planted_{cell}"), pdk_root)
            stem = f"{cell}_1v2".lower()
            for name, value in ((f"{stem}_pa", parts["junction"] + parts["channel"]),
                                (f"{stem}_junction_pa", parts["junction"]),
                                (f"{stem}_channel_pa", parts["channel"])):
                reason = judge(name, bench.get(name), value, DEVICE_TOLERANCE, "pA")
                if reason:
                    return reason
            return None
        return guarded(test)

    # pad capacitance against the drawn structure and the model's own terms
    def capacitance_source(cell, estimate):
        def test():
            parts = estimate(Structure(netlists()[cell], cell), pdk_root)
            name = f"{cell}_0v_ff".lower()
            reason = judge(name, capacitance().get(name), sum(parts.values()), HAND_TOLERANCE, "fF")
            if reason:
                return reason + " (" + ", ".join(f"{key} {value:.1f}" for key, value in parts.items()) + ")"
            return None
        return guarded(test)

    # planted inputs
    def widened(cell):
        def netlist():
            path = os.path.join(folder, "widened", cell + ".spice")
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(netlists()[cell]) as handle:
                text = handle.read()
            first = re.search(r"(?im)^(x\S*\s.*sg13_lv_[np]mos\b.*?\bw=)(\S+)", text)
            if not first:
                raise Refusal(f"{cell} has no gate to widen")
            text = text[:first.start(2)] + f"{2 * number(first[2]):g}" + text[first.end(2):]
            with open(path, "w") as handle:
                handle.write(text)
            return {cell: path}
        return netlist

    def refused(wanted, action):
        def test():
            try:
                reason = action()
            except Refusal as error:
                reason = str(error)
            if not reason:
                return "accepted"
            return None if wanted in reason else f"refused for another reason: {reason}"
        return test

    def bench_on(name, replaced, pdk=pdk_root):
        def action():
            leakage_figures({**netlists(), **replaced()}, os.path.join(RUNS, name), pdk)
        return action

    def planted_device():
        path = os.path.join(folder, "planted", "DN_NORMAL.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(netlists()["DN_NORMAL"]) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(re.sub(r"(?im)^\.ends", "D9 A K dsub\n.ends", text, count=1))
        return {"DN_NORMAL": path}

    def judged(wanted, *cases):
        def test():
            for bench, hand in cases:
                reason = judge("figure", bench, hand, HAND_TOLERANCE, "fF")
                if bool(reason) != (wanted == "refused"):
                    return f"{bench} against {hand}: expected {wanted}, got {reason or 'a pass'}"
            return None
        return test

    found = [(f"esd_gmin_lower_{cell}", guarded(lambda cell=cell: gmin_lower(cell))) for cell in CELLS]
    found += [("esd_gmin_bites", guarded(gmin_bites))]
    found += [(f"esd_leakage_second_source_{cell}", leakage_source(cell)) for cell in GATED]
    found += [(f"esd_capacitance_second_source_{cell}", capacitance_source(cell, hand_capacitance))
              for cell in CELLS]
    found += [(f"esd_capacitance_model_terms_{cell}", capacitance_source(cell, model_capacitance))
              for cell in GATED]
    found += [
        ("esd_leakage_second_source_bites", refused(
            "_1v2", lambda: leakage_source("DN_POLY_STI", widened("DN_POLY_STI"))())),
        ("esd_hand_capacitance_factor_of_two", judged(
            "refused", (200.0, 100.0), (50.0, 100.0), (100.0, 200.0), (100.0, 50.0),
            (-100.0, 100.0), (float("nan"), 100.0))),
        ("esd_hand_capacitance_inside", judged(
            "passed", (100.0 * (1 + 0.9 * HAND_TOLERANCE), 100.0),
            (100.0 * (1 - 0.9 * HAND_TOLERANCE), 100.0))),
        ("esd_leakage_unknown_device", refused(
            "neither a junction nor a gate", bench_on("planted_device", planted_device))),
        ("esd_netlist_missing", refused("is missing", bench_on(
            "missing", lambda: {"DN_NORMAL": os.path.join(folder, "absent.spice")}))),
        ("esd_nokit", refused("no ngspice set-up", bench_on(
            "nokit", dict, pdk=os.path.join(folder, "nokit")))),
    ]
    return found
