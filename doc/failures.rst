Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

No operating point for the whole circuit
   Every bench that holds both integrators (sign, settle, startup, modulator) failed its operating
   point: gmin stepping and source stepping both gave up. The switched-capacitor nodes and the CMFB
   control nodes have no DC path, and the cross-coupled NOR generator and the latches are bistable.
   These benches now skip the operating point (``uic``) and ramp both supplies from 0 V over 10 ns,
   which is also how the macro powers up.

Integrators idle for the first cycles after a ramp
   The sign bench first read its one-cycle steps in cycle 6 and found summing-node differences as
   large as the outputs. The OTAs were still unbiased: the bias lines drive several picofarads of
   gate with microamps, so the mirror needs a few hundred nanoseconds after the ramp.

Whole-circuit run far slower than the plan's estimate
   A 16-cycle run at tt took 200 s, so 608 cycles would take about 2 hours. An SG13G2 MOS evaluation
   costs about 8 us here (200 kit inverters: 3 ms per iteration), not the 1.6 us the plan assumed,
   and the circuit has about 1,050 MOS. The modulator bench now runs with ``reltol=1e-3``, which
   halved the iterations and moved the stage outputs by at most 0.64 mV over the first cycles.
   The run still needs about 80 to 120 minutes per corner, so the bench is bounded at 45 minutes
   and its rows stay open.

Comparator decided +1 mV wrongly after an opposite decision
   The latch nodes drove a NAND set-reset latch directly, and the NAND inputs loaded the two nodes
   differently depending on the state held. Each latch node now drives a kit inverter into a NOR
   set-reset latch, so both nodes see the same load whatever the last decision was.

Bootstrap cascode over-stressed at ff_cold
   The first sizing of the discharge cascode (1 um / 1 um) let its drain reach 1.55 V during
   switching at ff_cold. At 2 um / 0.5 um it stays at 1.33 V.

Clock generator bench without an operating point at ss_cold
   The generator and sequencer bench failed gmin and source stepping at ss_cold. VDDD now ramps from
   0 V and the sequencer's reset clears the flip-flops.

Sequencer netlist missing kit cells
   signoff includes a netlist cell as it is and does not collect the kit cells it instantiates, so
   the first clock bench stopped on an unknown sg13g2_xnor2_1. The generated netlist now carries
   copies of the kit subcircuits it uses.

Loop overload at start-up
   The first whole-modulator runs locked up: both stages went to the rails within 20 cycles of the
   supply ramp and DOUT stuck at one level. A fourth-order loop does not recover from overload by
   itself, and the OTAs were still unbiased when the clock started. The clock generator now takes
   RST_N and turns every capacitor select on while it is low, which joins each OTA's outputs and
   summing nodes through its four capacitors and clears every differential state. The benches
   hold reset until the bias lines have settled (cycle 20 to 32).

Regulated cascodes slow to recover in P2
   After the reset was in, stage 1 still integrated about four times the planned step in its first
   P2 and went on ramping through the phase. The P2 kick on the summing nodes (about 270 mV
   differential) drives a fold node up, and the cascode regulator pulls the cascode gate to 0 V.
   With 5 uA of pull-up the gate needed most of the phase to come back, and the OTA had no gain
   meanwhile. The regulator loads are now five units wide (25 uA in stage 1); the gate returns
   within about 6 ns and the one-cycle steps match G1 (x - y) to within a few millivolts.

Sequencer in RTL lost its toggles in the whole circuit
   As a fallback for run time, the modulator bench ran the sequencer's RTL in Icarus through
   d_cosim. On its own the bridged sequencer toggled SEL and the polarity bits correctly, but in the
   whole circuit they stayed low while Y still followed the decisions, so no capacitor was ever
   swapped and the loop ran away. A toggle that is clocked twice stays where it was: ngspice backs up
   and repeats rejected time steps around the clock edges, and the co-simulated Icarus cannot take an
   edge back. The bench runs the sequencer's kit-cell netlist again.

