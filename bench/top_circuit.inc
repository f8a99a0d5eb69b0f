* embleed with its trim logic in Icarus and the tester around it
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supply and bench reference
vsupply VDD 0 {vdd}
vvref VREF 0 {vref}

* enable through 1 kohm with a 1 ns edge; a run that starts from a saved state (running = 1)
* starts with EN high
ven ensource 0 pwl(0 {vdd * running} {t_enable} {vdd * running} {t_enable + 1n} {vdd})
ren ensource EN 1k

* tester current with its output resistance and pin capacitance
iiref 0 IREF {iref_on * 38.63u}
rtester IREF 0 4meg
ctester IREF 0 3p

* tester clock, 10 MHz with 2 ns edges, and the logic's other inputs, each through 50 ohm
* RST_N is low until t_reset in every run: without it trim_sar's registers stay X, and
* an X on cmp_en leaves the comparator half on.
vclk clksource 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclk clksource CLK 50
vrst rstsource 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {vdd})
rrst rstsource RST_N 50
vstart startsource 0 pwl(0 0 {t_start} 0 {t_start + 2n} {vdd})
rstart startsource TRIM_START 50
vmode modesource 0 {vdd * trim_mode}
rmode modesource TRIM_MODE 50
vfuse0 fusesource0 0 {vdd * (fuse_code - 2 * floor(fuse_code / 2))}
vfuse1 fusesource1 0 {vdd * (floor(fuse_code / 2) - 2 * floor(fuse_code / 4))}
vfuse2 fusesource2 0 {vdd * (floor(fuse_code / 4) - 2 * floor(fuse_code / 8))}
vfuse3 fusesource3 0 {vdd * (floor(fuse_code / 8) - 2 * floor(fuse_code / 16))}
vfuse4 fusesource4 0 {vdd * (floor(fuse_code / 16) - 2 * floor(fuse_code / 32))}
rfuse0 fusesource0 FUSE0 50
rfuse1 fusesource1 FUSE1 50
rfuse2 fusesource2 FUSE2 50
rfuse3 fusesource3 FUSE3 50
rfuse4 fusesource4 FUSE4 50
cclk CLK 0 0.5p
crst RST_N 0 0.5p
cstart TRIM_START 0 0.5p
cmode TRIM_MODE 0 0.5p
cfuse0 FUSE0 0 0.5p
cfuse1 FUSE1 0 0.5p
cfuse2 FUSE2 0 0.5p
cfuse3 FUSE3 0 0.5p
cfuse4 FUSE4 0 0.5p

* trim_sar; the bridges carry the logic's threshold and output edges. The input bridge has
* one threshold, because a band between two makes X, and Verilog takes 0-X-1 as two edges.
.model logic_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=0.2n fall_delay=0.2n
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_sar_cosim.vvp"]
ainputs [CLK RST_N TRIM_START TRIM_MODE CMP FUSE0 FUSE1 FUSE2 FUSE3 FUSE4]
+ [d_clk d_rst_n d_start d_trim d_cmp d_fuse0 d_fuse1 d_fuse2 d_fuse3 d_fuse4] logic_in
alogic [d_clk d_rst_n d_start d_trim d_cmp d_fuse0 d_fuse1 d_fuse2 d_fuse3 d_fuse4]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_cmp_en d_done d_fail] trim_logic
aoutputs [d_code0 d_code1 d_code2 d_code3 d_code4 d_cmp_en d_done d_fail]
+ [code_drive0 code_drive1 code_drive2 code_drive3 code_drive4 cmp_en_drive TRIM_DONE TRIM_FAIL] logic_out

* the logic's output drive into the code and enable pins
* d_cosim reports nothing before its first input event, so a run restarted from a saved
* state sees code 0 on the pins for about 1.5 ns. The switches' gate charge then kicks the
* string, and VLNA dipped 75 mV at ss_cold and took over 400 ns to come back. Such a run
* (code_from_logic = 0) holds the pins at the fuse levels through the same 200 ohm and
* reads the logic's own code beside them.
rcode0 code_drive0 CODE0 {code_from_logic ? 200 : 1e12}
rcode1 code_drive1 CODE1 {code_from_logic ? 200 : 1e12}
rcode2 code_drive2 CODE2 {code_from_logic ? 200 : 1e12}
rcode3 code_drive3 CODE3 {code_from_logic ? 200 : 1e12}
rcode4 code_drive4 CODE4 {code_from_logic ? 200 : 1e12}
rfusepin0 fusesource0 CODE0 {code_from_logic ? 1e12 : 200}
rfusepin1 fusesource1 CODE1 {code_from_logic ? 1e12 : 200}
rfusepin2 fusesource2 CODE2 {code_from_logic ? 1e12 : 200}
rfusepin3 fusesource3 CODE3 {code_from_logic ? 1e12 : 200}
rfusepin4 fusesource4 CODE4 {code_from_logic ? 1e12 : 200}
rcmpen cmp_en_drive CMP_EN 200

* RF port and LO, each a 50 ohm source, the LO DC-coupled
vrf rfsource 0 dc 0 sin(0 {rf_peak} 2.44g {t_rf})
rrf rfsource RFIN 50
xlo LOP LON losource kind=0 peak={lo_peak} delay={t_rf}

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the code on the regulator's pins and the code that the logic drives, read as numbers
bcode code_read 0 v={(v(CODE0) > vdd/2 ? 1 : 0) + 2*(v(CODE1) > vdd/2 ? 1 : 0) + 4*(v(CODE2) > vdd/2 ? 1 : 0) + 8*(v(CODE3) > vdd/2 ? 1 : 0) + 16*(v(CODE4) > vdd/2 ? 1 : 0)}
rcode_read code_read 0 1meg
bcode_logic code_logic 0 v={(v(code_drive0) > vdd/2 ? 1 : 0) + 2*(v(code_drive1) > vdd/2 ? 1 : 0) + 4*(v(code_drive2) > vdd/2 ? 1 : 0) + 8*(v(code_drive3) > vdd/2 ? 1 : 0) + 16*(v(code_drive4) > vdd/2 ? 1 : 0)}
rcode_logic code_logic 0 1meg

* temperature probe
btemp tsense 0 v=temper
rtemp tsense 0 1meg
