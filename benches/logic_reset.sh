#!/usr/bin/env bash
# Logic reset bench
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic/reset}"
mkdir -p "$out"

# Compile hw_logic with the reset testbench
echo "logic_reset: compiling into $out"
iverilog -g2012 -Wall -s tb_reset -o "$out/tb_reset.vvp" \
    rtl/hw_sync.sv rtl/hw_manchester.sv rtl/hw_correlator.sv rtl/hw_logic.sv \
    tests/logic/tb_reset.sv

# Run it
# vvp exits non-zero on the testbench's $fatal, and set -e passes that on.
echo "logic_reset: running"
vvp -n "$out/tb_reset.vvp" | tee "$out/tb_reset.log"
grep -q '^unknown_outputs = [0-9]\+$' "$out/tb_reset.log" \
    || { echo "logic_reset: no unknown_outputs line"; exit 1; }
