#!/bin/sh
# Search bench and reset test
set -u
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
parameters=${LOGIC_CASE:-tests/cases/lna_parameters_logic.svh}
mkdir -p "$work"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Run a compiled bench, show its log, and require its summary line
run() {
    vvp -n "$1" > "$2" 2>&1
    status=$?
    cat "$2"
    if ! grep -Eq "^$3 = [0-9]+$" "$2"; then
        fail "$1 printed no '$3' line"
    fi
    if [ "$status" -ne 0 ]; then
        fail "$1 exited with status $status"
    fi
}

# Take the parameters from the test case
# lna_model includes lna_parameters.svh, so the case is copied under that name into its own folder.
[ -f "$parameters" ] || fail "no parameter file at $parameters"
mkdir -p "$work/parameters"
cp "$parameters" "$work/parameters/lna_parameters.svh" || fail "cannot copy $parameters"

echo "compiling the search bench around the model with $parameters"
iverilog -g2012 -Wall -I "$work/parameters" -o "$work/logic_tb.vvp" -s logic_tb \
    model/lna_model.sv rtl/cal_search.sv benches/logic_tb.sv || fail "the search bench did not compile"
echo "running the search bench"
run "$work/logic_tb.vvp" "$work/logic_tb.log" failures

echo "compiling the reset test on the RTL"
iverilog -g2012 -Wall -o "$work/reset_rtl.vvp" -s logic_reset_tb \
    rtl/cal_search.sv benches/logic_reset_tb.sv || fail "the reset test did not compile on the RTL"
echo "running the reset test on the RTL"
run "$work/reset_rtl.vvp" "$work/reset_rtl.log" unknown_outputs

# Synthesise, since gates can show unknowns that the RTL's if and case statements hide
echo "synthesising the search with Yosys"
yosys -q -l "$work/yosys.log" -p "read_slang rtl/cal_search.sv; synth -top cal_search; write_verilog -noattr $work/cal_search_gates.v" \
    || fail "Yosys did not synthesise rtl/cal_search.sv (see $work/yosys.log)"
{ echo '`timescale 1ns / 1ps'; cat "$work/cal_search_gates.v"; } > "$work/cal_search_netlist.v"

echo "compiling the reset test on the Yosys netlist"
iverilog -g2012 -Wall -o "$work/reset_netlist.vvp" -s logic_reset_tb \
    "$work/cal_search_netlist.v" benches/logic_reset_tb.sv || fail "the reset test did not compile on the netlist"
echo "running the reset test on the Yosys netlist"
run "$work/reset_netlist.vvp" "$work/reset_netlist.log" unknown_outputs

# Report the CPU time of this script and the tools that it ran
ticks=$(getconf CLK_TCK)
awk -v ticks="$ticks" '{printf "cpu_s = %.2f\n", ($14 + $15 + $16 + $17) / ticks}' "/proc/$$/stat"
