#!/usr/bin/env bash
# Usage: bash flow/run.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: bash flow/run.sh OUTDIR" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
out_dir=$(cd "$1" && pwd)

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$out_dir" \
  NUM_CORES="${NUM_CORES:-2}" \
  finish
