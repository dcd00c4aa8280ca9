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

## Results

Every figure below is from schematic simulations with estimated wire loads; nothing is drawn yet.
Unless a row says otherwise, the figures come from one whole `signoff run signoff/savquad.toml`
made by CI's script (`bash .ci/run`) on a clean clone of commit 82831b9; a later CI run of
7ade836 gave the same figures. The ota_loop rows come from `signoff sim signoff/savquad.toml
ota_loop --corner ff_cold,tt,ss_hot,ss_cold` on the bench as committed now, whose AC runs hold the
output common modes at VCM. The specification's limits, and the project's own for rows marked
"own", are in the last column.

| Row | Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| function_tt, function | modulator.tone_dbfs | stopped, cycle 232 | -9.31 | stopped, cycle 472 | -9.52 | -10.12 to -8.12 dBFS |
| model_agreement | modulator.agree_db | stopped | 0.19 | stopped | 0.41 | <= 0.5 dB |
| power | modulator.power_mw | stopped | 1.92 | | 2.45 | <= 2.5 mW at tt |
| settling | settle.t_settle_ns | 7.01 | 9.41 | 10.18 | 5.98 | <= 9 ns |
| ota_gain | ota_ac.dc_gain_db | 67.0 | 62.8 | 63.6 | 70.0 | >= 55 dB |
| loop_phase_margin | ota_loop.pm_deg | 84.6 | 87.1 | 88.4 | 82.8 | >= 60 deg |
| cmfb_phase_margin | ota_loop.cm_pm_deg | 96.7 | 97.2 | 97.0 | 97.0 | >= 45 deg |
| loop_phase_margin_p1 (own) | ota_loop.pm_p1_deg | 65.5 | 66.0 | 66.5 | 63.6 | >= 60 deg |
| loop_phase_margin_stage2 (own) | ota_loop.pm_stage2_deg | 75.1 | 76.1 | 75.8 | 73.4 | >= 60 deg |
| regulator_phase_margin (own) | ota_loop.reg_pm_deg | 57.5 | 59.0 | 55.9 | 54.8 | >= 45 deg |
| regulator_phase_margin_stage2 (own) | ota_loop.reg_pm_stage2_deg | 60.6 | 62.1 | 58.6 | 57.9 | >= 45 deg |
| cmfb_phase_margin_stage2 (own) | ota_loop.cm_pm_stage2_deg | 91.3 | 91.1 | 89.9 | 92.1 | >= 45 deg |
| startup | startup.cycles | 48 | 50 | 54 | 45 | <= 64 cycles |
| ota_psrr, worst of 20 samples at tt | ota_psrr.psrr_db | 68.3 | | | | >= 40 dB |
| ota_cm_error (own) | ota_ac.ocm_error_mv | 9.0 | 13.9 | 1.7 | 5.9 | <= 20 mV |
| comparator_delay | comparator.t_decide_ns | 0.489 | 0.792 | 1.040 | 0.331 | <= 1.5 ns |
| comparator_holds (own) | comparator.decision_ok | 1 | 1 | 1 | 1 | 1 |
| comparator_offset (own), 20 samples at tt, by `signoff sim` after CI's run | comparator.offset_mv | -10.97 to 10.24 | | | | -20 to 20 mV |
| switch_resistance (own) | bootstrap.ron_max_ohm | 73.6 | 108.1 | 101.8 | 56.3 | <= 150 ohm |
| clock_order (own) | clocks.order_ok | 1 | 1 | 1 | 1 | 1 |
| stage2_select_delay (own) | clocks.sel2_after_strobe_ns | 3.81 | 5.80 | 5.12 | 2.58 | >= 2 ns |
| select_overlap (own) | clocks.overlap_ns | 0 | 0 | 0 | 0 | 0 ns |
| even_odd_skew (own) | clocks.skew_even_odd_ps | 0.0075 | 0.005 | 0.0025 | 0.005 | <= 3 ps |
| trim_bit_ratio (own), worst of 20 samples at tt | trim_match.bit_ratio_error_pct | 1.31 | | | | <= 5% |
| trim_mid_code (own), 20 samples at tt | trim_match.cab_mismatch_pct | 0.018 to 0.132 | | | | -0.2 to 0.2% |
| sign_cs1_input, sign_cs1_dac (own) | sign.* over planned | 0.999, 1.000 | | | | 0.9 to 1.1 |
| sign_cs2, sign_cd2 (own) | sign.* over planned | 0.995, 0.997 | | | | 0.9 to 1.1 |
| sign_comparator (own) | sign.sign_comparator | 1 | | | | 1 |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0, 0 | | | | 0 |

