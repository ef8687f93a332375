peripherytrim datasheet
=======================

peripherytrim is a 256-bit single-port SRAM macro for IHP SG13G2, organised as 32 words of 8 bits. It
uses sg13_lv devices only and runs from 1.08 to 1.32 V over 0 to 100 C. A read is self-timed from the
rising clock edge. The sense amplifiers fire from a current-starved delay line. Each of its starving
units is an access device of the bitcell's size over a long pull-down that sets a nearly constant
current, so the line's delay follows the cell current, and a 4-bit trim code, chosen once for each
part in production test, sets how long the bitlines develop before the amplifiers fire.

Pins
----

============  =========  ==================================================================
Pin           Direction  Function
============  =========  ==================================================================
CLK           input      clock, every access starts on the rising edge
CE            input      chip enable, sampled on the rising edge of CLK
WE            input      write enable, sampled on the rising edge of CLK (1 writes)
A0..A4        input      word address; A0 selects the column of each pair, A1..A4 the row
D0..D7        input      write data, captured by the write clock, which follows the rising edge
                         of CLK in a write; held for the time under Timing
Q0..Q7        output     read data, held until the next read
TRIM0..TRIM3  input      sense-enable trim code, 15 slowest, 0 fastest; held static
VDD           supply     periphery
VDDM          supply     array and bitline precharge, at the same voltage as VDD
VSS           ground
============  =========  ==================================================================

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

The period is the one every bench was run at. The trim bench runs back-to-back writes and reads of
opposite data at code 15, the slowest, at this period at every corner, and no access was lost
(period_failures 0 at the five corners), so the 3.0 ns period holds at every code.

Timing
------

::

    CLK     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾
    CE,WE,A,D  ==X=valid=X=====================
    WLEN    __________/‾‾‾‾‾‾‾‾‾‾\______________
    WL      ____________/‾‾‾‾‾‾‾‾‾‾‾\___________
    SAE     ___________________/‾‾‾‾‾‾‾‾‾‾‾‾\___   held until the precharge starts
    Q       ==========================X==new data
              |<-- t_clock -->|<- D(code) ->|<- t_sense ->|

Every input must be stable from its setup time before the rising edge of CLK until its hold time
after it, as given under Setup and hold below. WLEN rises once the row address is decoded and
starts the delay line, SAE fires D(code) later, and Q changes t_sense after SAE. The access time
is t_clock + D(code) + t_sense. In a read, WLEN falls from the end of the read: DONE rises with SAE
on the delay line's node, so the wordline falls about 0.34 ns after SAE at tt. In a write the pulse
ends at DONE. SAE stays high, held by a latch beside its driver, until the precharge starts after the
row has closed, so the amplifiers resolve while the cycle ends and the next rising edge of CLK is
never lost.

Setup and hold
~~~~~~~~~~~~~~

CE, WE and A0..A4 are sampled by input registers clocked by CLK. D0..D7 are captured by the write
data registers, whose clock WCLK follows CLK in a write through the WE latch, a NAND2, an inverter
and the two clock inverters of each register. D therefore has a negative setup time and a hold time
several times that of the other inputs, and a source that launches D on the same edge of CLK must
hold it for the time below.

.. list-table:: Setup and hold at the pins (ps)
   :header-rows: 1

   * - Input
     - Setup, tt / ss / sf
     - Largest setup
     - Hold, tt / ss / sf
     - Largest hold
   * - CE
     - 11 / 6 / 5
     - 11 (tt)
     - 26 / 34 / 37
     - 37 (sf)
   * - WE
     - 73 / 104 / 88
     - 104 (ss)
     - 27 / 47 / 40
     - 47 (ss)
   * - A0..A4
     - 12 / 18 / 19
     - 19 (sf)
     - 26 / 33 / 37
     - 37 (sf)
   * - D0..D7
     - -100 / -157 / -120
     - -100 (tt)
     - 149 / 231 / 185
     - 231 (ss)

