#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    Cell benches on the extracted netlists
# ------------------------------------------------------------------------------
set -euo pipefail

bench_dir=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$bench_dir/../.." && pwd)
run_dir=$(mktemp -d /tmp/crest_cells.XXXXXX)
export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2

cd "$root"
signoff extract signoff/crest7.toml INV_X1 BUF_X2 TIEL > "$run_dir/extract.log"
mkdir -p "$run_dir/extracted"
cp build/extracted/INV_X1.spice build/extracted/BUF_X2.spice build/extracted/TIEL.spice \
    "$run_dir/extracted/"
cp "$PDK_ROOT/$PDK"/libs.tech/ngspice/.spiceinit "$run_dir"
cd "$run_dir"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

for corner in "tt 1.20 25" "ss 1.08 125" "ff 1.32 -40"; do
    set -- $corner
    sed -e "s/{corner}/$1/; s/{supply}/$2/g; s/{temperature}/$3/" \
        "$bench_dir/tiel_start.cir" > "tiel_start_$1.cir"
    echo "== TIEL start-up, $1 $2 V $3 C"
    ngspice -b "tiel_start_$1.cir" 2>&1 | grep -E '^(y_end|t_settle) '
done

# ------------------------------------------------------------------------------
# Delay beside the PDK cells
# ------------------------------------------------------------------------------

cp "$bench_dir/kit_compare.cir" .
echo "== INV_X1 and BUF_X2 beside sg13g2_inv_1 and sg13g2_buf_2, tt"
ngspice -b kit_compare.cir 2>&1 | grep -E '^k?(inv|buf)_(rise|fall) ' |
    awk '{printf "%-10s %6.1f ps\n", $1, $3 * 1e12}'
