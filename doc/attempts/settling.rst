Settling at the slow corners
============================

The settling row (0.1% of stage 1's output within 9 ns) is met at tt (7.01 ns) and ff_cold
(5.98 ns) but not at ss_hot (9.41 ns) or ss_cold (10.18 ns). These are the attempts on the OTA
so far. None of them is in the design, and the row stays pending.

What the slow cycle shows
-------------------------

We reran the settle bench's own deck at ss_cold with the fold nodes, cascode gates and common
modes saved. The slowest step is cycle 60's integration phase (+0.20 V). About 0.5 ns after P2
rises the summing nodes sit 0.29 V apart, the input pair steers nearly the whole tail into FOLDP,
and that side's NMOS cascode cuts off: FOLDP rises from 0.35 V to 0.44 V and its regulator pulls
GATEP from 0.83 V to 0.03 V within 2 ns. The gate stays below 0.3 V until 3.7 ns and is back at
0.84 V only 6 ns into the phase. The output and summing-node common modes are lifted by about
95 mV and drift back through the end of the phase, and a differential error of about 0.5 mV
decays with them. That tail sets the figure.

In the quiescent state each PMOS source carries about 219 uA and the tail 450 uA, so at full
steering the cascode current is 219 - 225 uA, below zero.

Attempts
--------

Figures marked "signoff" come from ``signoff sim signoff/savquad.toml BENCH --corner ...`` on a
working tree of commit 7ade836 with the change; "hand" marks a copy of signoff's generated settle
deck with more nodes saved, scored by benches/settle_post.py.

=== ========================================================== ============= ============
#   Change                                                     ss_cold (ns)  ss_hot (ns)
=== ========================================================== ============= ============
1   PMOS sources 30 to 40 fingers (300 uA, 1.33 times half the 9.59 (hand)    9.88
    tail), sinks 6 to 7 units (4 on VBN, 3 on CMC), both                     (signoff)
    cascodes 30 to 40 fingers so that the bias replica stays
    one to one
2   as 1, common-mode sense capacitors 10 um to 14 um square   9.51 (hand)    9.93 (hand)
3   as 1, input pair 15 to 24 fingers                          9.55          9.52
                                                               (signoff)     (signoff)
=== ========================================================== ============= ============

After attempt 1 the cascode gate no longer collapses: at worst it dips from 0.83 V to 0.66 V and
is back within 2 ns. What remains is a tail with a time constant of 1.1 to 1.4 ns that follows an
output common-mode drift (5.7 mV 3 ns after P2 rises, decaying with about 2 ns). Near the end of
the phase the differential error is 0.17 to 0.33 times the common-mode error, which points to the
low output, whose cascode then sits only about 70 mV above its fold node, close to triode.

Attempt 2 moved the common-mode loop's crossover from 48 to 74 MHz and cut the differential
crossover from 193 to 179 MHz. The drift decayed at the same rate, and the same cycles settled
0.08 to 0.13 ns later, so it was dropped. Stronger CMC refresh switches (2 um and 4 um instead of
1 um, checked on ota_ac alone) raised ota_cm_error at ss_hot to 22.7 and 36.8 mV, above its
20 mV.

Attempt 3 raised the loaded loop's crossover at ss_cold from 193 to 221 MHz. On it, with signoff:

================================ ===== ====== ======= =====================
Row                              tt    ss_hot ss_cold Limit
================================ ===== ====== ======= =====================
ota_gain (dB)                    66.4  62.1   63.0    >= 55
ota_cm_error (mV)                10.5  16.2   2.5     <= 20
loop_phase_margin (deg)          81.8  84.2   84.9    >= 60
loop_phase_margin_p1 (deg)       61.7  62.3   61.9    >= 60
regulator_phase_margin (deg)     60.2  61.7   58.1    >= 45
================================ ===== ====== ======= =====================

ota_gain was 69.4 dB at ff_cold. A 30-finger pair gave 233 MHz but a P1 margin of 58.7 degrees.
Settle was not run at tt or ff_cold on any changed netlist, and no whole-circuit run was made.
Attempt 1 draws 150 uA more from VDDA in the ota_ac bench at tt (1.284 against 1.133 mA), which
with stage 2 at half that makes about 0.27 mW more for the macro.

Next
----

- Find what drives the 2 ns common-mode drift in P2 (save CMC, the refresh capacitors' plates
  and VBN1 across a slow cycle).
- Give the low output more headroom by bringing the fold node down from 0.35 V at ss_cold.
- Raise the tail with the sources and sinks in proportion, for about 0.4 mW more.
