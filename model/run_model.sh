#!/bin/bash
# Builds the model (Verilator, products in build/model/, never committed) and runs its cases.
# Usage: model/run_model.sh +params=FILE [+case=NAME|all] [plusargs ...]
set -e -o pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(dirname "$HERE")
OUT=$ROOT/build/model
BIN=$OUT/obj/Vkea_model_tb
SRC=("$HERE/kea_model_tb.sv" "$HERE/kea_link.sv" "$ROOT"/rtl/*.sv)

# BUILD, only when a source is newer than the binary; runs side by side share it under a lock
mkdir -p "$OUT"
exec 9> "$OUT/.build.lock"
flock 9
stale=0
[ -x "$BIN" ] || stale=1
for f in "${SRC[@]}"; do [ "$f" -nt "$BIN" ] && stale=1; done
if [ $stale = 1 ]; then
    if ! verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module kea_model_tb \
            -Mdir "$OUT/obj" -j 2 -CFLAGS -O1 "${SRC[@]}" > "$OUT/build.log" 2>&1; then
        cat "$OUT/build.log" >&2
        echo "run_model.sh: the Verilator build failed" >&2
        exit 1
    fi
fi
flock -u 9

# CASES
case_arg=all
args=()
for a in "$@"; do
    case "$a" in
        +case=*) case_arg=${a#+case=} ;;
        *) args+=("$a") ;;
    esac
done
if [ "$case_arg" = all ]; then
    cases="cal lock ber jitter export preset_landing mu_hold mu_sweep silent prbs31_seed"
else
    cases=$case_arg
fi

RUN=$(mktemp -d "$OUT/run.XXXXXX")
status=0
for c in $cases; do
    TIMEFORMAT="%U %S"
    if ! { time "$BIN" +verilator+quiet "+case=$c" "${args[@]}" > "$RUN/case_$c.log" 2>&1 ; } 2> "$RUN/time_$c.txt"; then
        cat "$RUN/case_$c.log" >&2
        echo "run_model.sh: case $c failed" >&2
        status=1
        continue
    fi
    grep -E '^[A-Za-z0-9_]+ = ' "$RUN/case_$c.log" | grep -v -E '^(corner|eye_centre_ps|crossing_ps) = ' || true
    awk -v c="$c" '{printf "cpu_s_%s = %.2f\n", c, $1 + $2}' "$RUN/time_$c.txt"
done
rm -rf "$RUN"
exit $status
