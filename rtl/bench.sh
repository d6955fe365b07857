#!/usr/bin/env bash
# Compile and run one sequencer testbench in $SIGNOFF_DIR: bench.sh wake_tb|wake_reset [plusargs]
set -euo pipefail

bench=$1
shift
out=${SIGNOFF_DIR:-build/seq/$bench}
mkdir -p "$out"

case $bench in
    wake_tb) top=wake_tb; figure=failures; sources=(rtl/wake.sv rtl/wake_tb.sv model/*.sv) ;;
    wake_reset) top=wake_reset_tb; figure=unknowns; sources=(rtl/wake.sv rtl/wake_reset_tb.sv) ;;
    *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

iverilog -g2012 -s "$top" -o "$out/$bench.vvp" "${sources[@]}"
vvp -n "$out/$bench.vvp" "$@" | tee "$out/$bench.log"

# the figure is printed only by a run that reached its end
[ "$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$bench.log")" = 1 ] || { echo "$bench printed no $figure" >&2; exit 1; }