The planted faults were caught in that run: the PMOS cascode gate on VBP fails ota_gain, and the
polarity bit toggling while its capacitor is in use fails logic_bench.

### Whole circuit

The modulator bench runs the whole macro on transistors (both OTAs, bias, comparator, 32
bootstrapped switches, clock generator and the kit-cell sequencer, about 1,030 MOS) for 96 lead-in
and 512 recorded cycles with a 0.35 FS tone at 10.7836 MHz, then runs the loop model on the same
input from the cycle where reset releases the integrators. RST_N is held low for the first 32
cycles after the supply ramp, which the macro needs so that the bias lines settle and the
integrators start from zero.

| Corner | tone_dbfs | agree_db | power_mw | Minutes | Points per cycle | Iterations per point |
|---|---|---|---|---|---|---|
| tt | stopped in cycle 232 | | | | | |
| ss_hot | -9.31 | 0.19 | 1.92 | 75.5 | 200.9 | 5.00 |
| ss_cold | stopped in cycle 472 | | | | | |
| ff_cold | -9.52 | 0.41 | 2.45 | 79.7 | 231.1 | 4.51 |

The four corners ran side by side with the rest of CI's benches. Where the loop ran through, it
did its job: the tone lies within 0.4 dB of the ideal model's -9.12 dBFS, and the state swings
reached 0.65 VREF (stage 1) and 0.46 VREF (stage 2) at ss_hot, against the model's 0.59 and
0.42. Power includes the OTAs' 1.5 times larger core current (1.47 mW at tt before it); tt has no
figure, since no whole run at tt reached the end. At tt and ss_cold the run stopped on 'timestep
too small', which leaves all four whole-circuit rows open (see "What is open").

### Run time of the whole-circuit run

Device evaluation takes over 90% of the run, so the time goes with the number of MOS, the time
points and the Newton iterations per point. The bench prints all three with its minutes. The
steps below were each compared on the same circuit at tt.

| Step | Measured | Effect |
|---|---|---|
| gear at reltol=1e-3 (the earlier setting) | 89.8 min for 608 cycles at tt, 320 points and 4.3 iterations per point a cycle | reference for the steps below |
| trapezoidal steps at reltol=1e-3 | 62.6 min for 608 cycles at tt, 196 points and 4.9 iterations per point a cycle; tone 0.005 dB from the gear run | 30% saved; in a 64-cycle run at tt the decisions matched a gear run at reltol=1e-4 for the first 28 active cycles, with stage 1 within 0.93 mV and stage 2 within 3.1 mV at every cycle end; they part after cycle 58, where stage 2 sat at -0.6 mV against +2.6 mV, a toss-up for the comparator |
| sequencer as XSPICE gates (dropped) | 16-cycle run at tt: 6,843 time points against 2,816, 26,800 Newton iterations against 13,281 | twice as slow, although 220 MOS fewer |
| RC stage-2 select delay (dropped) | 64 cycles at ff_cold: 167 time points a cycle against 190 with the delay cells | 12% fewer points, but the runs stopped on 'timestep too small' |
| chgtol=1e-15 (dropped) | 64 cycles at tt: 346 time points a cycle against 177 | the stops went away, at twice the time |
| estimated wire loads on the clock generator's lines | CI's run, table above | the stops went on: tt stopped in cycle 232, ss_cold in cycle 472 |
| Newton limit itl4=100 (dropped) | 608-cycle run at tt | stopped at the same time in cycle 232 |
| damped trapezoidal steps, xmu=0.4 (dropped) | 608-cycle runs at tt and ss_cold | passed cycle 232 at tt, stopped at ss_cold in cycle 325 |
| gear, reltol=1e-3, trtol=15 (dropped) | 608-cycle run at ss_cold | stopped in cycle 147 |
| breakpoints every 0.5 ns from 2 to 7.5 ns into each cycle (dropped) | 608-cycle run at ss_cold: 261 time points a cycle | stopped in cycle 251 |
| gear, reltol=1e-3 | 608 cycles at tt: 98.6 min, 373 points and 4.10 iterations per point a cycle; -9.42 dBFS, agree_db 0.30, 2.17 mW | ran through, but beyond the bench's bound |

