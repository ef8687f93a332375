Corner crossings
================

The five corners of the specification pair slow devices with low supply and fast devices with high supply. Before the corners were taken as closed, each block's shortest bench was run once outside CI at the crossings the specification's ranges allow: slow and cold at low supply (ss, 1.08 V, 0 C), fast and hot at low supply (ff, 1.08 V, 100 C), and the passives against the transistors (ss devices with bcs passives at 1.08 V and 100 C, ff devices with wcs passives at 1.32 V and 100 C). The column slice and the delay line were simulated from their extracted layouts, every other block from its schematic. The snm and delay benches already run at both ends of supply and temperature at every corner in CI, so only the passives crossings were added for them.

The runs are the ``crossings`` target of the Makefile, with crossings/passives.toml holding the two passives corners. It is kept outside signoff/ so that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Limit
     - ss, 1.08 V, 0 C
     - ff, 1.08 V, 100 C
     - ss with bcs passives
     - ff with wcs passives
   * - writes, failures (control, row_decoder, data_io, flop, critical path)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trim, split at the production code 9 (whole read path on the critical path)
     - 100 mV
     - 114.8 mV
     - not run
     - not run
     - not run
   * - trim, access at the production code, split at codes 0 and 15, lost accesses at 3.0 ns
     - 4.0 ns, 150 mV at code 15, 0
     - 2.278 ns, 16.6 and 296.4 mV, 0
     - not run
     - not run
     - not run
   * - offset sigma, 30 samples (column_slice)
     - 15 mV
     - 8.78 mV
     - 10.80 mV
     - 9.62 mV
     - 11.61 mV
   * - read SNM (bitcell)
     - 150 mV
     - in CI
     - in CI
     - 228.0 mV
     - 213.1 mV
   * - trim range (delay_line)
     - 2.0
     - in CI
     - in CI
     - 2.583
     - 2.476
   * - largest trim step (delay_line)
     - 15 %
     - in CI
     - in CI
     - 12.11 %
     - 11.50 %
   * - smallest trim step (delay_line)
     - 0.1 %
     - in CI
     - in CI
     - 3.48 %
     - 3.47 %

Every row comes from one run of the target on commit 6fc277f (column slice and delay line extracted, guard 9). No block stopped working or missed a row at a crossing, so no crossing row was added and none stands in the pending list. The offset samples' means at the crossings are +0.8 to +2.8 mV, with single samples from -24 to +21 mV. The trim bench was run at the slow and cold crossing only, because the floor guard is set by the slow, low-supply and cold end (sf, 1.08 V, 0 C in CI): its search runs at 1.20 V and 27 C as in CI, and its reads at 1.08 V and 0 C; the split at code 9 there, 114.8 mV, keeps 102.9 mV after the 10.4 % that the trim bench's mismatch samples lost at typical, so the guard of 9 holds at this crossing too.

Commands, as the target runs them::

    signoff sim signoff/peripherytrim.toml writes --corner ss --at temp=0 --samples 0
    signoff sim signoff/peripherytrim.toml trim --corner ss --at temp=0 --samples 0
    signoff sim signoff/peripherytrim.toml offset --corner ss --at temp=0 --samples 30
    signoff sim signoff/peripherytrim.toml writes --corner ff --at vdd=1.08 --samples 0
    signoff sim signoff/peripherytrim.toml offset --corner ff --at vdd=1.08 --samples 30
    signoff sim crossings/passives.toml writes --corner ss_bcs --samples 0
    signoff sim crossings/passives.toml offset --corner ss_bcs --samples 30
    signoff sim crossings/passives.toml writes --corner ff_wcs --samples 0
    signoff sim crossings/passives.toml offset --corner ff_wcs --samples 30
    signoff sim crossings/passives.toml snm delay --corner ss_bcs --samples 0
    signoff sim crossings/passives.toml snm delay --corner ff_wcs --samples 0
