# ------------------------------------------------------------------------------
# leakage_tests.py    Leakage bench against single extracted devices
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

TESTS  = os.path.dirname(os.path.abspath(__file__))
ROOT   = os.path.dirname(TESTS)
DECK   = os.path.join(ROOT, "benches", "leakage", "leakage.sp")
CONFIG = "signoff/crest7.toml"
RUNS   = os.path.join(ROOT, "build", "leakage", "tests")
KIT    = "ihp-sg13g2"
CELLS  = ["INV_X1", "BUF_X2", "TIEL", "sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_tielo"]

# tt at 125 C, a point that signoff's arcs check never simulates
SECTION     = "mos_tt"
SUPPLY      = 1.20
TEMPERATURE = 125

# Bench and devices share every bias and agree within 0.01%. The tolerance
# still refuses an A-high figure without the input source, 1.3% low here.
TOLERANCE = 0.005

# INV_X1 nets in each input state, as a share of the supply
STATES = {
    "a0": {"A": 0, "Y": 1, "VDD": 1, "VSS": 0},
    "a1": {"A": 1, "Y": 0, "VDD": 1, "VSS": 0},
}
TERMINALS = ["drain", "gate", "source", "bulk"]


class Refusal(Exception):
    pass

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def header(pdk_root, netlists):
    models = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    lines = [f".lib {models} {SECTION}", f".temp {TEMPERATURE}", f".param vdd={SUPPLY}"]
    return lines + [f".include {path}" for path in netlists]


def prepare(work, pdk_root):
    """An empty run folder with the kit's .spiceinit, and the run's environment."""
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    spiceinit = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise Refusal(f"no ngspice set-up of {KIT} under {pdk_root}")
    shutil.copy(spiceinit, work)
    return {**os.environ, "PDK_ROOT": pdk_root, "PDK": KIT, "OMP_NUM_THREADS": "1"}


def run_ngspice(text, work, pdk_root):
    """Figures that one batch run printed as 'name = number'."""
    environment = prepare(work, pdk_root)
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(text)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(log)

    place = os.path.relpath(work, ROOT)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        raise Refusal(f"ngspice failed in {place} (exit {result.returncode}): "
                      f"{'; '.join(errors[:2]) or 'no error line'}")

    # Refuse an op that needed stepping, because its transient fall-back gave
    # figures 10,000 times too high at ss and -40 C.
    if "stepping" in log or "Transient op" in log:
        raise Refusal(f"no direct operating point in {place}")

    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Refusal(f"{match.group(1)} is not a number in {place}: {match.group(2)}")
    return figures

# ------------------------------------------------------------------------------
# Bench and devices
# ------------------------------------------------------------------------------

