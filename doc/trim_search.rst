Trim search
===========

The trim search picks each part's sense-enable code once, in production test at 1.20 V and 27 C.
It is the synthesisable module ``trim_search`` in ``rtl/trim_search.sv``, clocked with the tester or
BIST, and its guard is the parameter ``GUARD`` of the package ``trim_search_pkg``. The search asks the
tester for a checkerboard write and read of the whole macro at one code at a time, and the tester
answers with pass or fail.

Ports
-----

=============  =========  ======  ==========================================================
Port           Direction  Width   Function
=============  =========  ======  ==========================================================
clock          input      1       rising edge active
reset_n        input      1       asynchronous reset, active low
start          input      1       starts a search when sampled high outside a search
request        output     1       asks for a checkerboard test at ``code``
result_valid   input      1       the tester's answer is on ``result_pass``
result_pass    input      1       1 when every bit of the checkerboard and its inverse read back
code           output     4       TRIM0 to TRIM3 of the macro
done           output     1       the search has ended, ``code`` and ``reject`` are final
reject         output     1       the part failed at code 15, or its code plus the guard exceeds 15
=============  =========  ======  ==========================================================

Operation
---------

After reset the search is idle with ``code`` at 15, the slowest code, and ``request``, ``done`` and
``reject`` low. A high ``start`` clears ``done`` and ``reject`` and begins at code 15.

At each code the search raises ``request`` and holds ``code`` until ``result_valid`` is sampled high.
``request`` falls in the clock cycle after that sample, so the tester must assert ``result_valid``
for exactly one cycle for each request. ``result_valid`` while ``request`` is low is ignored.

A pass at code 0 ends the search with the last passing code 0. A pass at any other code steps the
code down by one and raises the next request. The first fail ends the search, and the last passing
code is then the code above the failing one. A fail at code 15 leaves no passing code and rejects the
part. Codes below the first fail are never tested, so a part that would pass again at a lower code
keeps the code found above its first fail.

The production code is the last passing code plus ``GUARD``, formed with a sum of five bits. A sum
above 15 rejects the part. On ``done`` the output ``code`` holds the production code, or 15 when the
part is rejected, and stays there until the next ``start`` or reset.

State diagram
-------------

=========  =============================================  =========
State      Condition                                      Next
=========  =============================================  =========
idle       ``start``                                      test
test       ``result_valid`` and ``result_pass``, code 0   finish
test       ``result_valid`` and ``result_pass``           test, code minus 1
test       ``result_valid``, fail, code 15                finish (reject)
test       ``result_valid``, fail                         finish, last pass = code plus 1
finish     (one cycle)                                    done
done       ``start``                                      test
any        ``reset_n`` low                                idle
=========  =============================================  =========

``request`` is high in ``test`` only. In ``finish`` the sum of the last passing code and the guard
is formed and compared with 15. Reset in the middle of a search returns to ``idle`` at once and
drops ``request``, so the tester must abandon the test it is running.

Guard
-----

``GUARD`` is the larger of two guards. The model's guard is the smallest number of codes above the
last passing code that keeps the read-fail probability below 1e-6 at every corner, for a part at each
offset that the search can find. The floor guard keeps at least 100 mV of split at every corner for
a part that never fails, from the trim bench's splits per code at the five corners. The package
names the run that set each.
