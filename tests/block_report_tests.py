# ------------------------------------------------------------------------------
# block_report_tests.py    flow run report, log readers and comparison
# ------------------------------------------------------------------------------

import glob
import os
import re
import subprocess
import sys

TESTS   = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(TESTS)
CASES   = os.path.join(TESTS, "cases", "block_report")
REPORT  = os.path.join(ROOT, "scripts", "block_report.py")
RUN     = os.path.join(ROOT, "build", "block", "flow")
NETLIST = os.path.join(ROOT, "block", "chain.v")
LEF_DIR = os.path.join(ROOT, "lef")
TAPCELL = os.path.join(ROOT, "platform", "crest7", "tapcell.tcl")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import block_report
from block_report import ReportError

RUN_LOGS    = os.path.join(RUN, "logs", "crest7", "chain", "base")
RUN_RESULTS = os.path.join(RUN, "results", "crest7", "chain", "base")

# OpenROAD prints the design area and the utilisation rounded to whole numbers.
AREA_TOLERANCE        = 1.0
UTILISATION_TOLERANCE = 1.0
CORE_TOLERANCE        = 0.01


def case(name):
    with open(os.path.join(CASES, name + ".txt")) as handle:
        return handle.read()


def read(path):
    with open(path) as handle:
        return handle.read()

# ------------------------------------------------------------------------------
# Log readers on log excerpts
# ------------------------------------------------------------------------------

def expect_value(reader, name, wanted):
    def test():
        try:
            value = reader(case(name), name + ".txt")
        except ReportError as error:
            return f"refused: {error}"
        return None if value == wanted else f"read {value}, expected {wanted}"
    return test


def expect_refusal(reader, name, wanted):
    def test():
        try:
            value = reader(case(name), name + ".txt")
        except ReportError as error:
            return None if wanted in str(error) else f"refused for another reason: {error}"
        return f"accepted, read {value}"
    return test


def route(first, final, wirelength):
    return {"violations_first": first, "violations_final": final, "wirelength": wirelength}


def reader_tests():
    elapsed, area, routed = (block_report.elapsed_seconds, block_report.design_area,
                             block_report.route_figures)
    return [
        ("block_report_elapsed", expect_value(elapsed, "step_elapsed", 0.67)),
        ("block_report_elapsed_hours", expect_value(elapsed, "step_elapsed_hours", 3723.0)),
        ("block_report_elapsed_missing", expect_refusal(elapsed, "step_no_elapsed",
                                                        "no 'Elapsed time' line")),
        ("block_report_step_failed", expect_refusal(elapsed, "step_failed",
                                                    "the step failed")),
        ("block_report_area", expect_value(area, "report_area", (6350.0, 63.0))),
        ("block_report_area_garbled", expect_refusal(area, "report_area_garbled",
                                                     "cannot read")),
        ("block_report_area_missing", expect_refusal(area, "report_no_area",
                                                     "0 'Design area' lines")),
        ("block_report_route_falling", expect_value(routed, "route_clean", route(11, 0, 4870.0))),
        ("block_report_route_rising", expect_value(routed, "route_rising", route(2, 4, 4870.0))),
        ("block_report_route_garbled", expect_refusal(routed, "route_garbled", "cannot read")),
        ("block_report_route_cut", expect_refusal(routed, "route_cut",
                                                  "0th optimization iteration gave no")),
        ("block_report_route_no_zeroth", expect_refusal(routed, "route_no_zeroth",
                                                        "no 'Start 0th optimization")),
        ("block_report_route_unfinished", expect_refusal(routed, "route_unfinished",
                                                         "no 'Complete detail routing'")),
    ]

# ------------------------------------------------------------------------------
# Command line on the project's run and planted copies of it
# ------------------------------------------------------------------------------

