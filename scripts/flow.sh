#!/usr/bin/env bash
# =============================================================================
# flow.sh  Sequencer through the stock ORFS flow on sky130hd
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
threads=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# Every run starts from an empty work folder, and make runs from there so that
# nothing is written into FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=$threads \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS failed, see build/flow/flow.log"
fi

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

logs=$work/logs/sky130hd/sequencer/base
results=$work/results/sky130hd/sequencer/base

for file in "$results/6_final.odb" "$results/6_final.gds"; do
    [[ -s $file ]] || fail "missing ${file#"$root"/}"
done

# The last entry of a repeated key wins, which is the final antenna check of
# the routed design.
python3 - "$logs" <<'EOF'
import json
import math
import sys

logs = sys.argv[1]


def metric(stage, key):
    path = f"{logs}/{stage}.json"
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow: no {key} in {path} ({error})")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow: {key} in {path} is not a number: {value!r}")
    return value


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
drc = metric("5_2_route", "detailedroute__route__drc_errors")
antenna = metric("5_2_route", "detailedroute__antenna__violating__pins")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(drc) + int(antenna)}")
EOF
