#!/usr/bin/env bash
# Synthesise the digital top savquad_logic onto sg13g2_stdcell as gate-level Verilog for the reset bench.
# Usage: bash scripts/synth_logic.sh OUTDIR
set -euo pipefail

outdir=${1:?usage: synth_logic.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
sources="$root/rtl/sequencer.sv $root/rtl/downconverter.sv $root/rtl/trim_register.sv $root/rtl/savquad_logic.sv"
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

yosys -q -l "$outdir/yosys.log" -p "
    read_liberty -lib $liberty
    read_slang $sources --top savquad_logic
    synth -top savquad_logic -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    insbuf -buf sg13g2_buf_1 A X
    check -assert
    tee -o $outdir/cells.txt stat -liberty $liberty
    write_verilog -noattr -noexpr $outdir/savquad_logic_gates.v
"
