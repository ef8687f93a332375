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
   * - offset sigma, 30 samples (column_slice)
     - 15 mV
     - 7.30 mV
     - 8.58 mV
     - 7.85 mV
     - 9.40 mV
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
     - 2.448
     - 2.450
   * - largest trim step (delay_line)
     - 15 %
     - in CI
     - in CI
     - 11.63 %
     - 11.78 %
   * - smallest trim step (delay_line)
     - 0.1 %
     - in CI
     - in CI
     - 3.36 %
     - 3.35 %

The delay rows come from the delay deck that runs every code in one transient with 1.6 ns pulses, run again at the two passives crossings after the deck was fixed (failure log, Delay deck pulse shorter than the slowest code); the other rows come from the first run of the target, whose circuits and decks the fix did not change.

No block stopped working or missed a row at a crossing, so no crossing row was added and none stands in the pending list. The offset's samples at the crossings have a mean of about +12 mV (ranges of -8 to +18 mV at ss and cold up to +6 to +37 mV with wcs passives), which is the systematic offset of the drawn input pair written in the failure log. The trim bench itself was not run at the crossings, because its search runs at 1.20 V and 27 C and its reads at the five corners.

Commands, as the target runs them::

    signoff sim signoff/peripherytrim.toml writes --corner ss --at temp=0 --samples 0
    signoff sim signoff/peripherytrim.toml offset --corner ss --at temp=0 --samples 30
    signoff sim signoff/peripherytrim.toml writes --corner ff --at vdd=1.08 --samples 0
    signoff sim signoff/peripherytrim.toml offset --corner ff --at vdd=1.08 --samples 30
    signoff sim crossings/passives.toml writes --corner ss_bcs --samples 0
    signoff sim crossings/passives.toml offset --corner ss_bcs --samples 30
    signoff sim crossings/passives.toml writes --corner ff_wcs --samples 0
    signoff sim crossings/passives.toml offset --corner ff_wcs --samples 30
    signoff sim crossings/passives.toml snm delay --corner ss_bcs --samples 0
    signoff sim crossings/passives.toml snm delay --corner ff_wcs --samples 0
