Crossings
=========

CI judges every row at the four corners tt, ss_hot, ss_cold and ff_cold. The specification's
ranges also allow process, supply, temperature and passives to meet in other ways, so we run each
block's short benches once at four more crossings, outside CI. They are set up in
``signoff/crossings/crossings.toml``, which includes the project's configuration and adds these
corners:

=============== ======= ========== ======= =========================================
Corner          MOS     Supply (V) Temp    Resistors, capacitors, HBTs
=============== ======= ========== ======= =========================================
ss_cold_1v32    ss      1.32       -40 C   wcs
ff_hot_1v08     ff      1.08       85 C    bcs
ss_hot_bcs      ss      1.08       85 C    bcs
ff_cold_wcs     ff      1.32       -40 C   wcs
=============== ======= ========== ======= =========================================

Both supplies (VDDA and VDDD) move together, as at CI's corners. ``make crossings`` runs the
benches ota_ac, ota_loop, comparator, bootstrap, clocks, trim_match, settle_loop and startup, each
as::

    signoff sim signoff/crossings/crossings.toml BENCH \
        --corner ss_cold_1v32,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs --samples 0

and keeps the output in ``build/crossings/BENCH.log``. Mismatch samples are left out there.
settle_loop is the whole-loop settling bench (benches/settle.sp), which CI's configuration has
given up for the first integrator's own bench. That bench times its controls from the digital
supply as the process corner sets it, which a crossing at another supply does not hold. The
figures below come from one such run of the schematic with estimated wire loads, made after the
bias replica's regulator was narrowed and the trim bench moved to charge steps, with four
whole-circuit runs side by side, and their settling figures with the whole-loop bench under its
earlier name, settle. The first such run, before those two changes, missed three rows
(see Misses).

Results
-------

================================= ============ ============ ============ ============ ===========
Row (figure)                      ss_cold_1v32 ff_hot_1v08  ss_hot_bcs   ff_cold_wcs  Limit
================================= ============ ============ ============ ============ ===========
ota_gain (dB)                     69.2         62.2         62.4         69.9         >= 55
ota_cm_error (mV)                 3.3          2.0          1.6          1.3          <= 20
loop_phase_margin (deg)           85.4         82.3         84.3         85.2         >= 60
loop_phase_margin_p1 (deg)        67.0         60.7         62.9         66.8         >= 60
loop_phase_margin_stage2 (deg)    75.5         72.7         73.9         75.7         >= 60
cmfb_phase_margin (deg)           95.3         99.2         97.7         96.2         >= 45
cmfb_phase_margin_stage2 (deg)    89.2         93.7         92.4         90.4         >= 45
regulator_phase_margin (deg)      55.1         60.2         59.0         54.9         >= 45
regulator_phase_margin_stage2     57.4         64.0         62.4         57.4         >= 45
comparator_delay (ns)             0.622        0.441        0.792        0.331        <= 1.5
comparator_holds                  1            1            1            1            1
switch_resistance (ohm)           58.9         93.1         114.2        54.4         <= 150
clock_order                       1            1            1            1            1
stage2_select_delay (ns)          3.36         4.14         5.80         2.58         >= 2
select_overlap (ns)               0            0            0            0            0
even_odd_skew (ps)                0.018        0.013        0.005        0.005        <= 3
settling (ns)                     **10.47**    7.03         8.51         6.83         <= 9
startup (cycles)                  54           42           48           47           <= 64
trim_bit_ratio (%)                0.016        0.0074       0.038        0.013        <= 5
trim_mid_code (%)                 0.054        0.066        0.066        0.054        -0.2 to 0.2
================================= ============ ============ ============ ============ ===========

The trim bench ran only at the temperature and supply pairs that the project's crossing rows set
(-40 C with 1.32 V, 85 C with 1.08 V), at each crossing's process and passives. Each crossing's own
pair is among them, and the table gives that run. The trim rows proper are judged at tt with 20
mismatch samples in CI.

Misses
------

The first run found three misses. Two are mended, and each crossing where a row once failed is now
a row of its own in CI (ota_cm_error_ff_hot, trim_bit_ratio_ss_cold_high and trim_bit_ratio_ff_hot).

- ota_cm_error at ff_hot_1v08 read 93.1 mV: CMC settled at 0.26 V and the output common mode at
  0.457 V. The bias replica that sets VBN had its regulator at the OTA's width but a tenth of its
  current, so the replica's sink copy left saturation there. With the regulator a tenth as wide it
  reads 2.0 mV (Design failures, "Bias replica's regulator ten times too wide").
- trim_bit_ratio read 1024.9% at ss_cold_1v32 and 12.5% at ff_hot_1v08. The bench was at fault:
  its AC operating point left the bootstrapped selects half off, and at 1 kHz the off trim
  switches leaked. The bench now reads charge steps through selects that are switched on as in
  the network (Design failures, "Trim bench read through half-open selects").
- settling at ss_cold_1v32 reads 10.47 ns (10.56 ns before the replica change), in cycle 66's
  integration phase after a 0.21 V step, the same slow tail as at ss_cold in CI. It is still
  missed. The settling row is pending at ss_hot and ss_cold with three recorded attempts on the
  OTA (Settling at the slow corners, Attempts), and this crossing stays listed with it.