Sequencer as XSPICE gates slowed the whole circuit down
   To cut the 220 MOS of the kit-cell sequencer, its synthesised netlist was written as ngspice's
   own XSPICE gates and flip-flops (d_dff, d_and and so on) with the kit cells' delays simulated at
   the corner, behind kit inverters at every port. The loop ran as with the kit cells (decisions
   equal and stage outputs within 4 mV for the first 26 active cycles at tt), but the run took
   longer. In a 16-cycle run at tt the time points rose from 2,816 to 6,843 and the Newton
   iterations from 13,281 to 26,800. The cause, found later, is that ngspice drops the truncation
   tolerance to 1 for every XSPICE device. With ``set xtrtol=15`` the whole-circuit benches now run
   the sequencer as events, 21% faster than on its kit cells.

RC stage-2 select delay stopped the whole-circuit run
   To save the 64 MOS of the eight sg13g2_dlygate4sd3 cells that hold stage 2 on its old
   capacitor, the delay was built as an rhigh resistor into a 100 fF MIM capacitor, squared up by
   two inverters. The clocks bench met every row with it (3.1 ns after the strobe at ff_cold,
   7.1 ns at ss_cold), and a 64-cycle run was 15% faster. But the whole-circuit runs stopped on
   'timestep too small' at tt, ss_hot and ff_cold, each time 2 to 4 ns into a cycle while the slow
   ramp ran into the first inverter, with Newton iterating 1,414 times on the last time point. An ideal 30 kohm
   resistor in place of rhigh failed the same way, and neither gear integration nor damped
   trapezoidal integration (xmu 0.3 and 0.4) cured it reliably. The delay cells are back; they met
   64 cycles at ff_cold where the RC delay had failed.

Whole-circuit run stopped on 'timestep too small'
   With trapezoidal steps at reltol=1e-3 the 608-cycle runs stopped at ss_cold in cycle 55 and at
   ss_hot in cycle 147, with Newton failing on every step down to 1e-21 s ("trouble with node vcm").
   The last accepted step was 0.29 ns long and held a whole edge of stage 2's capacitor select
   (B2X from 1.10 V to 0.10 V). gmin=1e-10 did not help, and looser tolerances (chgtol=1e-13,
   abstol=1e-10, vntol=1e-5) failed sooner, in cycle 46. A charge tolerance below a kit gate's
   charge (chgtol=1e-15) kept the steps short at every edge but doubled the time points (346
   against 177 a cycle in 64 cycles at tt). Estimated wire loads (20 to 50 fF) on the clock
   generator's select and phase lines, which the top level lacked, did not end the stops either.
   The cause is in the next entry.

Slow tail in the first integrator's P2
   With the settling window ending at the early phase, the settle bench still found 10.3 ns at tt
   against 9 ns, all in the integration phase (cycle 66, a 0.21 V step), while the swap in P1 took
   6.2 ns. The output still moved by about 1 mV between 2 ns and 1 ns before P2E fell. The P2 kick
   steers the whole tail into one fold node, which cuts that side's cascode off, and its regulator
   pulls the cascode gate to 0 V. Only the regulator's 25 uA load brings the gate back, which took
   7 ns, and the loop, whose crossover was 126 MHz rather than the planned 208 MHz, then had too
   little time left. The OTA core now runs at 1.5 times its first currents (0.45 mA tail in
   stage 1) and the regulator loads at twice theirs (50 uA in stage 1). The loaded loop now
   crosses at 180 MHz (tt), each regulator loop at 625 MHz with 58 deg of margin, and the settle
   bench gives 6.4, 8.3, 8.0 and 6.0 ns at tt, ss_hot, ss_cold and ff_cold (``signoff sim
   signoff/savquad.toml settle --corner tt,ss_cold`` and ``--corner ss_hot,ff_cold``). The bench
   times the cycles with the largest steps. Some smaller steps still take longer at the slow
   corners: 9.5 ns at ss_hot (cycle 43, 0.17 V) and 10.3 ns at ss_cold (cycle 48, 0.20 V), where
   the gate still spends 5 ns near 0 V and the summing-node common mode drifts through the end of
   the phase. The regulator current also lifts the fold nodes (0.35 V at ss_cold), which leaves
   the NMOS cascodes little headroom when an output swings low.

