#!/usr/bin/env bash
# Two-tone bench: at each tone level the LO and both tones settle at a coarse step, and the
# window then runs at the fine step from the saved state. A last pair of runs with the tones
# off gives the simulator's floor at the product frequencies.
set -euo pipefail

bench=twotone
source bench/spice.sh
cd "$SIGNOFF_DIR"

# Available power of each tone from 50 ohm, dBm. At -45 dBm the lower product at tt stood
# only 18.5 dB above the floor and rose 3.7 dB per dB to -40 dBm, so the levels start at -41.
levels="-41 -38 -35"

# the products as the window run prints them, in the record's row format
row() {
  local log=$1 name value values=""
  for name in tone1_dbm tone2_dbm lower_dbm upper_dbm; do
    value=$(field "$log" "$name")
    values+=" $value"
  done
  echo "$values"
}

run_level() {
  local name=$1 extra=$2 code_settle code_window start=$SECONDS
  compose twotone_settle.sp "settle_$name.sp" "$extra"
  simulate "settle_$name.sp" "settle_$name.log"
  release_inductor settled.ic
  echo "twotone: settle_$name.sp took $((SECONDS - start)) s" >&2
  start=$SECONDS
  compose twotone.sp "window_$name.sp" "$extra"
  simulate "window_$name.sp" "window_$name.log"
  echo "twotone: window_$name.sp took $((SECONDS - start)) s" >&2
  check_tones "window_$name.log"

  # the saved state belongs to the code that the window run used
  code_settle=$(field "settle_$name.log" code)
  code_window=$(field "window_$name.log" code)
  if [ "$code_settle" != "$code_window" ]; then
    echo "twotone: the settling run at $name found code $code_settle, the window run $code_window" >&2; exit 1
  fi
}

: > twotone.txt
for level in $levels; do
  run_level "$level" ".param tone_on=1 tone_dbm=$level"
  echo "level $SIGNOFF_CORNER $level$(row "window_$level.log")" >> twotone.txt
done
run_level off ".param tone_on=0 tone_dbm=-100"
echo "floor $SIGNOFF_CORNER$(row window_off.log | awk '{ print " " $3 " " $4 }')" >> twotone.txt

# operating point, settling and the beat on the bias nodes at each level
for level in $levels off; do
  echo "window $level: $(grep -E '^(i_pair_op_ua|vlna_op_v|i_pair_ua|supply_ua|vlna_v|vblo_v|ifcm_v|vblo_ripple_mv|vlna_ripple_mv|ifcm_ripple_mv|pair_ripple_ua|vlna_drift_mv|vblo_drift_mv|ifcm_drift_mv|response_(8|12|14)_db) *=' "window_$level.log" \
    | sed -E 's/ *= */=/' | awk '{ printf "%s%s", sep, $1; sep = ", " }')"
  echo "settling $level: $(grep '^result' "settle_$level.log" | tail -1)"
done
cat twotone.txt
python3 "$root/model/twotone.py" twotone.txt
