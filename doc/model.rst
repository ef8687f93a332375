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
Icell              read current of one bitcell with both bitlines at VDDM and the wordline at VDD
slope, t_lag       the sense-amplifier input differential of a column of 16 cells read through
                   the column slice, straight line against time after the wordline's far end
Cbit               Icell over slope
F, S               delay line from WLEN to SAE at codes 15, 10, 5 and 0, into eight slices' SAE load
t_clock            control block, CLK to WLEN
t_wordline         row decoder, WLEN to the far end of the selected wordline
t_sense(s)         column slice and data_io, SAE to Q against the split s at SAE
mu                 offset of the sense amplifier on nominal devices
sigma_measured     offset sigma over the model bench's mismatch samples
sigma_noise        input-referred noise of the input pair from .noise (an estimate)
=================  =========================================================================

Equations
---------

Code n switches on u(n) = 22 - n starving units (7 at code 15, 22 at code 0). The delay from WLEN
to SAE is

    D(n) = F + S / u(n)

The split at SAE grows at Icell/Cbit from the moment the wordline has risen and the input has
followed the bitline,

    s(n) = (Icell / Cbit) (D(n) - t_wordline - t_lag)

and the access time from CLK to Q is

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
P_macro(n) = P_word(n). The spread of cell current between cells is not in the model.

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

where z = 4.75 (a one-sided 1e-6 tail of the noise), the fail probability of such a part at
n_last + G is bounded by

    P_fail(n_last, G) <= 8 E A^7 / (A^8 - B^8)

The model's guard at a corner is the smallest G for which P_fail < 1e-6 for every n_last with
n_last + G <= 15. The floor guard at a corner is the smallest G with s_corner(G) >= 100 mV. The
model bench prints both and guard_margin_codes, GUARD minus the larger of them.

Comparison with the transistors
-------------------------------

The model bench reads the critical path once at the corner at the nominal part's production code
(a write of each value and a read of each, Q set to the opposite value first) and prints

    access_error_pct = 100 (t_model - t_transistor) / t_transistor

of the worse of the two reads.