No AC operating point for ota_loop at ff_cold
   Once the cascode regulators had been widened, the AC operating point of the ota_loop bench at
   ff_cold failed gmin and source stepping, so no phase margin had a figure there. With the clocks
   stopped, each CMC node rests on picoamperes of switch leakage across its 1 Gohm hold, and the
   output common mode moves about 1000 times as much as CMC. Newton found no solution from zero, and
   the run passed or failed with the fourth digit of the hold's target. The bench then started CMC
   and the outputs (.nodeset) from their clocked averages.

   That held only by chance. With the widened VCMI branch the AC operating point at ff_cold failed
   again, and hand runs of that operating point alone showed why: with CMC alone started from its
   clocked value it converged when the targets had seven digits and failed with the six that the
   bench passes on, and a bounded (tanh) hold failed as well. The clocked run's own operating point
   is the AC runs' circuit (its clocks stand still at time zero) with every hold at VCM's source
   value, and it converges at every corner. The AC runs now hold the output common modes there, with
   no nodesets. At tt this moved the loop's crossover from 180.33 to 180.32 MHz and its phase by
   0.01 degree (``signoff sim signoff/savquad.toml ota_loop --corner ff_cold,tt,ss_hot,ss_cold``),
   and every phase margin now has a figure at every corner.

Selects held on through reset lost their boost
   The startup bench at ss_cold, run with VCMI, the bias lines and the gate of stage 1's first
   output-side select saved, showed stage 1 drifting to 73 mV differential during reset. Reset
   turned every select on from power-up, so the bootstrapped output-side selects never had a charge
   phase. Their gates sat at about 0.6 V against outputs near 0.2 V, and the joined outputs drifted
   apart. Reset now joins each OTA through capacitor A in P1 and through capacitor B in P2, so every
   select is off for one phase each cycle and recharges its boost capacitor. In the same run after
   the change, stage 1 stayed within 0.01 mV of zero from the end of the supply ramp to the release.

VCMI pulled up by the summing nodes at start-up
   In the same ss_cold run, the OTA output common modes overshot to 0.92 V (stage 1) and 0.98 V
   (stage 2) while the bias lines were still settling after reset. The summing nodes followed them
   through the integrating capacitors, and Cs1 and Cs2 carried their charge into VCMI every cycle.
   The VCMI branch could sink only its 10 uA, so VCMI rose from 0.12 V to 0.47 V and took about 70
   cycles to come back, with every summing node behind it. The branch now runs at 40 uA, which held
   VCMI below 0.32 V and brought it back within about 35 cycles. The startup bench had also taken
   the mean of its last ten cycles as the settled value while VCMI was still falling, so its 84
   cycles at ss_cold read low. It now refuses a tail that still moves by more than 5 mV.

Comparator mismatch samples voided by the decision-time measure
   With mismatch, half of the 20 samples have more than 1 mV of offset and decide the measured
   cycle wrongly, so the decision-time measure finds no edge and the whole run was voided, offset
   search included. The bench lists that measure in may_fail, and the decision time keeps its
   meaning at the nominal corners.

Startup bench released the loop before the bias had settled
   The startup bench released RST_N at 250 ns, in cycle 11, while VBN1 was still rising (it settles
   in cycle 28 at ss_cold). The loop then ran on OTAs whose output common modes were still
   overshooting, and with the VCMI fix in, stage 2's common mode was still kicked by 31 mV at the
   end of P1 of cycle 73 at ss_hot and ss_cold, after a large capacitor swap, which gave 74 cycles
   at both corners. The bench now holds reset until cycle 32, as the modulator bench does, so RST_N
   must stay low for 32 cycles after the supply ramp. The count still starts at the ramp.

Trapezoidal ringing on the clock generator's nodes
   A look at the last points before one of these stops showed the cause. The internal nodes of the
   stage-2 select path alternated in sign from one step to the next (sel2_b at +-2 uV while idle,
   the last delay cell's output at +-30 mV after an edge that a single 0.2 ns step had carried
   whole). A gate node's own time constant is tens of picoseconds, far shorter than the step, and
   the trapezoidal rule leaves such modes undamped, so the ringing runs on into the next edge until
   Newton fails. The estimated wire loads on the select lines did not stop it: CI's run at tt
   stopped in cycle 232, 4.7 ns into the cycle, at the stage-2 select edge. Gear integration damps
   these modes and ran 608 cycles at tt before, but at 1.4 times the time, which CI cannot hold.

