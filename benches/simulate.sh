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
  local deck=$1 code done
  python3 benches/compose.py benches/gain_cal.sp "$SIGNOFF_DIR/gain_cal.sp"
  simulate gain_cal
  code=$(python3 benches/read_figure.py "$SIGNOFF_DIR/gain_cal.log" trim_code)
  done=$(python3 benches/read_figure.py "$SIGNOFF_DIR/gain_cal.log" cal_done)
  if [ "$done" != "1" ]; then
    echo "$deck: the calibration run did not finish, so its code is not held" >&2
    exit 1
  fi

  held_nodeset "$code"
  simulate_at_code "$deck" "$code" nodeset.inc
  echo "trim_code = $code"
}

# a held-code deck composed with the code given in place of code=32, and a nodeset file if named
simulate_at_code() {
  local extra=""
  [ -n "${3:-}" ] && extra="\n.include $3"
  python3 benches/compose.py "benches/$1.sp" "$SIGNOFF_DIR/$1.sp"
  sed -i "s|^\.param code=32$|.param code=$2$extra|" "$SIGNOFF_DIR/$1.sp"
  grep -q "^\.param code=$2$" "$SIGNOFF_DIR/$1.sp"
  simulate "$1"
}

# the held code's operating point at 100 ua as a nodeset: from it each held-code point converges
# without gmin stepping, about three times faster, to the same solution
held_nodeset() {
  simulate_at_code held_nodes "$1"
  python3 benches/nodeset.py "$SIGNOFF_DIR/nodes.txt" "$SIGNOFF_DIR/nodeset.inc"
}
