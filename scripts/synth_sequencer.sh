#!/usr/bin/env bash
# Synthesise rtl/sequencer.sv onto sg13g2_stdcell and write its kit-cell SPICE netlist.
# Usage: bash scripts/synth_sequencer.sh OUTDIR
set -euo pipefail

outdir=${1:?usage: synth_sequencer.sh OUTDIR}
root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
kit_spice=$cells/spice/sg13g2_stdcell.spice
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Synthesis
yosys -q -l "$outdir/yosys.log" -p "
    read_liberty -lib $liberty
    read_slang $root/rtl/sequencer.sv --top sequencer
    synth -top sequencer -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    insbuf -buf sg13g2_buf_1 A X
    check -assert
    tee -o $outdir/cells.txt stat -liberty $liberty
    write_verilog -noattr -noexpr $outdir/sequencer_gates.v
"

# Gate-level Verilog to SPICE. Yosys's own write_spice takes the Liberty pin order and
# joins aliased nets with 0 V sources, so the kit subcircuit port order is applied here.
python3 "$root/scripts/gate_netlist.py" spice "$outdir/sequencer_gates.v" "$kit_spice" "$outdir/sequencer.spice"
