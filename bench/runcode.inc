* Code override, included after search27.inc: a deck composed with "set run_code = N" in
* an earlier control block runs at code N instead of the code found at 27 C.
.control
if $?run_code
  alterparam code = $run_code
  set trim_code = $run_code
  echo "code overridden: $run_code"
end
.endc