def run_report(*arguments):
    result = subprocess.run([sys.executable, REPORT, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def missing_run():
    if not os.path.isfile(os.path.join(RUN_RESULTS, "6_final.odb")):
        return f"no routed block in {os.path.relpath(RUN, ROOT)}; run make"
    return None


def expect_cli_refusal(wanted, *arguments):
    code, stdout, stderr = run_report(*arguments)
    if code == 0:
        return f"exit 0: {stdout.strip()[-200:]}"
    if wanted not in stderr:
        return f"message lacks '{wanted}': {stderr.strip()[-300:]}"
    if "Quantity" in stdout:
        return "a table was printed as well"
    return None


def planted_run(folder, name, replaced=None, dropped=()):
    """A run folder linked to the project's run, with step logs replaced or files left out."""
    work = os.path.join(folder, name)
    for source in (RUN_LOGS, RUN_RESULTS):
        target = os.path.join(work, os.path.relpath(source, RUN))
        os.makedirs(target)
        for entry in os.listdir(source):
            if entry not in dropped:
                os.symlink(os.path.join(source, entry), os.path.join(target, entry))
    for entry, text in (replaced or {}).items():
        path = os.path.join(work, os.path.relpath(RUN_LOGS, RUN), entry)
        os.remove(path)
        with open(path, "w") as handle:
            handle.write(text)
    return work


def cli_tests(folder):
    def planted(name, wanted, **arguments):
        def test():
            reason = missing_run()
            if reason:
                return reason
            return expect_cli_refusal(wanted, planted_run(folder, name, **arguments))
        return test

    def garbled_route():
        text = read(os.path.join(RUN_LOGS, "5_2_route.log"))
        return {"5_2_route.log": re.sub(r"Number of violations = \d+\.",
                                        "Number of violations = 1l.", text, count=1)}

    def garbled_test():
        reason = missing_run()
        if reason:
            return reason
        return expect_cli_refusal("cannot read", planted_run(folder, "garbled",
                                                             replaced=garbled_route()))

    return [
        ("block_report_no_run_folder", lambda: expect_cli_refusal(
            "no such run folder", os.path.join(folder, "absent"))),
        ("block_report_no_platform_logs", lambda: missing_run() or expect_cli_refusal(
            "no logs of ihp-sg13g2/chain", RUN, "--platform", "ihp-sg13g2")),
        ("block_report_log_missing", planted("log_missing", "3_3_place_gp.log: missing",
                                             dropped=("3_3_place_gp.log",))),
        ("block_report_log_unfinished", planted(
            "log_unfinished", "4_1_cts.log: no 'Elapsed time' line",
            replaced={"4_1_cts.log": case("step_no_elapsed")})),
        ("block_report_log_failed", planted(
            "log_failed", "3_5_place_dp.log: the step failed",
            replaced={"3_5_place_dp.log": case("step_failed")})),
        ("block_report_route_garbled_run", garbled_test),
        ("block_report_odb_missing", planted("odb_missing", "6_final.odb: missing",
                                             dropped=("6_final.odb",))),
    ]

# ------------------------------------------------------------------------------
# Second source: the utilisation worked out by hand
# ------------------------------------------------------------------------------

def table_values(stdout):
    values = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 4 and re.fullmatch(r"-?\d+(\.\d+)?", words[1]):
            values[words[0]] = float(words[1])
    return values


def lef_sizes():
    sizes = {}
    for path in glob.glob(os.path.join(LEF_DIR, "*.lef")):
        macro = None
        for line in read(path).splitlines():
            words = line.split()
            if words[:1] == ["MACRO"]:
                macro = words[1]
            elif macro and words[:1] == ["SIZE"]:
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
    return sizes


def hand_figures():
    """Cell area, core area and cell counts from the netlist, LEF and floorplan logs."""
    counts = {}
    for master in re.findall(r"^\s*(\w+)\s+\w+\s*\(\.", read(NETLIST), re.MULTILINE):
        counts[master] = counts.get(master, 0) + 1

    # tap and end cells, with the masters that the platform's tapcell.tcl names
    script = read(TAPCELL)
    log = read(os.path.join(RUN_LOGS, "2_3_floorplan_tapcell.log"))
    for kind, option in (("tapcells", "-tapcell_master"), ("endcaps", "-endcap_master")):
        inserted = re.findall(rf"Inserted (\d+) {kind}\.", log)
        master = re.findall(rf"{option}\s+(\w+)", script)
        if len(inserted) > 1 or (inserted and len(master) != 1):
            raise ValueError(f"no single count and master of {kind} in the tap log and "
                             f"{os.path.relpath(TAPCELL, ROOT)}")
        if inserted:
            counts[master[0]] = counts.get(master[0], 0) + int(inserted[0])
    if "TAP" not in counts:
        raise ValueError("no TAP inserted according to 2_3_floorplan_tapcell.log")

    sizes = lef_sizes()
    area = sum(count * sizes[master][0] * sizes[master][1] for master, count in counts.items())
    box = re.search(r"Core BBox: \(\s*(\S+)\s+(\S+)\s*\) \(\s*(\S+)\s+(\S+)\s*\)",
                    read(os.path.join(RUN_LOGS, "2_1_floorplan.log")))
    if not box:
        raise ValueError("no Core BBox line in 2_1_floorplan.log")
    x1, y1, x2, y2 = map(float, box.groups())
    return counts, area, (x2 - x1) * (y2 - y1)


def second_source_tests():
    cache = {}

    def figures():
        if not cache:
            code, stdout, stderr = run_report(RUN)
            if code != 0:
                raise ValueError(f"block_report exit {code}: {stderr.strip()[-300:]}")
            cache["reported"] = table_values(stdout)
            cache["hand"] = hand_figures()
        return cache["reported"], cache["hand"]

    def utilisation_test():
        reason = missing_run()
        if reason:
            return reason
        reported, (counts, area, core) = figures()
        utilisation = 100 * area / core
        if abs(reported["design_area"] - area) > AREA_TOLERANCE:
            return f"design area {reported['design_area']:g} um^2, by hand {area:.2f} um^2"
        if abs(reported["utilisation"] - utilisation) > UTILISATION_TOLERANCE:
            return f"utilisation {reported['utilisation']:g}%, by hand {utilisation:.2f}%"
        return None

    def core_test():
        reason = missing_run()
        if reason:
            return reason
        reported, (counts, area, core) = figures()
        if abs(reported["core_area"] - core) > CORE_TOLERANCE:
            return f"core area {reported['core_area']:g} um^2, floorplan log {core:.3f} um^2"
        return None

    def cells_test():
        reason = missing_run()
        if reason:
            return reason
        reported, (counts, area, core) = figures()
        for master, count in sorted(counts.items()):
            if reported.get(f"cells:{master}") != count:
                return (f"{master}: {reported.get(f'cells:{master}')} in the routed block, "
                        f"{count} in chain.v or the tap log")
        return None

    def times_test():
        reason = missing_run()
        if reason:
            return reason
        reported, _ = figures()
        steps = [value for key, value in reported.items() if key.startswith("time:")]
        if len(steps) != len(block_report.STEPS):
            return f"{len(steps)} step times for {len(block_report.STEPS)} steps"
        if abs(sum(steps) - reported["time_total"]) > 0.01 * len(steps):
            return f"step times sum to {sum(steps):.2f} s, total {reported['time_total']:g} s"
        if reported["time_total"] <= 0:
            return "total flow time is not positive"
        return None

    return [
        ("block_report_second_source_utilisation", utilisation_test),
        ("block_report_second_source_core", core_test),
        ("block_report_second_source_cells", cells_test),
        ("block_report_step_times", times_test),
    ]

# ------------------------------------------------------------------------------
# Comparison of saved reports
# ------------------------------------------------------------------------------

CELLS = {"crest7": ("BUF_X2", "INV_X1", "TIEL"),
         "kit":    ("sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_tielo")}


def write_report(path, library, core, final, buffers=512):
    buffer, inverter, tie = CELLS[library]
    rows = [("utilisation", 70, "%"), ("design_area", 6350, "um^2"),
            ("core_area", core, "um^2"), ("wirelength", 4870, "um"),
            ("violations_first", 11, "-"), ("violations_final", final, "-"),
            (f"netlist:{buffer}", 512, "-"), (f"netlist:{inverter}", 544, "-"),
            (f"netlist:{tie}", 32, "-"), (f"cells:{buffer}", buffers, "-"),
            (f"cells:{inverter}", 544, "-"), (f"cells:{tie}", 32, "-"),
            ("time_total", 52.5, "s")]
    with open(path, "w") as handle:
        handle.write("Flow run planted\n\nQuantity  Value  Unit  Source\n")
        for name, value, unit in rows:
            handle.write(f"{name}  {value}  {unit}  planted\n")


def write_manifest(folder, name, runs):
    """runs: (library, target, core area, final violations[, final buffers])"""
    work = os.path.join(folder, "compare", name)
    os.makedirs(work)
    lines = []
    for library, target, core, final, *buffers in runs:
        report = os.path.join(work, f"{library}_{target}.txt")
        write_report(report, library, core, final, *buffers)
        lines.append(f"{library} {target} {report}")
    manifest = os.path.join(work, "runs.txt")
    with open(manifest, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return manifest


def picks(manifest):
    best = block_report.highest_clean(block_report.collect(manifest))
    return {library: run["target"] for library, run in best.items()}


def compare_tests(folder):
    def expect_picks(name, runs, wanted):
        def test():
            for order, listed in (("listed", runs), ("reversed", runs[::-1])):
                got = picks(write_manifest(folder, f"{name}_{order}", listed))
                if got != wanted:
                    return f"{order}: picked {got}, expected {wanted}"
            return None
        return test

    unordered = [("crest7", 80, 7000, 0), ("kit", 70, 11000, 0), ("crest7", 50, 11000, 0),
                 ("kit", 80, 9000, 0), ("crest7", 70, 8000, 0), ("kit", 50, 15000, 0)]
    clean_above = [("crest7", 70, 8000, 0), ("crest7", 75, 7500, 3), ("crest7", 80, 7000, 0),
                   ("kit", 70, 11000, 0), ("kit", 75, 10000, 0), ("kit", 80, 9000, 2)]

    def expect_compare(name, runs, code_wanted, *wanted):
        def test():
            manifest = write_manifest(folder, name, runs)
            code, stdout, stderr = run_report("--compare", manifest)
            output = "\n".join(" ".join(line.split()) for line in (stdout + stderr).splitlines())
            if code != code_wanted:
                return f"exit {code}, expected {code_wanted}: {output[-300:]}"
            for text in wanted:
                if text not in output:
                    return f"output lacks '{text}': {output[-400:]}"
            return None
        return test

    def report_missing():
        manifest = write_manifest(folder, "report_missing", clean_above)
        os.remove(os.path.join(os.path.dirname(manifest), "kit_75.txt"))
        return expect_cli_refusal("kit_75.txt: missing", "--compare", manifest)

    def quantity_missing():
        manifest = write_manifest(folder, "quantity_missing", clean_above)
        path = os.path.join(os.path.dirname(manifest), "crest7_80.txt")
        kept = [line for line in read(path).splitlines(True)
                if not line.startswith("violations_final")]
        with open(path, "w") as handle:
            handle.writelines(kept)
        return expect_cli_refusal("violations_final is missing", "--compare", manifest)

    return [
        ("block_report_pick_out_of_order", expect_picks(
            "out_of_order", unordered, {"crest7": 80, "kit": 80})),
        ("block_report_pick_clean_above_failing", expect_picks(
            "clean_above", clean_above, {"crest7": 80, "kit": 75})),
        ("block_report_compare_ratio", expect_compare(
            "ratio", clean_above, 0, "at these points: 0.700", "70 8000.0 11000.0 0.727",
            "80 7000.0 9000.0 0.778")),
        ("block_report_compare_cells_changed", expect_compare(
            "cells_changed", clean_above[:2] + [("crest7", 80, 7000, 0, 510)] + clean_above[3:],
            1, "510/512", "crest7 at 80%: the final cell counts differ from the netlist")),
        ("block_report_compare_no_clean_run", expect_compare(
            "no_clean_run", [(library, target, core, final or 1)
                             for library, target, core, final in clean_above if library == "kit"]
            + clean_above[:3], 1, "kit: no run ends with 0 violations")),
        ("block_report_compare_report_missing", report_missing),
        ("block_report_compare_quantity_missing", quantity_missing),
    ]

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def tests(folder):
    work = os.path.join(folder, "block_report")
    os.makedirs(work, exist_ok=True)
    return reader_tests() + cli_tests(work) + second_source_tests() + compare_tests(work)