def extract(runs=RUNS, config=CONFIG, cells=CELLS):
    """Netlists written by signoff extract into a folder of their own."""
    work = os.path.join(runs, "extract")
    shutil.rmtree(work, ignore_errors=True)
    result = subprocess.run(["signoff", "extract", "-j", "1", "--to", os.path.join(work, "netlists"),
                             "--out", os.path.join(work, "log"), config, *cells],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise Refusal(f"signoff extract exit {result.returncode}: "
                      f"{(result.stdout + result.stderr).strip()[-300:]}")
    return {cell: os.path.join(work, "netlists", cell + ".spice") for cell in cells}


def bench_figures(deck_text, netlists, work, pdk_root):
    for path in netlists.values():
        if not os.path.isfile(path):
            raise Refusal(f"netlist {path} is missing")
    lines = deck_text.splitlines()
    text = "\n".join(lines[:1] + header(pdk_root, netlists.values()) + lines[1:]) + "\n"
    return run_ngspice(text, work, pdk_root)


def inverter_devices(netlist, cell="INV_X1"):
    """The NMOS and PMOS lines of an inverter, as (terminals, model, parameters)."""
    if not os.path.isfile(netlist):
        raise Refusal(f"netlist {netlist} is missing")
    devices, inside = [], False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and len(words) > 5 and words[0][0] in "Xx":
                devices.append((words[1:5], words[5], words[6:]))

    models = sorted(model for _, model, _ in devices)
    if models != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise Refusal(f"{cell} in {netlist} holds {' '.join(models) or 'no device'}, "
                      f"not one sg13_lv_nmos and one sg13_lv_pmos")
    return devices


def device_power(device, levels, work, pdk_root):
    """Power in pW drawn by one device from its own sources, one per terminal."""
    nets, model, parameters = device
    lines = [f"{model} alone, {SECTION} {SUPPLY} V {TEMPERATURE} C", *header(pdk_root, [])]
    for terminal, net in zip(TERMINALS, nets):
        if net not in levels:
            raise Refusal(f"net {net} of {model} has no level in the state")
        lines.append(f"v{terminal} {terminal} 0 {levels[net] * SUPPLY}")
    lines.append(f"xdevice {' '.join(TERMINALS)} {model} {' '.join(parameters)}")

    power = " + ".join(f"v({terminal})*i(v{terminal})" for terminal in TERMINALS)
    lines += [".control", "set num_threads=1", "op", f"let power = -1e12*({power})",
              'echo "power_pw = $&power"', ".endc", ".end"]
    figures = run_ngspice("\n".join(lines) + "\n", work, pdk_root)
    if "power_pw" not in figures:
        raise Refusal(f"no power_pw printed in {os.path.relpath(work, ROOT)}")
    return figures["power_pw"]


def device_figures(netlist, work, pdk_root):
    """INV_X1 state powers and their mean, summed over single devices."""
    devices = inverter_devices(netlist)
    figures = {}
    for state, levels in STATES.items():
        figures[f"INV_X1_{state}_pw"] = sum(
            device_power(device, levels, os.path.join(work, f"{state}_{device[1]}"), pdk_root)
            for device in devices)
    figures["INV_X1_pw"] = mean(figures.values())
    return figures


def mean(values):
    values = list(values)
    if not values:
        raise Refusal("no state to take the mean of")
    return sum(values) / len(values)

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(name, bench, devices, tolerance=TOLERANCE):
    if bench is None:
        return f"the bench printed no {name}"
    if not (bench > 0 and devices > 0):
        return f"{name}: bench {bench:.4g} pW, devices {devices:.4g} pW, both must be positive"
    if abs(bench - devices) > tolerance * devices:
        return (f"{name}: bench {bench:.4g} pW against {devices:.4g} pW from the devices, "
                f"{100 * (bench / devices - 1):+.2f}% (at most {100 * tolerance:g}%)")
    return None


def compare(bench, devices):
    """The first figure where bench and devices part, or None."""
    for name, value in devices.items():
        reason = judge(name, bench.get(name), value)
        if reason:
            return reason
    return None


def second_source(deck_text, netlists, work, pdk_root):
    bench = bench_figures(deck_text, netlists, os.path.join(work, "bench"), pdk_root)
    devices = device_figures(netlists["INV_X1"], os.path.join(work, "devices"), pdk_root)
    return bench, devices

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def tests(folder):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(DECK) as handle:
        deck_text = handle.read()
    extracted = {}

    def netlists():
        if not extracted:
            extracted.update(extract())
        return dict(extracted)

    def run(name, deck=deck_text, pdk=pdk_root, **replaced):
        work = os.path.join(RUNS, name)
        bench, devices = second_source(deck, {**netlists(), **replaced}, work, pdk)
        return compare(bench, devices)

    def refused(name, wanted, **arguments):
        def test():
            try:
                reason = run(name, **arguments)
            except Refusal as error:
                reason = str(error)
            if not reason:
                return "accepted"
            return None if wanted in reason else f"refused for another reason: {reason}"
        return test

    def judged(wanted, *cases):
        def test():
            for bench, devices in cases:
                reason = compare(bench, devices)
                if bool(reason) != (wanted == "refused"):
                    return f"{bench} against {devices}: expected {wanted}, got {reason or 'a pass'}"
            return None
        return test

    # planted inputs
    def garbled():
        path = os.path.join(folder, "garbled", "INV_X1.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(netlists()["INV_X1"]) as handle:
            kept = [line for line in handle if "sg13_lv_pmos" not in line]
        with open(path, "w") as handle:
            handle.writelines(kept)
        return path

    def garbled_test():
        return refused("garbled", "not one sg13_lv_nmos and one sg13_lv_pmos",
                       INV_X1=garbled())()

    unmeasured = "\n".join(line for line in deck_text.splitlines()
                           if "INV_X1_a1_pw" not in line) + "\n"
    broken = deck_text.replace("\n.endc", "\nlet broken = v(no_such_net)\n.endc")
    no_direct = deck_text.replace("\n.control", "\n.option noopiter gminsteps=0 srcsteps=0\n"
                                  ".control")

    def mean_test():
        if not mean([40.0, 80.0]) == mean([80.0, 40.0]) == 60.0:
            return "the mean of 40 and 80 is not 60 in both orders"
        try:
            mean([])
        except Refusal:
            return None
        return "a mean of no state was accepted"

    just_over  = 100 * (1 + TOLERANCE) * 1.001
    just_under = 100 * (1 - TOLERANCE) * 0.999
    within     = 100 * (1 + 0.9 * TOLERANCE)
    good       = {"INV_X1_a0_pw": 50.0, "INV_X1_a1_pw": 70.0, "INV_X1_pw": 60.0}

    return [
        ("leakage_second_source", lambda: run("second_source")),
        ("leakage_judge_past_limit", judged(
            "refused", ({"INV_X1_pw": just_over}, {"INV_X1_pw": 100.0}),
            ({"INV_X1_pw": just_under}, {"INV_X1_pw": 100.0}),
            ({"INV_X1_pw": 100.0}, {"INV_X1_pw": just_over}),
            ({"INV_X1_pw": 200.0}, {"INV_X1_pw": 100.0}),
            ({"INV_X1_pw": 100.0}, {"INV_X1_pw": 200.0}))),
        ("leakage_judge_inside_limit", judged(
            "passed", ({"INV_X1_pw": within}, {"INV_X1_pw": 100.0}),
            ({"INV_X1_pw": 100.0}, {"INV_X1_pw": within}))),
        ("leakage_judge_negative", judged(
            "refused", ({"INV_X1_pw": -100.0}, {"INV_X1_pw": -100.0}),
            ({"INV_X1_pw": -100.0}, {"INV_X1_pw": 100.0}),
            ({"INV_X1_pw": float("nan")}, {"INV_X1_pw": 100.0}))),
        ("leakage_judge_each_figure", judged(
            "refused", ({**good, "INV_X1_a0_pw": 60.0}, good),
            ({**good, "INV_X1_a1_pw": 60.0}, good),
            ({**good, "INV_X1_pw": 70.0}, good),
            ({key: value for key, value in good.items() if key != "INV_X1_a1_pw"}, good))),
        ("leakage_mean", mean_test),
        ("leakage_netlist_missing", refused("missing", "is missing",
                                            INV_X1=os.path.join(folder, "absent.spice"))),
        ("leakage_netlist_garbled", garbled_test),
        ("leakage_nokit", refused("nokit", "no ngspice set-up",
                                  pdk=os.path.join(folder, "nokit"))),
        ("leakage_ngspice_error", refused("ngspice_error", "ngspice failed", deck=broken)),
        ("leakage_measure_missing", refused("measure_missing", "printed no INV_X1_a1_pw",
                                            deck=unmeasured)),
        ("leakage_no_direct_op", refused("no_direct_op", "no direct operating point",
                                         deck=no_direct)),
    ]
