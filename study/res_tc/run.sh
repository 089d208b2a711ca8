#!/usr/bin/env bash
# Resistance of one segment from both of the kit's ngspice libraries at three temperatures.
set -euo pipefail
cd "$(dirname "$0")"
work=../../build/study/res_tc
mkdir -p "$work"
cp .spiceinit "$work/"
printf '%-10s %6s %8s\n' library temp r_kohm
for library in combined ngspice; do
    for temperature in 0 27 85; do
        deck="$work/${library}_${temperature}.cir"
        sed "s/{temperature}/$temperature/" segment.cir > "$deck"
        echo ".lib $PDK_ROOT/sky130A/libs.tech/$library/sky130.lib.spice tt" > "$work/library.inc"
        value=$(cd "$work" && ngspice -b "$(basename "$deck")" 2>&1 | awk '/^r_kohm/ {print $3}')
        [ -n "$value" ] || { echo "no result from $deck" >&2; exit 1; }
        printf '%-10s %6s %8.3f\n' "$library" "$temperature" "$value"
    done
done
