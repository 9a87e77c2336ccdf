Crossings
=========

The sign-off runs each row at its own corners. The crossings below are the other corners that the
specification's ranges allow (0.9 to 1.32 V, -40 to 105 C, fast timing from 1.08 V). Each runs the
block's shortest bench once, outside CI, with ``make crossings`` or the target named. A case that
fails is mended and kept as a row of the project's own, or listed in ``signoff/pending``.

Slow and cold at 0.9 V is the ss corner of the sign-off itself, and fast and hot at 0.9 V on fs is
its fs corner, so neither has a target here.

The runs were made on 2026-12-25 with ``signoff sim`` on the cells of commit e5e9ae0, and the
folders are under ``build/``. Commit 58758d4 widened the sense amplifier's output pull-ups to 0.5 um
and reworked the read-yield slice. Of the runs below only the fast-timing slice was run again on it;
the others stand on the 0.3 um pull-ups. The read-yield runs at 0.9 V used the old slice's charge
tolerance of 1e-16 (doc/failures.rst). The access and func
runs simulate the extracted critical column among the schematic columns. Every access run below
read every Q bit right, counted exactly one word-line and SAE pulse where one was due, and applied
the datasheet's hold and setup (0 failed bits, pulses and stimulus checks). Those access runs used
the pulse count before it was rounded (doc/failures.rst); a rounding slip can only add a failure,
so their passes stand.

.. list-table::
   :header-rows: 1
   :widths: 30 20 26 24

   * - Case
     - Target
     - Figure
     - Run
   * - ff, 0.9 V, 105 C, slow timing
     - ``crossing-ff-0v9``
     - access 2.61 ns (limit 10 ns)
     - ``build/crossings/ff_0v9``
   * - fast timing at ff, 1.32 V, -40 and 105 C
     - ``crossing-ff-fast``
     - access 1.08 and 1.21 ns (limit 4 ns)
     - ``build/crossings/ff_fast``
   * - fast timing at ss, 1.08 V, -40 and 105 C
     - ``crossing-ss-fast``
     - access 2.76 and 2.76 ns; word line to SAE 0.168 and 0.174 ns
     - ``build/crossings/ss_fast``
   * - fast timing at sf, 1.08 V, -40 and 105 C
     - ``crossing-sf-fast``
     - access 2.16 and 2.16 ns
     - ``build/crossings/sf_fast``
   * - fast timing at fs, 1.08 V, -40 and 105 C
     - ``crossing-fs-fast``
     - access 2.15 and 2.17 ns
     - ``build/crossings/fs_fast``
   * - slow timing at ss, 1.08 V, 105 C, 12 and 10 ns cycles
     - ``crossing-ss-slow``
     - access 2.90 and 2.90 ns
     - ``build/crossings/ss_slow``
   * - func with fast timing at ss, 1.08 V, 8 ns cycle
     - ``func-ss-fast``
     - 0 failed bits (Q, every stored node and every pulse), applied hold 0.075 ns and setup 1.981 ns
     - ``build/func_ss_fast``
   * - read-yield slice at sf and fs, 0.9 V, -40 and 105 C, slow timing, 25 samples each
     - ``crossing-yield``
     - mean - 3 sigma of the margin 213.5 and 222.4 mV at sf, 271.0 and 295.1 mV
       at fs (-40 and 105 C; limit 20 mV); every sample ran
     - ``build/crossings/yield``
   * - read-yield slice with fast timing at ss, sf and fs, 1.08 V, -40 and 105 C, 20 samples
       each, on the reworked slice and the 0.5 um sense pull-ups of commit 58758d4
     - ``yield-fast`` with ``YIELD_SAMPLES=20``, since replaced by ``yield-1v08``
     - mean - 3 sigma of the margin 27.2 and 44.8 mV at ss, 51.6 and 68.3 mV
       at sf, 73.7 and 99.4 mV at fs (-40 and 105 C); least single sample 49.5 mV (ss, -40 C).
       Missed the 60 mV target for fast timing at ss and at sf, -40 C, until the amplifier was sized
       for its offset
     - ``build/yield_fast``
   * - read-yield slice at ss, 1.08 V, -40 C, slow timing, 200 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 424.1 mV, split 452 to 699 mV, offset sigma 13.1 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/ss``
   * - read-yield slice at ss, 1.08 V, 105 C, slow timing, 200 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 413.5 mV, split 433 to 643 mV, offset sigma 13.3 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/ss``
   * - read-yield slice at ss, 1.08 V, -40 C, fast timing, 200 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 134.9 mV, split 170 to 366 mV, offset sigma 11.8 mV, least sample 137.9 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/ss``
   * - read-yield slice at ss, 1.08 V, 105 C, fast timing, 200 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 165.1 mV, split 190 to 360 mV, offset sigma 12.2 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/ss``
   * - read-yield slice at sf, 1.08 V, -40 C, fast timing, 50 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 178.6 mV, split 235 to 412 mV, offset sigma 12.1 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/skew``
   * - read-yield slice at sf, 1.08 V, 105 C, fast timing, 50 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 203.0 mV, split 246 to 392 mV, offset sigma 13.2 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/skew``
   * - read-yield slice at fs, 1.08 V, -40 C, fast timing, 50 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 209.8 mV, split 266 to 450 mV, offset sigma 11.8 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/skew``
   * - read-yield slice at fs, 1.08 V, 105 C, fast timing, 50 samples
     - ``yield-1v08``
     - mean - 3 sigma of the margin 237.3 mV, split 280 to 434 mV, offset sigma 13.0 mV (target 60 mV); every sample ran
     - ``build/yield_1v08/skew``
   * - write trip, sf, 0.9 V, 105 C, 200 samples
     - ``crossing-write``
     - 263 mV, mean - 3 sigma (limit 100 mV)
     - ``build/crossings/write``
   * - standby with the clock stopped high, ff, 1.32 V, 105 C
     - ``crossing-leak-clkhigh``
     - 14.7 nA a bit (limit 30 nA)
     - ``build/crossings/leak_clkhigh``

