#!/usr/bin/env bash
# the variant's real-number model at the corner, its parameters from block runs at the same corner
set -euo pipefail

mode=${1:?line or agreement}
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}

source benches/simulate.sh

figure() {
  python3 benches/read_figure.py "$work/$1.log" "$2"
}

# transistors first, so that the core's comparison at k is taken around their decision
code_transistors=
if [ "$mode" = agreement ]; then
  python3 benches/compose.py benches/model4q_cal.sp "$work/model4q_cal.sp"
  simulate model4q_cal
  if [ "$(figure model4q_cal cal_done)" != 1 ]; then
    echo "model4q: the transistors' calibration did not finish" >&2
    exit 1
  fi
  code_transistors=$(figure model4q_cal trim_code)
  iout_transistors=$(figure model4q_cal iout_a)
elif [ "$mode" != line ]; then
  echo "model4q: unknown mode $mode" >&2
  exit 1
fi

# the core's parameters from its own block runs
bash benches/model.sh params $code_transistors

# the rectifier and the steering alone
for deck in model4q_rect model4q_steer; do
  python3 benches/compose.py "benches/$deck.sp" "$work/$deck.sp"
  simulate "$deck"
done
python3 benches/model4q_params.py --rect "$work/model4q_rect.log" --ramp "$work/model4q_ramp.txt" \
  --steer "$work/model4q_steer.log" --vdd "$vdd" --folder "$work"

sources="model/mdiv_analog.sv model/mdiv_model.sv model/mdiv_rect.sv model/mdiv_steer.sv model/mdiv4q_model.sv
  rtl/mdiv_cal.sv"
if [ "$mode" = line ]; then
  iverilog -g2012 -I model -o "$work/line4q.vvp" $sources benches/line4q_tb.sv
  (cd "$work" && vvp -n line4q.vvp > line4q.log 2>&1) || { cat "$work/line4q.log" >&2; exit 1; }
  echo "trim_code = $(figure line4q trim_code)"
  python3 benches/line4q_post.py "$work/line4q.txt"
  exit 0
fi

iverilog -g2012 -I model -o "$work/model4q.vvp" $sources benches/model4q_tb.sv
(cd "$work" && vvp -n model4q.vvp > model4q.log 2>&1) || { cat "$work/model4q.log" >&2; exit 1; }
[ "$(figure model4q cal_done)" = 1 ] || { echo "model4q: the model's calibration did not finish" >&2; exit 1; }
for sign in sx sy; do
  if [ "$(figure model4q $sign)" != "$(figure model4q_cal $sign)" ]; then
    echo "model4q: $sign differs between the model and the transistors" >&2
    exit 1
  fi
done
echo "trim_code_transistors = $code_transistors"
echo "trim_code_model = $(figure model4q trim_code)"
python3 benches/agreement4q.py "$iout_transistors" "$(figure model4q iout_a)"
