Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``; do not edit it by hand.

The macro's shortest benches were run once at crossings of the specification's ranges that the four
sign-off corners do not hold, with ``signoff sim crossings/crossings.toml``. Each line gives a row's
worst figure at that crossing and the status that signoff printed. A crossing whose run left no table
is listed as failed, with the reason taken from its log.


.. list-table::
   :header-rows: 1
   :widths: 14 40 12 8 26

   * - Crossing
     - Row
     - Worst
     - Unit
     - Status
   * - ss_3v6_cold
     - every bench
     -
     -
     - failed: no table and no log
   * - ff_3v0_hot
     - every bench
     -
     -
     - failed: no table and no log
   * - ss_rc_low
     - every bench
     -
     -
     - failed: no table and no log
   * - ff_rc_high
     - every bench
     -
     -
     - failed: no table and no log
   * - sf_cold
     - every bench
     -
     -
     - failed: no table and no log
   * - sf_hot
     - every bench
     -
     -
     - failed: no table and no log
   * - fs_cold
     - every bench
     -
     -
     - failed: no table and no log
   * - fs_hot
     - every bench
     -
     -
     - failed: no table and no log
