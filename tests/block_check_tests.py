# ------------------------------------------------------------------------------
# block_check_tests.py    Block check on small cases and the routed block
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

TESTS   = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(TESTS)
CHECK   = os.path.join(ROOT, "scripts", "block_check.py")
CASES   = os.path.join(TESTS, "cases", "block_check")
NETLIST = os.path.join(CASES, "small.v")
LIBRARY = os.path.join(ROOT, "lef", "crest7.lef")

# ------------------------------------------------------------------------------
# Running the check
# ------------------------------------------------------------------------------

def run_check(layout, netlist=NETLIST, lef=LIBRARY, work=None):
    command = [sys.executable, CHECK, layout, "--netlist", netlist, "--lef", lef]
    if work:
        command += ["--work", work]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def failed_items(output):
    return {line.split()[0] for line in output.splitlines()
            if line.split()[1:2] == ["FAIL"] and not line.startswith("block_check:")}


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def reversed_components(path, folder):
    """A copy of a DEF case with its components listed in reverse order."""
    with open(path) as handle:
        lines = handle.read().splitlines(keepends=True)
    start = next(index for index, line in enumerate(lines) if line.startswith("COMPONENTS"))
    end = next(index for index, line in enumerate(lines) if line.startswith("END COMPONENTS"))
    statements, current = [], []
    for line in lines[start + 1:end]:
        current.append(line)
        if line.rstrip().endswith(";"):
            statements.append("".join(current))
            current = []
    text = "".join(lines[:start + 1] + statements[::-1] + current + lines[end:])
    return write(folder, "reversed_" + os.path.basename(path), text)

# ------------------------------------------------------------------------------
# Expectations
# ------------------------------------------------------------------------------

def judged(folder, case, failed=(), wanted="", netlist=NETLIST, lef=LIBRARY):
    """The check on a DEF case, as listed and reversed, fails exactly the given items."""
    def test():
        path = case if os.path.isabs(case) else os.path.join(CASES, case)
        for layout in (path, reversed_components(path, folder)):
            code, output = run_check(layout, netlist, lef)
            if code != (1 if failed else 0) or failed_items(output) != set(failed):
                return (f"{os.path.basename(layout)}: expected {' '.join(failed) or 'a pass'}, "
                        f"got exit {code}: {output.strip()}")
            if wanted not in output:
                return f"{os.path.basename(layout)}: no '{wanted}' in: {output.strip()}"
        return None
    return test


def refused(layout, wanted, netlist=NETLIST, lef=LIBRARY, work=None):
    """The check stops on an input it cannot read."""
    def test():
        code, output = run_check(layout, netlist, lef, work)
        if code != 2 or wanted not in output or "block_check: FAIL" not in output:
            return f"expected exit 2 with '{wanted}', got exit {code}: {output.strip()}"
        return None
    return test


def real_block(folder):
    layout = os.path.join(ROOT, "build", "block", "6_final.odb")
    if not os.path.isfile(layout):
        return "no build/block/6_final.odb; run make block"
    code, output = run_check(layout, os.path.join(ROOT, "block", "chain.v"),
                             os.path.join(ROOT, "build", "lef", "crest7.lef"),
                             os.path.join(folder, "real"))
    if code != 0 or "block_check: pass" not in output:
        return f"exit {code}: {output.strip()}"
    return None

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def netlists_generated(folder):
    """The committed chain netlists are what block/chain.tcl writes now."""
    for library, name in (("crest7", "chain.v"), ("kit", "chain_kit.v")):
        written = os.path.join(folder, name)
        result = subprocess.run(["tclsh", os.path.join(ROOT, "block", "chain.tcl"), library, written],
                                capture_output=True, text=True)
        if result.returncode != 0:
            return f"block/chain.tcl {library} failed: {result.stderr.strip()}"
        with open(written) as handle, open(os.path.join(ROOT, "block", name)) as committed:
            if handle.read() != committed.read():
                return f"block/{name} differs from what block/chain.tcl writes"
    return None


