# shell functions of the command benches, sourced with SIGNOFF_DIR set

# stderr apart, so that solver notes cannot split the printed lines
simulate() {
  (cd "$SIGNOFF_DIR" && ngspice -b "$1.sp" > "$1.log" 2> "$1.err")
  if grep -q "Error\|aborted" "$SIGNOFF_DIR/$1.err" "$SIGNOFF_DIR/$1.log"; then
    cat "$SIGNOFF_DIR/$1.err" >&2
    exit 1
  fi
}

# calibration from a supply ramp at 50 ua, then the deck given with the found code held
hold_code() {
  local deck=$1 code
  code=$(calibrate)
  compose_at_code "$deck" "$code"
  own_nodeset "$deck"
  simulate "$deck"
  echo "trim_code = $code"
}

# the gain bench's calibration run, composed with the swaps given; prints the found code
calibrate() {
  local done
  python3 benches/compose.py benches/gain_cal.sp "$SIGNOFF_DIR/gain_cal.sp" "$@"
  simulate gain_cal
  done=$(python3 benches/read_figure.py "$SIGNOFF_DIR/gain_cal.log" cal_done)
  if [ "$done" != "1" ]; then
    echo "the calibration run in $SIGNOFF_DIR did not finish, so its code is not held" >&2
    exit 1
  fi
  python3 benches/read_figure.py "$SIGNOFF_DIR/gain_cal.log" trim_code
}

# a held-code deck composed with the code given in place of code=32, under its own name or the
# one given, with the swaps given
compose_at_code() {
  local deck=$1 code=$2 out=${3:-$1}
  python3 benches/compose.py "benches/$deck.sp" "$SIGNOFF_DIR/$out.sp" "${@:4}"
  sed -i "s|^\.param code=32$|.param code=$code|" "$SIGNOFF_DIR/$out.sp"
  grep -q "^\.param code=$code$" "$SIGNOFF_DIR/$out.sp"
}

# a composed deck's own circuit solved once, with its sources as written, and its node voltages
# put in before its control block as a nodeset: from it every operating point of the deck converges
# without gmin stepping, about three times faster, to the same solution
own_nodeset() {
  local deck=$SIGNOFF_DIR/$1.sp nodes=$SIGNOFF_DIR/$1_nodes.sp
  grep -q "^\.control" "$deck"
  sed '/^\.control/,$d' "$deck" > "$nodes"
  printf '.control\nset num_threads=1\nop\nprint all > %s_nodes.txt\n.endc\n.end\n' "$1" >> "$nodes"
  simulate "$1_nodes"
  python3 benches/nodeset.py "$SIGNOFF_DIR/$1_nodes.txt" "$SIGNOFF_DIR/$1_nodeset.inc"
  sed -i "0,/^\.control/s//.include $1_nodeset.inc\n.control/" "$deck"
}
