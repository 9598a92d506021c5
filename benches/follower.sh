#!/usr/bin/env bash
# follower bench: the loops at the follower gates, every point started from the deck's own nodeset
set -euo pipefail
: "${SIGNOFF_DIR:?}"
source benches/simulate.sh

python3 benches/compose.py benches/follower.sp "$SIGNOFF_DIR/follower.sp"
own_nodeset follower
simulate follower
python3 benches/read_figure.py "$SIGNOFF_DIR/follower.log" pm_min_deg --print
