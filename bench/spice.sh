# Deck composition and ngspice runs for the command benches, sourced after setting bench
# (the name that prefixes messages). supply_probes=1 adds the core's supply probes.

for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  [ -n "${!variable:-}" ] || { echo "$bench: $variable is not set; run through signoff" >&2; exit 2; }
done
root=$PWD

# .include $ROOT/... lines are inlined, as signoff does for plain decks, and a cell that
# signoff's netlist already defines (the extracted rfcore) is not included twice
inline() {
  local line file
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include\ \$ROOT/(.*)$ ]]; then
      file=${BASH_REMATCH[1]}
      if [[ $file == spice/rfcore.spice ]] && grep -qi '^\.subckt rfcore ' "$SIGNOFF_NETLIST"; then
        continue
      fi
      if [[ $file == spice/embleed.spice && ${supply_probes:-0} == 1 ]]; then
        probe_supplies "$root/$file"
      else
        inline "$root/$file"
      fi
    else
      printf '%s\n' "$line"
    fi
  done < "$1"
}

# The core's three supply pins (the LNA's vlna, the mixer's vmix and the replica's vrep) take
# their current through 0 V sources in the bench's copy of embleed, because the extracted
# core's devices cannot be probed by name.
probe_supplies() {
  local pattern='^(xcore( [^ ]+){6}) vlna vlna vlna (.* rfcore)$'
  grep -Eq "$pattern" "$1" || { echo "$bench: no rfcore instance with its three supply pins on vlna in $1" >&2; exit 2; }
  sed -E -e "s/$pattern/\1 vlna_lna vlna_mix vlna_rep \3\nvlnaprobe vlna vlna_lna 0\nvmixprobe vlna vlna_mix 0\nvrepprobe vlna vlna_rep 0/" "$1"
}

# The deck's header is signoff's, or the file named in header (a copy at another temperature).
compose() {
  local body=$1 deck=$2 extra=${3:-}
  {
    cat "${header:-$SIGNOFF_HEADER}"
    cat "$SIGNOFF_NETLIST"
    [ -z "$extra" ] || echo "$extra"
    inline "$root/bench/$body"
  } > "$deck"
}

# With a third file, ngspice's notes (stderr) go there, because in one file they split the
# deck's long lines where the buffered stdout was flushed.
simulate() {
  local deck=$1 log=$2 notes=${3:-$2} status=0
  if [ "$notes" = "$log" ]; then
    ngspice -b "$deck" > "$log" 2>&1 || status=$?
  else
    ngspice -b "$deck" > "$log" 2> "$notes" || status=$?
  fi
  if [ "$status" != 0 ]; then
    echo "$bench: ngspice failed on $deck (see $SIGNOFF_DIR/$log)" >&2
    grep -hiE 'error|fail' "$log" "$notes" | head -5 >&2
    exit 1
  fi
  if grep -qiE '^error|simulation interrupted|timestep too small' "$log" "$notes"; then
    echo "$bench: $deck reported an error (see $SIGNOFF_DIR/$log)" >&2
    grep -hiE '^error|interrupted|timestep' "$log" "$notes" | head -5 >&2
    exit 1
  fi
}

# a copy of signoff's header at another temperature
header_at() {
  local temp=$1 file=$2
  sed "s/^\.temp .*/.temp $temp/" "$SIGNOFF_HEADER" > "$file"
  grep -qx "\.temp $temp" "$file" || { echo "$bench: no .temp line to set in $SIGNOFF_HEADER" >&2; exit 2; }
}

# the code that the deck-level search printed, or nothing
printed_code() {
  sed -n 's/^code = \([0-9]*\)$/\1/p' "$1" | tail -1
}

field() {
  local log=$1 name=$2 value
  value=$(sed -n "s/^result .*\b$name \([-+0-9.eE]*\).*/\1/p" "$log" | tail -1)
  [ -n "$value" ] || { echo "$bench: no $name in $SIGNOFF_DIR/$log" >&2; exit 1; }
  echo "$value"
}

# The gate inductor's inner node leaves a saved state. The inductor is a short in the
# restart's operating point, and its two ends held at different RF voltages stopped the model
# bench's gain run at its first step ("timestep too small" at xlg.mid).
release_inductor() {
  [ -s "$1" ] || { echo "$bench: $1 holds no saved state" >&2; exit 1; }
  sed -i '/xlg\.mid)/d' "$1"
}

# The checks that signoff makes on a plain deck: no failed measure, and the tones at the
# corner's temperature (the search runs at 27 C).
check_tones() {
  local log=$1 run_temp
  if grep -qi 'failed!' "$log"; then
    echo "$bench: a measure failed in $SIGNOFF_DIR/$log" >&2; grep -i 'failed!' "$log" | head -3 >&2; exit 1
  fi
  run_temp=$(sed -n 's/.*Doing analysis at TEMP = \([-+0-9.eE]*\).*/\1/p' "$log" | tail -1)
  if ! awk -v run="$run_temp" -v corner="$SIGNOFF_TEMP" 'BEGIN { exit !(run != "" && (run - corner)^2 < 1e-4) }'; then
    echo "$bench: the tones ran at '$run_temp' C, the corner is at $SIGNOFF_TEMP C" >&2; exit 1
  fi
}
