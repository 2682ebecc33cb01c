#!/usr/bin/env bash
# =============================================================================
# sequencer_bench.sh  Sequencer testbench and reset test in Icarus
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/sequencer
mkdir -p "$work"
cd "$root"

# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------

iverilog -g2012 -Wall -o "$work/sequencer_tb.vvp" -s sequencer_tb \
    rtl/sequencer.sv tb/sequencer_model.sv tb/sequencer_tb.sv
iverilog -g2012 -Wall -o "$work/sequencer_reset_tb.vvp" -s sequencer_reset_tb \
    rtl/sequencer.sv tb/sequencer_reset_tb.sv

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

vvp -n "$work/sequencer_tb.vvp" > "$work/sequencer_tb.log"
vvp -n "$work/sequencer_reset_tb.vvp" > "$work/sequencer_reset_tb.log"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Each log must hold its figure line exactly once, or the run is void.
status=0
for pair in "sequencer_tb:failures" "sequencer_reset_tb:reset_unknowns"; do
    log=$work/${pair%%:*}.log
    name=${pair##*:}
    count=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
    if [ "$count" -ne 1 ]; then
        echo "error: $log holds $count lines of $name" >&2
        status=1
    fi
done

grep -v '\$finish called' "$work/sequencer_tb.log"
grep -v '\$finish called' "$work/sequencer_reset_tb.log"
exit $status