The 64-cycle comparisons ran with other simulations side by side on this 8-core machine, so their
minutes are only comparable with each other. The 608-cycle runs of the lower rows were made by
hand with the bench (`benches/modulator.py --settings ...`) on commit 7ade836, six to eight runs
side by side. The earlier full runs (62.6 and 89.8 min) were made
on the design as it first landed.

Both complete runs took over 75 minutes, against the 30 aimed at and the 60 allowed per corner,
and the bench's bound is 90 minutes so that CI ends within 100. The run is slow because the
circuit holds about 1,030 MOS, a third of them in the 32 bootstrapped switches and half of the rest
in the clock generator and the sequencer, and every one of them is evaluated at every Newton
iteration.

## What is open

`signoff/pending` lists every row, cell and fault that fails or is not built, each with its reason;
CI prints it. In short:

- The whole-circuit run does not yet finish at every corner. At tt (cycle 232) and ss_cold
  (cycle 472) it stops on 'timestep too small', each time 4 to 7 ns into a cycle, where stage 2's
  capacitor select switches. A run with every node saved showed two 200 ps steps carrying that
  whole edge, after which Newton failed at every shorter step. A raised Newton limit, damped
  trapezoidal steps (xmu=0.4) and gear with trtol=15 each still stopped at tt or ss_cold. Gear at
  reltol=1e-3 ran all 608 cycles at tt (-9.42 dBFS, 0.30 dB from the model, 2.17 mW, 373 points
  a cycle) but took 98.6 minutes with seven runs side by side, beyond the bench's bound.
  Breakpoints every 0.5 ns around that edge stopped too (ss_cold, cycle 251), so the stop looks
  like a point where Newton cannot converge rather than an integration error. function_tt,
  function, model_agreement and power stay open. The next steps are to find that point, then
  fewer MOS (the bootstrapped switches at VCM can share their booster).
- Settling: the slowest large step takes 9.41 ns at ss_hot and 10.18 ns at ss_cold against 9 ns
  (7.01 ns at tt, 5.98 ns at ff_cold). After the P2 kick one cascode is cut off and its gate needs
  about 5 ns to return at the slow corners, and the summing-node common mode then drifts to the
  end of the phase. The OTA core now runs at 1.5 times its first current and the regulator loads
  are doubled, which met 9 ns for the largest steps only.
- Crossings: `make crossings` runs the block benches at four crossings beyond CI's corners (see
  Crossings, Results). Three misses are open there: the OTA's output common mode sits 93 mV below
  VCM at ff, 85 C and 1.08 V, settling takes 10.56 ns at ss, -40 C and 1.32 V, and the trim bits
  read far from binary at those two crossings.
- No layout yet (stage 1 network, OTA, comparator), no model bench reading block parameters, no
  trim search, no I/Q down-converter and no flow.

## Use

The project needs `signoff`, the sign-off command installed on this machine (see `signoff help`).
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is
on the pending list, `signoff/pending`.

On a fresh machine, from the project's root:

| What | Command |
|---|---|
| whole modulator at tt, with its spectrum (about an hour) | `python3 -m pip install -r requirements.txt && make modulator` |
| tests (model, measurement code, logic) | `python3 -m pip install -r requirements.txt && make test` |
| everything CI runs | `bash .ci/run` |

`make all` builds the gm/ID tables (build/gmid) and the sequencer's kit-cell netlist
(build/sequencer). One bench at one corner: `signoff sim signoff/savquad.toml BENCH --corner tt`.
`make crossings` runs the block benches at the crossings beyond CI's corners (about 45 minutes with other runs side by side),
outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block; integrator1, integrator2 and savquad are wrappers included by decks |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks and command benches |
| model/ | the loop's difference equations and the measurement code |
| tools/ | gm/ID sweep, image-phase study, spectrum plot |
| signoff/ | the configuration, the locked corners and limits, and the pending list |
| tests/ | unit tests, logic benches, planted faults |
| doc/ | design review, failures, datasheet |
