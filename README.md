# savquad

savquad is a hard macro on IHP SG13G2 that turns the 10.7 MHz IF of an FM receiver into a 1-bit
stream. It is a fourth-order switched-capacitor band-pass delta-sigma modulator clocked at
42.8 MHz, so its noise notch sits at fs/4 = 10.7 MHz. The second-order low-pass prototype
(G1 = 0.25, G2 = 0.5) is mapped to band-pass by z -> -z^2: each integrator becomes a resonator
built on one fully differential OTA that holds two integrating capacitor pairs, A and B, which
alternate each cycle. Each pair is connected straight on one use and crossed on the next, so the
polarity runs 1, 1, -1, -1 and two OTAs give fourth order with no I/Q down-conversion. A 5-bit
binary trim on stage 1's capacitor B matches it to A.

```
            +-------------- stage 1 ---------------+   +---------- stage 2 ----------+
 INP/INN -->| Cs1 1.25p -> OTA1, CiA/CiB 5p + trim |-->| Cs2 0.4p -> OTA2, Ci 0.8p  |--+
            |   ^ DAC (VREFP/VREFN)                |   |   ^ Cd2 0.2p DAC          |  |
            +---|----------------------------------+   +---|-----------------------+  |
                |                                          |       StrongARM (crossed)
                +-------------- Y <-- sequencer <-- COMP <-+---------------------------+
 CLK --> clock_generator (P1, P2, P1E, P2E, strobe, DAC gating, capacitor selects)
 IBIAS --> bias_mirror (OTA biases, VCMI)                            DOUT = Y
```

doc/datasheet.rst gives the pins, operating conditions, every row per corner with the run that
made it, the trim procedure and the main plots.

## Results

### On the drawn core

These figures come from one CI run (`bash .ci/run` under `/usr/bin/time -v`, clean clone of
commit d31826d, empty HOME, 105.9 minutes and 766.4 CPU minutes in all, exit 0) with the OTA, its
core view, the bias mirror, the comparator and the first integrator's network simulated on their
merged extractions and every other block on its schematic. The whole-circuit rows run the
sequencer and seven stage-2 delay cells as events (see Whole circuit). signoff labels the rows
"schematic" in its table, though its netlist folder holds the drawn blocks as extracted. It ended
SIGNOFF OPEN on savquad with 40 of 41 rows met (settling pending), 3 of 3 planted faults caught
and the goal met; SIGNOFF PASS on signoff/ota.toml and signoff/comparator.toml; SIGNOFF OPEN on
signoff/stage1_network.toml (settling pending).

| Row | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| function_tt, function (dBFS) | -9.346 | -9.220 | -9.076 | -9.387 | -10.12 to -8.12 |
| model_agreement (dB) | 0.231 | 0.101 | 0.043 | 0.271 | <= 0.5 |
| power (mW) | 2.236 | | | | <= 2.5 at tt |
| settling (ns), merged extraction | 7.64 | 9.27 | 9.82 | 5.60 | <= 9, pending |
| settling (ns), Magic's per-finger netlist (signoff/stage1_network.toml) | 7.48 | 9.81 | 9.70 | 6.40 | <= 9, pending |
| ota_gain (dB) | 66.97 | 62.54 | 63.59 | 69.96 | >= 55 |
| comparator_delay (ns) | 0.491 | 0.796 | 1.030 | 0.330 | <= 1.5 |
| loop_phase_margin (deg) | 85.0 | 87.5 | 89.1 | 83.3 | >= 60 |
| cmfb_phase_margin (deg) | 95.9 | 96.6 | 96.6 | 96.1 | >= 45 |
| startup (cycles) | 47 | 50 | 53 | 44 | <= 64 |
| sndr, model (dB) | 77.35 | 77.94 | 77.64 | 77.74 | >= 68 (74 stretch) |
| loop_phase_margin_p1, own (deg) | 66.9 | 67.7 | 68.0 | 64.6 | >= 60 |
| loop_phase_margin_stage2, own (deg) | 72.9 | 74.0 | 74.5 | 71.3 | >= 60 |
| regulator_phase_margin, own (deg) | 57.0 | 58.8 | 55.4 | 53.9 | >= 45 |
| regulator_phase_margin_stage2, own (deg) | 59.7 | 61.5 | 57.6 | 56.5 | >= 45 |
| cmfb_phase_margin_stage2, own (deg) | 89.8 | 89.6 | 88.7 | 90.5 | >= 45 |
| ota_cm_error, own (mV) | 4.26 | 2.88 | 0.14 | 5.07 | <= 20 |
| stage2_select_delay, own (ns) | 3.81 | 5.80 | 5.12 | 2.58 | >= 2 |
| switch_resistance, own (ohm) | 73.6 | 108.1 | 101.8 | 56.3 | <= 150 |
| sign rows, own | 0.998, 0.999, 1.022, 1.007, 1 | | | | 0.9 to 1.1 |

Over 20 mismatch samples at tt: the image after trim -95.6 to -90.4 dBc (before trim -95.1 to
-91.2 dBc), ota_psrr 69.9 to 93.8 dB, comparator offset -7.97 to 12.59 mV, trim bits within 3.58%
of their weights, CiB at mid-code within 0.13% of CiA. The crossings kept as rows held:
ota_cm_error 7.28 mV at ff, 85 C, 1.08 V, trim bits within 2.16% at ss, -40 C, 1.32 V and 2.66% at
ff, 85 C, 1.08 V. The logic bench and reset test found 0 failures and 0 unknown outputs, and the
flow's slack was 2.4525 ns (setup) and 0.1149 ns (hold) with no violation. The comparator's own
configuration read 0.510, 0.824, 1.058 and 0.343 ns on Magic's per-finger netlist, the OTA's
66.96, 62.54, 63.58 and 69.96 dB.

Whole circuit in that run, four corners side by side with the other benches (run_minutes includes
the model's block simulations and the sequencer's power deck):

| Corner | tone_dbfs | agree_db | power_mw (sequencer) | Minutes | Points per cycle | Iterations per point | Segments stopped |
|---|---|---|---|---|---|---|---|
| tt | -9.3463 | 0.2306 | 2.2358 (0.0132) | 92.4 | 131.6 | 5.31 | 0 |
| ss_hot | -9.2199 | 0.1010 | 1.9680 (0.0097) | 95.3 | 116.2 | 6.30 | 0 |
| ss_cold | -9.0755 | 0.0431 | 1.9730 (0.0105) | 95.8 | 111.4 | 6.92 | 2 |
| ff_cold | -9.3874 | 0.2710 | 2.5166 (0.0156) | 93.3 | 138.2 | 5.13 | 0 |

