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

The figures below come from the fresh-clone sign-off run of commit 15c67df, at the production code. "Extracted" means the column slice and the delay line from their extracted
layouts with every other block from its schematic, "schematic" means schematics only, and
"model" the read-fail model fitted to block simulations made in the same run.

Every figure is at the production code, code 10 at every corner, and holds at the five corners
(tt 1.20 V 27 C, ss 1.08 V 100 C, ff 1.32 V 100 C, sf 1.08 V 0 C, fs 1.32 V 0 C) unless it names one.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Value
     - Worst corner
     - Source
   * - Read access, CLK to Q, 10 fF load
     - 4.0 ns max
     - 2.170 ns (tt 1.316 ns)
     - ss
     - extracted, trim bench on the critical path
   * - Bitline split at SAE
     - 100 mV min
     - 127.6 mV
     - ff
     - extracted, trim bench
   * - Split at code 0 at tt, code 15 at every corner
     - 100 mV max, 150 mV min
     - 38.5 mV, 216.1 mV
     - tt, ff
     - extracted, trim bench
   * - Sense-amplifier offset sigma, 30 mismatch samples
     - 15 mV max
     - 7.8 mV, mean about +12 mV
     - tt
     - extracted slice, offset bench
   * - Read static noise margin, both supply and temperature ends
     - 150 mV min
     - 177.2 mV
     - ff, 1.08 V, 100 C
     - schematic bitcell, snm bench
   * - Trim range, largest step, smallest step
     - 2.0 min, 15 % max, monotonic
     - 2.40 to 2.47, 11.8 % max, 3.26 % min
     - fs; sf; tt
     - extracted delay line, delay bench
   * - Array standby leakage, ff 1.32 V 100 C
     - 2 uA max
     - 1.51 uA
     - ff
     - schematic array, extracted slices, leakage bench
   * - Read energy at tt
     - 2 pJ max
     - 2.658 pJ, not met
     - tt
     - extracted, macro bench
   * - Function, checkerboard and inverse on 32 words
     - 0 errors
     - 0 of 512 bits
     - every corner
     - extracted, macro bench
   * - Model access against the transistors
     - 10 % max
     - -3.17 %
     - ss
     - model against one read of the critical path, model bench
   * - Read-fail probability of a word, log10
     - -6 max (-7 stretch)
     - -12.51
     - ff
     - model, model bench
   * - Trim search logic, flow at a 5 ns clock
     - 0 failures, 0 violations, slack 0 min
     - 0 of 43 cases, 0 violations, setup 2.241 and 3.273 ns, hold 0.240 and 0.103 ns (slow and fast)
     -
     - Icarus logic bench, stock OpenROAD flow bench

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
  The model bench printed 1 to 3 at the five corners, 3 at ss and ff.
- The floor guard, which keeps at least 100 mV of split at every corner for a part that never fails.
  With a guard of 9 the trim bench measured 110.9 mV at code 9 at ff, the corner with the smallest
  splits, and its mismatch samples at typical lost up to 9.2 % of their split, which would leave
  100.7 mV at ff. The guard is 10, which gives 127.6 mV at ff. In the run of 15c67df the fifth mismatch
  sample lost 19.3 % (136.8 against 169.5 mV at tt), which would leave about 103 mV at ff.

The model bench prints guard_margin_codes, the package's guard minus the larger of the model's
guard and its own estimate of the floor guard, and a row holds it at 0 or more at every corner.

Spread of production codes
--------------------------

The trim bench searched the critical path at 1.20 V and 27 C on nominal devices at each corner's
process and on five mismatch samples at typical (seeds 1 to 5). Every one passed down to code 0, so
every one took code 10.

========  ==============  =================  ============
Part      Last passing    Production code    Split (mV)
========  ==============  =================  ============
tt        0               10                 169.5
ss        0               10                 140.6
ff        0               10                 127.6
sf        0               10                 154.0
fs        0               10                 170.7
sample 1  0               10                 170.0
sample 2  0               10                 176.4
sample 3  0               10                 172.0
sample 4  0               10                 154.2
sample 5  0               10                 136.8
========  ==============  =================  ============

With the measured offset sigma of 7.8 mV and a mean of +12 mV, the search-condition split at code 0
(38.5 mV) fails about one part in 330 (eight amplifiers), so most parts ship at code 10. The
model's fail figure takes the specification's 15 mV instead, for which about one part in four fails
at code 0 and is trimmed to a higher code. The spread over a production lot has not been simulated
beyond these five samples.

The model bench's guards at the five corners:

======  ===========  ===========  ================
Corner  Model guard  Floor guard  Margin to GUARD
======  ===========  ===========  ================
tt      1            7            3
ss      3            7            3
ff      3            8            2
sf      2            7            3
fs      1            6            4
======  ===========  ===========  ================

The floor guard here is the model's own estimate from its fitted splits. The package's floor guard
of 10 comes from the trim bench's measured splits, with the mismatch allowance given above.

Curves
------

.. figure:: model_split_access.png

   Split at SAE and access time against code at the five corners, from the model, with the
   transistor read of the critical path at the production code marked x (run of 15c67df).

.. figure:: model_fail.png

   Read-fail probability of a word against code at the five corners, from the model (run of 15c67df).

.. figure:: butterfly.png

   Butterfly of the bitcell in the read condition at tt, 1.08 V and 100 C, schematic (run of 15c67df).

Layout
------

.. figure:: column_slice.png

   Column slice: precharge, read and write mux, write driver and the StrongARM amplifier with its
   common-centroid input pair.

.. figure:: delay_line.png

   Delay line: the starved inverter chain and its 22 replica units.
