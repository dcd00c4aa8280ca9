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
benches ota_ac, ota_loop, comparator, bootstrap, clocks, trim_match, settle and startup, each as::

    signoff sim signoff/crossings/crossings.toml BENCH \
        --corner ss_cold_1v32,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs --samples 0

and keeps the output in ``build/crossings/BENCH.log``. Mismatch samples are left out there. The
figures below come from one such run of the schematic with estimated wire loads, on the commit
that added this page, with other simulations side by side; it took about 45 minutes.

Results
-------

================================= ============ ============ ============ ============ ===========
Row (figure)                      ss_cold_1v32 ff_hot_1v08  ss_hot_bcs   ff_cold_wcs  Limit
================================= ============ ============ ============ ============ ===========
ota_gain (dB)                     69.2         62.5         62.8         70.0         >= 55
ota_cm_error (mV)                 3.1          **93.1**     14.2         5.7          <= 20
loop_phase_margin (deg)           85.4         81.9         84.4         85.3         >= 60
loop_phase_margin_p1 (deg)        67.0         60.4         62.9         66.7         >= 60
loop_phase_margin_stage2 (deg)    75.5         72.4         73.9         75.8         >= 60
cmfb_phase_margin (deg)           95.4         101.4        98.0         96.3         >= 45
cmfb_phase_margin_stage2 (deg)    89.5         99.3         92.9         90.7         >= 45
regulator_phase_margin (deg)      55.1         60.7         59.0         54.9         >= 45
regulator_phase_margin_stage2     57.4         65.2         62.4         57.5         >= 45
comparator_delay (ns)             0.622        0.441        0.792        0.331        <= 1.5
comparator_holds                  1            1            1            1            1
switch_resistance (ohm)           58.9         93.1         114.2        54.4         <= 150
clock_order                       1            1            1            1            1
stage2_select_delay (ns)          3.36         4.14         5.80         2.58         >= 2
select_overlap (ns)               0            0            0            0            0
even_odd_skew (ps)                0.018        0.013        0.005        0.005        <= 3
settling (ns)                     **10.56**    7.28         8.40         6.64         <= 9
startup (cycles)                  54           48           49           47           <= 64
trim_bit_ratio (%)                **1024.9**   **12.5**     3.6          0.0005       <= 5
trim_mid_code (%)                 -0.084       0.083        0.074        0.054        -0.2 to 0.2
================================= ============ ============ ============ ============ ===========

The trim rows are judged at tt alone in CI, so their figures here are only printed.

Misses
------

Each miss is listed under crossings_check in the pending list until it is mended and kept as a
row.

- ota_cm_error at ff_hot_1v08: CMC settles at 0.26 V and the output common mode at 0.457 V, 93 mV
  below VCM. The CMC-driven half of the sinks is nearly off there, so the half on VBN alone takes
  more than the PMOS sources give. The bias replica that sets VBN does not track the OTA at fast
  and hot with the low supply.
- settling at ss_cold_1v32: 10.56 ns in cycle 66's integration phase (a 0.21 V step), the same
  slow tail as at ss_cold in CI.
- trim_bit_ratio at ss_cold_1v32 and ff_hot_1v08: the unit reads -1.0 fF at ss_cold_1v32 and the bits
  are not binary, while CiB at mid-code still lies within 0.09% of CiA. The bench measures each bit
  through the network's switches, so this is a failure of that measurement or of the trim
  switches at these crossings, not yet told apart.
