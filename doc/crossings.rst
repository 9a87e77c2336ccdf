Crossings
=========

The sign-off runs each row at its own corners. The crossings below are the other corners that the
specification's ranges allow (0.9 to 1.32 V, -40 to 105 C, fast timing from 1.08 V). Each runs the
block's shortest bench once, outside CI, with ``make crossings`` or the target named. A case that
fails is mended and kept as a row of the project's own, or listed in ``signoff/pending``.

Slow and cold at 0.9 V is the ss corner of the sign-off itself, and fast and hot at 0.9 V on fs is
its fs corner, so neither has a target here.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Case
     - Target
     - Figure
     - Run
   * - write trip, sf, 0.9 V, 105 C, 200 samples
     - ``crossing-write``
     - 263 mV, mean - 3 sigma (limit 100 mV)
     - ``build/crossings/write``, final cells
   * - standby with the clock stopped high, ff, 1.32 V, 105 C
     - ``crossing-leak-clkhigh``
     - 14.7 nA a bit (limit 30 nA)
     - ``build/crossings/leak_clkhigh``, final cells, extracted column
   * - ff, 0.9 V, 105 C, slow timing
     - ``crossing-ff-0v9``
     - not run yet
     -
   * - fast timing at ff, 1.32 V
     - ``crossing-ff-fast``
     - not run yet
     -
   * - fast timing at ss, sf and fs, 1.08 V, -40 and 105 C
     - ``crossing-ss-fast``, ``crossing-sf-fast``, ``crossing-fs-fast``
     - not run yet
     -
   * - func with fast timing at ss, 1.08 V
     - ``func-ss-fast``
     - not run yet
     -
   * - slow timing at ss, 1.08 V, 105 C, 12 and 10 ns cycles
     - ``crossing-ss-slow``
     - not run yet
     -
   * - read-yield slice at sf and fs, 0.9 V, slow timing, 50 samples
     - ``crossing-yield``
     - not run yet
     -

The rows not run yet keep the crossings open in ``signoff/pending``.
