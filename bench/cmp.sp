embleed cmp: comparator trip against the isense current at codes 3, 16 and 28
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice


* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}

* tester current with its output resistance and pin capacitance
iiref 0 iref 38.63u
rtester iref 0 4meg
ctester iref 0 3p

* RF and LO sources at rest. The LO pins take their DC from vblo inside the mixer,
* so the LO sources come through DC blocks.
vrf rfsource 0 0
rrf rfsource rfin 50
vlop losource_p 0 0
rlop losource_p loblock_p 50
clop loblock_p lop 2p
vlon losource_n 0 0
rlon losource_n loblock_n 50
clon loblock_n lon 2p
cifp ifp 0 2p
cifn ifn 0 2p

xdut vdd 0 rfin lop lon ifp ifn vref en iref cmp_en cmp code0 code1 code2 code3 code4 embleed

.include $ROOT/bench/search27.inc

.control
* The trip error is the tester setting at which cmp changes, against the current that the
* isense diode carries, at codes 3, 16 and 28 and at the code that the search found. The
* sweep moves IREF alone, so isense comes from the operating point. The error that the
* trim sees is the last one; at a few uA of isense the tester's own 4 Mohm takes a few
* percent.
let supply = @vsupply[dc]
set worst = 0
set worst_offset = 0
set trim_error = 100
foreach test_code 3 16 28 $trim_code
  alterparam code = $test_code
  reset
  op
  let isense_ua = (@n.xdut.xcomparator.xmsd1.nsg13_lv_nmos[ids] + @n.xdut.xcomparator.xmsd2.nsg13_lv_nmos[ids])*1e6
  let offset_mv = (v(xdut.isense) - v(xdut.lna_out))*1e3
  let sweep_start = 0.9e-6*isense_ua
  let sweep_stop = 1.1e-6*isense_ua
  let sweep_step = 0.0005e-6*isense_ua
  set isense_text = $&isense_ua
  set offset_text = $&offset_mv
  set op_plot = $curplot
  dc iiref $&sweep_start $&sweep_stop $&sweep_step
  meas dc itrip when v(cmp)=$&supply/2 cross=1
  let trip_error = 100*(itrip*1e6/{$op_plot}.isense_ua - 1)
  echo "isense_ua_code$test_code = $isense_text"
  echo "isense_offset_mv_code$test_code = $offset_text"
  echo "trip_error_pct_code$test_code = $&trip_error"
  let size = abs(trip_error)
  let this_code = $test_code
  let trim_value = $trim_code
  if this_code = trim_value
    set trim_error = $&size
  end
  let offset_size = abs($offset_text)
  let previous_offset = $worst_offset
  if offset_size gt previous_offset
    set worst_offset = $&offset_size
  end
  let previous = $worst
  if size gt previous
    set worst = $&size
  end
end
echo "trip_error_max_pct = $worst"
echo "trip_error_trim_pct = $trim_error"
echo "isense_offset_max_mv = $worst_offset"
.endc
.end
