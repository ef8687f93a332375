Design review
=============

Findings of the plan's review, and of the review of the first landing, with where the project covers them. "Open" means the part that covers it is not built yet and stands in the pending list.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Checkerboard blind to decoder and bit-order faults
     - serious
     - address bench with data unique to each address, pairs of complements read back to back
     - address bench (function_tt, met at tt); planted fault predecoder_swap, pa1 and pb1 swapped at the row gates, fails function_tt
   * - Sense-amplifier inputs keep the last split
     - serious
     - the amplifier inputs have their own precharge and equaliser on PRE_N; the read mux is off in writes
     - cp bench reads opposite data back to back; trim bench prints residual_mv, the input differential when WLEN rises, over every read of the search and of the production reads
   * - Fixed part of the delay line against range and split window
     - serious
     - both edges starved, last starved stage drives SAE
     - delay bench prints fixed_ps; trim bench prints split_code0_mv and split_code15_mv at every corner
   * - Trim search has no reject outcome
     - serious
     - reject when code 15 fails or the last passing code plus the guard exceeds 15
     - trim bench prints reject, with unit tests of both reject cases; the SystemVerilog search and its bench are open
   * - Nominal search never fails, so the row is judged at the guard
     - serious
     - guard of 12 in the search package, an estimate until the model exists
     - trim bench at every corner (access and split rows); the guard from the model is open
   * - Offset budget and offset bench
     - serious
     - input pair of two 2/0.25 fingers a side, latch NMOS 2/0.25; the search fails unless its ends decide opposite
     - offset bench, 30 samples; tests of the unbracketed search
   * - Critical path blind to bitline errors
     - serious
     - the cp bench prints the split error too, held to 5 % by the project's own row
     - cp bench (critical_path_split); planted fault critical_path_drain_loads fails it
   * - CI time of the full macro
     - serious
     - macro decks at a 3 ns period, 100 ps step cap, reltol 1e-3, few saved nodes
     - CPU times in the README
   * - Production code measured at the wrong condition
     - minor
     - the search runs at 1.20 V and 27 C at the corner's process, the production code is read at the corner
     - trim bench at every corner, with a unit test in which a read leaves Q unchanged and fails
   * - Writes at the corners tested only at code 15, the longest write pulse
     - serious
     - the macro and address benches run at the lowest production code, code 0 plus the guard read from the search package
     - macro bench at every corner
   * - The trim window is dead: code 0 gives 190 to 242 mV of split
     - serious
     - the units discharge the delay line's node directly and SAE comes from it through one NOR2, so code 0 gives about 33 mV at tt; the guard of 9 comes from the trim bench's splits at the five corners
     - trim bench, which prints the split at every code of the search and at codes 0 and 15 at every corner; own rows split_code0 (at most 100 mV at tt) and split_code15 (at least 150 mV at every corner)
   * - The critical path under-loads SAE, RSEL and PRE_N
     - serious
     - the seven slices without a data path are real column_slice instances on the critical path's bitlines, so every control line carries the slice's own gates
     - cp bench split error (own row critical_path_split, 5 %); planted fault critical_path_drain_loads
   * - Isolation follows SAE in the macro but not in the offset bench
     - serious
     - the mux gate is closed by a 32 um pull-up on RSEL_EN and leads SAE; the offset bench drives the mux gate that many ps before SAE and says so in its title line
     - cp bench isolation_to_sae_ps (own row isolation_lead, at least 0 ps at tt); offset bench
   * - Read energy 2.53 pJ, with the delay line on after it has fired
     - serious
     - the units stop at DONE, the precharge devices are sized for the 24 fF bitline, and WLEN ends two gates after DONE; still over the limit, see the failure log
     - macro bench read_energy row and the energy bench's table by block (own row energy_blocks, 1.8 pJ), both unmet and pending
   * - Stage budget two to three times over
     - minor
     - the cp bench prints the stage times; CLK to WLEN and SAE to Q stay over their budgets
     - cp bench, stage table in the README
   * - Gating reads ahead of the starved stage stops every write
     - serious
     - the units run on every access and reads are gated only in the SAE driver; DONE ends every cycle
     - writes bench, two writes and a read with CE held high (own row writes_back_to_back); macro bench
   * - An SAE driver inside the delay line can pull the range below 2:1
     - serious
     - the SAE driver is one NOR2 at a fanout near 2 on the starved node; the delay bench drives the gates of eight slices
     - delay bench range row (2.40 to 2.47 in the last fresh-clone run) and fixed_ps
   * - The isolation edge had no source in the revised block table
     - serious
     - RSEL_EN is the delay line's starved node, and the control block's column-select gate closes the selected mux from it
     - cp bench isolation_to_sae_ps (own row isolation_lead)
   * - The macro bench's CPU time against a 2-core CI
     - moderate
     - the delay and offset decks cap their steps at 10 ps, the delay deck runs every code in one transient and the offset search takes 11 steps; the trim and cp decks run at reltol 3e-4, the trim bench reuses its search at tt, and the macro and address decks run the trapezoidal rule at reltol 1e-3, and the sign-off runs six simulations at a time: 146.4 and 178.3 CPU-minutes in the last two fresh-clone runs, see the failure log under CPU time over the budget
     - CPU time of every bench in the README
