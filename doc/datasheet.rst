peripherytrim datasheet
=======================

peripherytrim is a 256-bit single-port SRAM macro for IHP SG13G2, organised as 32 words of 8 bits. It
uses sg13_lv devices only and runs from 1.08 to 1.32 V over 0 to 100 C. A read is self-timed from the
rising clock edge. The sense amplifiers fire from a current-starved delay line whose starving units
are replica read stacks, and a 4-bit trim code, chosen once for each part in production test, sets
how long the bitlines develop before the amplifiers fire.

Pins
----

===========  =========  ==================================================================
Pin          Direction  Function
===========  =========  ==================================================================
CLK          input      clock, every access starts on the rising edge
CE           input      chip enable, sampled on the rising edge of CLK
WE           input      write enable, sampled on the rising edge of CLK (1 writes)
A0..A4       input      word address; A0 selects the column of each pair, A1..A4 the row
D0..D7       input      write data, sampled on the rising edge of CLK
Q0..Q7       output     read data, held until the next read
TRIM0..TRIM3 input      sense-enable trim code, 15 slowest, 0 fastest; held static
VDD          supply     periphery
VDDM         supply     array and bitline precharge, at the same voltage as VDD
VSS          ground
===========  =========  ==================================================================

Operating conditions
--------------------

=====================  =========  =========  ==========
Parameter              Minimum    Maximum    Unit
=====================  =========  =========  ==========
VDD, VDDM              1.08       1.32       V
Temperature            0          100        C
CLK period             3.0                   ns
Load on each Q                    10         fF
=====================  =========  =========  ==========

The period is the one every bench was run at. The slowest code at ss, 1.08 V and 100 C ends its
cycle 3.2 ns after the clock, so a part left at code 15 needs a 4 ns period there.

Timing
------

::

    CLK     ____/‾‾‾‾‾‾‾‾‾‾\_____________/‾‾‾‾‾‾
    CE,WE,A,D  ==X=valid=X==================
    WLEN    __________/‾‾‾‾‾‾‾‾‾‾‾‾\_____________
    WL      ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
    SAE     _____________________/‾‾‾\___________
    Q       ======================X==new data=====
              |<-- t_clock -->|<- D(code) ->|<- t_sense ->|

The inputs are set up before the rising edge of CLK. WLEN rises once the row address is decoded and
starts the delay line, SAE fires D(code) later, and Q changes t_sense after SAE. The access time
is t_clock + D(code) + t_sense.

Electrical characteristics
--------------------------

The figures below come from the fresh-clone sign-off run named in the README (RUN), at the
production code. "Extracted" means the column slice and the delay line from their extracted
layouts with every other block from its schematic, "schematic" means schematics only, and
"model" the read-fail model fitted to block simulations made in the same run.

.. include:: datasheet_table.rst

Production trim
---------------

Each part is trimmed once, at 1.20 V and 27 C. The trim search (``trim_search``, documented in the
trim search reference) starts at code 15 and asks the tester for a write and read of the checkerboard
and its inverse on all 32 words at each code. It steps the code down after every pass, and stops at
the first fail or after code 0 has passed. The production code is the last passing code plus the
guard, formed one bit wider than the code. A part that fails at code 15, or whose sum exceeds 15,
is rejected.

The guard (``GUARD`` in ``trim_search_pkg``) is 10, the larger of two guards:

- The model's guard, the smallest number of codes above the last passing code that keeps the
  read-fail probability below 1e-6 at every corner for a part at each offset the search can find.
  The model bench prints it at each corner (GUARD_MODEL).
- The floor guard, which keeps at least 100 mV of split at every corner for a part that never fails.
  The trim bench measured 110.9 mV at code 9 at ff, the corner with the smallest splits, and its
  mismatch samples at typical lost up to 9.2 % of their split at the production code, which
  would leave 100.7 mV at ff. Code 10 keeps a margin over that loss.

The model bench prints guard_margin_codes, the package's guard minus the larger of the model's
guard and its own estimate of the floor guard, and a row holds it at 0 or more at every corner.

Spread of production codes
--------------------------

SPREAD

Curves
------

.. figure:: model_split_access.png

   Split at SAE and access time against code at the five corners, from the model, with the
   transistor read of the critical path at the production code marked x (RUN).

.. figure:: model_fail.png

   Read-fail probability of a word against code at the five corners, from the model (RUN).

.. figure:: butterfly.png

   Butterfly of the bitcell in the read condition at tt, 1.08 V and 100 C, schematic (RUN).

Layout
------

.. figure:: column_slice.png

   Column slice: precharge, read and write mux, write driver and the StrongARM amplifier with its
   common-centroid input pair.

.. figure:: delay_line.png

   Delay line: the starved inverter chain and its 22 replica units.
