#!/usr/bin/env bash
# trim_sar against the real-number model in Icarus
set -euo pipefail

[ -n "${SIGNOFF_DIR:-}" ] || { echo "logic: SIGNOFF_DIR is not set; run through signoff" >&2; exit 2; }
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH" >&2; exit 2; }
done
for file in model/embleed_rx.sv model/corners/tt.svh model/corners/ss_cold.svh model/corners/ff_hot.svh; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done

iverilog -g2012 -Wall -I "$PWD" -o "$SIGNOFF_DIR/logic_tb.vvp" \
  rtl/trim_sar.sv model/embleed_rx.sv bench/logic_tb.sv
vvp -n "$SIGNOFF_DIR/logic_tb.vvp" | tee "$SIGNOFF_DIR/logic_tb.log"

grep -Eq '^logic_tb: [1-9][0-9]* checks$' "$SIGNOFF_DIR/logic_tb.log" \
  || { echo "logic: the testbench ran no checks" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$SIGNOFF_DIR/logic_tb.log" \
  || { echo "logic: the testbench printed no failures figure" >&2; exit 1; }
