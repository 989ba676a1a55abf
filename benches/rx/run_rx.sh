#!/bin/sh
# Build the kea_rx harness once (make skips it when nothing changed) and run it.
# Usage: benches/rx/run_rx.sh +codes=FILE +mode=preset|train [plusargs...]
# Products go to build/rx/ (not committed).
set -e
HERE=$(cd "$(dirname "$0")" && pwd)
OUT="$HERE/../../build/rx"
mkdir -p "$OUT"
# lane corners run side by side and share one build: take it under a lock
flock "$OUT/.build.lock" make -s -C "$HERE" build
exec "$HERE/../../build/rx/obj/Vtb" "$@"