The ``yield-1v08`` rows above ran on commit 9789ce8 on 2026-12-26, with the amplifier sized for
read energy, the early tap on the chain's third stage and the address latches in rf_dec, and they
meet the 60 mV target in every case with either timing. The least figure is 134.9 mV at ss, -40 C
with fast timing. On commit 25e91a2, before the decoder was resized, the same target gave 90.7 and
111.9 mV at ss with fast timing, 398.0 and 386.4 mV with slow timing and 136.6 to 172.3 mV at sf and
fs, because the word line now rises sooner. The slice's offset sigma (11.8 to 13.3 mV) is a little
under that of the amplifier alone on sa_offset (14.8 mV), whose SAE edge is faster than the macro's. An earlier run of the same target on the offset
sizing of commit f79df5c (offset sigma 7.9 to 10.6 mV) gave 161.5 mV at ss, -40 C with fast timing
and 456.9 mV with slow timing, and at least 181.5 mV in every other case (doc/failures.rst,
"Sense-enable taps with the offset-sized amplifier").

On the amplifier before commit f79df5c the one case that missed was the read-yield slice with fast
timing at ss, 1.08 V, and at sf, 1.08 V, -40 C. At ss its split was 212 mV in the mean with a sigma
of 34 to 41 mV, and the latch's offset in the read direction 33 mV in the mean with a sigma of 33 mV
(20 samples at each temperature), so the mean less 3 sigma of the margin came to 27.2 mV at -40 C
and 44.8 mV at 105 C against the 60 mV target for each timing. No sample failed to read. The offset
was near three times the 12 mV budget of the sense amplifier. The first run of the same target, on
the old slice with its 1e-16 charge tolerance through whole cycles and the 0.3 um pull-ups, gave
-0.4 and 25.7 mV at ss, 25.0 and 51.8 mV at sf and 42.4 and 76.0 mV at fs. Its folder has since
been overwritten by the run above. The fast-timing slice is not behind a row of the specification,
whose read yield is stated with slow timing.
