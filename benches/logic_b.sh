#!/bin/sh
# Icarus runs of trim_engine_b's self-checking testbench, with the default holds and with a
# reset hold longer than the pd hold, which a power-down must not cut short
set -eu
work=${SIGNOFF_DIR:-build/logic_b}
mkdir -p "$work"
sources="rtl/trim_engine.sv rtl/trim_engine_b.sv benches/trim_engine_b_tb.sv"

iverilog -g2012 -Wall -s trim_engine_b_tb -o "$work/trim_engine_b_tb.vvp" $sources
vvp -n "$work/trim_engine_b_tb.vvp" > "$work/trim_engine_b_tb.log"
cat "$work/trim_engine_b_tb.log"

iverilog -g2012 -Wall -s trim_engine_b_tb -o "$work/trim_engine_b_long_tb.vvp" \
    -P trim_engine_b_tb.RESET_HOLD=100 -P trim_engine_b_tb.FRAME_LIMIT=2000 \
    -P 'trim_engine_b_tb.LABEL="long_hold_"' $sources
vvp -n "$work/trim_engine_b_long_tb.vvp" > "$work/trim_engine_b_long_tb.log"
cat "$work/trim_engine_b_long_tb.log"

# a bench that stopped early prints no totals
grep -q '^unknown_outputs = ' "$work/trim_engine_b_tb.log"
grep -q '^long_hold_unknown_outputs = ' "$work/trim_engine_b_long_tb.log"
