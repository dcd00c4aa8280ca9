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
