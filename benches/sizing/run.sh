#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Run the length sweep and print the results
# ------------------------------------------------------------------------------
set -euo pipefail

bench_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$(mktemp -d /tmp/crest_sizing.XXXXXX)

# The kit .spiceinit loads the OSDI models through PDK_ROOT and PDK, and a
# shell set up for another kit would load the wrong ones, so both are forced.
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2

cp "$bench_dir"/tt.cir "$bench_dir"/ss.cir "$bench_dir"/sweep.inc "$run_dir"
cp "$PDK_ROOT/$PDK"/libs.tech/ngspice/.spiceinit "$run_dir"
cd "$run_dir"

# ------------------------------------------------------------------------------
# Simulate
# ------------------------------------------------------------------------------

for corner in tt ss; do
    ngspice -b "$corner.cir" > "$corner.log" 2>&1
done

# ------------------------------------------------------------------------------
# Tabulate
# ------------------------------------------------------------------------------

for corner in tt ss; do
    echo "corner $corner (leakage in pW, delay in ps, log in $run_dir/$corner.log)"
    awk '
        BEGIN {
            printf "%-6s %-6s %8s %8s %8s %7s %7s %7s %7s\n",
                   "Ln", "Lp", "A=0", "A=1", "mean", "tpLH", "tpHL", "delay", "leak"
        }
        $1 == "row" {
            ln = $2 * 1e6; lp = $3 * 1e6
            leak0 = $4 * 1e12; leak1 = $5 * 1e12; tplh = $7 * 1e12; tphl = $8 * 1e12
        }
        $1 == "ref" {
            ref0 = $2 * 1e12; ref1 = $3 * 1e12; ref_supply1 = $4 * 1e12
            ref_lh = $5 * 1e12; ref_hl = $6 * 1e12
            delay_ratio = tplh / ref_lh > tphl / ref_hl ? tplh / ref_lh : tphl / ref_hl
            leak_ratio = (leak0 + leak1) / (ref0 + ref1)
            printf "%-6.2f %-6.2f %8.1f %8.1f %8.1f %7.1f %7.1f %7.3f %7.3f\n",
                   ln, lp, leak0, leak1, (leak0 + leak1) / 2, tplh, tphl, delay_ratio, leak_ratio
        }
        END {
            printf "%-13s %8.1f %8.1f %8.1f %7.1f %7.1f\n",
                   "kit inv_1", ref0, ref1, (ref0 + ref1) / 2, ref_lh, ref_hl
            printf "%-13s %17.1f   (A=1 from VDD alone)\n", "kit inv_1", ref_supply1
        }
    ' "$corner.log"
    echo
done
