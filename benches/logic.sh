#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# reset test
iverilog -g2012 -o "$work/mdiv_cal_reset_tb.vvp" \
  "$root/rtl/mdiv_cal.sv" "$root/tests/rtl/mdiv_cal_reset_tb.sv"
vvp -n "$work/mdiv_cal_reset_tb.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log" >&2; exit 1; }
result=$(grep -E '^reset_unknowns = [0-9]+$' "$work/reset.log" || true)
if [ -z "$result" ]; then
  cat "$work/reset.log" >&2
  exit 1
fi
echo "$result"

# calibration bench around the model
python3 "$root/benches/logic_cases.py" "$work"

# every model instance steps until its simulation ends, so the short sweep runs apart from the sequences
for group in sweep sequence; do
  folder=$work/$group
  count=$(wc -l < "$folder/cases.txt")
  iverilog -g2012 -P "logic_tb.CASES=$count" -s logic_tb -o "$folder/logic_tb.vvp" \
    "$root/model/mdiv_analog.sv" "$root/model/mdiv_model.sv" "$root/rtl/mdiv_cal.sv" "$root/benches/logic_tb.sv"
  (cd "$folder" && vvp -n logic_tb.vvp > logic.log 2>&1) || { cat "$folder/logic.log" >&2; exit 1; }
done
python3 "$root/benches/logic_figures.py" "$work/sweep" "$work/sequence"