def tests(folder):
    folder = os.path.join(folder, "block_check")
    os.makedirs(folder, exist_ok=True)

    def case(name):
        return os.path.join(CASES, name)

    # planted inputs
    with open(case("pass.txt")) as handle:
        passing = handle.read()
    with open(LIBRARY) as handle:
        library = handle.read()
    unplaced = write(folder, "unplaced.txt", passing.replace(
        "FILLER_1_2 FILL + SOURCE DIST + PLACED ( 7680 5880 ) FS", "FILLER_1_2 FILL + UNPLACED"))
    cut_off = write(folder, "cut_off.txt", passing[:passing.index("PINS")])
    cut_in_components = write(folder, "cut_components.txt", passing[:passing.index("    - h0")])
    cut_library = write(folder, "cut.lef", library[:library.index("MACRO TAP")])
    odb_garbled = write(folder, "garbled.odb", passing)

    return [
        ("block_check_pass", judged(folder, "pass.txt")),

        # counts
        ("block_check_counts_buf_short", judged(folder, "buf_short.txt", ["counts"],
                                                "BUF_X2 1 in the DEF, 2 in the netlist")),
        ("block_check_counts_foreign_master", judged(folder, "foreign_master.txt", ["counts"],
                                                     "sg13g2_fill_1 in the DEF")),

        # row ends
        ("block_check_rows_fill_last_fs", judged(folder, "fill_last_fs.txt", ["row_ends"],
                                                 "ROW_1 (FS) ends with FILL FILLER_1_4")),
        ("block_check_rows_fill_first_n", judged(folder, "fill_first_n.txt", ["row_ends"],
                                                 "ROW_0 (N) starts with FILL FILLER_0_0")),
        ("block_check_rows_off_row", judged(folder, "off_row.txt", ["row_ends"],
                                            "FILLER_1_2 at (7.680, 5.885) in no row")),
        ("block_check_rows_unplaced", judged(folder, unplaced, ["row_ends"],
                                             "FILLER_1_2 is not placed")),

        # pitch
        ("block_check_pitch_row_x_off", judged(folder, "row_x_off.txt", ["pitch"],
                                               "ROW_1 origin (1.915, 5.880) off by -0.005 in x")),
        ("block_check_pitch_row_y_off", judged(folder, "row_y_off.txt", ["pitch"],
                                               "off by 0.000 in x and 0.005 in y")),
        ("block_check_pitch_die_x_5", judged(folder, "die_x_5.txt", ["pitch"],
                                             "ROW_0 origin (1.920, 2.940) off by -0.005 in x")),
        ("block_check_pitch_track_offset_245", judged(folder, "track_offset_245.txt", ["pitch"],
                                                      "Metal3 X tracks step 0.480 off by 0.005")),
        ("block_check_pitch_track_missing", judged(folder, "track_missing.txt", ["pitch"],
                                                   "no Metal5 Y tracks")),

        # pins
        ("block_check_pins_edge", judged(folder, "pass.txt", lef=case("pin_edge.lef"))),
        ("block_check_pins_short_x", judged(folder, "pass.txt", ["pins"],
                                            "INV_X1.A off the grid in N FN FS S",
                                            lef=case("pin_short_x.lef"))),
        ("block_check_pins_short_y", judged(folder, "pass.txt", ["pins"],
                                            "INV_X1.A off the grid in N FN FS S",
                                            lef=case("pin_short_y.lef"))),
        ("block_check_pins_mirror", judged(folder, "pass.txt", ["pins"],
                                           "ODD_X1.A off the grid in FN S, "
                                           "TALL_X1.A off the grid in FS S",
                                           lef=case("pin_mirror.lef"))),
        ("block_check_pins_metal2", judged(folder, "pass.txt", ["pins"], "INV_X1.A has no Metal1",
                                           lef=case("pin_metal2.lef"))),

        # unreadable inputs
        ("block_check_def_missing", refused(os.path.join(folder, "absent.txt"),
                                            "cannot read DEF")),
        ("block_check_def_no_rows", refused(case("no_rows.txt"), "no ROW")),
        ("block_check_def_no_components", refused(case("no_components.txt"), "no COMPONENTS")),
        ("block_check_def_garbled", refused(case("garbled.txt"),
                                            "cannot read the placement of i1")),
        ("block_check_def_cut_off", refused(cut_off, "no END DESIGN")),
        ("block_check_def_cut_in_components", refused(cut_in_components,
                                                      "COMPONENTS has no END COMPONENTS")),
        ("block_check_netlist_missing", refused(case("pass.txt"), "cannot read netlist",
                                                netlist=os.path.join(folder, "absent.v"))),
        ("block_check_netlist_garbled", refused(case("pass.txt"), "garbled.v:10: cannot read",
                                                netlist=case("garbled.v"))),
        ("block_check_lef_missing", refused(case("pass.txt"), "cannot read LEF",
                                            lef=os.path.join(folder, "absent.lef"))),
        ("block_check_lef_polygon", refused(case("pass.txt"), "cannot read POLYGON",
                                            lef=case("pin_polygon.lef"))),
        ("block_check_lef_cut_off", refused(case("pass.txt"), "no END LIBRARY",
                                            lef=cut_library)),
        ("block_check_odb_no_work", refused(os.path.join(ROOT, "build", "block", "6_final.odb"),
                                            "needs --work")),
        ("block_check_odb_garbled", refused(odb_garbled, "openroad wrote no DEF",
                                            work=os.path.join(folder, "garbled"))),

        ("block_check_real_block", lambda: real_block(folder)),
        ("chain_netlists_generated", lambda: netlists_generated(folder)),
    ]
