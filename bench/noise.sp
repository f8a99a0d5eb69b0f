embleed LNA noise figure at 2.44 GHz

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc
* The mixer alone below is the schematic's, because the drawn core is one cell
.include $ROOT/build/xschem/mixer.spice
.include $ROOT/build/xschem/replica.spice

.param iref=38.625u
.param vlna_alone=0.864 rf_bias_alone=0.4

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd}
iiref 0 IREF {iref}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port. The source resistor is noiseless, so every noise referred to it
* is added noise and the figure is independent of the temperature.
vrf RFSOURCE 0 dc 0 ac 1
rrf RFSOURCE RFIN 50 noisy=0

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled, and the hold sources on the
* switch gates that the held-LO search drives through 50 ohm once the LO is at rest
.param lo_peak=0 hold_r=1e12
xlo LOP LON losource kind=0 peak={lo_peak} delay=0
vlophold LOPHOLD 0 dc 0
rlophold LOPHOLD xdut.xcore.xmixer_glop {hold_r}
vlonhold LONHOLD 0 dc 0
rlonhold LONHOLD xdut.xcore.xmixer_glon {hold_r}

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

* mixer alone from a 50 ohm source, for its estimate, on its own replica and a
* supply copied from the trimmed VLNA
vmixsupply VMIXSUPPLY 0 {vlna_alone}
vmixrfbias MIXRFBIAS 0 {rf_bias_alone}
rmixrfbias MIXRFBIAS MIXRF 1meg
vmixsource MIXSOURCE 0 dc 0 ac 1
rmixsource MIXSOURCE MIXPORT 50 noisy=0
cmixblock MIXPORT MIXRF 10n
xmixalone MIXRF MIXLOP MIXLON MIXIFP MIXIFN VMIXSUPPLY 0 MIXVBP MIXVBLO VMIXSUPPLY mixer
* Its gates are held apart from the core's, because each mixer's servo drives its own
* gates. Its pins end in 50 ohm, as the core's LO source at rest ends them.
vmixlop MIXLOPHOLD 0 dc 0
rmixlop MIXLOPHOLD xmixalone.glop 50
vmixlon MIXLONHOLD 0 dc 0
rmixlon MIXLONHOLD xmixalone.glon 50
rmixlopsource MIXLOP 0 50
rmixlonsource MIXLON 0 50
xrepalone VMIXSUPPLY 0 MIXVBP MIXISENSE VMIXSUPPLY replica
cmixifp MIXIFP 0 2p
cmixifn MIXIFN 0 2p

* resistor noise check: the LNA's own rsil and rppd, each against a noiseless
* load of about its value, at 1 MHz
vcheck CHECK 0 dc 1 ac 1
xrsilcheck CHECK CHECKSIL 0 rsil w=0.5e-6 l=300e-6 m=1 b=0
rsilload CHECKSIL 0 4k noisy=0
xrppdcheck CHECK CHECKPPD 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
rppdload CHECKPPD 0 50k noisy=0

.options sparse

.include $ROOT/bench/search27.inc

.control
set pair_p = v(PAIRP)
set pair_n = v(PAIRN)
set lo_settle = 500e-9
.endc

.include $ROOT/bench/lorun.inc
.include $ROOT/bench/lohold.inc

.control
let vlna = v(xdut.vlna)
let vlna_out = v(xdut.lna_out)
echo "VLNA $&vlna V, lna_out $&vlna_out V"

* standalone mixer on the same supply and input DC
alter vmixsupply dc = $&vlna
alter vmixrfbias dc = $&vlna_out
alter vmixlop dc = $lo_try
op

let kelvin = v(tsense) + 273.15
let rsil_value = 4e3*(1/v(CHECKSIL) - 1)
let rppd_value = 50e3*(1/v(CHECKPPD) - 1)
let rsil_expected = 4*1.380649e-23*kelvin*rsil_value*(4e3/(4e3 + rsil_value))^2
let rppd_expected = 4*1.380649e-23*kelvin*rppd_value*(50e3/(50e3 + rppd_value))^2
set rsil_expected = "$&rsil_expected"
set rppd_expected = "$&rppd_expected"
noise v(CHECKSIL) vcheck lin 2 1meg 1.1meg
setplot previous
let rsil_ratio = onoise_spectrum[0]^2/$rsil_expected
set rsil_ratio = "$&rsil_ratio"
noise v(CHECKPPD) vcheck lin 2 1meg 1.1meg
setplot previous
let rppd_ratio = onoise_spectrum[0]^2/$rppd_expected
set rppd_ratio = "$&rppd_ratio"
echo "resistor noise over 4kTR: rsil $rsil_ratio, rppd $rppd_ratio"

* LNA, mixer attached
noise v(xdut.lna_out) vrf lin 2 2.44G 2.45G
setplot previous
let f_lna = 1 + inoise_spectrum[0]^2/(4*1.380649e-23*290*50)
if $rsil_ratio gt 0.5 and $rppd_ratio gt 0.5
  let nf_db = 10*log10(f_lna)
  print nf_db
else
  echo "Error: rsil or rppd makes no thermal noise, nf_db withheld"
end

* Estimate only. The LO is frozen with one switch at the level where both together carry
* the pair's running average, so that switch carries about half of it and works as a
* cascode. The figure leaves out the 2/pi switching gain and noise folding of the running LO.
noise v(MIXIFP, MIXIFN) vmixsource lin 2 2.44G 2.45G
setplot previous
let f_mix = 1 + inoise_spectrum[0]^2/(4*1.380649e-23*290*50)
let mixer_nf_est_db = 10*log10(f_mix)
print mixer_nf_est_db
.endc
.end
