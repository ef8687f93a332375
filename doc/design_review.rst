Design review
=============

Findings of the plan's review and where the project covers them. "Open" means the part that covers it is not built yet and stands in the pending list.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Checkerboard blind to decoder and bit-order faults
     - serious
     - address bench with data unique to each address, pairs of complements read back to back
     - address bench (function_tt, met at tt); planted predecoder fault open
   * - Sense-amplifier inputs keep the last split
     - serious
     - the amplifier inputs have their own precharge and equaliser on PRE_N; the read mux is off in writes
     - cp bench reads opposite data back to back; residual differential of the trim bench open
   * - Fixed part of the delay line against range and split window
     - serious
     - both edges starved, last starved stage drives SAE
     - delay bench prints fixed_ps (59.7 ps at tt); splits at codes 0 and 15 open with the trim bench
   * - Trim search has no reject outcome
     - serious
     - reject when code 15 fails or the last passing code plus the guard exceeds 15
     - open, with the SystemVerilog search and the trim bench
   * - Nominal search never fails, so the row is judged at the guard
     - serious
     - guard of 12 in the search package, from the 100 mV floor
     - open, with the trim bench
   * - Offset budget and offset bench
     - serious
     - input pair of two 2/0.25 fingers a side, latch NMOS 2/0.25; the search fails unless its ends decide opposite
     - offset bench, 30 samples (9.83 mV sigma); tests of the unbracketed search
   * - Critical path blind to bitline errors
     - serious
     - the cp bench prints the split error too, held to 5 % by the project's own row
     - cp bench (5.96 %, unmet); planted drain-load fault open
   * - CI time of the full macro
     - serious
     - macro decks at a 3 ns period, 100 ps step cap, reltol 1e-3, few saved nodes
     - CPU times in the README
   * - Production code measured at the wrong condition
     - minor
     - the search runs at 1.20 V and 27 C, reads at the corner
     - open, with the trim bench
   * - Writes at the corners tested only at code 15, the longest write pulse
     - serious
     - the macro and address benches run at the lowest production code, code 0 plus the guard read from the search package
     - macro bench at every corner