This run has the whole circuit's charge tolerance at 2e-14 (see Run time). Against CI on 68c547a
the tone moved by 0.047, 0.004, 0.053 and 0.006 dB (tt, ss_hot, ss_cold, ff_cold) and power at tt
by 0.003 mW; every other row read the same figure. The Newton iterations per cycle fell by 4 to
18% (699, 732, 771 and 709 against 848, 865, 802 and 848), but the corners took 92.4 to 95.8
minutes against 78.6 to 81.5, and CI 105.9 minutes against 90.4, over the 100 that CI should keep
to. The machine ran slower that day: in signoff's run folders the benches that had not changed
took 19 to 67% longer than on 68c547a, start-up alone 4% less (the model bench's 24 runs 104
minutes against 68, the settle bench on Magic's netlists 162 against 128, the clocks bench 51
against 40), and the same 64-cycle deck took 268 s one morning and 431 s at noon. The settle figures are those of the run on
68c547a to the last digit. On 68c547a the per-finger figure at ff_cold had moved from 6.96 to 6.40
ns with the settle bench's new start: the largest swap and integration steps kept their times
within 0.01 ns, but cycle 56's step (0.2035 V) settled sooner, so the slowest large step is now
cycle 43's (-0.165 V).

The earlier runs below are kept for the history of the figures.

The CI run on commit 340c42a (clean clone, empty HOME), with the bias mirror drawn as well, gave
these whole-circuit figures before it ended (ss_cold was still running at cycle 576 after 100
minutes when they were read). No segment stopped.

| Corner | tone_dbfs | agree_db | power_mw | Minutes | Points per cycle | Iterations per point |
|---|---|---|---|---|---|---|
| tt | -9.3491 | 0.2323 | 2.2405 | 94.4 | 205.5 | 4.84 |
| ss_hot | -9.2503 | 0.1335 | 1.9734 | 94.7 | 197.3 | 5.04 |
| ff_cold | -9.4431 | 0.3263 | 2.5249 | 98.0 | 223.3 | 4.57 |

The CI run on commit f837db5 (clean clone, empty HOME, 82.7 minutes in all, exit 0) has the
bench at trtol=15, the drawn blocks' configurations on two cores each beside the models
configuration, and settling on the first integrator's own bench. Its whole-circuit figures:

| Corner | tone_dbfs | agree_db | power_mw | Minutes | Points per cycle | Iterations per point | Segments stopped |
|---|---|---|---|---|---|---|---|
| tt | -9.3332 | 0.2164 | 2.2427 | 74.2 | 137.3 | 6.67 | 2 |
| ss_hot | -9.2214 | 0.1047 | 1.9743 | 74.5 | 125.0 | 7.90 | 4 |
| ss_cold | -9.1536 | 0.0368 | 1.9787 | 79.7 | 130.4 | 9.52 | 6 |
| ff_cold | -9.4324 | 0.3156 | 2.5292 | 74.4 | 147.6 | 5.90 | 2 |

The slowest corner (ss_cold) needs 79.7 minutes, more than the 30 aimed at and the 60 allowed;
see Run time. An earlier run of the same circuit and bench, with the drawn blocks' configurations
one after another on two cores, gave the same figures to the last digit but took 101 to 111
minutes a corner and had not ended after 136 minutes, so that schedule was dropped.

The CI run on commit eb32245 (clean clone, empty HOME, 115.5 minutes in all, exit 0), with the
model bench, the logic top and its flow added, ended SIGNOFF OPEN on savquad with 40 of 41 rows
met (settling open), 3 of 3 planted faults caught and the goal trim_cover_sigma at 41.5. Its
whole-circuit runs gave the same tone and power as above to the last digit, agree_db 0.2187,
0.1038, 0.0358 and 0.3173 against the model on each corner's block parameters, and took 88.5,
88.1, 94.5 and 88.0 minutes (tt, ss_hot, ss_cold, ff_cold), the block simulations included. The
model bench's 24 runs and the other benches beside them cost the whole-circuit runs about 14
minutes each and CI about 33 minutes, over the 100 that CI should keep to and within the 120 it
allows. The model's figures in that run: sndr 77.34, 77.99, 77.65 and 77.77 dB; image after trim
no worse than -90.3 dBc over the 20 samples at tt; capacitor offset 0.086% and mismatch 0.0150%
(sigma) at tt, trim range 0.71%; flow slack 2.4525 ns (setup) and 0.1149 ns (hold) with no
violation; logic failures and unknown outputs 0.

At tt, ss_hot and ff_cold the tone moved by at most 0.029 dB from the run on 340c42a. Every stop
was passed, once (ss_cold, cycle 379) only by the second recovery step of 0.3 ns. The same run read settling on the first integrator's own bench with the merged
extraction at 7.65, 9.29, 9.82 and 5.61 ns (tt, ss_hot, ss_cold, ff_cold), so the slow corners
still miss 9 ns.

The drawn blocks' own configurations, from the CI run on commit 340c42a (clean clone, empty HOME),
on Magic's per-finger extractions; the run on f837db5 gave the same figures and verdicts:

| Configuration | Row | tt | ss_hot | ss_cold | ff_cold | Limit | Verdict |
|---|---|---|---|---|---|---|---|
| signoff/ota.toml (OTA and bias mirror drawn) | ota_gain (dB) | 66.96 | 62.54 | 63.58 | 69.96 | >= 55 | SIGNOFF PASS |
| signoff/comparator.toml | comparator_delay (ns) | 0.510 | 0.824 | 1.058 | 0.343 | <= 1.5 | SIGNOFF PASS |
| signoff/stage1_network.toml (network, OTA and bias mirror drawn) | settling (ns) | 7.51 | 9.81 | 9.76 | 6.96 | <= 9 | SIGNOFF OPEN, settling pending |

### On the schematic (earlier runs)

