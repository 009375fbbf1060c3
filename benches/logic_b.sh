#!/bin/sh
# Icarus run of trim_engine_b's self-checking testbench
set -eu
work=${SIGNOFF_DIR:-build/logic_b}
mkdir -p "$work"

iverilog -g2012 -Wall -s trim_engine_b_tb -o "$work/trim_engine_b_tb.vvp" \
    rtl/trim_engine.sv rtl/trim_engine_b.sv benches/trim_engine_b_tb.sv
vvp -n "$work/trim_engine_b_tb.vvp" > "$work/trim_engine_b_tb.log"
cat "$work/trim_engine_b_tb.log"

# a bench that stopped early prints no totals
grep -q '^unknown_outputs = ' "$work/trim_engine_b_tb.log"
