#!/bin/sh
# ==============================================================================
# run.sh                    runs one ladder, decoder or mux bench
# ==============================================================================
# usage: run.sh DECK [CORNER]
# ngspice 45 loses $PDK_ROOT on the second .lib line of an included file, so the
# corner header is copied with the path written out and the deck points at it.
set -e
here=$(cd "$(dirname "$1")" && pwd)
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$(basename "$1" .spice)
corner=${2:-tt}
run=$root/build/dev/select/${bench}_$corner
mkdir -p "$run"
cp "$root/sim/spiceinit" "$run/.spiceinit"
envsubst '$PDK_ROOT' < "$root/sim/corners/$corner.spice" > "$run/corner.spice"
sed -e "s#^\.include \.\./\.\./sim/corners/.*#.include corner.spice#" \
    -e "s#\.\./\.\./spice/#$root/spice/#" "$here/$bench.spice" > "$run/$bench.spice"
cd "$run"
ngspice -b "$bench.spice" > "$bench.log" 2>&1 || { tail -20 "$bench.log"; exit 1; }
grep -E '^[a-z_0-9]+ = ' "$bench.log" || true
! grep -qE 'Error|ERROR|failed' "$bench.log"