Every figure in this part is from schematic simulations with estimated wire loads, before the core was drawn.
Unless a row says otherwise, the figures come from one whole `signoff run signoff/savquad.toml`
made by CI's script (`bash .ci/run`) on a clean clone of commit ebafded. The whole-circuit rows
come from hand runs of the modulator bench described under "Whole circuit". Two changes came after
that CI run: the bias replica's regulator is a tenth as wide, and the trim bench reads the
capacitors from charge steps instead of a 1 kHz AC run (see Design failures). The rows marked (a)
are from `signoff sim` runs after those changes at every corner. At tt and ss_cold, hand runs after
the replica change moved the phase margins, settling and start-up by under 0.3 degree, 0.05 ns
and one cycle, so those rows keep CI's figures. The specification's limits, and the project's own
for rows marked "own", are in the last column.

| Row | Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| function_tt, function | modulator.tone_dbfs | -9.41 | -9.31 | -9.22 | -9.52 | -10.12 to -8.12 dBFS |
| model_agreement | modulator.agree_db | 0.30 | 0.19 | 0.10 | 0.41 | <= 0.5 dB |
| power | modulator.power_mw | 2.18 | 1.92 | 1.93 | 2.45 | <= 2.5 mW at tt |
| settling | settle.t_settle_ns | 7.01 | 9.41 | 10.18 | 5.98 | <= 9 ns |
| ota_gain (a) | ota_ac.dc_gain_db | 66.9 | 62.4 | 63.5 | 69.9 | >= 55 dB |
| loop_phase_margin | ota_loop.pm_deg | 84.6 | 87.1 | 88.4 | 82.8 | >= 60 deg |
| cmfb_phase_margin | ota_loop.cm_pm_deg | 96.7 | 97.2 | 97.0 | 97.0 | >= 45 deg |
| loop_phase_margin_p1 (own) | ota_loop.pm_p1_deg | 65.5 | 66.0 | 66.5 | 63.6 | >= 60 deg |
| loop_phase_margin_stage2 (own) | ota_loop.pm_stage2_deg | 75.1 | 76.1 | 75.8 | 73.4 | >= 60 deg |
| regulator_phase_margin (own) | ota_loop.reg_pm_deg | 57.5 | 59.0 | 55.9 | 54.8 | >= 45 deg |
| regulator_phase_margin_stage2 (own) | ota_loop.reg_pm_stage2_deg | 60.6 | 62.1 | 58.6 | 57.9 | >= 45 deg |
| cmfb_phase_margin_stage2 (own) | ota_loop.cm_pm_stage2_deg | 91.3 | 91.1 | 89.9 | 92.1 | >= 45 deg |
| startup | startup.cycles | 48 | 50 | 54 | 45 | <= 64 cycles |
| ota_psrr, worst of 20 samples at tt | ota_psrr.psrr_db | 68.3 | | | | >= 40 dB |
| ota_cm_error (own) (a) | ota_ac.ocm_error_mv | 1.2 | 1.8 | 4.7 | 1.3 | <= 20 mV |
| ota_cm_error_ff_hot (own) (a), at ff_cold's process and passives, 85 C, 1.08 V | ota_ac.ocm_error_mv | | | | 2.0 | <= 20 mV |
| comparator_delay | comparator.t_decide_ns | 0.489 | 0.792 | 1.040 | 0.331 | <= 1.5 ns |
| comparator_holds (own) | comparator.decision_ok | 1 | 1 | 1 | 1 | 1 |
| comparator_offset (own), 20 samples at tt, by `signoff sim` after CI's run | comparator.offset_mv | -10.97 to 10.24 | | | | -20 to 20 mV |
| switch_resistance (own) | bootstrap.ron_max_ohm | 73.6 | 108.1 | 101.8 | 56.3 | <= 150 ohm |
| clock_order (own) | clocks.order_ok | 1 | 1 | 1 | 1 | 1 |
| stage2_select_delay (own) | clocks.sel2_after_strobe_ns | 3.81 | 5.80 | 5.12 | 2.58 | >= 2 ns |
| select_overlap (own) | clocks.overlap_ns | 0 | 0 | 0 | 0 | 0 ns |
| even_odd_skew (own) | clocks.skew_even_odd_ps | 0.0075 | 0.005 | 0.0025 | 0.005 | <= 3 ps |
| trim_bit_ratio (own) (a), worst of 20 samples at tt | trim_match.bit_ratio_error_pct | 1.36 | | | | <= 5% |
| trim_mid_code (own) (a), 20 samples at tt | trim_match.cab_mismatch_pct | 0.018 to 0.132 | | | | -0.2 to 0.2% |
| trim_bit_ratio_ss_cold_high (own) (a), at ss_cold's process and passives, -40 C, 1.32 V | trim_match.bit_ratio_error_pct | | | 0.016 | | <= 5% |
| trim_bit_ratio_ff_hot (own) (a), at ff_cold's process and passives, 85 C, 1.08 V | trim_match.bit_ratio_error_pct | | | | 0.0074 | <= 5% |
| sign_cs1_input, sign_cs1_dac (own) | sign.* over planned | 0.999, 1.000 | | | | 0.9 to 1.1 |
| sign_cs2, sign_cd2 (own) | sign.* over planned | 0.995, 0.997 | | | | 0.9 to 1.1 |
| sign_comparator (own) | sign.sign_comparator | 1 | | | | 1 |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0, 0 | | | | 0 |

The planted faults were caught in that run: the PMOS cascode gate on VBP fails ota_gain, and the
polarity bit toggling while its capacitor is in use fails logic_bench.

### Whole circuit

The modulator bench runs the whole macro on transistors (both OTAs, bias, comparator, 32
bootstrapped switches and the clock generator, 744 MOS) for 64 lead-in and 512 recorded cycles
with a 0.35 FS tone at 10.7836 MHz, then runs the loop model on the same input from the cycle
where reset releases the integrators. Its pure logic runs as events: the sequencer and seven of
the clock generator's eight stage-2 delay cells are ngspice's XSPICE digital models with the kit's
Liberty delays at the corner's digital supply (`make events`, scripts/gate_netlist.py). Every
cell that drives or senses an analog node stays on transistors. The sequencer's share of the
power comes from its kit cells in a deck of its own, driven by the run's P1 and COMP over the
first 32 recorded cycles with the clock generator's gates as loads (power_sequencer_mw). RST_N is held low for the first 32
cycles after the supply ramp, which the macro needs so that the bias lines settle and the
integrators start from zero.

