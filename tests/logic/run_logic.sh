#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${1:-build/logic}
view=${2:-rtl}
mode=${3:-strict}

fail() {
  echo "run_logic: $*" >&2
  exit 2
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
mkdir -p "$build" || fail "cannot create $build"
rm -f "$build/tb.vvp" "$build/sim.log"

# SOURCES
case "$view" in
  rtl)
    sources=("$root/rtl/bretrim_decoder.sv")
    defines=()
    ;;
  gate)
    [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
    cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    netlist=${NETLIST:-build/bretrim_decoder.v}
    [ -f "$netlist" ] || fail "$netlist missing, run scripts/synth_decoder.sh first"
    sources=("$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
    defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
    ;;
  *)
    fail "unknown view $view"
    ;;
esac

# COMPILE
if ! iverilog -g2012 "${defines[@]}" -s tb_bretrim_decoder -o "$build/tb.vvp" \
    "$here/decoder_model.sv" "$here/tb_bretrim_decoder.sv" "${sources[@]}" \
    >"$build/compile.log" 2>&1; then
  cat "$build/compile.log" >&2
  fail "compile failed"
fi

# SIMULATE
vvp -n "$build/tb.vvp" >"$build/sim.log" 2>&1
status=$?
[ "$status" -eq 0 ] || fail "vvp exited with $status, see $build/sim.log"

# RESULTS
# Each figure must appear exactly once, so a bench that stopped early never reads as clean.
# Exit 2 is a run that produced no figures. Exit 1 flags mismatches, except in mode
# figures, where sign-off judges the printed figures and needs exit 0 to read them.
result=0
values=()
for name in failures checked reset_unknowns; do
  lines=$(grep -E "^$name = [0-9]+$" "$build/sim.log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' line in $build/sim.log"
  values+=("$lines")
done
[ "${values[1]#checked = }" -ge 1024 ] || fail "only ${values[1]#checked = } codes checked"

printf '%s\n' "${values[@]}"
[ "${values[0]#failures = }" -eq 0 ] || result=1
[ "${values[2]#reset_unknowns = }" -eq 0 ] || result=1
[ "$mode" = figures ] && exit 0
exit $result
