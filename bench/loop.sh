#!/usr/bin/env bash
# loop: runs bench/loop.sp on a copy of the cells with both bias loops opened
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
mkdir -p netlist bench

# open the loops in the copy of lna_bias
# A .probe source can sit only on a top-level instance, so the breaks are made here, in a copy
# that only this bench reads. Each named gate is moved to a node of its own, by instance name.
awk '
    tolower($1) == ".subckt" { inside = (tolower($2) == "lna_bias") }
    tolower($1) == ".ends" { inside = 0 }
    inside && tolower($1) ~ /^x(pref|pdeg|pset)$/ && $3 == "pgate" { $3 = "pgate_break"; moved++ }
    inside && tolower($1) == "xcmiller" && $2 == "pgate" { $2 = "pgate_break"; moved++ }
    inside && tolower($1) ~ /^xnrep[0-9]*$/ && $3 == "vbcg" { $3 = "vbcg_break"; replica++ }
    { print }
    END { if (moved != 4 || replica < 1) { print "loop: moved " moved + 0 " of 4 terminals at pgate and " replica + 0 " replica gates" > "/dev/stderr"; exit 1 } }
' "$SIGNOFF_NETLIST" > cells_open.spice

# the deck's includes, with the cells as supplied
for cell in $(awk 'tolower($1) == ".subckt" { print $2 }' cells_open.spice); do
    echo "* $cell is in cells_open.spice" > "netlist/$cell.spice"
done
for file in "$root"/netlist/*.spice; do
    [ -e "netlist/$(basename "$file")" ] || cp "$file" netlist/
done
cp "$root/bench/board.spice" bench/
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
{
    head -n 1 "$root/bench/loop.sp"
    echo ".include $SIGNOFF_HEADER"
    echo ".include ../cells_open.spice"
    tail -n +2 "$root/bench/loop.sp"
} > bench/run.sp

ngspice -b bench/run.sp > run.log 2>&1 || { cat run.log; exit 1; }
cat run.log
if grep -q -E 'Error|failed!' run.log; then
    exit 1
fi