The bench runs the 576 cycles in segments of 64 cycles. Each later segment starts from every
node's voltage where the one before handed over, and its event flip-flops from their states there,
which .ic does not set. A segment that stops on 'timestep too small'
keeps its cycles up to the last cycle boundary before the stop, four cycles from there run again
with a shorter largest step (0.4, 0.3, then 0.2 ns), and the run goes on in normal segments. The
bench prints how many segments stopped (segment_stops). Before that change a stopped segment was
run again whole. The figures below come from hand runs of the bench
(`python3 benches/modulator.py` with signoff's header and netlist for each corner), eight runs side
by side on this 8-core machine. The bench then had the 0.4 and 0.3 ns reruns only; the 0.2 ns one
was added after them, and no run needed the 0.3 ns one. The tt run is on the committed circuit; the other three ran on the
circuit just before the bias replica's change, which moved the tone at tt by 0.0007 dB.

| Corner | tone_dbfs | agree_db | power_mw | Minutes | Points per cycle | Iterations per point | Segments run again |
|---|---|---|---|---|---|---|---|
| tt | -9.4118 | 0.2951 | 2.1760 | 72.0 | 216.7 | 4.75 | 0 |
| ss_hot | -9.3080 | 0.1913 | 1.9208 | 75.1 | 201.3 | 4.99 | 1 |
| ss_cold | -9.2202 | 0.1034 | 1.9261 | 85.3 | 213.8 | 5.05 | 2 |
| ff_cold | -9.5244 | 0.4076 | 2.4467 | 72.9 | 230.8 | 4.51 | 0 |

At every corner the loop does its job: the tone lies within 0.41 dB of the ideal model's -9.12
dBFS, and the state swings reach 0.65 to 0.68 VREF (stage 1) and 0.47 to 0.58 VREF (stage 2),
against the model's 0.59 and 0.42. doc/modulator_tt_spectrum.png shows the spectrum of the tt run
beside the model's.

### Run time of the whole-circuit run

Device evaluation takes over 90% of the run, so the time goes with the number of MOS, the time
points and the Newton iterations per point. The bench prints all three with its minutes. The
steps below were each compared on the same circuit at tt.

| Step | Measured | Effect |
|---|---|---|
| gear at reltol=1e-3 (the earlier setting) | 89.8 min for 608 cycles at tt, 320 points and 4.3 iterations per point a cycle | reference for the steps below |
| trapezoidal steps at reltol=1e-3 | 62.6 min for 608 cycles at tt, 196 points and 4.9 iterations per point a cycle; tone 0.005 dB from the gear run | 30% saved; in a 64-cycle run at tt the decisions matched a gear run at reltol=1e-4 for the first 28 active cycles, with stage 1 within 0.93 mV and stage 2 within 3.1 mV at every cycle end; they part after cycle 58, where stage 2 sat at -0.6 mV against +2.6 mV, a toss-up for the comparator |
| sequencer as XSPICE gates (dropped) | 16-cycle run at tt: 6,843 time points against 2,816, 26,800 Newton iterations against 13,281 | twice as slow, although 220 MOS fewer, because any XSPICE device drops the truncation tolerance to 1 (see `set xtrtol` below) |
| RC stage-2 select delay (dropped) | 64 cycles at ff_cold: 167 time points a cycle against 190 with the delay cells | 12% fewer points, but the runs stopped on 'timestep too small' |
| chgtol=1e-15 (dropped) | 64 cycles at tt: 346 time points a cycle against 177 | the stops went away, at twice the time |
| estimated wire loads on the clock generator's lines | CI's run, table above | the stops went on: tt stopped in cycle 232, ss_cold in cycle 472 |
| Newton limit itl4=100 (dropped) | 608-cycle run at tt | stopped at the same time in cycle 232 |
| damped trapezoidal steps, xmu=0.4 (dropped) | 608-cycle runs at tt and ss_cold | passed cycle 232 at tt, stopped at ss_cold in cycle 325 |
| gear, reltol=1e-3, trtol=15 (dropped) | 608-cycle run at ss_cold | stopped in cycle 147 |
| breakpoints every 0.5 ns from 2 to 7.5 ns into each cycle (dropped) | 608-cycle run at ss_cold: 261 time points a cycle | stopped in cycle 251 |
| gear, reltol=1e-3 | 608 cycles at tt: 98.6 min, 373 points and 4.10 iterations per point a cycle; -9.42 dBFS, agree_db 0.30, 2.17 mW | ran through, but beyond the bench's bound |
| a 10 Gohm shunt on every node, rshunt=1e10 (dropped) | 608-cycle runs at all four corners | ran through at tt (-9.41 dBFS), ss_cold and ff_cold, stopped at ss_hot in cycle 435 |
| segments of 64 cycles, each started from the last one's node voltages, a stopped one run again with a shorter step | 608-cycle runs at all four corners, table above; a 64-cycle run at tt restarted after cycle 36 | every corner ran through, with three segments run again; the restart kept all 28 following decisions, stage 1 within 0.24 mV and stage 2 within 0.91 mV of the run in one piece; over the full record at tt the tone (-9.4125 dBFS) and agree_db (0.2957) lie 0.010 dB from a tighter run (reltol=1e-4 with the shunt, 680 points a cycle: -9.4223 dBFS, agree_db 0.3055, 167 min) and 0.006 dB from the gear run |
| largest step 1 ns instead of 0.5 ns (dropped) | 24 cycles at tt from cycle 64 of a whole run, three runs side by side: 4,818 time points and 23,803 iterations in 161 s against 4,999 and 24,235 in 171 s | 6% saved; half of each cycle's points fall within 2.5 ns of the CLK edges and only about 30 are set by the largest step, so the step is not the lever |
| a stopped segment hands over at its last cycle boundary, and only a four-cycle recovery segment takes the shorter step | replaces the rerun of the whole segment, which cost 7 to 8 minutes each at the slow corners; CI's run on a963b8f ran three segments again (two at ss_hot, one at ss_cold) | tested with a stand-in for ngspice (tests/test_segments.py); no segment stopped in the runs made since, so the saving is not yet measured on a whole run |
| truncation tolerance trtol=15 on the trapezoidal steps (the default is 7) | 608 cycles at tt, three to seven runs side by side: 90.1 min, 137.0 points and 7.43 iterations per point a cycle, five segments stopped; -9.3339 dBFS, agree_db 0.2171, 2.2427 mW. The bench's former setting beside it took 92.5 min for the first 512 cycles, and CI's run of the same circuit at that setting gave -9.3491 dBFS, agree_db 0.2323, 2.2405 mW. 24 cycles from cycle 64, from the same node voltages and side by side with the runs above: 3,285 points and 19,860 iterations in 233 s against 4,951 and 24,237 in 282 s, all 23 decisions equal. A run at reltol=1e-4 from there (15,853 points, 669 s) parted from both after cycle 81, where stage 2 sat within 1.4 mV of zero; up to there trtol=15 kept stage 1 within 2.5 mV and stage 2 within 6.2 mV of it at every cycle end, where the former setting kept 0.65 and 1.4 mV | about 20% saved, and the tone 0.015 dB from the tighter run; the stops became more frequent (none at the former setting), so the recovery segments after a stop run at the former setting |
| trtol=30 (dropped) | 608-cycle run at tt | stopped five times in its first 84 cycles and took 14.5 min to cycle 84, where the former setting took 10.4 min for 64 cycles beside it |
| Newton limit itl4=5 with trtol=15 (dropped) | the same 24 cycles | the same 3,285 points and 19,860 iterations as without it |
| the drawn blocks' configurations one after another on two cores and the models configuration on six, so that no more simulations ran than cores (dropped) | CI's run of the circuit of f837db5 with that schedule: the 64-cycle segments took 10.5 to 11 minutes from first to last, and ss_cold needed 111.3 minutes; the whole run had not ended after 136 minutes | slower: before, up to 14 simulations shared the 8 cores for the first 40 minutes but the whole-circuit runs then had the machine nearly to themselves (7 to 10 minute segments); spread out, the other benches slowed every segment. Each run waits on memory as well as on its core, so the total work beside the whole-circuit runs counts, not their number |

| sequencer as XSPICE digital models with the kit's Liberty delays, with `set xtrtol=15` | cycles 0 to 63 at tt (reset released at 32), four runs side by side: 337.6 s, 9,061 points and 46,810 iterations against 424.9 s, 8,669 and 47,006 | 21% saved; all 63 decisions equal; at every cycle end stage 1 within 4.7 mV and stage 2 within 15.1 mV. The difference starts in the first active cycle: driven by the bridge's edge, the transistor chain of stage-2 delay cells switched the stage-2 selects 0.33 ns earlier |
| `.option klu` | the same four runs: 411.5 s against 424.9 s, and 323.8 s against 337.6 s with the events | 3 to 4% saved; decisions equal, stages within 0.1 mV |
| seven of the eight stage-2 delay cells as one XSPICE delay, their Liberty delays summed | cycles 0 to 63 at tt, beside the events run with KLU: 268.4 s against 292.4 s | 8% saved; all 63 decisions equal to the all-transistor run; stage 2's selects fell 4.659 ns into cycle 32, against 4.630 ns on transistors |
| lead-in of 64 cycles instead of 96 | 576 cycles in place of 608 | 5% fewer cycles; the record still starts 32 cycles after reset is released, past the start-up row's cycles (45 to 53 from the supply ramp in CI on eb32245) |
| the clock generator's inner logic as XSPICE models too (dropped): 55 of its 90 cells, all but those that drive its ports or sense the phases and selects, with Liberty delays at each net's load | cycles 0 to 63 at tt, two runs side by side: 545.3 s, 16,642 points and 66,678 iterations against 495.4 s, 9,243 and 45,408 | 10% slower although 154 MOS fewer: every edge through one of the 27 bridges into the drivers is a breakpoint, and the points nearly doubled |
| only the vectors that the record needs saved, in place of every node for the handover (dropped) | the same 64 cycles, two runs side by side: 479.3 s against 481.2 s, the same points and iterations | no gain |
| charge tolerance chgtol=2e-14 in place of the default 1e-14 | the same 64 cycles against a run at reltol=1e-4 (26,967 points): 7,756 points and 41,200 iterations against 9,243 and 45,408; all 64 decisions equal to the tighter run's, and at every cycle end stage 1 within 1.04 mV and stage 2 within 6.23 mV of it, against 3.43 and 12.96 mV at the default | 9% fewer iterations; over the whole record in CI on d31826d 4 to 18% fewer a cycle, and the tone within 0.053 dB of CI's run on 68c547a. At 3e-14: 37,900 iterations, but 7.10 and 25.59 mV; at 1e-13 the run stopped in cycle 4, and with abstol at 1e-10 or 1e-9 as well (the default is 1e-12) in cycles 8 and 43 |

The 64-cycle comparisons ran with other simulations side by side on this 8-core machine, so their
minutes are only comparable with each other. The machine's own pace also changes by the hour: the
same 64-cycle deck took 268 s one morning beside one other run and 431 s at noon mostly alone, so a
change is judged on points and iterations, or on runs side by side. A whole run at tt by `signoff sim signoff/savquad.toml
modulator --corner tt`, on the events before each segment took over the flip-flops' states (the
same work, but a wrong tone, see Design failures), took 52.3 minutes with four to ten other runs
beside it, against 59.7 minutes for `make modulator` on 6d1aea5 with three to five. The 608-cycle runs of the lower rows were made by
hand with the bench (`benches/modulator.py --settings ...`), six to eight runs side by side. The
earlier full runs (62.6 and 89.8 min) were made on the design as it first landed.

