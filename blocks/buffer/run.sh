#!/bin/sh
# ==============================================================================
# run.sh                    run one buffer bench at one corner
# ==============================================================================
# usage: run.sh DECK CORNER
# ngspice does not expand $PDK_ROOT inside .lib, so the corner header is copied
# with the path written out before the deck is run.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
deck=$1
corner=${2:-tt}
name=$(basename "$deck" .cir)
rundir=$root/build/dev/buffer/${name}_$corner
mkdir -p "$rundir"
cp "$root/sim/spiceinit" "$rundir/.spiceinit"
sed "s#\$PDK_ROOT#$PDK_ROOT#g" "$root/sim/corners/$corner.spice" > "$rundir/corner.spice"
sed -e "s#^\.include \.\./\.\./sim/corners/.*#.include corner.spice#" \
    -e "s#\.\./\.\./spice/#$root/spice/#" "$here/$deck" > "$rundir/$name.cir"
cd "$rundir"
ngspice -b "$name.cir" > "$name.log" 2>&1
grep -E '^[a-z_0-9]+ *= ' "$name.log" || true
