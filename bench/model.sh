#!/usr/bin/env bash
# Model bench: block runs at the corner, the fit, a conversion run at the found code that
# the fit does not read, then embleed_rx in Icarus against it. The recorded two-tone test on the transistors
# (doc/twotone.txt, make twotone) is printed beside the model's.
set -euo pipefail

bench=model
source bench/spice.sh
for variable in SIGNOFF_CORNER SIGNOFF_TEMP; do
  [ -n "${!variable:-}" ] || { echo "model: $variable is not set; run through signoff" >&2; exit 2; }
done
for tool in ngspice iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "model: $tool is not on PATH" >&2; exit 2; }
done
cd "$SIGNOFF_DIR"

# The held-out conversion run is at the corner's temperature, or at check_temp (make model-check).
check_temp=${SIGNOFF_CHECK_TEMP:-$SIGNOFF_TEMP}
start_seconds=$SECONDS

# rail, current and small-signal grids
compose model_trim.sp trim.sp
simulate trim.sp trim.log trim.err
code=$(field trim.log code)
compose model_ac.sp ac.sp "$(printf '.control\nset run_code = %s\n.endc' "$code")"
simulate ac.sp ac.log ac.err
ac_code=$(field ac.log code)
[ "$ac_code" = "$code" ] || { echo "model: the grids found codes $code and $ac_code at 27 C" >&2; exit 1; }

# Fit points: three codes either side of the found one at the corner's temperature, where a
# trimmed part runs (the end of the range where that is nearer, or six codes in from an end
# code), with three tone levels, and the upper one again at the far end of the temperature
# range with the small tone alone. None is the held-out point.
code_low=$((code > 3 ? code - 3 : (code > 0 ? 0 : 6)))
code_high=$((code < 28 ? code + 3 : (code < 31 ? 31 : 25)))
far_temp=$(awk -v temp="$SIGNOFF_TEMP" 'BEGIN { print (temp >= 25) ? 0 : 50 }')
fit_points=("$code_low $SIGNOFF_TEMP" "$code_high $SIGNOFF_TEMP" "$code_high $far_temp")

same_temp() {
  awk -v run="$1" -v want="$2" 'BEGIN { exit !(run != "" && (run - want)^2 < 1e-4) }'
}

# LO-on state at the point's code and temperature, then the three tone levels from it
fit_logs=()
for index in "${!fit_points[@]}"; do
  read -r point_code point_temp <<< "${fit_points[$index]}"
  name=fit$index
  header_at "$point_temp" "$name.header"
  header=$name.header compose conv_lo.sp "${name}_lo.sp" "$(printf '.control\nset run_code = %s\n.endc' "$point_code")"
  simulate "${name}_lo.sp" "${name}_lo.log" "${name}_lo.err"
  release_inductor running.ic
  levels=""
  [ "$index" -lt 2 ] || levels="set fit_levels = 1"
  header=$name.header compose model_fit_rf.sp "${name}_rf.sp" "$(printf '.control\nset run_code = %s\n%s\n.endc' "$point_code" "$levels")"
  simulate "${name}_rf.sp" "${name}_rf.log" "${name}_rf.err"
  for log in "${name}_lo.log" "${name}_rf.log"; do
    [ "$(field "$log" code)" = "$point_code" ] || { echo "model: $log ran at another code than $point_code" >&2; exit 1; }
  done
  same_temp "$(field "${name}_rf.log" run_temp)" "$point_temp" \
    || { echo "model: ${name}_rf.log ran at another temperature than $point_temp C" >&2; exit 1; }
  fit_logs+=("${name}_rf.log")
done

# held-out conversion run at the found code, the fit's own decks with the small tone alone
header_at "$check_temp" check.header
header=check.header compose conv_lo.sp check_lo.sp "$(printf '.control\nset run_code = %s\n.endc' "$code")"
simulate check_lo.sp check_lo.log check_lo.err
release_inductor running.ic
header=check.header compose model_fit_rf.sp check_rf.sp "$(printf '.control\nset run_code = %s\nset fit_levels = 1\n.endc' "$code")"
simulate check_rf.sp check_rf.log check_rf.err
for log in check_lo.log check_rf.log; do
  [ "$(field "$log" code)" = "$code" ] || { echo "model: the held-out run did not run at code $code" >&2; exit 1; }
done
same_temp "$(field check_rf.log run_temp)" "$check_temp" \
  || { echo "model: the held-out run did not run at $check_temp C" >&2; exit 1; }
echo "model: block simulations took $((SECONDS - start_seconds)) s" >&2

# the last 'name = number' line of a file, or a failure
figure() {
  local file=$1 name=$2 value
  value=$(sed -n "s/^$name = \([-+0-9.eE]*\)$/\1/p" "$file" | tail -1)
  [ -n "$value" ] || { echo "model: no $name in $SIGNOFF_DIR/$file" >&2; exit 1; }
  echo "$value"
}

python3 "$root/model/fit.py" --grid trim.log --ac ac.log --transient "${fit_logs[@]}" \
  --twotone "$root/doc/twotone.txt" --corner "$SIGNOFF_CORNER" --out embleed_rx_params.svh \
  --source "the model bench at corner $SIGNOFF_CORNER (${SIGNOFF_DIR#"$root"/})" > fit.txt

iverilog -g2012 -I "$SIGNOFF_DIR" -o model_tb.vvp "$root/model/embleed_rx.sv" "$root/bench/model_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; echo "model: the model did not compile" >&2; exit 1; }
if ! vvp -n model_tb.vvp "+code=$code" "+temp=$check_temp" > tb.log 2>&1; then
  grep -iE 'error|fatal' tb.log >&2 || true
  echo "model: the model testbench failed (see $SIGNOFF_DIR/tb.log)" >&2
  exit 1
fi
[ -s twotone.txt ] || { echo "model: the testbench wrote no twotone.txt" >&2; exit 1; }

# model against the held-out transistor run
cg_db=$(figure tb.log cg_db)
if_small=$(field check_rf.log if_small)
rf_small=$(field check_rf.log rf_small)
awk -v model="$cg_db" -v if_small="$if_small" -v rf_small="$rf_small" 'BEGIN {
  circuit = 20 * log(if_small / rf_small) / log(10)
  difference = model - circuit
  printf "cg_error_db = %.4f\n", difference < 0 ? -difference : difference
  printf "cg_difference_db = %.4f\n", difference
  printf "cg_transistor_db = %.4f\n", circuit
}'
echo "check_temp = $check_temp"

# A figure is read into a variable first, so that a missing one stops the bench.
show() {
  local file=$1 name value
  shift
  for name in "$@"; do
    value=$(figure "$file" "$name")
    echo "$name = $value"
  done
}

show tb.log iip3_dbm iip3_tanh_dbm cg_db cg_change_db nf_db nf_measured_db
show fit.txt code fit_code_low fit_code_high fit_far_temp running_factor_spread_db lna_sat_spread_pct \
  lna_gain_db lna_gain_tran_worst_db mixer_gain_db running_factor input_ratio lna_sat_mv \
  if_pole_mhz nf_lna_db mixer_noise_share_db surface_error_worst_db isense_ratio i_fit_error_pct \
  i_lna_27c_sim_ua vlna_drift_mv vblo_drift_mv ifcm_drift_mv \
  iip3_transistor_lower_dbm iip3_transistor_upper_dbm iip3_transistor_dbm
show tb.log code_model code_model_error i_lna_27c_ua i_lna_0c_ua i_lna_50c_ua i_lna_mid_ua vlna_v