Every corner takes more than the 60 minutes allowed, against the 30 aimed at. The tt run by
`signoff sim signoff/savquad.toml modulator --corner tt -j 1` on commit 041af08, with four to six
other runs beside it, took 77.6 minutes (205.7 points per cycle, 4.84 iterations per point, no
segment stopped) and gave -9.3513 dBFS, agree_db 0.2345 and 2.2403 mW, the same as CI's run on
a963b8f. In CI on 340c42a, with the bias mirror drawn, the runs went slower still, 9 to 16
minutes a 64-cycle segment beside the other benches, so the bench's bound is now 145 minutes.
In CI at trtol=15 with the other benches spread over the whole run, every segment took 10.5 to
11 minutes and the corners 101 to 111 minutes; back on the earlier schedule, CI on f837db5 took
74.2 to 79.7 minutes a corner and 82.7 minutes in all. The 24-cycle runs above
spent 9.7 ms loading the matrix per Newton iteration (235 s of 267 s), about 9.5 us for each of
the 1,020 MOS, with six other runs beside them, against about 4 us for a run alone measured
earlier, so the load beside the whole circuit sets much of its pace.
Every MOS is evaluated at every Newton iteration. With the sequencer (220 MOS) and seven delay
cells (56) as events, 744 remain in the macro: the 32 bootstrapped switches (352), the rest of the
clock generator (248), and the OTAs, bias mirror, comparator, plain switches, trim array and DAC
(144). The events and KLU together took 30% off a 64-cycle run. The next cuts would have to come
from the circuit: a leaner bootstrapped switch, or a plain switch where the level is fixed. The
clock generator's remaining logic does not pay as events, because every edge through a bridge
into its drivers is a breakpoint (table above).

