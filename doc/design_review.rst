Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan and reported faults they could show. The table keeps each finding with the
fix that went into the design and the bench or run that covers it. A second reading of the plan
added the two cases at the end.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Mid-supply switches
     - At ss_cold, Vtn + abs(Vtp) is about 1.2 V against a 1.08 V supply, so a transmission gate at
       0.6 V does not conduct.
     - blocks
     - Bootstrapped NMOS (bootstrap_switch) wherever a terminal sits between 0.35 and 0.8 V; summing
       nodes at VCMI with plain NMOS switches; comparator input pair with 100 mV of overdrive.
     - bench ``bootstrap`` at ss_cold (on-resistance at 0.35, 0.55 and 0.8 V); rows settling,
       function and startup at ss_cold
   * - Comparator sign
     - Taken uncrossed, the decision reads the just-updated capacitor in its old polarity and the
       loop runs away.
     - blocks
     - Comparator crossed (positive input on stage 2's OUTN); the model is written at charge level with
       the capacitor flips.
     - bench ``sign`` (one-cycle sign of Cs1 input, Cs1 DAC, Cs2, Cd2 and the comparator on
       transistors); ``tests/test_loop.py`` (the uncrossed loop runs away, the crossed one gives the
       planned SQNR); row function_tt
   * - Stage 2 moves during the decision
     - Stage 2's old capacitor was released 0.25 ns after the strobe at ff_cold while the StrongARM
       still had its inputs in the current path.
     - blocks
     - Fixed order after CLK rises (P2E, P2, strobe, P1, then selects and DAC data); sequencer clocked
       from P1; stage-2 selects delayed at least 2 ns after the strobe.
     - bench ``clocks`` at ss_hot and ff_cold (edge order, gaps, stage-2 delay after the strobe);
       bench ``comparator`` (input moved 2 ns after the strobe)
   * - Polarity bit on a select edge
     - A polarity bit clocked with a select edge overlaps the straight and crossed switches and loses
       charge.
     - margin
     - Each polarity bit toggles on P1 falling of a cycle in which its capacitor is idle; straight and
       crossed selects are break-before-make.
     - ``benches/logic.sh`` (select and polarity sequence against the reference model); bench
       ``clocks`` (overlap of straight and crossed selects)
   * - Slew budget and power
     - 200 V/us per side doubles the OTA current and breaks the power row.
     - blocks power
     - 100 V/us per side with a 0.3 mA tail; power rebuilt from the blocks (1.8 mW expected).
     - rows settling and power; the modulator bench prints power by supply
   * - Noise budget
     - The planned terms added up to 73.9 dB, not 74.5 dB.
     - margin
     - Cs1 1.25 pF and Ci1 5 pF.
     - the model's noise terms (not built yet; listed as pending)
   * - AC benches without an operating point
     - The switched-capacitor CMFB leaves CMC and the summing nodes with no DC path.
     - blocks
     - CMC is a port; AC benches hold it through 1 Gohm at the value a clocked transient settles to,
       and the summing nodes at VCMI.
     - benches ``ota_ac``, ``ota_loop`` and ``ota_psrr`` print the output common mode they ran at
       (row ota_cm_error holds it within 20 mV); row startup
   * - Ripple spur reads an ideal PSRR
     - Differential PSRR comes only from mismatch, so a corner run without a sample sees none.
     - margin
     - ota_psrr runs on 20 mismatch samples, aiming at 50 dB for the worst.
     - row ota_psrr; ripple_spur (model, not built yet)
   * - Whole-circuit run time
     - 41 to 68 min per corner estimated before a probe of the machine.
     - margin
     - Time a 16-cycle run first and set the bench's minutes from it.
     - run time recorded in the README
   * - Lead-in shorter than start-up
     - The summing-node common mode settles only after about 53 cycles.
     - margin
     - 96 lead-in cycles; start-up counts the summing-node common modes too.
     - rows startup and model_agreement
   * - Trim reads the wrong image component
     - A CiB/CiA mismatch multiplies x - y, so its image lies in quadrature to the DOUT tone.
       ``tools/image_phase.py`` (ideal loop, 8192 cycles) shows it: at +1% the image is -73.8 dBc with
       an in-phase part of 5e-7 against a quadrature part of 2e-4 of the DOUT tone, while against the
       x - y tone it is 5.6e-3 in phase.
     - blocks image_trimmed
     - The trim takes its in-phase reference from the tone in x - y (the DOUT tone turned by 90
       degrees), and a model test injects +0.5% and -0.5% and requires the code to cancel each.
     - ``tests/test_trim.py``: at +0.5% and -0.5% the search lands on codes 4 and 27 (4.37 and 27.63
       exact) with the image at -92.1 and -92.2 dBc; the same search referenced to the DOUT tone
       ends 12 to 15 LSB off, and the test keeps that case and checks that it misses. Row
       image_trimmed over 20 samples in the model bench.
   * - Phase margin only in stage 1's P2
     - In P1 stage 1's feedback factor rises to about 0.95 and its load falls to about 0.83 pF, so the
       loop's bandwidth doubles; stage 2 runs the same OTA with Ci2 = 0.8 pF and no bench measured it.
     - margin
     - ota_loop measures stage 1 in P2 and P1 and stage 2 in its integration phase.
     - bench ``ota_loop`` (rows loop_phase_margin and the project's own rows for P1 and stage 2)
   * - Whole-circuit run beyond CI's time
     - 608 cycles of about 1,020 MOS took 62.6 min (trapezoidal) to 89.8 min (gear) at tt, so the
       bench's 45-minute bound stopped every corner in CI and the function rows stayed open.
     - blocks function
     - Trapezoidal steps at reltol=1e-3, compared with a gear run at reltol=1e-4; the bound set from
       the slowest measured corner plus a third (114 min, 145 min since the bias mirror was drawn). The sequencer as XSPICE gates and an RC
       stage-2 select delay were tried and dropped (design failures). A truncation tolerance of 15
       saved about a fifth over the full record at tt (tone 0.015 dB from the former setting), with
       the recovery segments after a stop at the former setting. Keeping CI's simulations to the
       machine's cores was tried and dropped: spread out, the other benches slowed every segment.
       A corner still takes more than the 60 minutes allowed in CI (README, run time); this part
       stays open.
     - bench ``modulator`` at four corners, which prints run_minutes, points_per_cycle and
       iterations_per_point
   * - Whole-circuit run stops on 'timestep too small'
     - With trapezoidal steps the run stopped in cycle 55 at ss_cold, cycle 147 at ss_hot and, in
       CI, cycle 232 at tt: a 0.29 ns step carried a whole stage-2 select edge, the gate nodes rang
       from step to step, and Newton failed.
     - blocks function
     - The cause is not found. Every setting tried moved the stops to another corner and cycle
       (see Design failures). The bench now runs in segments of 64 cycles, each started from every
       node's voltage at the end of the last. A segment that stops hands over at its last cycle
       boundary, and four cycles from there run with a shorter largest step. A restart kept every
       decision of a run in one piece, with the stage outputs within 0.24 mV (stage 1) and 0.91 mV
       (stage 2).
     - bench ``modulator`` at four corners, which prints segment_stops;
       ``tests/test_measure.py`` (raw reader, charge integral) and ``tests/test_segments.py``
       (handover)
   * - Settle window closes on the wrong edge
     - The window ended at the phase's closing edge, after the early phase had opened the summing
       node and kicked the output, so every corner read the whole phase.
     - margin
     - The window ends where P1E (swap) or P2E (integration) falls.
     - bench ``settle``, tested in ``tests/test_settling.py``
   * - Regulated-cascode tail in P2
     - At tt the output still moved 1.0 mV between 2 ns and 1 ns before the end of P2 after a 0.2 V
       step. The P2 kick cut one cascode off and its 25 uA regulator load needed about 7 ns to bring
       the gate back, and the loaded loop crossed at 126 MHz, not 208 MHz.
     - blocks settling
     - OTA core at 1.5 times its current, regulator loads doubled; the settle figure is the slowest
       step of at least half the largest. ss_hot and ss_cold still miss 9 ns and stay open.
     - bench ``settle`` (row settling); bench ``ota_loop`` (regulator margins)
   * - Start-up at the slow corners
     - Reset held every bootstrapped select on from power-up, so none charged its boost and stage 1
       drifted 73 mV at ss_cold; the 10 uA VCMI branch let the summing nodes' start-up charge lift
       VCMI to 0.47 V for 70 cycles.
     - blocks startup
     - In reset, capacitor A is joined in P1 and B in P2; VCMI branch at 40 uA; reset held for 32
       cycles; the bench refuses a tail that still drifts.
     - bench ``startup`` at four corners
   * - ota_loop without an operating point at ff_cold
     - CMC rests on picoamps of leakage across its 1 Gohm hold, and gmin and source stepping both
       failed.
     - margin
     - The AC runs keep the clocked run's own operating point at time zero, with every CMC hold
       trimming its output common mode to VCM's source value (0.55 V), and no nodesets.
     - bench ``ota_loop`` at four corners (all seven phase-margin rows met at each)
   * - Regulator and stage-2 common-mode loops without a stability row
     - Moving the regulators' bandwidth for settling puts their own margin at risk, and no bench
       measured it or stage 2's common-mode loop.
     - margin
     - ota_loop opens each regulator loop at its sense pin (ota_core) and stage 2's common-mode loop
       at CMC.
     - rows regulator_phase_margin, regulator_phase_margin_stage2 and cmfb_phase_margin_stage2
   * - ``make modulator`` timing out
     - Run as a new user would, the target ran into the bench's 45-minute bound.
     - margin
     - The bound comes from the measured run plus a third, and the target says first how long it
       takes.
     - bench ``modulator`` at tt, which ``make modulator`` runs (the target itself was not timed
       again after the change; the bench's hand run at tt took 72 minutes). The target now prints
       the cycles done as each segment ends, with the minutes so far.
   * - Extracted core doubles the whole-circuit run
     - Magic returns one device per finger. With both OTAs and stage1_network extracted, the whole
       circuit goes from about 1,030 to about 1,970 device evaluations per iteration, and a corner
       from 72 to 85 minutes to about twice that, past CI's limit.
     - blocks CI
     - The project signs off on its own extraction: Magic's netlist with parallel fingers merged back
       into one device with ng (``scripts/merge_fingers.py``, ``make extract``), which signoff matches
       against the schematic and compares with Magic's capacitance.
     - the 64-cycle comparison and the block benches on both netlists (README, Layout);
       ``tests/test_merge_fingers.py``; CI's time
   * - Trim units below the kit's smallest MIM
     - The 1.14 um units (1.2996 um2) break rule MIM.f (1.3 um2), so the array cannot pass DRC.
     - blocks layout
     - Units of 1.145 um, with CiB's units set so that mid-code matches CiA with the B side's wiring.
     - DRC of stage1_network; rows trim_bit_ratio and trim_mid_code on the extraction
   * - One 8,192-cycle record sets the trim's bits from shaped noise
     - With the same start and tone phase the shaped noise at the image bin is the same at every
       code, so one record left the in-phase reading 2 to 3 LSB off and the search landed 3 to 4 LSB
       low every time.
     - blocks image_trimmed
     - Each reading averages eight 8,192-cycle records whose tone phases are spread over half a turn.
     - ``tests/test_trim.py`` (within about 1 LSB over -0.6% to +0.6%)
   * - A latch has no small-signal point for its noise
     - A .noise run of the StrongARM with the strobe high read 1.1 V at the outputs and 8.8 mV at the
       input pair's drains, because the latch sits at no stable operating point and the pair is in
       triode at DC.
     - blocks sndr
     - The model bench takes the comparator's noise from one input device with its tail as in the
       integration phase, over 1 MHz to 1 GHz (292 uV at tt), and says it is an estimate.
     - model bench, ``noise`` deck
   * - The model's agreement measured against the ideal loop
     - Comparing the transistors with the ideal loop hides any block error that the model should
       have carried.
     - blocks model_agreement
     - The modulator bench runs the model bench's block simulations at its own corner beside the
       whole circuit and compares the transistors with the model on those parameters.
     - row model_agreement in CI
   * - Trim reading's sign unstated
     - A record starting on a B cycle, or x taken 0.56 ns early, reverses the sign, and the
       search ends at an end stop.
     - margin
     - savquad datasheet, Trim, names both.
     - model runs (Loop model, Trim)
   * - Logic and switches set the whole circuit's time
     - 1,032 MOS at every Newton iteration, 220 in the kit-cell sequencer and 304 in the clock
       generator; CI took 180 minutes on a docs-only change, past the 120 a landing allows.
     - blocks CI
     - In the whole-circuit benches the sequencer and seven of the eight stage-2 delay cells run as
       XSPICE digital models with the kit's Liberty delays, with ``set xtrtol=15`` and KLU, and each
       segment takes over the flip-flops' states. The sequencer's power comes from its kit cells on
       the run's own P1 and COMP. The model, settle, ota_loop and comparator benches were cut to
       their essential work. The clock generator's inner logic as events was tried and dropped,
       because its bridges doubled the time points. The bootstrapped switches stay as they are.
     - 64-cycle and segment comparisons, the block benches before and after (README, run time);
       CI's minutes