Times are taken between the input pin and CLK, both at VDD/2, and rounded up to the whole ps. Each
is the larger of a rising and a falling input, and the A0..A4 row the largest of the five bits, which
came within 1 ps of each other at every corner. A negative setup time means that the input may
change after the rising edge of CLK.

The table comes from the setup and hold sweep (``make setup-hold``) run on commit ed5167c, on the
critical path with the extracted column slice and delay line and every other block from its
schematic, at code 9, the 3.0 ns period and 10 fF on Q0. Each input is driven as in every bench of
the macro, through an inverter pair with a 4 um PMOS output from a source with 50 ps edges. The
sweep moves one input's edge at a time against the CLK edge of an access and reads every word
involved back. CE is moved at the start and at the end of a write, and at an idle cycle set up as a
write that must not happen. WE is moved at a write that must not become a read and at a read, with
new data on D, that must not write. Each address bit is moved at a write of 0 over a stored 1 at one
of two words that differ in that bit, and both words are read back. D0 is moved at writes of 0 and
of 1. The edge is found by bisection of its offset to 12.5 ps, and each figure is that of the
closest run in which every read was right, so it lies at most 12.5 ps above the boundary. D0 alone
was swept, because the critical path holds the data path of bit 0 only. D1..D7 enter identical
data_io cells on the same WCLK and were not simulated. The ff and fs corners were not run.

The macro holds no feedback amplifier and no self-biased block. The sense amplifiers are clocked
latches, reset in every precharge; the delay line's units are biased by their gates at WLEN, VDD and
the static trim levels; the SAE holder is a latch that the sense driver sets and the precharge
resets; every other block is static logic. No loop has a stability to show and no bias has a
start-up to show, so no stability or start-up run exists; the amplifiers' decisions are covered by
the offset bench and by every read of the macro, trim and critical-path benches.

Electrical characteristics
--------------------------

The figures below come from the fresh-clone sign-off run of commit b98914d, at the production code.
"Extracted" means the column slice and the delay line from their extracted layouts with every other
block from its schematic, "schematic" means schematics only, and "model" the read-fail model fitted
to block simulations made in the same run.

Every figure is at the production code, code 9 at every corner, and holds at the five corners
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
     - 2.346 ns (tt 1.395 ns)
     - ss
     - extracted, trim bench on the critical path
   * - Bitline split at SAE
     - 100 mV min
     - 124.7 mV
     - sf
     - extracted, trim bench
   * - Split at code 0 at tt, code 15 at every corner
     - 100 mV max, 150 mV min
     - 31.0 mV, 313.4 mV
     - tt, sf
     - extracted, trim bench
   * - Accesses lost at the 3.0 ns period, code 15 back to back
     - 0
     - 0
     - every corner
     - extracted, trim bench
   * - Sense-amplifier offset sigma, 30 mismatch samples
     - 15 mV max
     - 9.67 mV, mean +2.5 mV
     - tt
     - extracted slice, offset bench
   * - Read static noise margin, both supply and temperature ends
     - 150 mV min
     - 177.2 mV
     - ff, 1.08 V, 100 C
     - schematic bitcell, snm bench
   * - Trim range, largest step, smallest step
     - 2.0 min, 15 % max, monotonic
     - 2.46 to 2.58, 12.1 % max, 3.36 % min
     - sf; ss; sf
     - extracted delay line, delay bench
   * - Array standby leakage, ff 1.32 V 100 C
     - 2 uA max
     - 1.50 uA
     - ff
     - schematic array, extracted slices, leakage bench
   * - Read energy at tt
     - 2 pJ max
     - 1.838 pJ
     - tt
     - extracted, macro bench
   * - Function, checkerboard and inverse on 32 words
     - 0 errors
     - 0 of 512 bits
     - every corner
     - extracted, macro bench
   * - Model access against the transistors
     - 10 % max
     - -1.17 %
     - fs
     - model against one read of the critical path, model bench
   * - Read-fail probability of a word, log10
     - -6 max (-7 stretch)
     - -12.52
     - sf
     - model, model bench
   * - Trim search logic, flow at a 5 ns clock
     - 0 failures, 0 violations, slack 0 min
     - 0 of 215 cases, 0 violations, setup 2.153 and 3.225 ns, hold 0.232 and 0.099 ns (slow and fast)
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

