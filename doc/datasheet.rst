savquad datasheet
=================

savquad turns the 10.7 MHz IF of an FM receiver into a 1-bit stream. It is a hard macro on IHP
SG13G2, a fourth-order switched-capacitor band-pass delta-sigma modulator clocked at 42.8 MHz, so
its noise notch sits at fs/4 = 10.7 MHz and a 200 kHz channel is oversampled 107 times. Each of its
two resonators is one fully differential OTA with two integrating capacitor pairs that take turns
every cycle in the polarity sequence 1, 1, -1, -1. This maps a second-order low-pass loop (G1 =
0.25, G2 = 0.5) onto fourth-order band-pass with no I/Q down-conversion. The first stage's
capacitor B carries a 5-bit binary trim that matches it to capacitor A, which keeps the image of
the tone about fs/4 small.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 32 40

   * - Pin
     - Type
     - Level
     - Notes
   * - INP, INN
     - analog in
     - around VCM, full scale is VREF differential (0.6 V)
     - 0.35 of full scale is 0.21 V peak differential. The benches drive each side through 200 ohm.
   * - VREFP
     - analog in
     - 0.85 V
     - DAC reference, decoupled inside the macro. The benches drive it through 20 ohm.
   * - VREFN
     - analog in
     - 0.25 V
     - as VREFP
   * - VCM
     - analog in
     - 0.55 V
     - common mode of the input, the DACs and the OTA outputs. The benches drive it through 20 ohm.
   * - IBIAS
     - current in
     - 10 uA into the macro
     - feeds the bias mirror, which makes every OTA bias and the summing-node level VCMI (about 0.3 V)
   * - CLK
     - digital in
     - VDDD
     - 42.8 MHz, duty cycle 45 to 55%, jitter below 5 ps rms, driven by a kit buffer
   * - RST_N
     - digital in
     - VDDD, active low
     - synchronous reset of the sequencer
   * - TRIM[4:0]
     - digital in
     - VDDD
     - trim code of stage 1's capacitor B, changed only while RST_N is low
   * - DOUT
     - digital out
     - VDDD
     - the 1-bit stream, high for +1. It changes when P1 rises, which follows the rising edge of CLK.
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V
     - analog blocks
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - clock generator and logic

The digital top, savquad_logic, holds the sequencer, the trim register and a decimating I/Q
down-converter of DOUT, all clocked by P1. The trim register loads TRIM_IN while RST_N is low and
holds it otherwise. The down-converter mixes DOUT with the fs/4 sequences and decimates each of I
and Q by 64 in a third-order CIC filter, so an IF of 10.7 MHz + f appears at +f in I + jQ.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port of savquad_logic
     - Direction
     - Bits
     - Function
   * - TRIM_IN
     - in
     - 5
     - trim code, loaded while RST_N is low
   * - I_DATA, Q_DATA
     - out
     - 20 each
     - I and Q words in two's complement (CIC gain 262,144), a new pair every 64 cycles (668.75 kHz)
   * - IQ_VALID
     - out
     - 1
     - high for one P1 cycle after each new word pair

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, VDDA and VDDD together
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock frequency
     -
     - 42.8
     -
     - MHz
   * - Clock duty cycle
     - 45
     -
     - 55
     - percent
   * - Clock jitter
     -
     -
     - 5
     - ps rms
   * - Bias current into IBIAS
     -
     - 10
     -
     - uA
   * - VREFP, VREFN
     -
     - 0.85, 0.25
     -
     - V
   * - VCM
     -
     - 0.55
     -
     - V
   * - Input at the specification's point (0.35 FS)
     -
     - 0.21
     -
     - V peak, differential
   * - RST_N held low after the supply ramp
     - 32
     -
     -
     - CLK cycles

RST_N must be held low for the first 32 cycles after the supply ramp, so that the bias lines
settle and the integrators start from zero. The whole-circuit bench holds it low for those 32
cycles and judges the 512 cycles that follow a 64-cycle lead-in. The runs named below, on earlier
commits, used a 96-cycle lead-in. From the ramp, the common modes of
both OTAs are within 20 mV after 45 to 53 cycles (row startup). TRIM is read only while RST_N is
low, so a new code needs a reset.

