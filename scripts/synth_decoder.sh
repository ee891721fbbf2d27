#!/usr/bin/env bash
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
build=${1:-build}
: "${PDK_ROOT:?PDK_ROOT is not set}"

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
mkdir -p "$build"

# Power-gating, clock-tree, delay, probe and zero-size cells are kept out of the
# mapping, leaving plain gates and flip-flops.
avoid=""
for pattern in '*lpflow*' '*probe*' '*dly*' '*clkbuf*' '*clkinv*' '*_0'; do
  avoid="$avoid -dont_use sky130_fd_sc_hd__$pattern"
done

# SYNTHESIS
# The JSON is taken from the written Verilog, so both netlists carry the same instance names.
yosys -q -l "$build/synth_decoder.log" -p "
  read_liberty -lib $liberty;
  read_slang $root/rtl/bretrim_decoder.sv --top bretrim_decoder;
  synth -top bretrim_decoder -flatten;
  dfflibmap $avoid -liberty $liberty;
  abc $avoid -liberty $liberty;
  opt_clean -purge;
  check -assert;
  tee -q -o $build/synth_decoder_stat.txt stat -liberty $liberty;
  write_verilog -noattr $build/bretrim_decoder.v;
  design -reset;
  read_liberty -lib $liberty;
  read_verilog $build/bretrim_decoder.v;
  write_json $build/bretrim_decoder.json
"

# SPICE NETLIST
python3 "$here/yosys_json_to_spice.py" --top bretrim_decoder --row lsel=5 \
  "$build/bretrim_decoder.json" "$kit/spice/sky130_fd_sc_hd.spice" "$build/bretrim_decoder.sp"
