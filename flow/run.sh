#!/usr/bin/env bash
# The lane logic through the stock flow: run.sh WORK_DIR [TARGET]
set -euo pipefail
work=$(realpath -m "${1:?usage: run.sh WORK_DIR [TARGET]}")
flow_dir=$(dirname "$(realpath "$0")")
mkdir -p "$work"

# Yosys's abc stalls under a long TMPDIR when TERM is dumb or unset.
export TMPDIR=/tmp

# a fixed thread count, not the machine's core count
make -C "${FLOW_HOME:?set FLOW_HOME to the flow folder}" \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=4 "${2:-finish}"
