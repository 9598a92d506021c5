#!/usr/bin/env bash
# gain points at the mid code with the quad's leg resistance and heat from m0 put in, against the plain quad
set -euo pipefail

corner=$1
work=build/legs/$corner
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
python3 layout/legs.py cells/mdiv_quad.spice "$work/mdiv_quad_legs.spice" > "$work/legs.txt"

export SIGNOFF_HEADER=build/corners/$corner.sp
python3 benches/compose.py benches/gain_dc.sp "$work/plain.sp"
python3 benches/compose.py benches/gain_dc.sp "$work/legs.sp" "cells/mdiv_quad.spice=$work/mdiv_quad_legs.spice"
for variant in plain legs; do
  (cd "$work" && PDK=ihp-sg13g2 ngspice -b "$variant.sp" > "$variant.log" 2> "$variant.err")
  if grep -q "Error\|aborted" "$work/$variant.err" "$work/$variant.log"; then
    cat "$work/$variant.err" >&2
    exit 1
  fi
done
echo "$corner:"
python3 benches/compare_points.py "$work/plain.log" "$work/legs.log"
