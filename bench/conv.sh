#!/usr/bin/env bash
# Conversion gain bench: the LO settles at a coarse step, and the gain windows then run at
# the fine step from the saved state. Both runs repeat the deck-level search at 27 C.
set -euo pipefail

bench=conv
supply_probes=1
source bench/spice.sh
cd "$SIGNOFF_DIR"

compose conv_lo.sp lo.sp
simulate lo.sp lo.log
release_inductor running.ic
compose conv_rf.sp rf.sp
simulate rf.sp rf.log

# the saved state belongs to the code that the tone run used
code_lo=$(field lo.log code)
code_rf=$(printed_code rf.log)
if [ "$code_lo" != "$code_rf" ]; then
  echo "conv: the LO-on run found code $code_lo, the tone run '$code_rf'" >&2; exit 1
fi

check_tones rf.log

echo "LO-on run: $(grep '^result' lo.log | tail -1)"
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= +[-+0-9.]' rf.log
