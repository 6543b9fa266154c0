#!/bin/sh
# The logic bench: compiles and runs, in Icarus, the self-checking bench of the wrapper around
# the macro's real-number model (tb_wrap, at power-up contents 1 and 2) and the reset test
# (tb_reset, power-up contents 0), then prints
#   failures = N         failed checks of the three runs together
#   reset_unknowns = N   unknown output bits counted by the reset test
# Exits non-zero, printing no figure, when a compile or a run fails, or when a run does not print
# its count and its last line. Works in $SIGNOFF_DIR, or build/logic when run by hand.
set -u
BENCH=logic
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-build/logic}
. "$ROOT/benches/logic/lib.sh"

compile wrap_p1 tb_wrap -Ptb_wrap.POWERUP=1
compile wrap_p2 tb_wrap -Ptb_wrap.POWERUP=2
compile reset tb_reset
run wrap_p1 tb_wrap
run wrap_p2 tb_wrap
run reset tb_reset

f1=$(count wrap_p1 failures) || exit 1
f2=$(count wrap_p2 failures) || exit 1
f3=$(count reset failures) || exit 1
ru=$(count reset reset_unknowns) || exit 1
echo "logic: failed checks $f1 (tb_wrap, power-up don't cares), $f2 (tb_wrap, power-up random), $f3 (tb_reset)"
echo "failures = $((f1 + f2 + f3))"
echo "reset_unknowns = $ru"
