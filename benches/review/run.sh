#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Run the plan review benches
# ------------------------------------------------------------------------------
set -euo pipefail

bench_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=$(mktemp -d /tmp/crest_review.XXXXXX)
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2

cp "$bench_dir"/*.cir "$run_dir"
cp "$PDK_ROOT/$PDK"/libs.tech/ngspice/.spiceinit "$run_dir"
cd "$run_dir"
for deck in *.cir; do
    echo "== $deck"
    ngspice -b "$deck" 2>&1 | grep -E '^(Doing analysis|[a-z_]+ += )'
done