### Run time of the block benches

The benches beside the whole circuit set its pace, and in CI on 9d8fe8d they queued behind it for
four of the eight cores. Each was cut to its essential work, measured against the deck before it
with `signoff sim -j 1`, one or two runs side by side on this machine. Every figure that a row
judges was compared at tt and ss_cold (and on mismatch samples where the row has them).

| Bench | Change | Minutes a run, before and after | Figures, before and after |
|---|---|---|---|
| model | largest steps of 0.2 to 1 ns where nothing switches (trim, branches, stage 2, gain), 50 ps in the comparator's offset trials, and the trim deck straight to ngspice's transient operating point, which every one of its operating points reached after Newton, gmin and source stepping had failed | 3.8 to 2.1 (tt), 3.3 to 1.8 (ss_cold), 4.0 to 1.7 (sample 1) | capacitors within 0.01 fF, gains within 0.0006 dB, trim code unchanged; sndr within 0.03 dB and the images within 0.27 dB; ripple_spur_dbfs (a stretch row) moved 1.4 dB at tt, as it does for a gain change of 0.0001 dB |
| trim_match, ota_psrr | the same decks as the model's trim and gain runs | trim 58 to 23 s, gain 25 to 13 s | bits within 0.006 fF; psrr within 0.001 dB |
| ota_loop | operating point of each AC run from a pseudo-transient of 400 us in place of 1 ms | 8.6 to 4.4 (tt), 8.8 to 4.5 (ss_cold) | every CMC node and output within 0.011 mV of the 1 ms point; phase margins within 0.011 degree, ocm_error equal |
| comparator | largest step 5 ps in place of 2 ps in the main run, 20 ps in the offset trials | 1.6 to 1.9 before, 0.35 to 0.4 after | decision time within 0.45 ps, kickback within 0.05%, offsets within 24 uV (one bisection step, sample 2) |
| settle | start at cycle 20 from the DC operating point (1 Tohm from every node to ground, the common modes held at VCM and the summing nodes at VCMI for the first nanosecond) in place of cycle 0 from a supply ramp; reset still released at cycle 25 and cycles 40 to 70 still timed | 8.4 to 6.3 (tt), 8.9 to 6.5 (ss_cold) | t_settle 7.6526 to 7.6425 ns (tt), 9.8211 to 9.8162 ns (ss_cold); every step as large or larger. On Magic's per-finger netlist at tt: 7.4824 ns in 19 minutes |
| clocks | a largest step above 10 ps was tried and kept out | 6.2 | 15 to 100 ps moved the stage-2 select delay by 2 to 3.6 ps, over the 2 ps held |
| startup, sign | the logic as events, trapezoidal steps at trtol=15, KLU; the sign bench sets its options after each reset, which had restored gear at reltol=1e-4 | startup ran into its 30 minutes at every corner in CI; 10 at tt after. sign 21.6 to 7.1 at tt | startup 47 cycles at tt (48 in CI on eb32245); sign 0.9983, 0.9987, 1.023, 1.0072 and 1 at tt, against 0.998, 0.999, 0.991, 0.999 and 1 on transistors at gear and reltol=1e-4 |

## Layout

The OTA, the bias mirror, the first integrator's network and the comparator are drawn, each by
one short gdstk script in layout/ that places the kit's PCells (drawn one at a time by KLayout,
layout/kit.py) and wires them by hand. The bootstrapped switch is a subcell of its own (layout/bootstrap_switch.py,
25.2 x 32.1 um) that the OTA holds four times and the network ten times. Each drawn block has a
configuration of kind analog that runs the kit's KLayout DRC deck, LVS in netgen, a capacitance-only
extraction by Magic and one row on that extraction: signoff/ota.toml (ota_gain, on the OTA and the
bias mirror that ota_ac holds), signoff/stage1_network.toml (settling) and signoff/comparator.toml
(comparator_delay, with the planted layout fault). `make layout` writes the GDS into build/layout,
and `make layout_png` remakes the pictures below.

The settling row of signoff/stage1_network.toml runs on a testbench of the first integrator alone
(benches/settle_stage1.sp), because an analog configuration judges a row only when every block of
its bench is drawn. It holds the OTA and the network with the bias mirror, all drawn, and stage 2's
sampling capacitor loads the output through kit switches. The clock generator's own kit output
inverters make the controls, driven by sources timed from the clocks bench's deck at the corner's
supply (benches/settle_stage1_sources.py writes them), and the DAC takes the loop model's
decisions from the release of reset. `signoff sim signoff/stage1_network.toml settle` read
7.51 ns at tt, 9.82 ns at ss_hot, 9.75 ns at ss_cold and 6.95 ns at ff_cold, in 17 to 19 minutes a
corner with two runs side by side, so the slow corners still miss 9 ns. signoff/savquad.toml now
judges its settling row on the same bench with the network's merged extraction (7.65 ns at tt,
`signoff sim signoff/savquad.toml settle --corner tt`), because the whole-loop bench
(benches/settle.sp, 7.67 ns at tt) ran into its 30 minutes at every corner in CI beside the
whole-circuit runs. The whole-loop bench still runs in `make crossings`, whose corners do not move
the digital supply with the process, as the block bench's timing table assumes. The model's
decisions differ from the circuit's in a few cycles (38, 42, 44, 57 and 69 at tt), so the two
benches time their largest steps in different cycles.

