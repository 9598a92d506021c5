#!/usr/bin/env bash
# transfer curves: calibrate at the corner as the gain bench does, then hold the found code over a dense iin1 sweep
set -euo pipefail

work=${SIGNOFF_DIR:?}

# stderr apart, so that solver notes cannot split the printed lines
simulate() {
  (cd "$work" && ngspice -b "$1.sp" > "$1.log" 2> "$1.err")
  if grep -q "Error\|aborted" "$work/$1.err"; then
    cat "$work/$1.err" >&2
    exit 1
  fi
}

python3 benches/compose.py benches/gain_cal.sp "$work/gain_cal.sp"
simulate gain_cal
code=$(python3 benches/read_figure.py "$work/gain_cal.log" trim_code)
done=$(python3 benches/read_figure.py "$work/gain_cal.log" cal_done)
if [ "$done" != "1" ]; then
  echo "transfer: the calibration run did not finish, so its code is not held" >&2
  exit 1
fi

python3 benches/compose.py benches/transfer_dc.sp "$work/transfer_dc.sp"
sed -i "s|^\.param code=32$|.param code=$code|" "$work/transfer_dc.sp"
grep -q "^\.param code=$code$" "$work/transfer_dc.sp"
simulate transfer_dc

echo "trim_code = $code"
python3 benches/read_figure.py "$work/transfer_dc.log" err_cal_max_pct --print
