# Shell helpers of the logic benches (run.sh, march.sh): compile and run one Icarus bench of the
# wrapper around the macro's model in $DIR, and read its counts. Sourced with ROOT and DIR set.
SRC="$ROOT/rtl/tcam_wrap.sv $ROOT/rtl/tcam_march.sv $ROOT/model/tcam16x16.sv"

die() { echo "$BENCH: $*" >&2; exit 1; }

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

# count NAME FIGURE: the value that NAME printed as "FIGURE = N" (N a whole or decimal number)
count() {
  v=$(sed -n "s/^$2 = \([0-9][0-9]*\(\.[0-9]*\)\{0,1\}\)\$/\1/p" "$DIR/$1.log")
  [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "$1: no single count '$2'"
  echo "$v"
}

command -v iverilog > /dev/null || die "iverilog is not on PATH"
command -v vvp > /dev/null || die "vvp is not on PATH"
mkdir -p "$DIR" || die "cannot make $DIR"
