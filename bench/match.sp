embleed input match at RFIN

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice

.param iref=38.625u

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd}
iiref 0 IREF {iref}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port
vrf RFSOURCE 0 dc 0 ac 1
rrf RFSOURCE RFIN 50

* LO pins held at DC. The search below raises LOP, with LON at 0 V, until the
* switching pair carries its average current under the running LO. A cut-off
* pair would leave the mixer input in a state that never occurs.
vlop LOPSOURCE 0 dc 0.6
rlop LOPSOURCE LOP 50
vlon LONSOURCE 0 dc 0
rlon LONSOURCE LON 50

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

.include $ROOT/bench/search27.inc

.control
* pair current under the running LO, from the conv bench
set lo_low = 0.2
set lo_high = 1.2
repeat 16
  let lo_mid = ($lo_low + $lo_high)/2
  set lo_try = "$&lo_mid"
  alter vlop dc = $lo_try
  op
  let ipair = @n.xdut.xcore.xmixer.xsp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmixer.xsn.nsg13_lv_nmos[ids]
  if ipair gt 45e-6
    set lo_high = $lo_try
  else
    set lo_low = $lo_try
  end
end
if $lo_try gt 1.15 or $lo_try lt 0.25
  echo "Error: the LO hold search ended at its limit (LOP $lo_try V), so the pair devices were not found or are out of range"
  quit 1
end
let vlna = v(xdut.vlna)
let vlna_out = v(xdut.lna_out)
echo "LO held at LOP $lo_try V, LON 0 V, pair current $&ipair A"
echo "VLNA $&vlna V, lna_out $&vlna_out V"

ac lin 81 2.40G 2.48G
let zin = v(RFIN)/(-i(vrf))
let s11 = (zin - 50)/(zin + 50)
let s11_db = db(s11)
let s11_max_db = vecmax(s11_db)
let lna_gain = db(v(xdut.lna_out)/v(RFIN))
meas ac lna_gain_db find lna_gain at=2.44G
print s11_max_db
.endc
.end
