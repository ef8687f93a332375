Read-fail model
===============

The model (``model/readfail.py``) predicts, for every trim code at one corner, the bitline split at
sense enable, the read access time and the read-fail probability. Its parameters come from block
simulations made by the model bench at the same corner, with the extracted column slice and delay
line, and its access time is compared with one transistor read of the critical path.

Conditions
----------

A corner has a process, a supply and a temperature. The production search runs on the corner's
process at 1.20 V and 27 C, so the block simulations are made at two conditions: the corner itself
and the search condition. At the typical corner the two are the same run.

Fitted parameters
-----------------

=================  =========================================================================
Parameter          Block simulation
=================  =========================================================================
Icell              read current of one bitcell (operating point, both bitlines at VDDM, the
                   wordline at VDD, the cell holding a 0)
F, S               delay line from WLEN to SAE at codes 15, 13, 10, 5, 4 and 0, into the SAE
                   load of eight slices with their extracted wire, straight line against 1/u
t_clock            CLK to WLEN, from the read-path deck
t_wordline         WLEN to the selected wordline, from the read-path deck
slope, t_lost      the split at SAE of a read of a 1 at code 13 and a read of a 0 at code 4 in the
                   read-path deck, a straight line against D(n) - t_wordline
Cbit               Icell over slope
t_sense(s)         SAE to Q of the same two reads, against their splits
mu                 offset of the sense amplifier on nominal devices, bisection of the offset bench
sigma_measured     offset sigma of five mismatch samples of the same bisection (seeds 1 to 5)
sigma_noise        input-referred noise of the amplifier's input pair and tail from .noise, integrated
                   to 5 GHz (an estimate: ngspice has no periodic noise analysis)
=================  =========================================================================

The read-path deck holds the control block, the row decoder, the delay line, one real column slice
with its data_io and the 17 cells of the two columns read, and stands in for the other seven slices
with gate loads of their sizes and their extracted wire. Its two cells and its output latch start in
a set state, so no write is needed. The fitted Cbit is an effective capacitance: it includes how far
the amplifier inputs lag the bitline through the read mux, and t_lost includes the
wordline's rise and the closing of the mux ahead of SAE.

Equations
---------

Code n switches on u(n) = 22 - n starving units (7 at code 15, 22 at code 0). The delay from WLEN
to SAE is

    D(n) = F + S / u(n)

The split at SAE grows at Icell/Cbit from the moment the wordline has risen and the input has
followed the bitline,

    s(n) = (Icell / Cbit) (D(n) - t_wordline - t_lost)

where t_lost is the development time lost to the wordline's rise and the mux. The access time
from CLK to Q is

    t(n) = t_clock + D(n) + t_sense(s(n))

with t_sense(s) = a - b ln(s / 1 V), a and b from two reads at different splits.

The amplifier offset is Gaussian with mean mu and sigma

    sigma = sqrt(max(sigma_measured, 15 mV)^2 + sigma_noise^2)

A checkerboard reads both values through each amplifier, so an amplifier fails at code n with
probability

    p(n) = Q((s(n) - mu) / sigma) + Q((s(n) + mu) / sigma)

where Q is the upper tail of the unit normal. A word has eight amplifiers,

    P_word(n) = 1 - (1 - p(n))^8

Every word is read through the same eight amplifiers, so the macro fails when any of them does and
P_macro(n) = P_word(n). The figure covers amplifier offset only. The spread of cell current between
the 32 cells that each amplifier reads is not in the model. The search reads every cell, so a weak
cell shows in the search at the production test condition, but the fail figure at the other
corners does not include it.

Production code and fail figure
-------------------------------

A nominal part (offset mu on each amplifier) passes the search at every code whose search-condition
split exceeds |mu|. Its last passing code is n_last, and its production code is n_last + GUARD. The
figure fail_log10 is log10 P_word at that code, at the corner's own supply and temperature.

Guard
-----

For a part whose search ended at n_last, each amplifier's offset o passed every code down to n_last
and at least one amplifier failed at n_last - 1 (none for n_last = 0). At the corner the random part
of the offset stays and the systematic part moves by mu_corner - mu_search. With per-amplifier
integrals over o,

    A = P(|o| < s_search(n_last))
    B = P(|o| < s_search(n_last - 1))        (0 for n_last = 0)
    E = P(|o| < s_search(n_last) and |o + mu_corner - mu_search| + z sigma_noise > s_corner(n_last + G))

where z = 7.03 (one read in 1e12 for an amplifier counted as passing), the fail probability of such a part at
n_last + G is bounded by

    P_fail(n_last, G) <= 8 E A^7 / (A^8 - B^8)

1 - A and 1 - B are taken from the Gaussian tails with erfc, and A^8 - B^8 is formed from their
logarithms, so that neither rounds to 0. A last passing code that the search reaches with a
probability below what a double holds is left out. The model's guard at a corner is the smallest G
for which P_fail < 1e-6 for every n_last with n_last + G <= 15, and the bench fails when no G up
to 15 qualifies. The largest bound at the package's guard is printed as guarded_fail_log10 (-300
when every bound is 0 on the offset grid). The floor guard at a corner is the smallest G with s_corner(G) >= 100 mV. The
model bench prints both and guard_margin_codes, GUARD minus the larger of them.

Comparison with the transistors
-------------------------------

The model bench reads the critical path once at the corner at the nominal part's production code,
a 1 and then a 0 from cells set at the start with Q set to 0 first, and prints

    access_error_pct = 100 (t_model - t_transistor) / t_transistor

of the worse of the two reads, with the transistor split beside it.
