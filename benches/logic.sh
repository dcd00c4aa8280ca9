#!/usr/bin/env bash
# Logic bench: the sequencer and the digital top in RTL against their references, then the synthesised gates from reset
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/logic
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
top_sources="rtl/savquad_logic.sv rtl/sequencer.sv rtl/downconverter.sv rtl/trim_register.sv"
mkdir -p "$build"
cd "$root"

# Fresh gate netlists
bash scripts/synth_sequencer.sh "$build/sequencer" > "$build/synth.log"
sed 's/^module sequencer(/module sequencer_gates(/' "$build/sequencer/sequencer_gates.v" > "$build/sequencer_gates.v"
grep -q '^module sequencer_gates(' "$build/sequencer_gates.v"

bash scripts/synth_logic.sh "$build/savquad_logic" > "$build/synth_logic.log"
sed 's/^module savquad_logic(/module savquad_logic_gates(/' "$build/savquad_logic/savquad_logic_gates.v" \
    > "$build/savquad_logic_gates.v"
grep -q '^module savquad_logic_gates(' "$build/savquad_logic_gates.v"

# Icarus rejects the kit models' ifnone edge paths with a "sorry" and builds without them
iverilog -g2012 -o "$build/rtl.vvp" tests/logic/sequencer_tb.sv rtl/sequencer.sv
iverilog -g2012 -o "$build/gates.vvp" tests/logic/sequencer_reset_tb.sv "$build/sequencer_gates.v" \
    rtl/sequencer.sv "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" 2> "$build/gates.compile.log"
iverilog -g2012 -o "$build/top_rtl.vvp" tests/logic/downconverter_tb.sv $top_sources
iverilog -g2012 -o "$build/top_gates.vvp" tests/logic/savquad_logic_reset_tb.sv "$build/savquad_logic_gates.v" \
    $top_sources "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" 2> "$build/top_gates.compile.log"

vvp -n "$build/rtl.vvp" > "$build/rtl.log"
vvp -n "$build/gates.vvp" > "$build/gates.log"
vvp -n "$build/top_rtl.vvp" > "$build/top_rtl.log"
vvp -n "$build/top_gates.vvp" > "$build/top_gates.log"

figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    if [ -z "$value" ]; then
        echo "no $1 in $2" >&2
        exit 1
    fi
    echo "$value"
}

# A bench that checked nothing, or saw too few words, is a failed bench
rtl_checks=$(figure checks "$build/rtl.log")
gate_checks=$(figure checks "$build/gates.log")
top_checks=$(figure checks "$build/top_rtl.log")
top_words=$(figure words "$build/top_rtl.log")
top_gate_checks=$(figure checks "$build/top_gates.log")
top_gate_words=$(figure words "$build/top_gates.log")
if [ "$rtl_checks" -lt 1000 ] || [ "$gate_checks" -lt 100 ] || [ "$top_checks" -lt 1000 ] \
    || [ "$top_gate_checks" -lt 1000 ]; then
    echo "too few checks: sequencer RTL $rtl_checks, gates $gate_checks; top RTL $top_checks, gates $top_gate_checks" >&2
    exit 1
fi
if [ "$top_words" -lt 64 ] || [ "$top_gate_words" -lt 20 ]; then
    echo "too few I/Q words: RTL $top_words, gates $top_gate_words" >&2
    exit 1
fi

# The testbench reads its case files up to the first missing word, so Icarus's short-file warning is expected
grep -hv '^checks\|^words\|^failures\|^unknown_outputs\|\$finish\|Not enough words in the file' \
    "$build/rtl.log" "$build/gates.log" "$build/top_rtl.log" "$build/top_gates.log" || true
failures=0
for log in rtl gates top_rtl top_gates; do
    count=$(figure failures "$build/$log.log")
    failures=$(( failures + count ))
done
unknown=0
for log in gates top_gates; do
    count=$(figure unknown_outputs "$build/$log.log")
    unknown=$(( unknown + count ))
done
echo "failures = $failures"
echo "unknown_outputs = $unknown"
