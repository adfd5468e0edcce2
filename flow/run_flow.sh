#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh : maziq_seq through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
threads=${FLOW_THREADS:-2}

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 2; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "missing flow: FLOW_HOME is not set or holds no Makefile"; exit 2; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "missing kit: PDK_ROOT holds no sky130A"; exit 2; }

# Every product goes under WORK_HOME, so the installed flow stays untouched.
export MAZIQ_ROOT=$root
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$threads" \
    finish