Figures and runs
----------------

Every figure below names its run. The corners are those of every configuration, with both
supplies moving together.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 46

   * - Corner
     - MOS
     - Supply (V)
     - Temp (C)
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs

Mismatch rows use 20 seeded samples at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Run
     - What it is
   * - CI
     - ``bash .ci/run`` on a clean clone of commit f837db5 with an empty HOME, 82.7 minutes, exit 0:
       the configuration signoff/savquad.toml, with the drawn blocks (OTA, bias mirror, comparator,
       first integrator's network) on Magic's extraction with the fingers of each device merged, and
       every other block on its schematic with estimated wire loads.
   * - CI-blocks
     - the same CI run, the drawn blocks' own configurations (signoff/ota.toml,
       signoff/comparator.toml, signoff/stage1_network.toml), each with zero DRC errors, an LVS match
       and Magic's extraction simulated one device per finger.
   * - M-tt, M-ss_hot, M-ss_cold
     - ``signoff sim signoff/savquad.toml model --corner X --out build/signoff/model_X`` on commit
       5f8abc7, X being the corner. Each runs the model bench on the nominal blocks and on 20 mismatch
       samples at that corner, on the same netlists as CI's configuration. In the tables each
       column's figure comes from the run of its corner.
   * - M-ff_cold
     - ``signoff sim signoff/savquad.toml model --corner ff_cold`` on commit 5f8abc7 (output in
       build/signoff/savquad.sim.model), the same at ff_cold.
   * - Hand run
     - the modulator bench (``python3 benches/modulator.py`` with signoff's header and netlist) at tt
       on commit 0474b1f, with every block on its schematic and estimated wire loads, before the core
       was drawn. Its figures are -9.41 dBFS, agree_db 0.30 and 2.18 mW.

The last column of the tables says what was simulated:

- model: the loop model on block parameters that the model bench measured at that corner and sample.
- extracted: every savquad block in the bench is drawn and extracted. Kit logic cells that drive or
  load it are simulated from the kit's netlists in every case.
- extracted and schematic: the drawn blocks extracted and the rest of the bench (stage 2's network,
  the clock generator, the bootstrapped switches outside the drawn blocks, the sequencer) from
  schematics.
- schematic: the block under test is not drawn.

Note that signoff's own tables call a row "on the schematic" whenever its bench holds a cell
without a layout, kit cells included, although the drawn blocks in it are extracted.

``make plots`` makes every picture here from its run and stops when a run that it reads is
missing. MODEL_RUN (build/signoff/model_tt by default) and MODULATOR_RUN
(build/signoff/savquad.sim.modulator, from ``make modulator``) name the runs.

Specification rows
------------------

The limits are the specification's. Only the image row is judged after trim. A row with samples
gives its range over the 20 samples.

.. list-table::
   :header-rows: 1
   :widths: 16 13 10 10 10 10 9 8 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
     - Status
     - Simulated
   * - function_tt, tone at 0.35 FS (dBFS)
     - -10.12 to -8.12
     - -9.33
     -
     -
     -
     - CI
     - met
     - extracted and schematic
   * - function (dBFS)
     - -10.12 to -8.12
     - -9.33
     - -9.22
     - -9.15
     - -9.43
     - CI
     - met
     - extracted and schematic
   * - model_agreement (dB)
     - at most 0.5
     - 0.22
     - 0.10
     - 0.04
     - 0.32
     - CI
     - met
     - extracted and schematic
   * - power, both supplies (mW)
     - at most 2.5 at tt
     - 2.24
     -
     -
     -
     - CI
     - met
     - extracted and schematic
   * - settling to 0.1% (ns), merged extraction
     - at most 9
     - 7.65
     - 9.29
     - 9.82
     - 5.61
     - CI
     - missed at ss_hot and ss_cold
     - extracted
   * - settling to 0.1% (ns), one device per finger
     - at most 9
     - 7.51
     - 9.81
     - 9.76
     - 6.96
     - CI-blocks
     - missed at ss_hot and ss_cold
     - extracted
   * - ota_gain, merged extraction (dB)
     - at least 55
     - 66.97
     - 62.54
     - 63.59
     - 69.96
     - CI
     - met
     - extracted
   * - ota_gain, one device per finger (dB)
     - at least 55
     - 66.96
     - 62.54
     - 63.58
     - 69.96
     - CI-blocks
     - met
     - extracted
   * - comparator_delay from 1 mV, merged extraction (ns)
     - at most 1.5
     - 0.491
     - 0.797
     - 1.0305
     - 0.331
     - CI
     - met
     - extracted
   * - comparator_delay from 1 mV, one device per finger (ns)
     - at most 1.5
     - 0.510
     - 0.824
     - 1.058
     - 0.343
     - CI-blocks
     - met
     - extracted
   * - ota_psrr at 10.7 MHz, 20 samples at tt (dB)
     - at least 40
     - 69.9 to 93.8
     -
     -
     -
     - CI
     - met
     - extracted
   * - loop_phase_margin (deg)
     - at least 60
     - 85.0
     - 87.5
     - 89.1
     - 83.3
     - CI
     - met
     - extracted
   * - cmfb_phase_margin (deg)
     - at least 45
     - 95.9
     - 96.6
     - 96.5
     - 96.1
     - CI
     - met
     - extracted
   * - startup (cycles)
     - at most 64
     - 48
     - 50
     - 53
     - 45
     - CI
     - met
     - extracted and schematic
   * - sndr at 0.35 FS, nominal blocks (dB)
     - at least 68 at the worst corner
     - 77.34
     - 77.99
     - 77.63
     - 77.74
     - M-tt to M-ff_cold
     - met
     - model
   * - sndr_stretch, the same figure (dB)
     - at least 74
     - 77.34
     - 77.99
     - 77.63
     - 77.74
     - M-tt to M-ff_cold
     - met (stretch)
     - model
   * - image_trimmed, 20 samples (dBc)
     - at most -72
     - -96.4 to -85.2 in 19 samples, sample 11 failed
     - -94.2 to -84.5
     - -94.7 to -84.6
     - -96.7 to -86.9 in 16 samples, samples 3, 11, 13 and 17 failed
     - M-tt to M-ff_cold
     - met at ss_hot and ss_cold, open at tt and ff_cold
     - model
   * - image_untrimmed, code 16, 20 samples (dBc)
     - reported (at most -72 as a stretch row)
     - -95.0 to -85.6 in 19 samples
     - -94.3 to -84.5
     - -95.1 to -84.6
     - -94.9 to -87.4 in 16 samples
     - M-tt to M-ff_cold
     - within -72 where measured
     - model
   * - ripple_spur, 10 mVpp at 10.75 MHz, 20 samples (dBFS)
     - at most -80 (stretch)
     - -115.6 to -102.8 in 19 samples
     - -117.1 to -98.9
     - -116.4 to -101.8
     - -117.4 to -103.2 in 16 samples
     - M-tt to M-ff_cold
     - within -80 where measured
     - model
   * - capacitor_mismatch, CiB at code 16 against CiA, sigma of 20 samples (%)
     - none (stretch)
     - no figure
     - 0.0151
     - 0.0150
     - no figure
     - M-tt to M-ff_cold
     - reported at ss_hot and ss_cold
     - model
   * - capacitor_offset, the same, mean of 20 samples (%)
     - none (stretch)
     - no figure
     - 0.0670
     - 0.0671
     - no figure
     - M-tt to M-ff_cold
     - reported at ss_hot and ss_cold
     - model
   * - trim_range, half the trim range against CiA (%)
     - none (stretch)
     - 0.7095
     - 0.7004
     - 0.7004
     - 0.7207
     - M-tt to M-ff_cold
     - reported
     - model
   * - trim_cover_sigma, (trim_range - abs(capacitor_offset)) / capacitor_mismatch
     - at least 4 (goal)
     - no figure
     - 42.0
     - 42.1
     - no figure
     - M-tt to M-ff_cold
     - met at ss_hot and ss_cold
     - model
   * - logic_bench, failed checks
     - 0
     - 0
     -
     -
     -
     - CI
     - met
     - sequencer RTL and gates in Icarus
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - CI
     - met
     - sequencer gates in Icarus
   * - flow_setup_slack, flow_hold_slack, flow_violations
     - at least 0 ns, at least 0 ns, 0
     -
     -
     -
     -
     - none
     - no figure
     - logic top through OpenROAD

Settling misses its limit at the slow corners over the whole supply range, 1.08 to 1.32 V, and
the row stays open. CI's corners put ss at 1.08 V only, where both runs above miss at ss_hot and
ss_cold. The worst figure is 10.47 ns at ss, -40 C, 1.32 V, from the whole-loop settling bench on
the schematic with estimated wire loads (Crossings, Results). The first integrator misses 9 ns at
ss, 85 C, 1.32 V as well, a crossing that neither CI nor the crossings run holds, so no figure is
given for it here. After the P2 kick one cascode of the OTA is cut off, its gate needs about 5 ns
to return at the slow corners, and the summing-node common mode then drifts to the end of the
phase. Three recorded attempts on the OTA reached 9.51 to 9.59 ns at ss_cold (Settling at the
slow corners, Attempts), and none met 9 ns. The merged and per-finger extractions differ by 0.06
to 0.52 ns at tt, ss_hot and ss_cold and by 1.35 ns at ff_cold, where both are well inside the
limit.

The logic rows of CI on f837db5 cover the sequencer only, because the logic top with the
down-converter and the trim register came after that commit. The flow rows have no figure from CI
for the same reason. A ``make flow`` run of the logic top outside CI, recorded in the README
(Logic), gave a worst setup slack of 2.45 ns at the slow library, a worst hold slack of 0.115 ns at
the fast one and no routing or electrical violation.

The model rows come from the loop model on the block parameters that the model bench measured at
the same corner and mismatch sample. The model's noise terms (kT/C of both stages, comparator noise
and edge jitter) are estimates from .noise, because ngspice has no periodic noise analysis. In M-tt
the ota_ac deck at stage 2's bias found no operating point in sample 11 (ngspice stopped with
"timestep too small" at node ibias), and in M-ff_cold the same happened in samples 3, 11 and 13 at
stage 1's bias and in sample 17 at stage 2's. The bench stops at its first failed deck, so these
samples have no figures, and signoff reports every mismatch row of those two runs as not measured.
The ranges given for tt and ff_cold are those of the samples that finished, read from each sample's
log of the bench. The cause is the ota_ac deck's open loop, which a sample's offset pushes off its
operating point. The model bench now reads both gains from ota_psrr's circuit instead, whose input
holds null each sample's offset at DC. On it, ``signoff sim signoff/savquad.toml model --corner
ff_cold`` on commit 50f0d84 ran all 20 samples (stage 1's gain 69.8 to 70.0 dB, SNDR 77.77 dB on the
nominal blocks, image after trim -94.9 to -91.2 dBc), and hand runs of tt sample 11 gave 77.7 dB and
-92.5 dBc. signoff gives trim_cover_sigma no figure in any of
the four runs, so the goal's figures at ss_hot and ss_cold are its formula applied to the three
rows above it.

