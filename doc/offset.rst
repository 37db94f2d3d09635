OTA offset over 200 samples
===========================

The offset row is judged on 20 mismatch samples, which leaves the 3-sigma figure
uncertain by about a quarter. ``make offset200`` runs the same bench
(benches/ota_offset.sp, the OTA as a follower at vcm) on 200 samples at the typical
corner, on the schematic, through
``signoff sim signoff/vasil_count.toml ota_offset --corner typical --schematic --samples 200``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 200, fixed seeds
   * - Sample range
     - -5.44 to 5.82 mV
   * - Mean
     - 0.18 mV
   * - Sigma
     - 2.27 mV
   * - Mean +/- 3 sigma
     - -6.64 to 7.00 mV, against the specification's 13 mV

Run on the schematic of commit 579cdbf with the working changes of the drawn-core
stage (no change to the OTA's devices), 2026-12-24.
