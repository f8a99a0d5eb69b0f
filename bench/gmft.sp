* gm fT / ID sweep of sg13_lv MOS and the unit inverter's trim span
* The corner's .lib lines come first from the Makefile (build/gmft/CORNER.sp).

.param vds=0.43

* single devices, drain at the LNA output's DC
xn13 dn g13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn18 dn g18 0 0 sg13_lv_nmos w=1u l=0.18u ng=1
xn20 dn g20 0 0 sg13_lv_nmos w=1u l=0.20u ng=1
xn25 dn g25 0 0 sg13_lv_nmos w=1u l=0.25u ng=1
xn30 dn g30 0 0 sg13_lv_nmos w=1u l=0.30u ng=1
xp13 dp gp13 0 0 sg13_lv_pmos w=1u l=0.13u ng=1
xp18 dp gp18 0 0 sg13_lv_pmos w=1u l=0.18u ng=1
xp20 dp gp20 0 0 sg13_lv_pmos w=1u l=0.20u ng=1
xp25 dp gp25 0 0 sg13_lv_pmos w=1u l=0.25u ng=1
xp30 dp gp30 0 0 sg13_lv_pmos w=1u l=0.30u ng=1
vdn dn 0 {vds}
vdp dp 0 {-vds}
vg vg 0 0.4
e13 g13 0 vg 0 1
e18 g18 0 vg 0 1
e20 g20 0 vg 0 1
e25 g25 0 vg 0 1
e30 g30 0 vg 0 1
ep13 gp13 0 vg 0 -1
ep18 gp18 0 vg 0 -1
ep20 gp20 0 vg 0 -1
ep25 gp25 0 vg 0 -1
ep30 gp30 0 vg 0 -1

* diode-connected unit inverters (PMOS twice the NMOS width) on a swept rail
xin13 t13 t13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xip13 t13 t13 vl13 vl13 sg13_lv_pmos w=2u l=0.13u ng=1
xin18 t18 t18 0 0 sg13_lv_nmos w=1u l=0.18u ng=1
xip18 t18 t18 vl18 vl18 sg13_lv_pmos w=2u l=0.18u ng=1
xin20 t20 t20 0 0 sg13_lv_nmos w=1u l=0.20u ng=1
xip20 t20 t20 vl20 vl20 sg13_lv_pmos w=2u l=0.20u ng=1
xin25 t25 t25 0 0 sg13_lv_nmos w=1u l=0.25u ng=1
xip25 t25 t25 vl25 vl25 sg13_lv_pmos w=2u l=0.25u ng=1
xin30 t30 t30 0 0 sg13_lv_nmos w=1u l=0.30u ng=1
xip30 t30 t30 vl30 vl30 sg13_lv_pmos w=2u l=0.30u ng=1
vl vl 0 0.864
vm13 vl vl13 0
vm18 vl vl18 0
vm20 vl vl20 0
vm25 vl vl25 0
vm30 vl vl30 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* device sweep, gate 0.1 to 0.9 V
save all @n.xn13.nsg13_lv_nmos[gm] @n.xn13.nsg13_lv_nmos[ids] @n.xn13.nsg13_lv_nmos[cgg] @n.xn13.nsg13_lv_nmos[cgsol] @n.xn13.nsg13_lv_nmos[cgdol]
+ @n.xn18.nsg13_lv_nmos[gm] @n.xn18.nsg13_lv_nmos[ids] @n.xn18.nsg13_lv_nmos[cgg] @n.xn18.nsg13_lv_nmos[cgsol] @n.xn18.nsg13_lv_nmos[cgdol]
+ @n.xn20.nsg13_lv_nmos[gm] @n.xn20.nsg13_lv_nmos[ids] @n.xn20.nsg13_lv_nmos[cgg] @n.xn20.nsg13_lv_nmos[cgsol] @n.xn20.nsg13_lv_nmos[cgdol]
+ @n.xn25.nsg13_lv_nmos[gm] @n.xn25.nsg13_lv_nmos[ids] @n.xn25.nsg13_lv_nmos[cgg] @n.xn25.nsg13_lv_nmos[cgsol] @n.xn25.nsg13_lv_nmos[cgdol]
+ @n.xn30.nsg13_lv_nmos[gm] @n.xn30.nsg13_lv_nmos[ids] @n.xn30.nsg13_lv_nmos[cgg] @n.xn30.nsg13_lv_nmos[cgsol] @n.xn30.nsg13_lv_nmos[cgdol]
+ @n.xp13.nsg13_lv_pmos[gm] @n.xp13.nsg13_lv_pmos[ids] @n.xp13.nsg13_lv_pmos[cgg] @n.xp13.nsg13_lv_pmos[cgsol] @n.xp13.nsg13_lv_pmos[cgdol]
+ @n.xp18.nsg13_lv_pmos[gm] @n.xp18.nsg13_lv_pmos[ids] @n.xp18.nsg13_lv_pmos[cgg] @n.xp18.nsg13_lv_pmos[cgsol] @n.xp18.nsg13_lv_pmos[cgdol]
+ @n.xp20.nsg13_lv_pmos[gm] @n.xp20.nsg13_lv_pmos[ids] @n.xp20.nsg13_lv_pmos[cgg] @n.xp20.nsg13_lv_pmos[cgsol] @n.xp20.nsg13_lv_pmos[cgdol]
+ @n.xp25.nsg13_lv_pmos[gm] @n.xp25.nsg13_lv_pmos[ids] @n.xp25.nsg13_lv_pmos[cgg] @n.xp25.nsg13_lv_pmos[cgsol] @n.xp25.nsg13_lv_pmos[cgdol]
+ @n.xp30.nsg13_lv_pmos[gm] @n.xp30.nsg13_lv_pmos[ids] @n.xp30.nsg13_lv_pmos[cgg] @n.xp30.nsg13_lv_pmos[cgsol] @n.xp30.nsg13_lv_pmos[cgdol]
dc vg 0.1 0.9 0.005
foreach len 13 18 20 25 30
  foreach dev n p
    let id = abs(@n.x{$dev}{$len}.nsg13_lv_{$dev}mos[ids])
    let gm = @n.x{$dev}{$len}.nsg13_lv_{$dev}mos[gm]
    let cg = @n.x{$dev}{$len}.nsg13_lv_{$dev}mos[cgg] + @n.x{$dev}{$len}.nsg13_lv_{$dev}mos[cgsol] + @n.x{$dev}{$len}.nsg13_lv_{$dev}mos[cgdol]
    wrdata {$gmft_out}_{$dev}mos_l{$len}.txt id gm cg
  end
end

* unit inverter current against the rail
dc vl 0.6 1.1 0.002
wrdata {$gmft_out}_inverter.txt i(vm13) i(vm18) i(vm20) i(vm25) i(vm30)
.endc
