* Held LO, included after lorun.inc. Both gate nets are held through 50 ohm (hold_r) at the
* one level that gives the pair its average under the running LO, so each IF load carries
* half of it, as under the LO. With one switch on, its load alone dropped the whole current,
* which at ff_hot took the IF node down to cs. The hold sources (vlophold, vlonhold) sit on
* the gates, because a DC level on a pin stops at the on-chip coupling capacitor.

.control
alterparam hold_r = 50
reset
set lo_low = 0.2
set lo_high = 1.2
repeat 16
  let lo_mid = ($lo_low + $lo_high)/2
  set lo_try = "$&lo_mid"
  alter vlophold dc = $lo_try
  alter vlonhold dc = $lo_try
  op
  let ipair = $pair_p + $pair_n
  if ipair gt $pair_target
    set lo_high = $lo_try
  else
    set lo_low = $lo_try
  end
end
if $lo_try gt 1.15 or $lo_try lt 0.25
  echo "Error: the LO hold search ended at its limit (gates $lo_try V)"
  quit 1
end
let pair_held_ua = ipair*1e6
let pair_hold_error_pct = 100*(ipair - $pair_target)/$pair_target
let lo_hold_v = $lo_try
echo "pair_running_ua = $pair_running_text"
print pair_held_ua pair_hold_error_pct lo_hold_v
.endc