Over the mismatch samples the same ota_ac deck reads each stage's DC gain anywhere from 25.3 dB to
69.7 dB, against 62.5 to 71.5 dB for the nominal blocks, and sample 19 is the lowest at every
corner (25.3 to 27.9 dB). The specification judges ota_gain and sndr on the nominal blocks only,
so no row fails on this. The model still takes these gains as measured, and in sample 19 SNDR falls
to 73.2 dB (tt), 72.1 dB (ss_hot), 72.8 dB (ss_cold) and 73.8 dB (ff_cold), under the 74 dB stretch
row and above the 68 dB limit. Sample 7 at ss_cold gives 73.5 dB, and every other sample 74.0 dB or
more.

The project's own rows
----------------------

These rows are the project's own checks of its blocks, with the project's limits, all from the CI
run.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Simulated
   * - ota_cm_error (mV)
     - at most 20
     - 4.26
     - 2.88
     - 0.14
     - 5.07
     - extracted
   * - ota_cm_error_ff_hot, ff at 85 C and 1.08 V (mV)
     - at most 20
     -
     -
     -
     - 7.28
     - extracted
   * - loop_phase_margin_p1 (deg)
     - at least 60
     - 66.9
     - 67.7
     - 68.0
     - 64.6
     - extracted
   * - loop_phase_margin_stage2 (deg)
     - at least 60
     - 72.9
     - 74.0
     - 74.5
     - 71.3
     - extracted
   * - regulator_phase_margin (deg)
     - at least 45
     - 57.0
     - 58.8
     - 55.4
     - 53.9
     - extracted
   * - regulator_phase_margin_stage2 (deg)
     - at least 45
     - 59.7
     - 61.5
     - 57.6
     - 56.5
     - extracted
   * - cmfb_phase_margin_stage2 (deg)
     - at least 45
     - 89.8
     - 89.6
     - 88.7
     - 90.5
     - extracted
   * - comparator_offset, 20 samples at tt (mV)
     - -20 to 20
     - -7.95 to 12.59
     -
     -
     -
     - extracted
   * - comparator_holds, right decision after an opposite one
     - 1
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - switch_resistance, bootstrapped switch (ohm)
     - at most 150
     - 73.6
     - 108.1
     - 101.8
     - 56.3
     - schematic
   * - clock_order
     - 1
     - 1
     - 1
     - 1
     - 1
     - schematic
   * - stage2_select_delay after the strobe (ns)
     - at least 2
     - 3.81
     - 5.80
     - 5.12
     - 2.58
     - schematic
   * - select_overlap (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - even_odd_skew of P1E (ps)
     - at most 3
     - 0.0075
     - 0.0050
     - 0.0025
     - 0.0050
     - schematic
   * - sign_cs1_input, sign_cs1_dac, sign_cs2, sign_cd2 (branch over its planned value)
     - 0.9 to 1.1
     - 0.998, 0.999, 1.000, 1.003
     -
     -
     -
     - extracted and schematic
   * - sign_comparator
     - 1
     - 1
     -
     -
     -
     - extracted and schematic
   * - trim_bit_ratio, 20 samples at tt (%)
     - at most 5
     - 1.91 to 3.61
     -
     -
     -
     - extracted
   * - trim_bit_ratio at ss, -40 C, 1.32 V and at ff, 85 C, 1.08 V (%)
     - at most 5
     -
     -
     - 2.17
     - 2.64
     - extracted
   * - trim_mid_code, CiB at code 16 against CiA, 20 samples at tt (%)
     - -0.2 to 0.2
     - 0.067 to 0.130
     -
     -
     -
     - extracted

Spectrum and dynamic range
--------------------------

.. figure:: modulator_tt_spectrum.png

   DOUT of the whole circuit on transistors against the loop model over the same 512 cycles at tt,
   from the hand run of the modulator bench on commit 0474b1f (schematic, estimated wire loads).

.. figure:: model_tt_sndr.png

   SNDR of the loop model against input level, on the nominal block parameters of run M-tt and on
   ideal blocks, made by ``make plots`` (tools/plot_sndr.py).

Each point is one record of the sndr row (65,536 cycles, tone 60 kHz above fs/4, Hann window,
200 kHz band) with the tone at another level. The 26 levels on two parameter sets take about 11 s
of CPU, so neither the record nor the levels were cut. The parameters are rebuilt from the lines
that the bench printed for the nominal blocks at tt, with the trim bits from its trim deck's log,
since the bench does not print them. They give 77.36 dB at 0.35 FS, against the 77.34 dB that the
bench printed from its unrounded parameters. On the measured blocks SNDR falls dB for dB with the
level below about -20 dBFS, peaks at 81.5 dB at -1 dBFS and collapses at full scale. Note that the
model holds no limit on the OTA output swing, so the curve above the specification's point shows
the loop and not the chip.

Trim
----

The trim sets TRIM[4:0] so that stage 1's capacitor B matches capacitor A. One LSB is 2.15 fF
(0.043% of CiA) by design, and the trim deck of M-tt reads 2.36 fF for bit 0. The half range is
0.70 to 0.72% of CiA (trim_range). In production the code is found by the same
successive-approximation search that the model runs (Loop model, Trim). Cycles start at CLK's
rising edge and are counted from RST_N's release:

#. Start from code 0 and take the bits from bit 4 down to bit 0.
#. For each bit, load the code with that bit added while RST_N is low, and release RST_N while
   CLK is low, clear of its edges. The cycle that the next rising edge of CLK starts is cycle 1.
   The sequencer holds SEL at 0 in reset and toggles it on every rising edge of P1, so cycle 1
   uses capacitor B, cycle 2 capacitor A, and every odd cycle B.
#. Apply a 0.35 FS tone 12 bins above fs/4 of an 8,192-cycle record (bin 2,060, 10.7627 MHz),
   locked to CLK so that it falls on its bin and its samples x are known.
#. Record 8,192 cycles that start on a capacitor-A cycle, an even cycle from cycle 2 on. The
   model's cycle 0 is the chip's cycle 2. In record cycle n, y(n) is DOUT as +1 and -1, read while
   CLK is low (the modulator bench reads it three quarters into the cycle), and x(n) is the input
   at that cycle's sampling instant, the fall of P1E, which follows CLK's falling edge in cycle n
   by the clock generator's delay. Take Blackman-windowed FFTs of y and of x - y, and read the
   image at bin 2,036 (10.6373 MHz) of y and the tone at bin 2,060 of x - y.
#. Take the real part of the image over the conjugate of the x - y tone, and average it over eight
   records whose tone phases are k pi/8 (k = 0 to 7).
#. Keep the bit when the average is negative. A positive reading means that CiB is larger than CiA.

After bit 0 the code is final, and the trim register holds it until the next reset. The five
readings need 40 records, 327,680 recorded cycles or 7.7 ms at 42.8 MHz. In the model every record
starts from the reset state at its cycle 0, a capacitor-A cycle. The reference must be the tone in
x - y, not the DOUT tone. The mismatch multiplies x - y, so the image it makes lies 90 degrees from
the DOUT tone, and the same search on the DOUT tone ends 12 to 15 LSB off.

Two more things set the sign of the reading, and the figures for both are model runs given in
Loop model, Trim:

- The record's first cycle. The image and tone bins sum to half the record, so every cycle that
  the record's start moves turns the reading by pi. A record that starts one cycle off, on a
  capacitor-B cycle, reads the opposite sign. In the model a start on B drives the search to an
  end stop in each case run and leaves the image 9.8 to 15.7 dB above the untrimmed one.
- The instant of x. The tone of x - y is small beside that of x, so an x taken early turns it.
  The reading keeps its sign with x taken up to 0.54 ns before the sampling instant, reverses
  from 0.56 ns before, where the tone of x - y passes through zero, and keeps its sign at every
  later instant run, up to a whole cycle after the sampling instant. The project's runs give no
  figure for the delay from CLK's fall to P1E's fall, nor for the lag that the 200 ohm source and
  the input switches add, so it is not known whether CLK's falling edge itself lies inside that
  margin. An x(n) taken at the rising edge of CLK that ends cycle n is late by about half a cycle
  (10.5 to 12.9 ns over the duty-cycle range, less the clock generator's delay). In the model an
  x taken a quarter, a half or three quarters of a cycle late finds the same code as one taken at
  the sampling instant in each of the five cases run.

.. figure:: model_tt_image.png

   Image 12 bins below fs/4 before trim (code 16) and after the search, with the code found, over
   the mismatch samples of run M-tt, made by ``make plots`` (tools/plot_image.py). Sample 11 has no
   figure because its ota_ac deck found no operating point.

In M-tt, CiB at code 16 is 0.067 to 0.130% larger than CiA over the 19 samples that finished
(cap_mismatch_pct), and the search finds codes 13 to 16. The image before trim is already at
-85.6 dBc or lower, within a few dB of the record's floor (about -92 dBc on ideal blocks),
so the search reads mostly noise. In 7 of the 19 samples the image after trim is higher than
before, by up to 3.2 dB (sample 20, -85.2 dBc), and every sample stays at least 13.2 dB inside the
limit. At the other corners the codes found are 13 to 17, and 19 once (ss_cold, sample 19).

Area
----

Four blocks are drawn. The sizes are the bounding boxes of the GDS that ``make layout`` writes
from the layout scripts of commit 5f8abc7, unchanged since f837db5.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 42

   * - Block
     - Size (um)
     - Area (um2)
     - Contents
   * - ota
     - 140.6 x 82.4
     - 11,585
     - one OTA with four bootstrapped switches. The macro holds two, one per stage.
   * - stage1_network
     - 480.7 x 284.7
     - 136,854
     - Cs1, CiA and CiB in common centroid, the trim array, the reference DAC and the switches,
       ten of them bootstrapped
   * - comparator
     - 10.3 x 22.8
     - 234
     - StrongARM with its set-reset outputs
   * - bias_mirror
     - 179.0 x 127.6
     - 22,841
     - cascoded mirror for both stages and VCMI, with its decoupling MIMs
   * - the four blocks, once each
     -
     - 171,514
     -

The bootstrapped switch (25.2 x 32.1 um) is a subcell inside the OTA and the network. Stage 2's
network, the clock generator and the sequencer are not drawn, and the blocks are not yet placed as
one macro, so savquad has no macro area yet.

The pictures below come from ``make layout_png``. Rendered again from the GDS of commit 5f8abc7,
each matches its picture pixel for pixel.

.. figure:: layout_ota.png

   OTA, ``make layout_png`` on the GDS of commit 5f8abc7.

.. figure:: layout_stage1_network.png

   First integrator's network, ``make layout_png`` on the GDS of commit 5f8abc7.

.. figure:: layout_comparator.png

   Comparator, ``make layout_png`` on the GDS of commit 5f8abc7.

.. figure:: layout_bias_mirror.png

   Bias mirror, ``make layout_png`` on the GDS of commit 5f8abc7.

Open items
----------

- Settling misses 9 ns at the slow corners over the whole supply range, and the row stays open:
  at ss_hot (9.29 ns merged, 9.81 ns per finger) and ss_cold (9.82 ns merged, 9.76 ns per finger)
  in CI, at ss, -40 C, 1.32 V with the worst figure, 10.47 ns (Crossings, Results), and at ss,
  85 C, 1.32 V, a crossing that is in none of the project's configurations and has no figure
  here.
- The model runs M-tt to M-ff_cold read the OTA gain from ota_ac's open loop, which failed in
  five samples and read gains down to 25.3 dB in others. The bench now reads it from ota_psrr's
  circuit, which ran every sample at ff_cold (commit 50f0d84); the other corners' model figures in
  this datasheet are still those of the earlier runs.
- The flow rows and the logic top (down-converter and trim register) have no CI figure yet.
  ``signoff sim signoff/savquad.toml flow`` on commit 50f0d84 met all three (2.4525 ns, 0.1149 ns,
  no violation).
- Stage 2's network, the clock generator and the sequencer are not drawn. The whole-circuit rows
  therefore hold schematics beside the drawn blocks, and the macro has no area yet.
- The spectrum above comes from a run on the schematic before the core was drawn. The CI run on
  f837db5 holds the decisions of the drawn core at every corner, and ``make plots
  MODULATOR_RUN=build/signoff/savquad/spec/modulator/tt`` in that run's tree draws its tt spectrum
  in the same form.
