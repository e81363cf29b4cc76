#!/usr/bin/env bash
# Each block's shortest bench once at the crossings of the specification's ranges
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=${1:-build/crossings}
jobs=${CROSSINGS_JOBS:-1}
corners="ff_hot_low ss_hot_low ss_cold_bcs ff_hot_wcs"
mkdir -p "$out"

# bench, corner and extra options of every run
runs=()
for bench in loop_main loop_hold startup; do
    for corner in $corners; do
        runs+=("$bench $corner")
    done
done
runs+=("switch_ron ss_cold")

# comparator last, at its nominal sample
for corner in $corners; do
    runs+=("comparator $corner --samples 0")
done

one() {
    local bench=$1 corner=$2
    shift 2
    local dir=$out/${bench}_$corner
    rm -rf "$dir" "$dir.log" "$dir.time" "$dir.status"
    if /usr/bin/time -q -o "$dir.time" -f "%U" signoff sim "$config" "$bench" --corner "$corner" \
        --out "$dir" "$@" > "$dir.log" 2>&1; then
        echo pass > "$dir.status"
    else
        echo FAIL > "$dir.status"
    fi
    echo "$(cat "$dir.status") $bench $corner"
}

# at most $jobs runs at a time, in the order above
for run in "${runs[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
        wait -n
    done
    # shellcheck disable=SC2086
    one $run &
done
wait

# A run that left no status file did not finish, and counts as failed.
status=0
for run in "${runs[@]}"; do
    # shellcheck disable=SC2086
    set -- $run
    dir=$out/${1}_$2
    echo "== $1 $2, $(cat "$dir.time" 2>/dev/null || echo unknown) CPU-s"
    [ "$(cat "$dir.status" 2>/dev/null)" = pass ] || status=1
    grep -E '^row ' "$dir.log" || tail -n 3 "$dir.log"
done
exit $status
