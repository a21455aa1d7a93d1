#!/bin/sh
set -u
cd "$(dirname "$0")/.."
# LEMPF_CTRL_RTL selects another copy of the design
rtl=${LEMPF_CTRL_RTL:-rtl/lempf_ctrl.sv}
out=build/logic
mkdir -p "$out"

status=0
for bench in lempf_ctrl_tb lempf_ctrl_reset_tb; do
  case $bench in
    lempf_ctrl_tb) figure=failures ;;
    *) figure=unknown_outputs ;;
  esac

  if ! iverilog -g2012 -o "$out/$bench.vvp" "$rtl" "tb/$bench.sv" >"$out/$bench.compile.log" 2>&1; then
    echo "$bench: compile failed, see $out/$bench.compile.log" >&2
    status=1
    continue
  fi

  if ! vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1; then
    echo "$bench: run failed, see $out/$bench.log" >&2
    status=1
  fi

  line=$(grep -E "^$figure = [0-9]+\$" "$out/$bench.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "$bench: no '$figure' line in $out/$bench.log" >&2
    status=1
  else
    echo "$line"
  fi
done

exit $status
