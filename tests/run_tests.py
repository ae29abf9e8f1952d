#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_tests.py    Template check tests and built cells
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

TESTS    = os.path.dirname(os.path.abspath(__file__))
ROOT     = os.path.dirname(TESTS)
CASES    = os.path.join(TESTS, "cases")
MISSES   = os.path.join(TESTS, "misses.txt")
CHECK    = os.path.join(ROOT, "scripts", "template_check.py")
TEMPLATE = os.path.join(ROOT, "tech", "template.tcl")

ITEMS = {"boundary", "rails", "activ_margin", "zones", "nwell", "psd"}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def read_case(path):
    case = {"expect": [], "report": [], "cells": []}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        word, _, rest = text.partition(" ")
        if word == "expect":
            case["expect"] = rest.split()
        elif word == "report":
            case["report"].append(line.strip()[len("report "):])
        elif word == "cell":
            case["cells"].append((rest.strip(), []))
        elif re.fullmatch(r"\d+/\d+", word) and case["cells"]:
            layer, datatype = map(int, word.split("/"))
            x1, y1, x2, y2 = map(float, rest.split())
            case["cells"][-1][1].append((layer, datatype, db.DBox(x1, y1, x2, y2)))
        else:
            raise ValueError(f"{path}:{number}: cannot read '{text}'")
    return case


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, rectangles in case["cells"]:
        cell = layout.create_cell(name)
        for layer, datatype, box in rectangles:
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(path)


def run_check(template, *gds):
    result = subprocess.run([sys.executable, CHECK, "--template", template, *gds],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def judge_case(case, cell, code, stdout, stderr):
    """Return None when the check behaved as the case expects, else the reason."""
    expect = case["expect"]
    if expect == ["error"]:
        if code != 2 or ": pass" in stdout:
            return f"expected an input error, got exit {code}"
        text = stderr
    elif expect == ["pass"]:
        if code != 0 or f"{cell}: pass" not in stdout.splitlines():
            return f"expected a pass, got exit {code}: {(stdout + stderr).strip()}"
        text = stdout
    else:
        reported = {line.split(": ")[1] for line in stdout.splitlines()
                    if line.count(": ") >= 2 and line.split(": ")[1] in ITEMS}
        if code != 1 or reported != set(expect):
            return (f"expected violations of {' '.join(expect)}, got exit {code} with"
                    f" {' '.join(sorted(reported)) or 'none'}: {(stdout + stderr).strip()}")
        if not re.search(rf"^{cell}: \d+ violations$", stdout, re.MULTILINE):
            return "no closing violation count"
        text = stdout

    for wanted in case["report"]:
        if wanted not in text:
            return f"output lacks '{wanted}': {text.strip()}"
    return None


def case_tests(template, folder):
    tests = []
    for path in sorted(glob.glob(os.path.join(CASES, "*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]

        def test(path=path, name=name):
            case = read_case(path)
            gds = os.path.join(folder, name + ".gds")
            write_gds(case, gds)
            return judge_case(case, case["cells"][0][0], *run_check(template, gds))
        tests.append((name, test))
    return tests

# ------------------------------------------------------------------------------
# Input errors
# ------------------------------------------------------------------------------

def input_tests(template, folder):
    clean = os.path.join(folder, "inv_clean_input.gds")
    write_gds(read_case(os.path.join(CASES, "inv_clean.txt")), clean)
    with open(template) as handle:
        lines = handle.read().splitlines()

    def expect_error(wanted, *gds, template=template):
        code, stdout, stderr = run_check(template, *gds)
        if code != 2 or ": pass" in stdout:
            return f"expected an input error, got exit {code}"
        if wanted not in stderr:
            return f"error output lacks '{wanted}': {stderr.strip()}"
        return None

    def garbled(name, edit):
        path = os.path.join(folder, name + ".tcl")
        with open(path, "w") as handle:
            handle.write("\n".join(edit(list(lines))) + "\n")
        return path

    def not_number(text):
        return [re.sub(r"^(set\s+row_height\s+)\S+", r"\1two", line) for line in text]

    def not_set(text):
        return text + ["site_width = 0.48"]

    def missing_key(text):
        return [line for line in text if not re.match(r"set\s+rail_width\b", line)]

    absent = os.path.join(folder, "absent.gds")
    unreadable = os.path.join(folder, "unreadable.gds")
    with open(unreadable, "w") as handle:
        handle.write("not a GDS stream\n")

    return [
        ("gds_missing", lambda: expect_error("absent.gds: no such file", clean, absent)),
        ("gds_unreadable", lambda: expect_error("cannot read GDS", unreadable)),
        ("template_missing_file", lambda: expect_error(
            "cannot read template", clean, template=os.path.join(folder, "absent.tcl"))),
        ("template_not_number", lambda: expect_error(
            "key row_height is not a number: two", clean,
            template=garbled("not_number", not_number))),
        ("template_not_set", lambda: expect_error(
            "not a 'set NAME VALUE' line: site_width = 0.48", clean,
            template=garbled("not_set", not_set))),
        ("template_missing_key", lambda: expect_error(
            "key rail_width is missing", clean, template=garbled("missing_key", missing_key))),
    ]

# ------------------------------------------------------------------------------
# Library cells, as built by make
# ------------------------------------------------------------------------------

def without_timestamp(path):
    with open(path) as handle:
        return [line for line in handle.read().splitlines() if not line.startswith("timestamp ")]


def library_tests(template):
    tests = []
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.mag"))):
        cell = os.path.splitext(os.path.basename(path))[0]
        gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
        drawn = os.path.join(ROOT, "build", "mag", cell + ".mag")

        def template_test(cell=cell, gds=gds):
            code, stdout, stderr = run_check(template, gds)
            if code != 0 or f"{cell}: pass" not in stdout.splitlines():
                return f"exit {code}: {(stdout + stderr).strip()}"
            return None

        # The committed layout must be what the drawing scripts make now.
        def drawn_test(path=path, drawn=drawn):
            if not os.path.isfile(drawn):
                return f"{os.path.relpath(drawn, ROOT)} is missing; run make"
            if without_timestamp(path) != without_timestamp(drawn):
                return f"{os.path.relpath(path, ROOT)} differs from the drawing; run make views"
            return None

        tests += [(f"template_{cell}", template_test), (f"drawn_{cell}", drawn_test)]
    return tests

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def read_misses():
    if not os.path.exists(MISSES):
        return set()
    with open(MISSES) as handle:
        return {line.split("#", 1)[0].strip() for line in handle} - {""}


def main():
    parser = argparse.ArgumentParser(description="Run the row-template check tests.")
    parser.add_argument("--template", default=TEMPLATE)
    template = os.path.abspath(parser.parse_args().template)

    misses = read_misses()
    passed = failed = missed = 0
    with tempfile.TemporaryDirectory() as folder:
        tests = case_tests(template, folder) + input_tests(template, folder)
        for name, test in tests + library_tests(template):
            try:
                reason = test()
            except Exception as error:
                reason = f"{type(error).__name__}: {error}"
            if reason is None:
                passed += 1
                print(f"pass  {name}" + ("  (listed in misses.txt)" if name in misses else ""))
            elif name in misses:
                missed += 1
                print(f"miss  {name}  {reason}")
            else:
                failed += 1
                print(f"FAIL  {name}  {reason}")

    if missed:
        print(f"{missed} missed")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