Iteration limit and damped trapezoidal steps did not end the stops
   The stop at tt is deterministic: a 608-cycle run with every node saved from 5.400 us stopped at
   5.42982 us again, in cycle 232. Its last two accepted steps were 200 ps each, between steps of
   500 ps, and together carried the whole stage-2 select edge: the last delay cell's inner node
   went from 1.2 V to -0.10 V and sel2 to 1.229 V, above the rail, while a2_on and the gates behind
   it were still halfway. From there Newton failed at every shorter step. A kit gate node holds less
   charge than chgtol (10 fC), so the truncation-error check does not keep the step short across
   its edge. Two settings were run over the full record. Raising the Newton limit per point
   (itl4=100) stopped at exactly the same time at tt. Damped trapezoidal steps (xmu=0.4) passed
   cycle 232 at tt but stopped at ss_cold in cycle 325 (7.60483 us, node vrefp). A 0.1 ns largest
   step would have held those edges, but the steps saved at tt show it adds about 80% time points
   (204 on 253 over the last 30 ns), so its runs were stopped unfinished.

   Short steps around the edge did not help either. With breakpoints every 0.5 ns from 2 to 7.5 ns
   into each cycle (three PULSE sources on resistors of their own, outside the circuit), which
   restart the steps short and at first order there, the run at ss_cold took 261 time points a
   cycle and still stopped in cycle 251, 7.1 ns into it (node vrefp). Gear at reltol=1e-3 with
   trtol=15 stopped at ss_cold in cycle 147. Gear at reltol=1e-3 ran all 608 cycles at tt (-9.42
   dBFS, 0.30 dB from the model, 2.17 mW) in 98.6 minutes, with 373 time points and 4.10
   iterations per point a cycle. Every method and step control met the same kind of stop, each
   within a few nanoseconds after stage 2's select edge and always after exactly 1,313 iterations
   on the last point. So the cause looks like a point where Newton cannot converge at all, rather
   than an integration error. It is not found yet.

A shunt on every node moved the stop to another corner
   With a 10 Gohm shunt from every node to ground (rshunt=1e10, trapezoidal steps at reltol=1e-3),
   the bench ran all 608 cycles at tt (-9.41 dBFS, 0.30 dB from the model, 2.18 mW), ss_cold
   (-9.22 dBFS, 0.10 dB, 1.93 mW) and ff_cold (-9.52 dBFS, 0.40 dB, 2.45 mW), but ss_hot, which
   had run through without the shunt, stopped in cycle 435 (10.1758 us, node vrefp). Each setting
   that was tried moved the stops from one corner and cycle to another, so no setting can be shown
   to end them.

Trim bench read through half-open selects
   The trim bench read each capacitor from a 1 kHz AC run through the network's own switches. Its
   operating point failed at every corner and fell back to a transient one, which left the
   bootstrapped output-side selects with their gates where leakage put them (0.98 V against a 0.55 V
   source at ss, -40 C, 1.32 V). The selects were then hundreds of kilohms, and the reading fell
   with frequency (4412 fF at 1 kHz, 102 fF at 500 kHz). CiA read 847 fF at ss_cold instead of
   about 5500 fF, so the row had passed there by luck, and the bits read far from binary at two
   crossings. At 1 kHz an off trim switch at ff, 85 C, 1.08 V also leaked enough to carry part of
   its bit. The bench now switches each select on from its charge phase as the network does, steps
   the outputs by 0.1 V and integrates the charge into the summing nodes over 20 ns, less the 20 ns
   before the step, so steady leakage drops out. In ``signoff sim`` runs of trim_match at CI's
   corners and the four crossings (--samples 0) it read CiA as 5497 fF at ss_cold and kept every bit
   within 0.04% of binary.

Bias replica's regulator ten times too wide
   At ff, 85 C, 1.08 V the OTA's output common mode sat 93 mV below VCM. The replica that sets VBN
   copies the OTA's regulated cascode, but its regulator device had the OTA's width while its load
   carries a tenth of the OTA's current (5.1 uA against 51 uA). The replica's regulated node
   therefore sat 86 mV below the OTA's fold node at tt and 102 mV below it there, where the sink
   copy fell out of saturation and VBN came out about 90 mV high. The regulator is now a tenth as
   wide (4.5 um), which holds the replica within 15 mV of the fold node. In ``signoff sim`` runs of
   ota_ac at CI's corners and the crossings the error fell from 93.1 to 2.0 mV there and from 9.0
   to 1.2 mV at tt, and ota_gain moved by 0.4 dB at most. ota_loop, settle and startup at tt and
   ss_cold moved by under 0.3 degree, 0.05 ns and one cycle.

