* 27 C code search, included right after the netlist. It needs the supply source vsupply,
* the regulator's code pins on nodes code0..code4 and the comparator output on node cmp.

* code pins, following .param code
.param code=16
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* temperature probe
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
* A deck composed with "set run_code = N" in an earlier control block (the model bench's
* fit runs) skips the search and runs at code N.
if $?run_code
  alterparam code = $run_code
  reset
  set trim_code = $run_code
  echo "code overridden: $run_code"
else
  * Trials step the code sources with alter and never reset, because reset would
  * bring back the corner's temperature before the search is done.
  option temp=27
  let supply = @vsupply[dc]
  let found = 0
  let weight = 16
  let highs = 0
  let trial_count = 0

  repeat 5
    let trial = found + weight
    let bit0 = trial - 2*floor(trial/2)
    let bit1 = floor(trial/2) - 2*floor(trial/4)
    let bit2 = floor(trial/4) - 2*floor(trial/8)
    let bit3 = floor(trial/8) - 2*floor(trial/16)
    let bit4 = floor(trial/16) - 2*floor(trial/32)
    let level0 = supply*bit0
    let level1 = supply*bit1
    let level2 = supply*bit2
    let level3 = supply*bit3
    let level4 = supply*bit4
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    alter vcode3 dc = $&level3
    alter vcode4 dc = $&level4
    op
    let answer = v(cmp) gt supply/2
    let trial_temp = v(tsense)
    let trial_count = trial_count + 1
    echo "trial $&trial_count: code $&trial, cmp $&answer, temp $&trial_temp C"
    if abs(trial_temp - 27) gt 0.01
      echo "Error: 27 C search trial ran at $&trial_temp C"
      quit 1
    end
    if answer = 0
      let found = trial
    else
      let highs = highs + 1
    end
    let weight = weight/2
  end

  if highs = 0
    echo "Error: 27 C search failed, the comparator read low on every trial (isense never reached IREF)"
    quit 1
  end
  if highs = 5
    echo "Error: 27 C search failed, the comparator read high on every trial (isense above IREF at every code, or IREF missing)"
    quit 1
  end

  * found code, back at the corner's temperature
  alterparam code = $&found
  reset
  set trim_code = $&found
  echo "code = $&found"
end
.endc
