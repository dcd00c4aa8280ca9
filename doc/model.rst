Loop model
==========

The model is savquad's loop written as a charge-level difference equation, one line per clock
cycle, with the sequencer's capacitor swaps and polarity flips counted from a capacitor-A cycle
(Ideal loop). Every effect that makes the chip differ from the ideal loop enters through one named
block parameter. A parameter set describes one corner and one mismatch sample, and every figure
that the specification takes from the model (SNDR, image, ripple spur and the capacitor rows) is
computed from one such set.

Ideal loop
----------

Cycle n uses capacitor k = n mod 2 of each stage (A on even cycles, B on odd ones) with polarity
p(n) = +1, +1, -1, -1. Cycle 0 starts from the reset state on capacitor A. The chip's first cycle
after RST_N's release uses B (savquad datasheet, Trim), so the model's cycle 0 is the chip's
second cycle after release. A capacitor's state s is the output it gives when connected straight.
Signals are relative to VREF, so x = 0.35 is an input at 0.35 of full scale and y is the decision
(+1 or -1). In each cycle we do three things:

#. Swap. The OTA shows v = p(n) s[k], and stage 2 samples v1.
#. Integrate in P2. Stage 1 adds d1 = (Cs1/Ci1)(x - y) and stage 2 adds
   d2 = (Cs2/Ci2) v1 - (Cd2/Ci2) y. The new output is v' = v + d, and the capacitor keeps
   s[k] = p(n) v'.
#. Strobe. The crossed comparator reads -v2', and its decision is used two cycles later:
   y[n+2] = +1 when -v2' > 0.

With Cs1/Ci1 = 0.25, Cs2/Ci2 = 0.5 and Cd2/Ci2 = 0.25 this loop gives 78.99 dB SNDR on the
record of ``sndr_db`` below. ``Parameters.nominal()`` gives exactly these ratios and no error, so
its figures are the ideal loop's.

Block parameters
----------------

Each parameter is one term of the equations above. Voltages are divided by ``vref`` before they
enter, and N is a fresh standard normal draw every cycle. Ci is the integrating capacitor in use
in that cycle.

