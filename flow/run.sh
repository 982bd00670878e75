#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/flow
rm -rf "$work"
mkdir -p "$work"
command -v openroad >/dev/null || { echo "openroad missing" >&2; exit 1; }
[ -d "${FLOW_HOME:-}" ] || { echo "FLOW_HOME unset" >&2; exit 1; }
NUM_CORES=2 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; exit 1; }
python3 "$root/flow/reports.py" "$work"