| Block | Size (um) | Area (um2) | Schematic MOS (fingers) | Magic's extraction | Merged | Matching |
|---|---|---|---|---|---|---|
| ota | 140.6 x 82.4 | 11,585 | 69 (472) | 472 MOS, 378 wiring capacitors | 65 MOS | one half drawn and mirrored about the axis; input pair as one 30-finger device in the pattern A BB AA ... BB AA B, in its own well on TAIL; each side's VBN and CMC sinks share one centroid |
| stage1_network | 480.7 x 284.7 | 136,854 | 136 (276) | 276 MOS, 767 wiring capacitors | 136 MOS | CiA and CiB as eight columns of eight units (A_P A_N B_P B_N B_N B_P A_N A_P) in a ring of dummies, the trim units in the ring cells of CiB's columns; Cs1 as a P N N P array with dummies; P and N tracks mirrored and shielded |
| comparator | 10.3 x 22.8 | 234 | 23 (34), with four kit cells | 34 MOS, 87 wiring capacitors | 23 MOS | input pair as a cross-quad of two 2-finger strips; latch, reset switches, buffers and set-reset outputs mirrored |
| bias_mirror | 179.0 x 127.6 | 22,841 | 37 (132), with ten MIMs | 132 MOS, 160 wiring capacitors | 37 MOS | every NBOT device in one 67-finger row, drains shared in pairs in an interleaved order nearly symmetric about its centre, and every IBIAS cascode in one row of interleaved units; each stage's source copies and regulator copies share a source diffusion; stage 2 drawn as stage 1 mirrored; decoupling MIMs above |

