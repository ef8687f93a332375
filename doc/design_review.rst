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
     - the seven slices without a data path stand in as their bitline precharge, one sense amplifier seven times as wide with seven tails, gate loads of their sizes and their extracted wire, so every control line carries the slices' own gate charge (within 1 % on SAE, PRE_N and RSEL, 8 % on WSEL)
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

Review of the trim search and the read-fail model
-------------------------------------------------

Before the search logic and the model were written, their documents (the trim search reference and
the read-fail model) were read against the specification and the plan by a reviewer who had no part
in them, working each case by hand and the model's numbers in Python. The findings and their fixes:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``request`` stayed high from one code to the next, so a ``result_valid`` held two cycles, or left over from an abandoned test, was taken as the answer for an untested code; a tester holding it as a level walked every part to code 0
     - serious
     - four-phase handshake: ``request`` falls after the sampled answer and rises again only once ``result_valid`` is low
     - logic bench cases with ``result_valid`` held for two cycles and with a stale ``result_valid`` at start; the bench checks that ``code`` never changes while ``request`` is high
   * - A fail at code 15 gives a last pass of 16, which wraps to 0 in four bits and would ship the part at code GUARD
     - moderate
     - reject is the OR of a fail at code 15 and a sum above 15, and ``code`` is forced to 15
     - logic bench case that fails at 15
   * - A second search started from the done state kept the last production code
     - minor
     - every start loads code 15 and clears done and reject
     - logic bench runs its cases back to back without reset
   * - ``start`` held high restarted the search after one cycle of done
     - minor
     - a search starts on the rising edge of ``start``
     - logic bench holds ``start`` until done
   * - GUARD above 15 wraps the five-bit sum; the model's guard rule is met vacuously at 16
     - minor
     - the package fails elaboration for GUARD above 15, and the model bench fails when no guard up to 15 qualifies
     - model tests; Yosys and Icarus elaborate the package in the logic and flow benches
   * - The floor guard of 9 left 0.7 mV over 100 mV at ff once the trim bench's own mismatch loss at tt (9.2 %) is applied
     - moderate
     - GUARD is 10
     - trim bench at five corners and five mismatch samples; model bench guard_margin_codes at every corner
   * - 1 - (1 - p)^8 and A^8 - B^8 round to exactly 0, giving log10 of 0 and 0/0 in the guard
     - moderate
     - tails from erfc and an asymptotic series, P_word from expm1 and log1p, A^8 - B^8 from the tails' logarithms
     - model tests: a Gaussian tail at a known split, a tail below a double, no 0/0 at any last passing code
   * - P_macro = P_word leaves out the weakest of the 32 cells each amplifier reads
     - moderate
     - none in the model; the figure is named an amplifier-offset figure, and the search itself reads every cell at the production test condition
     - stated in the model's reference and the datasheet
   * - fail_log10 is not the quantity the guard is designed on
     - minor
     - the model bench prints the guarded bound at the package's guard as guarded_fail_log10 beside fail_log10
     - model bench at every corner
   * - The noise allowance z = 4.75 accepts one failed read in a million on an amplifier counted as passing
     - minor
     - z = 7.03, one read in 1e12
     - model bench
   * - The package named no run for GUARD
     - minor
     - the package names the run and the measurement of each source
     - rtl/trim_search_pkg.sv
