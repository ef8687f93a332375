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
start          input      1       a rising edge starts a search outside a search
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
``reject`` low. A search starts on a rising edge of ``start``, seen as ``start`` low at one rising
edge of ``clock`` and high at the next. A pulse of one cycle is enough. The edge is taken in the idle
state or after a search has ended, and it clears ``done`` and ``reject`` and begins at code 15. A
start during a search is ignored, and a ``start`` held high begins no further search.

The tester is asked through a four-phase handshake. ``request`` rises only while ``result_valid``
is low, and ``code`` is stable while ``request`` is high. The tester runs the test at ``code`` and
raises ``result_valid`` with ``result_pass``. ``request`` falls in the cycle after ``result_valid``
is sampled high, and the tester then drops ``result_valid``. The next code is asked for only after
``result_valid`` has been sampled low, so an answer held for several cycles, or one left over from
an abandoned test, is never taken for a code that was not tested.

A pass at code 0 ends the search with the last passing code 0. A pass at any other code steps the
code down by one and asks again. The first fail ends the search, and the last passing code is then
the code above the failing one. Codes below the first fail are never tested, so a part that would
pass again at a lower code keeps the code found above its first fail.

The production code is the last passing code plus ``GUARD``, formed with a sum of five bits. The
part is rejected when it failed at code 15 or when the sum exceeds 15. On ``done`` the output
``code`` holds the production code, or 15 for a rejected part, and stays there until the next
search or reset. Reset in the middle of a search returns to the idle state at once, drops
``request`` and sets ``code`` to 15, so the tester must abandon the test it is running.

The search takes ``start`` as already high at the first rising edge of ``clock`` after ``reset_n``
rises. A ``start`` held through reset, or one that rises in the first cycle after reset, therefore
begins no search, and ``start`` must fall and rise again.

State diagram
-------------

=========  ===================================================  ==============================
State      Condition                                            Next
=========  ===================================================  ==============================
idle       rising edge of ``start``                             ask, code 15
ask        ``request`` low and ``result_valid`` low             ask, ``request`` high
ask        ``request`` high, ``result_valid``, pass, code 0     finish, last pass 0
ask        ``request`` high, ``result_valid``, pass             release
ask        ``request`` high, ``result_valid``, fail             finish, last pass code plus 1
release    (one cycle)                                          ask, code minus 1
finish     (one cycle)                                          done, production code or reject
done       rising edge of ``start``                             ask, code 15
any        ``reset_n`` low                                      idle, code 15
=========  ===================================================  ==============================

``request`` falls in every transition out of ask on a sampled answer. The package checks at
elaboration that ``GUARD`` is at most 15.

Guard
-----

``GUARD`` is the larger of two guards. The model's guard is the smallest number of codes above the
last passing code that keeps the read-fail probability below 1e-6 at every corner, for a part at each
offset that the search can find. The floor guard keeps at least 100 mV of split at every corner for
a part that never fails, from the trim bench's splits per code at the five corners. The package
names the run that set each.
