#!/usr/bin/env bash
# Reset test of trim_sar in Icarus
set -euo pipefail

[ -n "${SIGNOFF_DIR:-}" ] || { echo "reset: SIGNOFF_DIR is not set; run through signoff" >&2; exit 2; }
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "reset: $tool is not on PATH" >&2; exit 2; }
done

iverilog -g2012 -Wall -o "$SIGNOFF_DIR/reset_tb.vvp" rtl/trim_sar.sv bench/reset_tb.sv
vvp -n "$SIGNOFF_DIR/reset_tb.vvp" | tee "$SIGNOFF_DIR/reset_tb.log"

grep -Eq '^unknown_outputs = [0-9]+$' "$SIGNOFF_DIR/reset_tb.log" \
  || { echo "reset: the testbench printed no unknown_outputs" >&2; exit 1; }