Whole-circuit run in segments
   Since no setting ends the stops, the modulator bench now runs the 608 cycles in ten segments of
   64 cycles (the last of 32). Each segment after the first starts from every node's voltage at the
   end of the one before (as .ic lines, with the operating point solved on them), with the supplies
   and reset at their final levels, the clock in the same phase and the tone's phase carried over.
   A segment that stops is run again with its largest step at 0.4, 0.3 and then 0.2 ns. In a
   64-cycle run at tt, a restart after cycle 36 kept all 28 following decisions of the same run in
   one piece, with stage 1 within 0.24 mV and stage 2 within 0.91 mV at every cycle end. In hand
   runs of the bench at all four corners (eight runs side by side), ss_hot needed one rerun
   (cycles 384 to 447) and ss_cold two (cycles 192 to 255 and 256 to 319), each passing with a
   0.4 ns step, and every corner ran through. Over the full record at tt the segmented run gave
   -9.4125 dBFS and agree_db 0.2957, 0.010 dB from a tighter run in one piece (reltol=1e-4 with the
   shunt above, 680 time points a cycle: -9.4223 dBFS, agree_db 0.3055).

   Each rerun cost a whole segment, seven to eight minutes at the slow corners, and CI's run on the
   drawn core had three of them (two at ss_hot, one at ss_cold). A segment that stops now keeps
   its cycles up to the last cycle boundary before the stop. Only a recovery segment of four cycles
   from there takes the shorter step, and the run then goes on in normal segments. The supply
   charge is integrated from the raw file, which ngspice writes up to the stop, instead of by
   ``meas``, which needs the whole segment.

Comparator offset from its own drain wiring
   The first drawn comparator decided the bench's 1 mV input wrongly at tt. The wiring around the
   input pair's crossings put 0.135 fF more on DRAINP than on DRAINN, a built-in offset of 1.6 mV.
   The two input nets now cross below the tail, away from the drains, the second strip's gate
   contacts moved off the drain lines, and OUTP and OUTN take mirrored paths. The extraction left
   0.019 fF between the drain nodes and an offset of 0.012 mV.

Trim bit read 27% off its weight on the first drawn network
   On the first extraction bit 0 read 3.10 fF against a 2.43 fF unit, and mid-code 0.24% off CiA.
   Bit 0 coupled to the next bit's TopMetal1 strip and to CiB's bottom-plate exit line. VSSA
   shields between the bits and exit lines moved clear of the trim brought the worst bit to
   2.3% and mid-code to 0.085%. The wiring still adds to the B side, so CiB's units are 3.5 fF
   smaller in all than 16 LSBs below CiA, which puts the schematic's mid-code at -0.073%.

Settling tail from unequal loads on the drawn network
   The second extraction of stage1_network settled in 11.06 ns at tt, against 6.91 ns on its
   schematic. Its channel put up to 20% more wiring load on one side of a differential pair of
   tracks than on the other, and the difference left a 0.3 mV tail. The P and N tracks are now
   mirrored with the same neighbours, with VSSA shields around the summing nodes, VCMI and the
   outputs, and the extraction settles in 7.97 ns at tt.

No AC operating point for ota_loop with the OTAs extracted
   With the OTAs extracted, Newton's iteration, gmin stepping and source stepping all failed on the
   AC operating point of ota_loop, and ngspice's default pseudo-transient (10 us in 100 ns steps)
   stopped on 'timestep too small'. The CMC holds (1 Gohm) and the 1 Tohm shunts make the DC problem
   stiff, and the extracted junctions move its leakage by picoamps. A pseudo-transient of 1 ms in
   50 ns steps alone reaches the equilibrium. On the schematic at tt it gave the same CMC voltages
   and outputs as Newton's iteration within 0.02 mV. Steps of 1 us were not enough: at ss_hot they
   left stage 1's outputs 115 mV apart and the loop dead at the operating point. ngspice's reset
   restores the default, so the bench sets it again before each AC run.

