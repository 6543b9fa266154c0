#!/bin/sh
# The logic bench: compiles and runs, in Icarus, the self-checking bench of the wrapper around
# the macro's real-number model (tb_wrap, at power-up contents 1 and 2) and the reset test
# (tb_reset, power-up contents 0), then prints
#   failures = N         failed checks of the three runs together
#   reset_unknowns = N   unknown output bits counted by the reset test
# Exits non-zero, printing no figure, when a compile or a run fails, or when a run does not print
# its count and its last line. Works in $SIGNOFF_DIR, or build/logic when run by hand.
set -u
ROOT=$(pwd)
DIR=${SIGNOFF_DIR:-build/logic}
mkdir -p "$DIR" || exit 1
SRC="$ROOT/rtl/tcam_wrap.sv $ROOT/rtl/tcam_march.sv $ROOT/model/tcam16x16.sv"

die() { echo "logic: $*" >&2; exit 1; }

# compile NAME TOP [iverilog options]: NAME.vvp in $DIR
compile() {
  name=$1; top=$2; shift 2
  iverilog -g2012 -I "$ROOT/benches/logic" -o "$DIR/$name.vvp" "$@" "$ROOT/benches/logic/$top.sv" $SRC \
    > "$DIR/$name.compile.log" 2>&1 || { cat "$DIR/$name.compile.log" >&2; die "$name: compile failed"; }
}

# run NAME TOP: runs NAME.vvp, checks that it ended, prints its summary line
run() {
  name=$1; top=$2
  vvp -n "$DIR/$name.vvp" > "$DIR/$name.log" 2>&1 || { tail -20 "$DIR/$name.log" >&2; die "$name: run failed"; }
  tail -2 "$DIR/$name.log" | grep -q "^$top done$" || { tail -20 "$DIR/$name.log" >&2; die "$name: did not finish"; }
  grep "^$top: " "$DIR/$name.log"
}

# count NAME FIGURE: the value that NAME printed as "FIGURE = N"
count() {
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$DIR/$1.log")
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$1: no single count '$2'"
  echo "$v"
}

command -v iverilog > /dev/null || die "iverilog is not on PATH"
command -v vvp > /dev/null || die "vvp is not on PATH"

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
