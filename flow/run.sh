#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow directory}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

project=$PWD
rm -rf build/flow
mkdir -p build/flow
cd build/flow

# Run from the work folder: the final extraction writes a scratch file into the current directory.
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$PWD" \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish drc
