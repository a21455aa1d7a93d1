#!/bin/sh
# yosys scripts do not expand environment variables, so PDK_ROOT is
# substituted here before the script is run
set -eu
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
out=build/syn
mkdir -p "$out"

# blackbox stubs in the kit spice pin order, supplies left out
awk '$1 == ".subckt" && $2 ~ /^sg13g2_/ && NF > 4 {
  pins = $3
  for (i = 4; i <= NF - 2; i++)
    pins = pins ", " $i
  printf "module %s (%s);\n  inout %s;\nendmodule\n", $2, pins, pins
}' "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$out/sg13g2_stubs.v"

sed "s|\$PDK_ROOT|$PDK_ROOT|g" syn/lempf_ctrl.ys > "$out/lempf_ctrl.ys"
TMPDIR=/tmp yosys -q -s "$out/lempf_ctrl.ys"

# supply pins on every instance, lower-case subckt cards
sed -i -e 's/^\(X[0-9]* .*\) \(sg13g2_[a-z0-9_]*\)$/\1 vdd vss \2/' \
       -e 's/^\.SUBCKT /.subckt /' -e 's/^\.ENDS /.ends /' "$out/lempf_ctrl.spice"
