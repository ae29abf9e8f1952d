#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_deck.py    Run a plain ESD deck as a signoff command
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys


def main(arguments):
    if len(arguments) != 1:
        print("usage: run_deck.py DECK", file=sys.stderr)
        return 2
    try:
        netlist, header, folder = (os.environ[f"SIGNOFF_{key}"] for key in ("NETLIST", "HEADER", "DIR"))
    except KeyError as error:
        print(f"run_deck.py: {error.args[0]} is not set", file=sys.stderr)
        return 2

    with open(arguments[0]) as handle:
        lines = handle.read().splitlines()
    name = os.path.splitext(os.path.basename(arguments[0]))[0]
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines[:1] + [f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n")

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        print(f"run_deck.py: ngspice failed on {name} (exit {result.returncode}): "
              f"{'; '.join(errors[:2]) or 'no error line'}", file=sys.stderr)
        return 1
    if re.search(r"stepping|Transient op", log):
        print(f"run_deck.py: no direct operating point in {name}", file=sys.stderr)
        return 1

    figures = re.findall(r"(?im)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*$", log)
    if not figures:
        print(f"run_deck.py: {name} printed no figure", file=sys.stderr)
        return 1
    for figure, value in figures:
        print(f"{figure} = {float(value):.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
