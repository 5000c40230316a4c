#!/usr/bin/env bash
# rx_logic through the kit's stock OpenROAD flow (asap7): flow/run.sh WORK_DIR [RTL_DIR] [SDC] [make target]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
rtl=$(cd "${2:-$here/../rtl}" && pwd)
sdc=$(realpath "${3:-$here/rx_logic.sdc}")
target=${4:-finish}
: "${FLOW_HOME:?FLOW_HOME is not set, so the OpenROAD flow of the kit is missing}"
# Yosys's abc hangs with a long TMPDIR (known traps)
export TMPDIR=/tmp
# The flow's Makefile runs one step at a time: a parent make's job server (make -j2 test) breaks its rules.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
exec make -j1 -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_DIR="$here" RTL_DIR="$rtl" DABREL_SDC="$sdc" NUM_CORES="${FLOW_CORES:-4}" OR_SEED=1 "$target"
