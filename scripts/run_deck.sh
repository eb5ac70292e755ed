#!/bin/sh
# ==============================================================================
# run_deck.sh             run a project deck outside signoff at one corner
# ==============================================================================
# usage: run_deck.sh DECK CORNER
# The corner header gets $PDK_ROOT written out, because ngspice expands it
# only in the first .lib line of an included file, and $ROOT in the deck's
# includes becomes the project's root. The run folder is build/project/NAME_CORNER.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1
corner=${2:-tt}
[ -f "$root/$deck" ] || { echo "run_deck: $deck: missing" >&2; exit 2; }
[ -f "$root/sim/corners/$corner.spice" ] || { echo "run_deck: corner $corner: missing" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "run_deck: ngspice not found" >&2; exit 2; }
name=$(basename "$deck" .sp)
rundir=$root/build/project/${name}_$corner
rm -rf "$rundir"
mkdir -p "$rundir"
sed "s#\$PDK_ROOT#$PDK_ROOT#g" "$root/sim/spiceinit" > "$rundir/.spiceinit"
sed "s#\$PDK_ROOT#$PDK_ROOT#g" "$root/sim/corners/$corner.spice" > "$rundir/corner.spice"
sed -e "1a .include corner.spice" -e "s#\$ROOT#$root#g" "$root/$deck" > "$rundir/run.sp"
cd "$rundir"
ngspice -b run.sp > run.log 2>&1 || { echo "run_deck: ngspice failed, see $rundir/run.log" >&2; exit 1; }
if grep -qiE '^\s*error|simulation\(s\) aborted|timestep too small' run.log; then
    echo "run_deck: ngspice reported an error, see $rundir/run.log" >&2
    exit 1
fi
echo "$rundir"
