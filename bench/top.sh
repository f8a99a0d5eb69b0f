#!/usr/bin/env bash
# Whole-circuit bench: trim_sar finds the code at 27 C, then the fused code runs at the corner.
# Five ngspice runs, because d_cosim does not survive a reset: the deck-level search for
# reference, the logic's search in transient at 27 C, and mission mode at the corner's
# temperature, settled without the LO in one run, with RF and LO at a coarse step from that
# state in the next, and measured at the fine step from the second state in the last.
set -euo pipefail

bench=top
supply_probes=1
source bench/spice.sh
vvp_file=$root/build/rtl/trim_sar_cosim.vvp
[ -f "$vvp_file" ] || { echo "top: $vvp_file is missing; run make first" >&2; exit 2; }
cd "$SIGNOFF_DIR"
cp "$vvp_file" trim_sar_cosim.vvp

# deck-level search, for reference
compose top_static.sp static.sp
simulate static.sp static.log
code_static=$(printed_code static.log)
[ -n "$code_static" ] || { echo "top: the deck-level search printed no code" >&2; exit 1; }
grep '^trial' static.log | sed 's/^/static /' >&2

# trim_sar at 27 C
compose top_search.sp search.sp
simulate search.sp search.log
grep '^logic trial' search.log >&2
code=$(field search.log code_sar)
trim_done=$(field search.log trim_done)
trim_fail=$(field search.log trim_fail)
search_us=$(field search.log search_us)
code=$(printf '%.0f' "$code")

if [ "$(printf '%.0f' "$trim_done")" != 1 ]; then
  echo "top: trim_sar never raised TRIM_DONE" >&2; exit 1
fi
if [ "$(printf '%.0f' "$trim_fail")" != 0 ]; then
  echo "top: trim_sar raised TRIM_FAIL (code $code)" >&2; exit 1
fi
distance=$(( code > code_static ? code - code_static : code_static - code ))
if [ "$distance" -gt 1 ]; then
  echo "top: trim_sar found code $code, the deck-level search $code_static" >&2; exit 1
fi

# mission mode with the fused code, at the corner's temperature: enable and settle, start
# the tones at a coarse step from the saved state, then the gain window at a fine step
compose top_settle.sp settle.sp ".param fuse_code=$code"
simulate settle.sp settle.log
[ -s settled.ic ] || { echo "top: the settling run saved no state" >&2; exit 1; }
drift_mv=$(field settle.log drift_mv)
if ! awk -v drift="$drift_mv" 'BEGIN { exit !(drift < 1) }'; then
  echo "top: VLNA, glop or vblo still moved $drift_mv mV in the last 2 us of settling" >&2; exit 1
fi

compose top_lo.sp lo.sp ".param fuse_code=$code"
simulate lo.sp lo.log
release_inductor running.ic
code_lo=$(printf '%.0f' "$(field lo.log code_run)")
[ "$code_lo" = "$code" ] || { echo "top: the regulator ran code $code_lo in the LO-on run, not the fused $code" >&2; exit 1; }

compose top_rf.sp rf.sp ".param fuse_code=$code"
simulate rf.sp rf.log
code_run=$(printf '%.0f' "$(field rf.log code_run)")
[ "$code_run" = "$code" ] || { echo "top: the regulator ran code $code_run, not the fused $code" >&2; exit 1; }
code_logic=$(printf '%.0f' "$(field rf.log code_logic)")
[ "$code_logic" = "$code" ] || { echo "top: trim_sar drove code $code_logic in the tone run, not the fused $code" >&2; exit 1; }
lo_bias_drift_mv=$(field rf.log lo_bias_drift_mv)
if ! awk -v drift="$lo_bias_drift_mv" 'BEGIN { exit !(drift < 1) }'; then
  echo "top: the LO bias still moved $lo_bias_drift_mv mV across the gain window" >&2; exit 1
fi

echo "code = $code"
echo "code_static = $code_static"
echo "search_us = $search_us"
echo "vlna_v = $(field rf.log vlna_v)"
echo "vlna_drift_mv = $(field rf.log vlna_drift_mv)"
echo "lo_bias_drift_mv = $lo_bias_drift_mv"
echo "i_lna_ua = $(field rf.log i_lna_ua)"
echo "power_mw = $(field rf.log power_mw)"
echo "run_temp = $(field rf.log run_temp)"
echo "cg_db = $(field rf.log cg_db)"