![OTA](doc/layout_ota.png) ![First integrator's network](doc/layout_stage1_network.png) ![Comparator](doc/layout_comparator.png) ![Bias mirror](doc/layout_bias_mirror.png)

The bias mirror has no configuration of its own. ota_ac instantiates it beside the OTA, so
signoff/ota.toml holds both, and `make extract` extracts the mirror through that file. The table
gives ota_gain on this tree with the mirror drawn, and with the planted cascode-bias fault for
comparison (the fault edits the schematic and the stage drawing that both stages share, then draws
and extracts the block again):

| ota_gain (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `signoff run signoff/ota.toml`, Magic's per-finger netlists | 66.96 | 62.54 | 63.58 | 69.96 |
| `signoff sim signoff/savquad.toml ota_ac`, merged netlists | 66.97 | 62.54 | 63.59 | 69.96 |
| the same with the fault planted | 50.07 | 40.46 | 41.48 | 52.03 |

### The extraction that the whole circuit simulates

Magic writes one device per finger, so an extracted core would nearly double the whole-circuit
run. `make extract` takes Magic's netlist of each drawn block (`signoff extract`) and merges the
fingers of each device back into one device with ng, summing widths and the junction areas and
perimeters of each side (scripts/merge_fingers.py). Every wiring capacitor is kept. signoff/savquad.toml
names these netlists with `extracted`, and signoff matches each against its schematic and compares
its capacitance with Magic's before any bench uses it. The analog configurations simulate Magic's
own netlist, one device per finger.

The two netlists were compared at tt with `signoff sim signoff/savquad.toml BENCH --corner tt`,
once with `extracted` (merged) and once without it (Magic's per-finger netlist):

| Figure at tt | Merged | Per finger |
|---|---|---|
| ota_ac.dc_gain_db | 66.966 | 66.962 |
| ota_ac.ugf_mhz | 332.4 | 325.7 |
| ota_ac.phase_ugf_deg | -106.66 | -109.45 |
| comparator.t_decide_ns | 0.491 | 0.509 |
| comparator.kickback_mv | 3.35 | 3.93 |
| 64 cycles of the whole circuit (first drawn core, run side by side) | 5.34 min, 198 points a cycle, 4.53 iterations a point | 11.44 min, 199 points a cycle, 4.53 iterations a point |

The merged OTA crosses 2% higher with 2.8 degrees less lag, and the merged comparator decides 3.5%
faster. Gain, the decisions of the 64-cycle runs up to cycle 59 and the power (2.228 against
2.230 mW) agree. The merged figures come from a run on another tree whose extracted OTA and
comparator are identical, line for line, to the committed ones.

## Logic

The digital top, savquad_logic, holds the sequencer, a decimating I/Q down-converter of its
decisions and the trim register, all clocked by P1 at 42.8 MHz. The down-converter takes DOUT as
+1 when high and -1 when low and mixes it with the fs/4 sequences, I = DOUT (1, 0, -1, 0) and
Q = -DOUT (0, 1, 0, -1), so an IF of 10.7 MHz + f appears at +f in I + jQ. Each of I and Q then
goes through a third-order CIC decimator by 64 with a gain of 262144, which gives a word pair
every 64 cycles (668.75 kHz). The trim register loads TRIM_IN while RST_N is low and holds it
otherwise. The whole-circuit run holds only the sequencer, the part of the logic that acts on the
loop; the trim code is a static level there.

| Port | Direction | Bits | Function |
|---|---|---|---|
| P1 | in | 1 | clock, 42.8 MHz, from the clock generator |
| RST_N | in | 1 | synchronous reset, active low |
| COMP | in | 1 | comparator decision, taken on P1 falling |
| TRIM_IN | in | 5 | trim code, loaded while RST_N is low |
| SEL | out | 1 | capacitor select, toggles on P1 rising |
| PA_POL, PB_POL | out | 1 each | polarity of capacitors A and B, toggles on P1 falling in the capacitor's idle cycles |
| Y | out | 1 | decision to the DAC (DOUT) |
| I_DATA, Q_DATA | out | 20 each | I and Q words in two's complement, updated on the P1 rising edge that raises IQ_VALID and held for 64 cycles |
| IQ_VALID | out | 1 | high for one P1 cycle after each new word pair |
| TRIM | out | 5 | trim code of stage 1's capacitor B |

The logic bench (`make logic`) checks the RTL of the sequencer and of the top against their
references, and the synthesised gates of both from power-up. The down-converter's expected words
come from the loop model and a bit-exact Python reference of the mixer and CIC
(model/downconverter.py), written into tests/cases/ by tools/logic_cases.py (`make cases`).
`make flow` takes the top through the kit's stock OpenROAD flow on sg13g2_stdcell and times the
routed design on its own extraction at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
libraries with a 5% derate. A run on this machine beside other simulations (3,305 cells, 299
flip-flops, 46% utilisation) gave a worst setup slack of 2.45 ns (slow), a worst hold slack of
0.115 ns (fast) and no routing or electrical violation. The SDC charges every half-period path of
the sequencer's falling-edge flip-flops 2.5 ns for the duty cycle of CLK and the non-overlap gap,
and gives SEL, Y and the polarity bits 3 ns to reach the clock generator.

## Model

The loop model, its block parameters, its figures and the trim search are described in
doc/model.rst. The model bench (`benches/model.py`) simulates the blocks at signoff's corner and
mismatch sample, on the same netlists as every other bench with the drawn blocks extracted, and
runs the model on what they give: every loop capacitor with the sign of its branch, the trim bits,
each OTA's DC gain and crossover, the OTA's PSRR at 10.75 MHz, the comparator's offset, and .noise
estimates of the sampled kT/C, comparator and clock edge noise. A run takes about 2.3 minutes on
one core. The modulator bench runs the same block simulations at its own corner, beside the whole
circuit, and compares the transistors with the model on them.

These figures come from `signoff sim signoff/savquad.toml model --corner X` on commit 5f8abc7,
each corner with its 20 mismatch samples. That commit read the gain from ota_ac's open loop, which
rails under mismatch in one sample at tt and four at ff_cold, so those samples gave no figure; the
bench now reads the gain from ota_psrr's circuit, and hand runs of tt sample 11 and ff_cold sample
3 on it passed (sndr 77.7 and 78.4 dB, image after trim -92.5 and -93.5 dBc).
The column marked (b) is from the same command at ff_cold on commit 50f0d84, with the gain read
that way: all 20 samples ran, with stage 1's gain at 69.8 to 70.0 dB and the image after trim at
-94.9 to -91.2 dBc. In the earlier runs the open-loop gain bench read gains down to 25 dB in some
samples (sample 19 at every corner), because a sample's offset pushes its open-loop outputs off
their operating point.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| sndr (dB), model | 77.34 | 77.99 | 77.63 | 77.77 (b) | >= 68 (stretch 74) |
| image_trimmed (dBc), worst of the samples, model | -85.2 (19 samples) | -84.5 | -84.6 | -91.2 (b) | <= -72 |
| capacitor_offset (%, mean of 20 samples) and capacitor_mismatch (%, sigma) | | 0.067, 0.0151 | 0.067, 0.0150 | 0.108, 0.0150 (b) | reported |
| trim_range (%, half range) | 0.71 | | | | reported |

The trim sets the five bits from the most significant down on the sign of the image's in-phase
component against the tone in x - y. With +0.5% and -0.5% put between CiA and CiB, it lands on
codes 4 and 27 (4.37 and 27.63 exact) and the image falls from -80.4 and -80.3 dBc to -92.1 and
-92.2 dBc (tests/test_trim.py, on otherwise ideal blocks). The same search with its reference
taken from the DOUT tone ends 12 to 15 LSB off, and a test keeps that case.

## What is open

`signoff/pending` lists every row, cell and fault that fails or is not built, each with its reason;
CI prints it. In short:

- The whole-circuit run: a run in one piece stops on 'timestep too small' at a few of stage 2's
  select edges, at places that move with every change of settings (see Design failures). The
  cause is not found. The bench runs in segments and hands over past a stop, so every corner runs
  through. With the logic as events each corner took 78.6 to 81.5 minutes in CI on 68c547a, and
  CI 90.4 minutes in all; on d31826d, with 4 to 18% fewer iterations but on a slower day, 92.4 to
  95.8 minutes and CI 105.9, over the 100 aimed at for CI as well as the 30 aimed at and the 60
  allowed for a corner. The next cuts must come from the circuit (a leaner bootstrapped switch,
  plain switches at fixed levels).
- Settling: the slowest large step takes 9.41 ns at ss_hot and 10.18 ns at ss_cold against 9 ns
  (7.01 ns at tt, 5.98 ns at ff_cold). After the P2 kick one cascode is cut off and its gate needs
  about 5 ns to return at the slow corners, and the summing-node common mode then drifts to the
  end of the phase. The OTA core now runs at 1.5 times its first current and the regulator loads
  are doubled, which met 9 ns for the largest steps only. Three recorded attempts on the OTA
  reached 9.51 to 9.59 ns at ss_cold (Settling at the slow corners, Attempts), so the row stays
  pending.
- Crossings: `make crossings` runs the block benches at four crossings beyond CI's corners (see
  Crossings, Results). Settling misses there too (10.47 ns at ss, -40 C, 1.32 V); every other row
  holds. The OTA's output common mode at ff, 85 C, 1.08 V and the trim bits at two crossings,
  missed in the first such run, are mended and kept as rows in CI.
- The model's settling residue is a linear estimate from each OTA's crossover and leaves slewing
  out; the settle bench judges the large steps on transistors. Its comparator and edge noise are
  .noise estimates at held operating points, as the specification allows for clocked noise.

## Use

The project needs `signoff`, the sign-off command installed on this machine (see `signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is
on the pending list, `signoff/pending`.

On a fresh machine, from the project's root:

| What | Command |
|---|---|
| whole modulator at tt, with its spectrum in doc/modulator_tt_spectrum.png (about 55 minutes, measured with four to ten other runs side by side; the bench's bound is 145) | `python3 -m pip install -r requirements.txt && make modulator` |
| tests (model, measurement code, logic) | `python3 -m pip install -r requirements.txt && make test` |
| everything CI runs | `bash .ci/run` |
| the logic top through the OpenROAD flow, with its slack (about 5 minutes) | `make flow` |
| the datasheet's plots from the runs they name | `make plots` |

`make all` builds the gm/ID tables (build/gmid), the sequencer's kit-cell netlist
(build/sequencer), the drawn blocks' GDS (build/layout) and their merged extractions
(build/extracted). One bench at one corner: `signoff sim signoff/savquad.toml BENCH --corner tt`.
`make crossings` runs the block benches at the crossings beyond CI's corners (about 50 minutes with four whole-circuit runs side by side),
outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block; integrator1, integrator2 and savquad are wrappers included by decks |
| rtl/ | the sequencer, the I/Q down-converter, the trim register and their top in SystemVerilog |
| benches/ | ngspice decks and command benches |
| model/ | the loop's difference equations, its parameters, figures and trim search, the down-converter's reference and the measurement code |
| layout/ | one gdstk script per drawn block, the bootstrapped switch's subcell and the kit's PCells through KLayout |
| scripts/ | synthesis of the sequencer and of the logic top, finger merging of the extracted netlists |
| tools/ | gm/ID sweep, image-phase study, spectrum plot, layout pictures |
| flow/ | the OpenROAD flow's configuration, SDC and hooks for the logic top |
| signoff/ | the models configuration, one analog configuration per drawn block, the locked corners and limits, and the pending list |
| tests/ | unit tests, logic benches and their case files, planted faults |
| doc/ | datasheet, model, design review, design failures, crossings, recorded attempts, plots, layout pictures |
