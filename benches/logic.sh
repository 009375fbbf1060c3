#!/bin/sh
# Icarus run of the trim engine's self-checking testbench
set -eu
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/trim_engine_tb.vvp" rtl/trim_engine.sv benches/trim_engine_tb.sv
vvp -n "$work/trim_engine_tb.vvp" > "$work/trim_engine_tb.log"
cat "$work/trim_engine_tb.log"

# a bench that stopped early prints no totals
grep -q '^unknown_outputs = ' "$work/trim_engine_tb.log"
