* trim_sar searches at 27 C on the whole circuit
.param t_enable=100n t_start=600n trim_mode=1 fuse_code=0 iref_on=1 running=0 t_reset=300n code_from_logic=1
.param rf_peak=0 lo_peak=0 t_rf=0
.include $ROOT/bench/top_circuit.inc

.save v(code_read)
.save v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CMP) v(CMP_EN) v(TRIM_DONE) v(TRIM_FAIL)
.save v(xdut.vlna) v(tsense) v(EN) v(xdut.isense)

.control
option temp=27
tran 2n 24.5u 0 10n
wrdata search_waves.txt v(xdut.vlna) v(CMP) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(TRIM_DONE) v(TRIM_FAIL)

let supply = @vsupply[dc]

* each trial just before trim_sar samples it (first after 106 clocks, then every 32)
let trial = 0
repeat 5
  let sample_time = 600n + 50n + (106 + 32*trial)*100n - 20n
  meas tran trial_code find v(code_read) at=$&sample_time
  meas tran trial_cmp find v(CMP) at=$&sample_time
  meas tran trial_temp find v(tsense) at=$&sample_time
  let trial = trial + 1
  let trial_answer = trial_cmp gt supply/2
  echo "logic trial $&trial: code $&trial_code, cmp $&trial_answer, temp $&trial_temp C"
end

meas tran code_sar find v(code_read) at=24.4u
meas tran done_level find v(TRIM_DONE) at=24.4u
meas tran fail_level find v(TRIM_FAIL) at=24.4u
meas tran t_done when v(TRIM_DONE)=0.6 rise=1
let trim_done = done_level gt supply/2
let trim_fail = fail_level gt supply/2
let search_us = (t_done - 100n)*1e6
echo "result code_sar $&code_sar trim_done $&trim_done trim_fail $&trim_fail search_us $&search_us"
.endc
.end
