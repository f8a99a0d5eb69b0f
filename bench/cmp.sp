embleed cmp: comparator trip against the isense current at codes 3, 16 and 28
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

xdut vdd 0 rfin lop lon ifp ifn vref en iref cmp_en cmp code0 code1 code2 code3 code4 embleed

.include $ROOT/bench/search27.inc

.control
* Trip error and copy drain at codes 3, 16 and 28 and at the code that the search found.
* isense is read with IREF far above it, where the clamp holds the copies' drain as it does
* at the trip. The sweep then moves IREF alone around that isense, and the copies' drain is
* read against lna_out where cmp crosses. At a few uA of isense the tester's own 4 Mohm
* takes a few percent.
let supply = @vsupply[dc]
set worst = 0
set worst_offset = 0
set trim_error = 100
foreach test_code 3 16 28 $trim_code
  alterparam code = $test_code
  reset
  alter iiref dc = 400u
  op
  let isense_ua = abs(@n.xdut.xcomparator.xmclamp.nsg13_lv_pmos[ids])*1e6
  set isense_text = $&isense_ua
  let sweep_start = 0.9e-6*isense_ua
  let sweep_stop = 1.1e-6*isense_ua
  let sweep_step = 0.0005e-6*isense_ua
  dc iiref $&sweep_start $&sweep_stop $&sweep_step
  let itrip = -1
  let isense_at_trip = -1
  let lna_out_at_trip = -1
  meas dc itrip when v(cmp)=$&supply/2 cross=1
  meas dc isense_at_trip find v(xdut.isense) when v(cmp)=$&supply/2 cross=1
  meas dc lna_out_at_trip find v(xdut.lna_out) when v(cmp)=$&supply/2 cross=1
  if itrip lt 0
    echo "Error: no comparator trip within 10 % of isense ($isense_text uA) at code $test_code"
    quit 1
  end
  if v(cmp)[0] lt supply/2
    echo "Error: cmp low with IREF 10 % below isense at code $test_code, wrong polarity"
    quit 1
  end
  let trip_error = 100*(itrip*1e6/$isense_text - 1)
  let offset_mv = (isense_at_trip - lna_out_at_trip)*1e3
  echo "isense_ua_code$test_code = $isense_text"
  echo "isense_offset_mv_code$test_code = $&offset_mv"
  echo "trip_error_pct_code$test_code = $&trip_error"
  let size = abs(trip_error)
  let this_code = $test_code
  let trim_value = $trim_code
  if this_code = trim_value
    set trim_error = $&size
  end
  let offset_size = abs(offset_mv)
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

* mission mode, comparator off
alterparam code = $trim_code
reset
alter vcmpen dc = 0
op
let isense_off_pa = abs(@n.xdut.xcomparator.xmclamp.nsg13_lv_pmos[ids])*1e12
let cmp_off_v = v(cmp)
print isense_off_pa cmp_off_v
.endc
.end