The model bench (benches/model.py) runs one deck for each group at signoff's corner and mismatch
sample, on the same netlists as every other bench, the drawn blocks extracted. trim_match and
ota_psrr are the block benches of the same names (ota_psrr with its AC run widened for the DC
gain and the crossover, because ota_ac's open loop rails under mismatch), and branches1, stage2,
offset and noise are its own, in benches/model/. It prints every parameter and then the model's figures.

.. list-table::
   :header-rows: 1
   :widths: 16 8 50 14

   * - Parameter
     - Unit
     - Term in the model
     - Measured by (model bench)
   * - ``cs1``
     - F
     - Stage 1 adds (cs1/Ci)(x - y). Input and DAC share this capacitor.
     - branches1 (one P1 and one P2 into held summing nodes)
   * - ``cia``
     - F
     - Ci of stage 1 on even cycles.
     - trim_match (charge from an output step)
   * - ``cib``
     - F
     - CiB(code) = cib + sum over the bits that are on of (trim_on[i] - trim_off[i]), which is
       Ci of stage 1 on odd cycles. cib is CiB with every trim bit off, parasitics included.
     - trim_match, with every bit off
   * - ``trim_on``
     - F
     - Five values, LSB first, each what its bit adds to CiB when on.
     - trim_match, one bit on at a time
   * - ``trim_off``
     - F
     - Five values, LSB first, each what its bit still adds when off (its switch and wiring).
     - trim_match (taken as zero: the bench reads each bit as its on-off difference)
   * - ``cs2``
     - F
     - Stage 2 adds (cs2/Ci2) v1.
     - stage2 (one P1 and one P2 into held summing nodes)
   * - ``cd2``
     - F
     - Stage 2 adds -(cd2/Ci2) y.
     - stage2 (high against low decision)
   * - ``ci2a``, ``ci2b``
     - F
     - Ci of stage 2 on even and odd cycles.
     - stage2 (charge from an output step)
   * - ``gain1_db``, ``gain2_db``
     - dB
     - At each swap the OTA shows p(n) s[k] (1 - λ), with λ = (Csum/Ci)/(1 + A) and
       A = 10^(gain/20). Csum is every capacitor switched onto the summing node in P2 (cs1 for
       stage 1, cs2 + cd2 for stage 2).
     - ota_psrr's circuit at each stage's bias lines, whose input holds null the sample's offset at DC (1 kHz reading)
   * - ``settle1``, ``settle2``
     - 1
     - v' = v + (1 - settle) d, the part of the step still missing at the end of P2.
     - estimate from the gain run's unity-gain frequency, exp(-2 pi f_u beta t) over 10.5 ns; slewing is left out
   * - ``ktc1_v``, ``ktc2_v``
     - V rms
     - Stage 1 adds (cs1/Ci)(ktc1_v/vref) N and stage 2 adds (cs2/Ci2)(ktc2_v/vref) N, the
       sampled noise referred to each stage's own input.
     - .noise estimate in noise: an on switch into its capacitor, each side, P1 and P2
   * - ``jitter_s``
     - s rms
     - The input is taken as x + x' jitter_s N, where x' is its slope at the sampling edge.
     - .noise estimate in noise: one P1E driver at its threshold over the slope of a kit edge
   * - ``psrr_db``
     - dB
     - A supply ripple r(t) appears at each OTA's input as r 10^(-psrr/20), read at the end of P2,
       and each stage adds -(Csum/Ci) times it. Only ``ripple_spur_dbfs`` applies a ripple.
     - ota_psrr at 10.75 MHz
   * - ``comparator_offset``, ``comparator_noise``
     - V, V rms
     - y[n+2] = +1 when -v2' + (offset + noise N)/vref > 0.
     - offset by bisection on one decision in offset; noise is a .noise estimate of one input device over 1 MHz to 1 GHz in noise
   * - ``vref``
     - V
     - VREFP - VREFN, the full scale that every voltage above is divided by.
     - fixed at 0.6 V (VREFP 0.85 V, VREFN 0.25 V)
   * - ``trim_code``
     - code
     - TRIM[4:0] for every figure except the image rows, which set their own code.
     - set by each figure

A sampling or DAC capacitor carries the sign of its branch as simulated. It is positive when the
branch adds to the step with the sign in the equations above, and negative when the simulated
branch does the opposite, for example when a DAC's reference lines are swapped. A reversed
``cd2`` takes SNDR from 79 dB to about -32 dB, so such a slip shows in the sndr row. The
integrating capacitors must be positive.

The nominal set has no gain or PSRR error, but the parameters refuse infinity, so ``nominal()``
uses 300 dB for both, which leaves no trace in double precision. A parameter that is missing,
not a number, infinite, or outside its range (a trim list that is not five long, a code outside
0 to 31, a residue of 1 or more, a negative rms) raises an error when the set is made.

Every random term has its own stream from a fixed seed. The comparator draws from the run's seed
and kT/C and jitter from streams derived from it, so switching one term on leaves the draws of
the others alone.

As an example, the noise budget's 4kT(1+1)/Cs1 at 85 C is ktc1_v = 178 uV for Cs1 = 1.25 pF.
It takes SNDR from 78.99 to 75.91 dB, as the budget's 78.7 dB says it should, and ten times as
much gives 58.71 dB.

Figures
-------

Each figure is a function of one parameter set in ``model/figures.py``. The run times are on
this machine with other jobs running.

.. list-table::
   :header-rows: 1
   :widths: 22 56 10 12

   * - Figure
     - Record
     - Nominal
     - Run time
   * - ``sndr_db``
     - 65,536 cycles, 0.35 FS tone 92 bins (60 kHz) above fs/4, Hann window, SNDR in 200 kHz
       around fs/4.
     - 78.99 dB
     - 0.2 s
   * - ``image_dbc(code)``
     - Eight records of 8,192 cycles, 0.35 FS tone 12 bins above fs/4, Blackman window. The image
       12 bins below against the tone, power summed over the records.
     - -92.4 dBc
     - 0.3 s
   * - ``image_untrimmed_dbc``
     - ``image_dbc`` at mid-code (16), the code a chip leaves the factory with.
     - -92.4 dBc
     - 0.2 s
   * - ``image_trimmed_dbc``
     - ``image_dbc`` at the code that the trim search finds.
     - -91.7 dBc
     - 1.1 s
   * - ``ripple_spur_dbfs``
     - 54,784 cycles (10.75 MHz falls in one bin), 10 mVpp ripple at 10.75 MHz, the 0.35 FS tone
       kept on 77 bins above fs/4, Hann window.
     - -113.6 dBFS
     - 0.2 s
   * - ``cap_mismatch_pct``
     - CiB at mid-code against CiA, in percent.
     - 0
     - none
   * - ``trim_half_range_pct``
     - Half of CiB(31) - CiB(0) against CiA, in percent.
     - 0.667
     - none

The tone stays on in the ripple record to keep the loop out of its idle patterns. With
``psrr_db`` at 40 dB the 5 mV peak ripple gives 50 uV at the input, and the spur reads -81.6 dBFS.

Trim
----

CiA/CiB mismatch scales every other transfer into stage 1, so it multiplies x - y and mirrors the
tone about fs/4. The loop suppresses it, but not enough. A 0.5% difference leaves an image of
-80.4 dBc, and the trim's 5 bits (LSB 2.15 fF, 0.043% of Ci1) take it out.

``trim.search`` sets the bits from the MSB down. For each bit it turns the bit on and reads the
image's in-phase part against the tone in x - y. A positive reading means CiB is larger than CiA
(a +0.5% difference reads about +2.5e-3 at mid-code), so the bit stays on only while the reading
is negative.

The reference must be the tone in x - y, which is the DOUT tone turned by 90 degrees. The image
that the mismatch makes lies 90 degrees from the DOUT tone itself, so its in-phase part against
that tone is noise, and a search on it ends 12 to 15 LSB from the right code. The model's tests
keep that search and check that it misses.

One 8,192-cycle record leaves the reading about two LSB off, because the shaped noise at the
image bin is the same at every code for the same start and tone phase. Each reading therefore
averages eight records whose tone phases are spread over half a turn, and a search takes about a
second.

.. list-table::
   :header-rows: 1

   * - CiB against CiA
     - Exact code
     - Code found
     - Image before trim
     - Image after trim
   * - +0.5%
     - 4.37
     - 4
     - -80.4 dBc
     - -92.1 dBc
   * - -0.5%
     - 27.63
     - 27
     - -80.3 dBc
     - -92.2 dBc

These come from nominal blocks with the mismatch put into ``cib``, not from the block benches.
The model's tests require at most 4 LSB from the exact code and an image under -85 dBc after
trim, because one LSB alone leaves an image below the record's floor.

The record's first cycle and the instant of x both set the reading's sign. Each record of
``trim.bins`` starts on cycle 0, a capacitor-A cycle, and takes x at the loop's sampling instant.
The image and tone bins (2,036 and 2,060) sum to half the record, so every cycle that the start
moves turns the reading by pi, and a record that starts on a B cycle reads the opposite sign. The
table and the figures below come from runs of the model of commit 6d1aea5 with nominal blocks at
65 dB gains and CiB at code 16 off CiA by the fraction shown. Each moved only the record's first
cycle (the loop still starting from reset on cycle 0) or the instant at which the reading takes x;
the loop and its input stayed as ``trim.search`` runs them. The images are ``image_dbc`` at the
code found.

.. list-table::
   :header-rows: 1

   * - CiB against CiA
     - Image at code 16
     - Record from cycle 0 (A)
     - Record from cycle 1 (B)
     - Record from cycle 2 (A)
   * - +0.1%
     - -93.1 dBc
     - code 14, -93.5 dBc
     - code 31, -77.4 dBc
     - code 13
   * - -0.1%
     - -90.7 dBc
     - code 19, -93.8 dBc
     - code 0, -76.3 dBc
     - code 17
   * - +0.3%
     - -85.0 dBc
     - code 9, -93.3 dBc
     - code 31, -75.2 dBc
     - code 8

The reference, the tone of x - y, is small beside the tone of x, so an x taken early turns it.
At +0.3% and code 16 the reading is +1.41e-3 with x at the sampling instant, +5.29e-3 with x
0.4 ns earlier and +1.39e-1 at 0.54 ns earlier. At 0.56 ns earlier it is -5.26e-2, and at 0.6
and 1.0 ns earlier -1.41e-2 and -1.70e-3: between 0.54 and 0.56 ns the tone of x - y passes
through zero and the reading reverses. At -0.1% it reverses between the same two instants. Taken
later, at 2, 5, 11.68, 15, 20 and 23.36 ns after the sampling instant, the reading at +0.3% stays
positive (+3.0e-4 down to +2.3e-5). The search on an x taken 5.84, 11.68 and 17.52 ns late finds
the same code as on x at the sampling instant at +0.1%, -0.1%, +0.3%, -0.3% and +0.5% (14, 19,
9, 23 and 5); 23 ns late it finds 10 in place of 9 at +0.3% and the same code in the other four.
