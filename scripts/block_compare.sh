#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# block_compare.sh    crest7 and kit chain blocks over core utilisation
# ------------------------------------------------------------------------------
#
# Usage: block_compare.sh OUTPUT_FOLDER [UTILISATION ...]
#
# Each run has a folder OUTPUT_FOLDER/LIBRARY_UTILISATION of its own, which
# must not exist yet, because the flow would take an old result as done.

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
NUM_CORES=${NUM_CORES:-2}
JOBS=${JOBS:-3}
REPORT="$root/scripts/block_report.py"

# PLACE_DENSITY is the target plus this margin. The crest7 taps and end caps
# and the row rounding of the floorplan lift the real utilisation by up to 7
# points (77% at a target of 70%), and placement fails below it.
DENSITY_MARGIN=0.10

if [ $# -lt 1 ]; then
    echo "usage: block_compare.sh OUTPUT_FOLDER [UTILISATION ...]" >&2
    exit 2
fi
output=$1
shift
utilisations=${*:-50 60 70 75 80}

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

libraries="crest7 kit"

config_of() {
    case $1 in
        crest7) echo "$root/block/config.mk" ;;
        kit)    echo "$root/block/kit.mk" ;;
    esac
}

platform_of() {
    case $1 in
        crest7) echo crest7 ;;
        kit)    echo ihp-sg13g2 ;;
    esac
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

for utilisation in $utilisations; do
    if ! awk -v u="$utilisation" 'BEGIN { exit !(u ~ /^[0-9]+(\.[0-9]+)?$/ && u > 0 && u < 100) }'; then
        echo "block_compare: utilisation $utilisation is not a number between 0 and 100" >&2
        exit 2
    fi
done
repeated=$(printf '%s\n' $utilisations | awk '{ $0 += 0 } seen[$0]++ { print; exit }')
if [ -n "$repeated" ]; then
    echo "block_compare: utilisation $repeated is listed twice" >&2
    exit 2
fi

views=${CREST7_VIEWS:-$root/build}
if [ ! -s "$views/lef/crest7.lef" ]; then
    echo "block_compare: no crest7 views under $views; run make in $root first" >&2
    exit 1
fi

mkdir -p "$output" || exit 1
output=$(cd "$output" && pwd)
for library in $libraries; do
    for utilisation in $utilisations; do
        if [ -e "$output/${library}_$utilisation" ]; then
            echo "block_compare: $output/${library}_$utilisation exists; remove it or" \
                 "choose another output folder" >&2
            exit 1
        fi
    done
done

# ------------------------------------------------------------------------------
# Flows, at most JOBS at a time
# ------------------------------------------------------------------------------

run_flow() {
    library=$1
    utilisation=$2
    folder="$output/${library}_$utilisation"
    density=$(awk -v u="$utilisation" -v m="$DENSITY_MARGIN" \
                  'BEGIN { d = u / 100 + m; if (d > 1) d = 1; printf "%.2f", d }')

    # CORE_MARGIN stays with each platform: 20.16 um keeps the crest7 core on
    # its column pitch, and the stock 17.5 um holds the kit's power ring.
    mkdir -p "$folder"
    ( cd "$folder" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u CORE_MARGIN -u FLOW_VARIANT \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$(config_of "$library")" WORK_HOME="$folder" \
            NUM_CORES="$NUM_CORES" DIE_AREA= CORE_AREA= CORE_UTILIZATION="$utilisation" \
            PLACE_DENSITY="$density" finish > "$folder/flow.out" 2>&1 )
    echo $? > "$folder/status"
}

start=$(date +%s)
for library in $libraries; do
    for utilisation in $utilisations; do
        while [ "$(jobs -pr | wc -l)" -ge "$JOBS" ]; do
            wait -n
        done
        echo "block_compare: $library at $utilisation%"
        run_flow "$library" "$utilisation" &
    done
done
wait
seconds=$(( $(date +%s) - start ))

failed=0
for library in $libraries; do
    for utilisation in $utilisations; do
        folder="$output/${library}_$utilisation"
        status=$(cat "$folder/status" 2> /dev/null || echo "unknown")
        if [ "$status" != 0 ]; then
            error=$(grep -m 1 -E '^\[ERROR|^Error' "$folder/flow.out" 2> /dev/null)
            echo "block_compare: $library at $utilisation% failed (exit $status)" \
                 "${error:+with '$error' }in $folder/flow.out" >&2
            failed=1
        fi
    done
done
[ "$failed" = 0 ] || exit 1

# ------------------------------------------------------------------------------
# Reports and table
# ------------------------------------------------------------------------------

manifest="$output/runs.txt"
: > "$manifest"
for library in $libraries; do
    for utilisation in $utilisations; do
        folder="$output/${library}_$utilisation"
        if ! "$PYTHON_EXE" "$REPORT" "$folder" --platform "$(platform_of "$library")" \
                > "$folder/report.txt"; then
            failed=1
            continue
        fi
        echo "$library $utilisation $folder/report.txt" >> "$manifest"
    done
done
[ "$failed" = 0 ] || exit 1

"$PYTHON_EXE" "$REPORT" --compare "$manifest" > "$output/compare.txt"
status=$?
{
    echo
    echo "Flows: $(wc -l < "$manifest") runs, $JOBS at a time on $NUM_CORES cores each," \
         "$seconds s of wall time"
} >> "$output/compare.txt"
cat "$output/compare.txt"
exit "$status"
