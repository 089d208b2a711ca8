#!/bin/sh
# bias diode length against corner, one folder per run under build/study/mirror_cascode
here=$(cd "$(dirname "$0")" && pwd)
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
for corner in "tt 27 1.2" "ss 85 1.1" "ff 0 1.3" "ss 0 1.1" "ff 85 1.1"; do
  set -- $corner
  for length in 8 12 16; do
    folder=$here/../../build/study/mirror_cascode/$1_$2_$length
    mkdir -p "$folder"
    cp "$here/bias.cir" "$here/.spiceinit" "$folder/"
    printf '.lib %s %s\n.temp %s\n.param supply=%s lbias=%s\n' "$lib" "$1" "$2" "$3" "$length" > "$folder/corner.inc"
    figures=$(cd "$folder" && ngspice -b bias.cir 2>&1 | awk '/vsd7_mv|swing_pct/ {printf "%s %s  ", $1, $3}')
    echo "$1 $2 C $3 V, L $length um: $figures"
  done
done