The guard (``GUARD`` in ``trim_search_pkg``) is 9, the larger of two guards, both measured:

- The model's guard, the smallest number of codes above the last passing code that keeps the
  read-fail probability below 1e-6 at every corner for a part at each offset the search can find.
  The model bench printed 0 to 5 at the five corners, 5 at sf.
- The floor guard, which keeps at least 100 mV of split at every corner for a part that never fails.
  At sf, the corner with the smallest splits, code 9 gave 115.3 mV on the model bench and 124.7 mV
  on the trim bench, and code 8 gave 98.7 mV on the model bench. The trim bench's five mismatch
  samples at typical lost up to 10.4 % of their split at code 9 (151.3 against 168.8 mV), which
  leaves 103.3 and 111.8 mV at sf. Outside the five corners, the trim bench at ss, 1.08 V and 0 C
  read 114.8 mV at code 9 (corner crossings).

The model bench prints guard_margin_codes, the package's guard minus the larger of the model's
guard and its own floor guard, and a row holds it at 0 or more at every corner; it is 0 at sf.

Spread of production codes
--------------------------

The trim bench searched the critical path at 1.20 V and 27 C on nominal devices at each corner's
process and on five mismatch samples at typical (seeds 1 to 5). Every one passed down to code 0, so
every one took code 9.

========  ==============  =================  ============  ===========
Part      Last passing    Production code    Split (mV)    Access (ns)
========  ==============  =================  ============  ===========
tt        0               9                  168.8         1.395
ss        0               9                  151.8         2.346
ff        0               9                  208.8         1.000
sf        0               9                  124.7         1.760
fs        0               9                  159.6         1.133
sample 1  0               9                  158.9         1.414
sample 2  0               9                  153.9         1.393
sample 3  0               9                  158.2         1.390
sample 4  0               9                  151.3         1.390
sample 5  0               9                  157.9         1.401
========  ==============  =================  ============  ===========

With the measured offset sigma of 9.67 mV and a mean of +2.5 mV, the search-condition split at code 0
(31.0 mV at tt) is 2.9 sigma above the mean, so about one part in 65 has one of its eight
amplifiers fail there in the checkerboard or its inverse and is trimmed to a higher code. The
model's fail figure takes the specification's 15 mV instead, for which about 29 parts in a hundred
fail at code 0. The spread over a
production lot has not been simulated beyond these five samples.

The model bench's guards at the five corners:

======  ===========  ===========  ================
Corner  Model guard  Floor guard  Margin to GUARD
======  ===========  ===========  ================
tt      1            7            2
ss      1            6            3
ff      0            3            6
sf      5            9            0
fs      1            7            2
======  ===========  ===========  ================

Curves
------

.. figure:: model_split_access.png

   Split at SAE and access time against code at the five corners, from the model, with the
   transistor read of the critical path at the production code marked x (run of b98914d).

.. figure:: model_fail.png

   Read-fail probability of a word against code at the five corners, from the model (run of b98914d).

.. figure:: butterfly.png

   Butterfly of the bitcell in the read condition at tt, 1.08 V and 100 C, schematic (run of b98914d).

Layout
------

.. figure:: column_slice.png

   Column slice: read precharge and the write path's own bitline restore, read and write mux, write
   driver, and the StrongARM amplifier with its input pair on two mirrored diffusions.

.. figure:: delay_line.png

   Delay line: the 22 units on the starved node, each an access device of the bitcell's size over a
   long pull-down, the static trim enables, the sense-enable driver with its holder, and the end-of-cycle
   gates.
