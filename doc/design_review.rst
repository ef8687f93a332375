Design review
=============

Findings of the plan's review and of the reviews of the first and third landings, with where the project covers them.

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
     - trim bench prints reject, with unit tests of both reject cases; logic bench cases that fail at code 15 and above 15 minus the guard
   * - Nominal search never fails, so the row is judged at the guard
     - serious
     - the guard is the larger of the model's guard and the floor guard taken from the trim bench's measured splits
     - trim bench at every corner (access and split rows); model bench guard_margin_codes
   * - Offset budget and offset bench
     - serious
     - input pair of two 1.5/0.25 fingers a side, latch NMOS 1.5/0.25; the search fails unless its ends decide opposite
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
     - the units discharge the delay line's node directly and SAE comes from it through one NOR2; the guard comes from the trim bench's splits at the five corners
     - trim bench, which prints the split at every code of the search and at codes 0 and 15 at every corner; own rows split_code0 (at most 100 mV at tt) and split_code15 (at least 150 mV at every corner)
   * - The critical path under-loads SAE, RSEL and PRE_N
     - serious
     - the seven slices without a data path stand in as their bitline precharge, one sense amplifier seven times as wide with seven tails, gate loads of their sizes and their extracted wire, so every control line carries the slices' own gate charge (within 1 % on SAE, PRE_N and RSEL, 8 % on WSEL)
     - cp bench split error (own row critical_path_split, 5 %); planted fault critical_path_drain_loads
   * - Isolation follows SAE in the macro but not in the offset bench
     - serious
     - the mux gate is closed by a 16 um pull-up on RSEL_EN and leads SAE; the offset bench drives the mux gate ahead of SAE and says so in its title line
     - cp bench isolation_to_sae_ps (own row isolation_lead, at least 0 ps at tt); offset bench
   * - Read energy 2.53 pJ, with the delay line on after it has fired
     - serious
     - see the findings of the third landing below
     - macro bench read_energy row and the energy bench's table by block (own row energy_blocks, 1.8 pJ)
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
     - GUARD was set to 10; with the column slice and delay line redrawn, the floor guard measured is 9 (at sf, 115.3 mV at code 9 on the model bench and 124.7 mV on the trim bench, less up to 10.4 % over the trim bench's mismatch samples at typical, in the fresh-clone run of 0905494), and GUARD is 9
     - trim bench at five corners and five mismatch samples; model bench guard_margin_codes at every corner; trim bench at ss, 1.08 V, 0 C outside CI (corner crossings)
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

Review of the third landing
---------------------------

The landed macro, with the column slice and the delay line extracted, was simulated at typical and at
the corners' ends, with an energy deck that gives every driver a supply of its own, the search logic
was driven by an independent bench, and the revised plan was read after it. The findings and their
fixes:

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 1.08 V, code 15 and 14, the access after a long cycle was dropped at a 3.0 ns period, because DONE and the access register's reset were still high at the next clock edge
     - serious
     - the access register is reset by a pulse from DONE, which falls as soon as act is low, and the node is restored only then; SAE is held by a latch of its own until precharge starts
     - trim bench corner reads at 3.0 ns with back-to-back writes and reads of opposite data at code 15 at every corner (own row period_every_code)
   * - Every read discharged all 16 bitlines to 0 V
     - serious
     - none that holds: WLEN now falls from the end of the read, and the wordline about 395 ps after SAE at tt, but the bitlines fall at 2 to 3 mV/ps and still reach about 0 V; a faster decoder and end of cycle were tried and dropped, see the failure log under Read energy by block after the read was ended at the sense point
     - cp bench bitline_swing_mv and sae_to_wordline_off_ps; energy bench by block
   * - The starved node drove about 0.3 pF and cost 0.35 pJ a read, SAE another 0.29 pJ
     - serious
     - no capacitor on the node, a smaller amplifier and a 16 um SAE driver, units that stop at DONE
     - energy bench by block; delay bench range, steps and mismatch rows
   * - The failure log put 0.1 pJ of crowbar current on the slow SAE ramp, which eight extracted slices did not show
     - minor
     - the crowbar statement is withdrawn; the read energy section of the failure log keeps the measured shares
     - energy bench by block
   * - The energy bench read 0xFF after a power-up that left Q at 0xFF, so its Q drivers never rose
     - moderate
     - the bench reads the complement word first and measures the two reads after it
     - energy bench, unit test of the reads it measures
   * - The amplifier saw 135 mV of a 335 mV bitline split, because the mux gate was held near 0.4 V
     - serious
     - the mux gate is held near VSS by a 1 um device until isolation, and the window is centred with the current-source units
     - cp bench split error and isolation lead; trim bench splits at codes 0 and 15
   * - The logic bench never started a search from done, answered after a fixed latency and held start
     - serious
     - cases from done, random answer latencies, one-cycle start pulses, a stale answer across a reset and a start in the first cycle after reset; the reference states the start rule
     - logic bench, 215 cases; the planted fault done_ignores_start, a copy in which done ignores a new start, misses 129 of them
   * - Stale figures, and no statement of stability or start-up
     - minor
     - the documents take the last run's figures; the datasheet states that the macro holds no feedback amplifier and no self-biased block
     - datasheet, README
   * - A sense path of several gates would pull the range below 2:1
     - serious
     - one gate from the node to SAE, the holder beside it, and a near-constant unit current
     - delay bench range row at both ends of supply and temperature
   * - The first energy budget could not close from its loads
     - moderate
     - a budget built from the loads, the read precharge sized for reads with a write restore of its own, and the data registers clocked on writes only
     - energy bench by block, macro bench read_energy
   * - Code 15 at ss left no room in a 3.0 ns cycle
     - serious
     - the pulsed reset and the SAE holder; the cycle row holds every access at the 3.0 ns period
     - trim bench period_every_code at every corner
   * - The datasheet gave no setup or hold, and said D was sampled at CLK, which WCLK follows in a write
     - moderate
     - setup and hold of every input at tt, ss and sf in the datasheet
     - setup and hold sweep, ``make setup-hold``
