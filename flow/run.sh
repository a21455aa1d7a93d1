#!/bin/sh
set -u
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "flow: no ihp-sg13g2 platform in $FLOW_HOME" >&2; exit 1; }

# Every path stays relative to the project root, because a copy of the project that
# names the original by its absolute path would write into it.
work=build/flow
rm -rf "$work"
mkdir -p "$work"

# Yosys's ABC hangs on a long TMPDIR
export TMPDIR=/tmp

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s" >&2

exec python3 flow/figures.py "$work"
