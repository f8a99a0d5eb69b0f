embleed LNA current against temperature, with the code found at 27 C and at mid code 16
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}

* tester current with its output resistance and pin capacitance
iiref 0 iref 38.63u
rtester iref 0 4meg
ctester iref 0 3p

* RF and LO sources at rest
vrf rfsource 0 0
rrf rfsource rfin 50
xlo lop lon losource kind=0 peak=0 delay=0
cifp ifp 0 2p
cifn ifn 0 2p

* the LNA's supply through vlnameter, as in the trim bench
xlg rfin rfin_core inductor l={lg}
xcore rfin_core lna_out lop lon ifp ifn vlna_lna vlna vlna 0 isense rfcore
vlnameter vlna vlna_lna 0
xregulator vdd 0 vref en code0 code1 code2 code3 code4 vlna vlna regulator
xcomparator vdd 0 iref isense cmp_en cmp comparator

.include $ROOT/bench/search27.inc

.control
* trimmed, at the corner's temperature
op
let i_lna_ua = i(vlnameter)*1e6
let run_temp = v(tsense)
print i_lna_ua run_temp

* Each point sets the temperature with option temp and runs op without a reset, which
* would bring back the corner's temperature. The probe reads the temperature each point
* ran at, and the plot takes it from there.
set temperatures = ( 0 5 10 15 20 25 27 30 35 40 45 50 )
foreach temperature $temperatures
  option temp=$temperature
  op
  let point_ua = i(vlnameter)*1e6
  let point_temp = v(tsense)
  let point_vlna = v(vlna)
  echo "curve trimmed code $trim_code temp $&point_temp current_ua $&point_ua vlna_v $&point_vlna"
end

* untrimmed, mid code 16
alterparam code = 16
reset
foreach temperature $temperatures
  option temp=$temperature
  op
  let point_ua = i(vlnameter)*1e6
  let point_temp = v(tsense)
  let point_vlna = v(vlna)
  echo "curve untrimmed code 16 temp $&point_temp current_ua $&point_ua vlna_v $&point_vlna"
end
option temp=27
op
let i_lna_mid_ua = i(vlnameter)*1e6
print i_lna_mid_ua
.endc
.end
