#!/usr/bin/env bash
# The lane logic through the stock flow: run.sh WORK_DIR [TARGET]
set -euo pipefail
work=$(realpath -m "${1:?usage: run.sh WORK_DIR [TARGET]}")
flow_dir=$(dirname "$(realpath "$0")")
mkdir -p "$work"

# Yosys's abc stalls under a long TMPDIR when TERM is dumb or unset.
export TMPDIR=/tmp

# A fixed thread count, so that the route does not follow the machine. Eight gave the same routes and
# slacks as four, and keep the flow's share of the cores while transistor benches run beside it.
make -C "${FLOW_HOME:?set FLOW_HOME to the flow folder}" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=8 "${2:-finish}"
