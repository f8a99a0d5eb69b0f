#!/usr/bin/env bash
# Model bench: block simulations at the corner, the fit, then embleed_rx in Icarus.
set -euo pipefail

for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP; do
  [ -n "${!variable:-}" ] || { echo "model: $variable is not set; run through signoff" >&2; exit 2; }
done
for tool in ngspice iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "model: $tool is not on PATH" >&2; exit 2; }
done
root=$PWD
cd "$SIGNOFF_DIR"

# .include $ROOT/... lines are inlined, and rfcore comes from signoff's netlist alone
inline() {
  local line file
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include\ \$ROOT/(.*)$ ]]; then
      file=${BASH_REMATCH[1]}
      [[ $file == spice/rfcore.spice ]] && continue
      inline "$root/$file"
    else
      printf '%s\n' "$line"
    fi
  done < "$1"
}

compose() {
  local body=$1 deck=$2
  grep -qi '^\.subckt rfcore ' "$SIGNOFF_NETLIST" || { echo "model: no rfcore in $SIGNOFF_NETLIST" >&2; exit 2; }
  {
    cat "$SIGNOFF_HEADER"
    cat "$SIGNOFF_NETLIST"
    inline "$root/bench/$body"
  } > "$deck"
}

# ngspice's notes go to stderr, which is kept apart: in one file they split the deck's own
# lines where the buffered stdout was flushed.
simulate() {
  local deck=$1 log=$2 notes=${2%.log}.err
  if ! ngspice -b "$deck" > "$log" 2> "$notes"; then
    echo "model: ngspice failed on $deck (see $SIGNOFF_DIR/$log and $notes)" >&2
    grep -hiE 'error|fail' "$log" "$notes" | head -5 >&2
    return 1
  fi
  if grep -qiE '^error|simulation interrupted|timestep too small' "$log" "$notes"; then
    echo "model: $deck reported an error (see $SIGNOFF_DIR/$log and $notes)" >&2
    grep -hiE '^error|interrupted|timestep' "$log" "$notes" | head -5 >&2
    return 1
  fi
}

# The inductor's inner node leaves the saved state. The inductor is a short in the gain
# run's initial operating point, and its two ends held at different RF voltages stopped that
# run at its first step ("timestep too small" at xlg.mid).
release_inductor() {
  [ -s "$1" ] || { echo "model: the LO-on run saved no state" >&2; return 1; }
  sed -i '/xlg\.mid)/d' "$1"
}

# the last 'name = number' line of a file, or a failure
figure() {
  local file=$1 name=$2 value
  value=$(sed -n "s/^$name = \([-+0-9.eE]*\)$/\1/p" "$file" | tail -1)
  [ -n "$value" ] || { echo "model: no $name in $SIGNOFF_DIR/$file" >&2; exit 1; }
  echo "$value"
}

compose model_trim.sp trim.sp
compose model_ac.sp ac.sp
compose model_lorun.sp lorun.sp
compose model_conv.sp conv.sp

start_seconds=$SECONDS
simulate trim.sp trim.log
simulate ac.sp ac.log
simulate lorun.sp lorun.log
release_inductor lorun.ic
simulate conv.sp conv.log
echo "model: block simulations took $((SECONDS - start_seconds)) s" >&2

# the measuring runs at the corner's temperature
for log in ac.log conv.log; do
  run_temp=$(sed -n 's/^result .*run_temp \([-+0-9.eE]*\).*/\1/p' "$log" | tail -1)
  if ! awk -v run="$run_temp" -v corner="$SIGNOFF_TEMP" 'BEGIN { exit !(run != "" && (run - corner)^2 < 1e-4) }'; then
    echo "model: $log ran at '$run_temp' C, the corner is at $SIGNOFF_TEMP C" >&2
    exit 1
  fi
done

# the saved LO-on state belongs to the code that the gain run used
lorun_code=$(sed -n 's/^result code \([0-9]*\)$/\1/p' lorun.log | tail -1)
conv_code=$(sed -n 's/^result code \([0-9]*\)$/\1/p' conv.log | tail -1)
if [ -z "$lorun_code" ] || [ "$lorun_code" != "$conv_code" ]; then
  echo "model: the LO-on run found code '$lorun_code', the gain run '$conv_code'" >&2
  exit 1
fi

python3 "$root/model/fit.py" --grid trim.log --ac ac.log --transient conv.log \
  --out embleed_rx_params.svh \
  --source "the model bench at corner $SIGNOFF_CORNER (${SIGNOFF_DIR#"$root"/})" > fit.txt

code=$(figure fit.txt code)
code=$(printf '%.0f' "$code")
iverilog -g2012 -I "$SIGNOFF_DIR" -o model_tb.vvp "$root/model/embleed_rx.sv" "$root/bench/model_tb.sv" \
  > iverilog.log 2>&1 || { cat iverilog.log >&2; echo "model: the model did not compile" >&2; exit 1; }
if ! vvp -n model_tb.vvp "+code=$code" > tb.log 2>&1; then
  grep -iE 'error|fatal' tb.log >&2 || true
  echo "model: the model testbench failed (see $SIGNOFF_DIR/tb.log)" >&2
  exit 1
fi
[ -s twotone.txt ] || { echo "model: the testbench wrote no twotone.txt" >&2; exit 1; }

cg_db=$(figure tb.log cg_db)
cg_transistor_db=$(figure fit.txt cg_transistor_db)
cg_difference_db=$(awk -v model="$cg_db" -v circuit="$cg_transistor_db" 'BEGIN { printf "%.4f", model - circuit }')
cg_error_db=$(awk -v difference="$cg_difference_db" 'BEGIN { printf "%.4f", difference < 0 ? -difference : difference }')

# A figure is read into a variable first, so that a missing one stops the bench.
show() {
  local file=$1 name value
  shift
  for name in "$@"; do
    value=$(figure "$file" "$name")
    echo "$name = $value"
  done
}

show tb.log iip3_dbm iip3_fit_dbm cg_db
echo "cg_error_db = $cg_error_db"
echo "cg_difference_db = $cg_difference_db"
show fit.txt cg_transistor_db cg_fit_db cg_large_change_db large_tone_dbm lna_gain_db \
  lna_gain_tran_db mixer_gain_db input_ratio lna_sat_mv input_p1db_dbm if_pole_mhz nf_db \
  isense_ratio i_fit_error_pct i_lna_27c_sim_ua vlna_drift_mv vblo_drift_mv ifcm_drift_mv code
show tb.log code_model code_model_error i_lna_27c_ua i_lna_0c_ua i_lna_50c_ua i_lna_mid_ua vlna_v
