* embleed model: input divider, LNA gain, mixer transconductance, IF load and noise over codes and temperatures, LO at rest
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port. The source resistor is noiseless, so the noise referred to it is the added noise.
vrf RFSOURCE 0 dc 0 ac 1
rrf RFSOURCE RFIN 50 noisy=0

* LO source at rest, DC-coupled from 50 ohm
xlo LOP LON losource kind=0 peak=0 delay=0

* IF load, with its current sensed for the pair's RF current, and a test current across it
* for the IF impedance
vcifp IFP IFPLOAD 0
cifp IFPLOAD 0 2p
vcifn IFN IFNLOAD 0
cifn IFNLOAD 0 2p
iifprobe IFP IFN dc 0 ac 0

* resistor noise check: the LNA's rsil and rppd, each against a noiseless load of about
* its value, at 1 MHz
vcheck CHECK 0 dc 1 ac 0
xrsilcheck CHECK CHECKSIL 0 rsil w=0.5e-6 l=300e-6 m=1 b=0
rsilload CHECKSIL 0 4k noisy=0
xrppdcheck CHECK CHECKPPD 0 rppd w=0.5e-6 l=100e-6 m=1 b=0
rppdload CHECKPPD 0 50k noisy=0

.options sparse

.include $ROOT/bench/search27.inc

.control
alterparam comparator_on = 0
reset
op
let kelvin = v(tsense) + 273.15
let rsil_value = 4e3*(1/v(CHECKSIL) - 1)
let rppd_value = 50e3*(1/v(CHECKPPD) - 1)
let rsil_expected = 4*1.380649e-23*kelvin*rsil_value*(4e3/(4e3 + rsil_value))^2
let rppd_expected = 4*1.380649e-23*kelvin*rppd_value*(50e3/(50e3 + rppd_value))^2
set rsil_expected = "$&rsil_expected"
set rppd_expected = "$&rppd_expected"
echo "result run_temp $&v(tsense) code $trim_code"

* resistor thermal noise against 4kTR
alter @vcheck[acmag] = 1
noise v(CHECKSIL) vcheck lin 2 1meg 1.1meg
setplot previous
let rsil_ratio = onoise_spectrum[0]^2/$rsil_expected
set rsil_ratio = "$&rsil_ratio"
noise v(CHECKPPD) vcheck lin 2 1meg 1.1meg
setplot previous
let rppd_ratio = onoise_spectrum[0]^2/$rppd_expected
set rppd_ratio = "$&rppd_ratio"
echo "result rsil_noise_ratio $rsil_ratio rppd_noise_ratio $rppd_ratio"
alter @vcheck[acmag] = 0

* grid of codes, with the one found at 27 C, at 0, 27 and 50 C
let supply = @vsupply[dc]
set supply_text = "$&supply"
set grid_codes = ( 0 8 16 24 31 )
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
    let point_vlna = v(xdut.vlna)
    set point_text = "code $code_text temp $&point_temp vlna $&point_vlna"

    * RF gains at 2.44 GHz; the pair's RF current is what reaches the IF capacitors
    ac lin 1 2.44g 2.44g
    let input_ratio = mag(v(RFIN))
    let lna_gain = mag(v(xdut.lna_out)/v(RFIN))
    let mixer_gm_ms = 1e3*mag((i(vcifp) + i(vcifn))/v(xdut.lna_out))
    set point_text = "$point_text input_ratio $&input_ratio lna_gain $&lna_gain mixer_gm_ms $&mixer_gm_ms"

    * IF impedance at 10 MHz, the test current alone
    alter @vrf[acmag] = 0
    alter @iifprobe[acmag] = 1
    ac lin 1 10meg 10meg
    let if_impedance = v(IFN) - v(IFP)
    let if_ohm = mag(if_impedance)
    let if_phase_deg = 180/pi*cph(if_impedance)
    set point_text = "$point_text if_ohm $&if_ohm if_phase_deg $&if_phase_deg"
    alter @iifprobe[acmag] = 0
    alter @vrf[acmag] = 1

    * LNA noise figure with the mixer attached, and the IF's own noise at 10 MHz with the
    * LO at rest (load and switches), for the mixer's estimate
    noise v(xdut.lna_out) vrf lin 2 2.44G 2.45G
    setplot previous
    let nf_lna_db = 10*log10(1 + inoise_spectrum[0]^2/(4*1.380649e-23*290*50))
    set point_text = "$point_text nf_lna_db $&nf_lna_db"
    noise v(IFP, IFN) vrf lin 2 10meg 11meg
    setplot previous
    let if_noise_nv = 1e9*onoise_spectrum[0]
    echo "acgrid $point_text if_noise_nv $&if_noise_nv"
  end
end
.endc
.end
