* embleed model: regulator rail and LNA current against code and temperature
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

* supplies, enables and tester current
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}
iiref 0 iref 38.625u
rtester iref 0 4meg
ctester iref 0 3p

* RF and LO at rest
vrf rfsource 0 0
rrf rfsource rfin 50
xlo lop lon losource kind=0 peak=0 delay=0
cifp ifp 0 2p
cifn ifn 0 2p

* The LNA alone is fed through vlnameter, so its current is read apart from the replica
* and the mixer.
xlg rfin rfin_core inductor l={lg}
xcore rfin_core lna_out lop lon ifp ifn vlna_lna vlna vlna 0 isense rfcore
vlnameter vlna vlna_lna 0
xregulator vdd 0 vref en code0 code1 code2 code3 code4 vlna vlna regulator
xcomparator vdd 0 iref isense cmp_en cmp comparator

.include $ROOT/bench/search27.inc

.control
* grid of codes, with the one found at 27 C, at 0, 27 and 50 C
echo "result code $trim_code"
let supply = @vsupply[dc]
set supply_text = "$&supply"
set grid_codes = ( 0 4 8 12 16 20 24 28 31 )
set grid_temps = ( 0 27 50 )
echo plan codes $grid_codes temps $grid_temps
foreach temp_text $grid_temps
  option temp=$temp_text
  foreach code_text $grid_codes $trim_code
    let level0 = $supply_text*($code_text - 2*floor($code_text/2))
    let level1 = $supply_text*(floor($code_text/2) - 2*floor($code_text/4))
    let level2 = $supply_text*(floor($code_text/4) - 2*floor($code_text/8))
    let level3 = $supply_text*(floor($code_text/8) - 2*floor($code_text/16))
    let level4 = $supply_text*(floor($code_text/16) - 2*floor($code_text/32))
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    alter vcode3 dc = $&level3
    alter vcode4 dc = $&level4
    op
    let point_temp = v(tsense)
    let point_vlna = v(vlna)
    let point_i = i(vlnameter)*1e6
    let point_isense = abs(@n.xcomparator.xmclamp.nsg13_lv_pmos[ids])*1e6
    echo "grid code $code_text temp $&point_temp vlna $&point_vlna i_lna_ua $&point_i isense_ua $&point_isense"
  end
end
.endc
.end
