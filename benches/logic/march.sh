#!/bin/sh
# The march bench: the wrapper's march self-test in Icarus around the macro's model, at typical
# with the bench's defects and power-up contents unknown, and fault-free at 1.08 V, -20 C with
# random power-up contents. Prints false_fails (both runs), detected_pct and the counts of each
# defect class; exits non-zero, with no figure, when a compile or run fails or a march hangs.
# Works in $SIGNOFF_DIR, or build/march when run by hand.
set -u
BENCH=march
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-build/march}
. "$ROOT/benches/logic/lib.sh"

compile defects tb_march -Ptb_march.POWERUP=0
compile slow tb_march -Ptb_march.POWERUP=2 -Ptb_march.DEFECTS=0 -Ptb_march.VDD=1.08 -Ptb_march.TEMP=-20.0
run defects tb_march
run slow tb_march

e1=$(count defects errors) || exit 1
e2=$(count slow errors) || exit 1
[ "$e1" = 0 ] && [ "$e2" = 0 ] || die "a march did not finish ($e1 with the defects, $e2 fault-free at 1.08 V)"
f1=$(count defects false_fails) || exit 1
f2=$(count slow false_fails) || exit 1
pct=$(count defects detected_pct) || exit 1
grep -E "^march: " "$DIR/defects.log"
grep -E "^[a-z_]+_(detected|defects) = [0-9]+$" "$DIR/defects.log"
echo "march: false fails $f1 at typical, $f2 at 1.08 V -20 C"
echo "false_fails = $((f1 + f2))"
echo "detected_pct = $pct"
