#!/usr/bin/env bash
# LO-drive bench: both copies settle under the LO and the -60 dBm tones at a coarse step,
# and the gain window then runs at the fine step from the saved state. Both runs repeat the
# deck-level search at 27 C.
set -euo pipefail

bench=lopair
source bench/spice.sh
cd "$SIGNOFF_DIR"

# The case's parameters come from the header, and a row that sets only one of them takes
# 0 for the other. A .param in the body would override the header's.
defaults=""
for name in lo_kind lo_level_db; do
  grep -q "^\.param $name=" "$SIGNOFF_HEADER" || defaults+=".param $name=0"$'\n'
done

compose lopair_settle.sp settle.sp "$defaults"
simulate settle.sp settle.log
release_inductor lopair_settled.ic
compose lopair.sp tones.sp "$defaults"
simulate tones.sp tones.log

# the saved state belongs to the code that the tone run used
code_settle=$(printed_code settle.log)
code_tones=$(printed_code tones.log)
if [ -z "$code_settle" ] || [ "$code_settle" != "$code_tones" ]; then
  echo "lopair: the settling run found code '$code_settle', the tone run '$code_tones'" >&2; exit 1
fi

# the servos have settled, and the tone run starts where the settling run ended
settle_drift_mv=$(field settle.log settle_vblo_drift_mv)
if ! awk -v drift="$settle_drift_mv" 'BEGIN { exit !(drift < 2) }'; then
  echo "lopair: vblo still moved $settle_drift_mv mV over the last 50 ns of settling" >&2; exit 1
fi

settle_vblo=$(field settle.log settle_vblo_case)
tones_vblo=$(sed -n 's/^vblo_first_case *= *\([-+0-9.eE]*\).*/\1/p' tones.log | tail -1)
if ! awk -v settle="$settle_vblo" -v tones="$tones_vblo" 'BEGIN { exit !(tones != "" && (tones - settle)^2 < 4e-6) }'; then
  echo "lopair: vblo was $settle_vblo V at the end of settling and '$tones_vblo' V in the tone run" >&2; exit 1
fi

check_tones tones.log

echo "settling run: $(grep '^result' settle.log | tail -1)"
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= +[-+0-9.]' tones.log