Whole circuit with Magic's extraction
   Magic writes one device per finger. In a 64-cycle run at tt with the first drawn core, the
   per-finger netlist took 11.44 min against 5.34 min for the same extraction with the fingers
   merged back, side by side, at 199 and 198 time points a cycle and 4.53 iterations a point. The
   two runs made the same decisions up to cycle 59 and parted at cycle 60. The project's own
   extraction (``scripts/merge_fingers.py``) merges the fingers of each device, and the whole
   circuit runs on it.

Truncation tolerance of 30 stopped every ten cycles
   With trtol=30 on the trapezoidal steps (the default is 7) a 24-cycle run had taken 40% less
   time, so a whole run at tt was tried. It stopped five times in its first 84 cycles (during
   reset, then in cycles 41, 56, 68 and 80), each stop costing a recovery segment at a shorter
   step, and took 14.5 minutes to cycle 84 where the bench's setting took 10.4 minutes for 64
   cycles beside it. It was stopped there. trtol=15 stops less often and is the bench's setting
   now.

Comparator noise from a .noise run at the latch's operating point
   The model bench first read the comparator's input-referred noise from a .noise run of the whole
   StrongARM with the strobe high. It gave 1.1 V at the outputs and 8.8 mV at the input pair's
   drains, because a latch has no stable small-signal point and at DC the pair sits in triode. The
   bench now takes one input device with its tail as in the integration phase, into a 5 kohm load,
   and integrates its input-referred noise over 1 MHz to 1 GHz, which gives 292 uV at tt.

CI past the 120 minutes of a landing
   A change to the documents alone did not land: its CI ran past 120 minutes. Here, on a clean clone
   with an empty HOME, the same CI took 180 minutes. The whole-circuit runs took 137.7 to 140.2
   minutes a corner against 88.0 to 94.5 on eb32245 with the same figures to the last digit, and
   start-up, the sign runs and ss_cold's whole circuit ran out of their time. The cause was the
   work: about 1,030 MOS evaluated at every Newton iteration in every whole-circuit run, with the
   block benches beside them, on a machine that ran them about 1.5 times slower. The sequencer and
   seven stage-2 delay cells, pure logic, now run as XSPICE digital models in the whole-circuit
   benches, with KLU, and the lead-in is 64 cycles.

Options lost at ngspice's reset
   The sign bench set reltol=1e-3 in its control block and then called reset before each run.
   reset restores the deck's options, so both runs went at the header's gear and reltol=1e-4,
   about 400 time points a cycle. The bench now sets its options after each reset.

Event states lost at the segment handover
   The first whole run at tt with the sequencer as events read -8.687 dBFS, agree_db 0.4286 and
   stage 2 swinging to 1.37 VREF, against -9.3332 dBFS and 0.49 VREF on transistors. Every later
   segment starts from the last one's node voltages through .ic, which sets no XSPICE state, so
   each segment's flip-flops began at zero and the capacitor sequence broke at every handover
   (stage 1 jumped to 0.394 V in cycle 64). The event sequencer now takes each flip-flop's starting
   state as a parameter, the decision register is bridged to a node where the run can read it, and
   each later segment starts from the states at the handover.

Flow bench timed out on a slower machine
   The landing CI of 1fd9241 ran for 117 minutes and failed on one row only: the flow bench had
   not ended after its 15 minutes. Its bound came from a run with little beside it (about 4.5
   minutes on two threads), but in CI it runs beside the whole-circuit runs, where it took 14.2
   minutes here on 68c547a, and longer on the landing machine. This machine's own pace also
   varies: a later CI here ran the whole-circuit segments at 0.57 of the pace of the run on
   68c547a, with 9% fewer Newton iterations. The flow's bound is now 45 minutes, the settle
   bench's on Magic's netlists 90 and the whole circuit's 180.

Layouts built side by side clashed in the kit's temporary files
   CI builds the drawn blocks side by side. A first such build, in a copy of the tree, stopped in
   stage1_network.py, because the kit's PCell library writes its preprocessed modules under fixed
   names in the temporary folder and another layout script's KLayout had just removed one. Each
   PCell run now has a temporary folder of its own, and each cached PCell is written under its own
   name and then moved into place. The five GDS files came out with the same polygons and labels
   as a build one after another.
