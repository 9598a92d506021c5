#!/usr/bin/env bash
# transfer curves: calibrate at the corner as the gain bench does, then hold the found code over a dense iin1 sweep
set -euo pipefail
: "${SIGNOFF_DIR:?}"
source benches/simulate.sh

hold_code transfer_dc
python3 benches/read_figure.py "$SIGNOFF_DIR/transfer_dc.log" err_cal_max_pct --print
