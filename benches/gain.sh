#!/usr/bin/env bash
# gain bench: calibrate at the corner, then hold the found code over the gain points
set -euo pipefail
: "${SIGNOFF_DIR:?}"
source benches/simulate.sh

hold_code gain_dc
for name in err_cal_max_pct err_cal_low_max_pct vce_max_v sink_vds_min_v vds_diff_max_mv; do
  python3 benches/read_figure.py "$SIGNOFF_DIR/gain_dc.log" "$name" --print
done
