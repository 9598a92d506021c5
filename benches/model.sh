#!/usr/bin/env bash
# real-number model at the corner, its parameters from block runs at the same corner
set -euo pipefail

mode=${1:?agreement, pfc or params}
work=${SIGNOFF_DIR:?}
temp=${SIGNOFF_TEMP:?}

source benches/simulate.sh

figure() {
  python3 benches/read_figure.py "$work/$1.log" "$2"
}

# transistors first, so that the comparison at k is taken around their decision
if [ "$mode" = agreement ]; then
  python3 benches/compose.py benches/model_cal.sp "$work/model_cal.sp"
  simulate model_cal
  if [ "$(figure model_cal cal_done)" != 1 ]; then
    echo "model: the transistors' calibration did not finish" >&2
    exit 1
  fi
  code_transistors=$(figure model_cal trim_code)
  iout_transistors=$(figure model_cal iout_a)
elif [ "$mode" != pfc ] && [ "$mode" != params ]; then
  echo "model: unknown mode $mode" >&2
  exit 1
fi

# block runs
python3 benches/compose.py benches/model_blocks.sp "$work/model_blocks.sp"
own_nodeset model_blocks
simulate model_blocks
if [ "$mode" = agreement ]; then
  centre=$code_transistors
elif [ -n "${2:-}" ]; then
  centre=$2
else
  centre=$(python3 benches/model_params.py "$work/model_blocks.log" --temp "$temp" --centre)
fi
codes=$(seq $((centre - 1)) $((centre + 1)) | awk '$1 >= 0 && $1 <= 63' | tr '\n' ' ')
python3 benches/compose.py benches/model_compare.sp "$work/model_compare.sp"
sed -i "s|^foreach trial 31 32 33$|foreach trial $codes|" "$work/model_compare.sp"
grep -q "^foreach trial $codes$" "$work/model_compare.sp"
simulate model_compare
for deck in model_loop model_cmp; do
  python3 benches/compose.py "benches/$deck.sp" "$work/$deck.sp"
  simulate "$deck"
done
python3 benches/model_params.py "$work/model_blocks.log" --temp "$temp" \
  --compare "$work/model_compare.log" --loop "$work/model_loop.log" --cmp "$work/model_cmp.log" \
  --output "$work/mdiv.params"

# the parameters alone, for the variant's model, around the code given or predicted
[ "$mode" = params ] && exit 0

# the model around the calibration logic
bench=benches/model_tb.sv
if [ "$mode" = pfc ]; then
  bench=benches/pfc_tb.sv
fi
iverilog -g2012 -o "$work/model.vvp" model/mdiv_analog.sv model/mdiv_model.sv rtl/mdiv_cal.sv "$bench"
(cd "$work" && vvp -n model.vvp > model.log 2>&1) || { cat "$work/model.log" >&2; exit 1; }

if [ "$mode" = pfc ]; then
  echo "trim_code = $(python3 benches/read_figure.py "$work/model.log" trim_code)"
  python3 benches/pfc_post.py "$work/pfc.txt"
  exit 0
fi

[ "$(figure model cal_done)" = 1 ] || { echo "model: the model's calibration did not finish" >&2; exit 1; }

# both at the gain bench's points with the transistors' code held
compose_at_code model_points "$code_transistors"
own_nodeset model_points
simulate model_points
python3 benches/model_points.py write "$work/model_points.log" "$work/points.txt"
iverilog -g2012 -o "$work/points.vvp" model/mdiv_analog.sv benches/model_points_tb.sv
(cd "$work" && vvp -n points.vvp "+code=$code_transistors" > model_points_tb.log 2>&1) || {
  cat "$work/model_points_tb.log" >&2
  exit 1
}
python3 benches/model_points.py compare "$work/model_points.log" "$work/model_points_tb.log"

code_model=$(figure model trim_code)
iout_model=$(figure model iout_a)
echo "trim_code_transistors = $code_transistors"
echo "trim_code_model = $code_model"
python3 benches/agreement.py "$iout_transistors" "$iout_model"
