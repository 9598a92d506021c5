#!/usr/bin/env bash
# gain points of one mismatch sample at typical: calibrated from a supply ramp as in the gain bench,
# then held at code 32 and at the found code; the further arguments name the blocks taken from
# build/reduced
set -euo pipefail

seed=$1
[ $# -ge 2 ] || { echo "usage: maps.sh SEED CELL..." >&2; exit 1; }
export SIGNOFF_DIR=build/maps/seed_$seed
export SIGNOFF_HEADER=build/corners/typical_seed_$seed.sp
export PDK=ihp-sg13g2
source benches/simulate.sh
rm -rf "$SIGNOFF_DIR"
mkdir -p "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$SIGNOFF_DIR/"

# the extracted blocks are the further arguments
swaps=(benches/core.sp=benches/sample_core.sp)
for cell in "${@:2}"; do
  test -s "build/reduced/$cell.spice" || { echo "maps: build/reduced/$cell.spice is missing" >&2; exit 1; }
  swaps+=("cells/$cell.spice=build/reduced/$cell.spice")
done

# before calibration the logic holds code 32 with the centring unit off (cen low), as with CAL_EN low
compose_at_code gain_dc 32 gain_before "${swaps[@]}"
sed -i "s|^\(xc .* core .*\) cen=1 |\1 cen=0 |" "$SIGNOFF_DIR/gain_before.sp"
grep -q "^xc .* core .* cen=0 " "$SIGNOFF_DIR/gain_before.sp"

code=$(calibrate "${swaps[@]}")
python3 benches/same_draw.py "$SIGNOFF_DIR/gain_cal.sp" xdut.xanalog "$SIGNOFF_DIR/gain_before.sp" xc.xa >&2
own_nodeset gain_before
simulate gain_before

compose_at_code gain_dc "$code" gain_after "${swaps[@]}"
own_nodeset gain_after
simulate gain_after
echo "seed $seed code $code extracted ${*:2}"
