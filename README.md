# peripherytrim

peripherytrim is a 256-bit single-port SRAM macro for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C), organised as 32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. Its sense enable comes from a current-starved delay line whose starving units are each an access device of the bitcell's size over a long pull-down: they discharge the line's node as the selected cells discharge their bitlines, so the delay follows the cell current. A 4-bit trim code sets it per part in production, so that no part is padded for the worst sense amplifier. Every block is a hand-written SPICE subcircuit in circuits/, and the column slice and the delay line are drawn by layout/core.py and simulated from their extracted layouts.

```
 CLK CE WE A0..A4 ──► control ──RA0..3, WLEN──► row_decoder ──WL0..15──► array 16 x 16 bitcells
                       │  ▲ ▲                      │ DWL (dummy wordline)        │ BL/BLB
                       │  │ └──────────────────────┘                             ▼
                       │  └── DONE, RSEL_EN ── delay_line (TRIM0..3) ── SAE ──► 8 x column_slice
                       │ WLEN, READ ──────────► delay_line                        (precharge, mux,
                       │ PRE_N RSEL0/1_N WSEL0/1 WEN ───────────────────────────► write driver, StrongARM)
 D0..D7 ──► 8 x data_io ◄──────────────────────────── OUT/OUT_N ◄───────────────
             └──► Q0..Q7
```

## Results

Figures from the last fresh-clone run of `.ci/run`, on commit dd6625e (the column slice and the delay line from their extracted layouts, every other block from its schematic, and the model's figures from the model bench in the same run). That run exited 0 with an empty HOME: peripherytrim ended SIGNOFF OPEN, every item it missed standing in signoff/pending (the energy table by block, and the planted fault bitcell_long_access, which the trim absorbs), and column_slice and delay_line ended SIGNOFF PASS. Five of the six planted faults of peripherytrim (predecoder_swap, critical_path_drain_loads, bitcell_access_one_micron, reject_compare_four_bits, done_ignores_start) and the planted layout fault of column_slice were caught.

| Figure | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Read access, clock to Q, at the production code | 4.0 ns max | 2.346 ns | ss | extracted slice and delay line, trim bench (critical path) |
| Split at sense enable, at the production code | 100 mV min | 124.7 mV | sf | same, trim bench |
| Split at code 0 at tt (own row) | 100 mV max | 31.0 mV | tt | same, trim bench |
| Split at code 15 (own row) | 150 mV min | 313.4 mV | sf | same, trim bench |
| Accesses lost at 3.0 ns, code 15 back to back (own row) | 0 | 0 at every corner | all five | same, trim bench |
| Trim mismatch, 5 samples at tt (own rows) | 100 mV min, 4.0 ns max | 151.3 mV, 1.414 ns, code 9 in every sample | tt | same, trim bench |
| Read access at typical (stretch) | 2.5 ns max | 1.395 ns | tt | same, trim bench |
| Address-unique pass, bit errors (function_tt) | 0 | 0 of 256 bits | tt | same, address bench |
| Checkerboard and inverse at code 9, bit errors | 0 | 0 of 512 at every corner | all five | same, macro bench |
| Offset sigma, 30 samples | 15 mV max | 9.67 mV (mean +2.5 mV) | tt | extracted slice, offset bench |
| Read SNM | 150 mV min | 177.2 mV | ff, 100 C, 1.08 V | schematic bitcell, snm bench |
| Trim range, largest and smallest step | 2.0 min, 15 % max, 0.1 % min | 2.46 to 2.58, at most 12.1 %, at least 3.36 % | sf 0 C 1.32 V; ss 100 C 1.08 V; sf 0 C 1.32 V | extracted delay line, delay bench |
| Trim steps over 10 mismatch samples (own rows) | 15 % max, 0.1 % min | 11.3 to 12.2 %, at least 3.32 % | tt | same |
| Array standby leakage | 2 uA max | 1.50 uA | ff | schematic array, extracted slices, leakage bench |
| Read energy | 2 pJ max | 1.838 pJ | tt | extracted slice and delay line, macro bench |
| Read energy by block (own row) | 1.8 pJ max | 1.859 pJ, unmet | tt | extracted slice and delay line, energy bench |
| Critical path against full array, access and split | 5 % max | 0.062 % and 2.000 % | tt | extracted slice and delay line, cp bench |
| Isolation ahead of SAE (own row) | 0 ps min | 55.8 ps | tt | extracted slice and delay line, cp bench |
| Back-to-back writes (own row) | 0 failures | 0 | tt | extracted slice and delay line, writes bench |
| Model access against one transistor read | 10 % max | 0.01 to -1.17 % | fs | model against the critical path, model bench |
| Read-fail probability at the production code, log10 | -6 max (-7 stretch) | -12.52 | sf | model, model bench |
| Guard margin, package guard minus the larger of the model's two (own row) | 0 codes min | 0 codes | sf | model, model bench |
| Trim search bench failures, cases, unknown outputs after reset | 0, 10 min, 0 | 0 of 215 cases, 0 unknown | | Icarus, logic bench |
| Flow violations, setup and hold slack at slow and fast | 0, 0 ns min | 0; setup 2.153 and 3.225 ns; hold 0.232 and 0.099 ns | | stock OpenROAD flow, flow bench |

Every part of the trim bench's search passed down to code 0, so the production code was code 0 plus the guard of 9 at every corner and in every sample.

| Corner | Production code | Access (ns) | Split (mV) | Split at code 15 (mV) | Model access (ns) | Transistor read (ns) | Model split (mV) | Transistor split (mV) | Model guard | log10 fail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 1.395 | 168.8 | 374.5 | 1.381 | 1.395 | 142.6 | 164.4 | 1 | -19.63 |
| ss | 9 | 2.346 | 151.8 | 347.6 | 2.314 | 2.340 | 145.5 | 158.4 | 1 | -20.42 |
| ff | 9 | 1.000 | 208.8 | 436.9 | 0.997 | 0.997 | 190.7 | 209.3 | 0 | -34.92 |
| sf | 9 | 1.760 | 124.7 | 313.4 | 1.739 | 1.756 | 115.3 | 131.3 | 5 | -12.52 |
| fs | 9 | 1.133 | 159.6 | 398.2 | 1.116 | 1.129 | 145.7 | 161.6 | 1 | -20.61 |

The trim bench's access and split come from its corner reads, each with Q first set to the opposite value; the model bench's transistor read is its own single read of a 1 and a 0 from cells set at the start, and the model's split is the fitted bitline at the sense point, below the transistor read by 8 to 13 %. Splits of the trim bench's search at tt from code 15 to 0: 374.5 314.3 292.6 240.8 221.7 180.4 168.8 134.1 123.0 94.1 86.4 68.0 62.9 47.4 43.7 31.0 mV.

Stage times of a read on the full macro at tt and code 9 (cp bench) against the plan's budget:

| Stage | Budget (ps) | Measured (ps) |
|---|---|---|
| CLK to WLEN | 150 | 527 |
| WLEN to the far wordline | 100 | 148 |
| Wordline to SAE | 150 to 200 | 222 |
| SAE to Q | 190 | 513 |
| SAE to the wordline's fall | | 337 |

The largest bitline swing of the open row at the end of a read is 1149 mV (cp bench at tt): the row closes about 340 ps after SAE, and the bitlines, which fall at 2 to 3 mV/ps, reach about 0 V first.

Read energy of one read at tt and code 9 by block (energy bench, each block on its own supply) beside the plan's budget:

| Block | Budget (pJ) | Measured (pJ) |
|---|---|---|
| delay_line | 0.40 | 0.262 |
| control | 0.60 | 0.635 |
| column_slice, VDD | 0.30 | 0.405 |
| column_slice and array, VDDM | 0.15 | 0.310 |
| data_io | 0.13 | 0.147 |
| row_decoder | 0.10 | 0.101 |
| Total | 1.68 | 1.859 (own row 1.8, unmet) |

The macro bench read 1.838 pJ a read at tt, under the specification's 2 pJ. The two blocks over their budget are the bitlines, which still swing to about 0 V, and the amplifiers' drain, latch and output nodes; the failure log holds the attempts under Read energy by block after the read was ended at the sense point.

## CPU time

The last fresh-clone run of `.ci/run`, on commit dd6625e with the sign-off running six simulations at a time, took 47 minutes 6 seconds on 8 cores and 230.2 CPU-minutes (user and system time of `.ci/run`, read from `time`); the run of 192eda2 before it, with the same figures, took 44 minutes 53 seconds and 219.4 CPU-minutes, and that of b98914d 70 minutes 22 seconds and 357.4 CPU-minutes. That is over the 180 CPU-minutes that CI may take, and over the 45 minutes on 8 cores, and is written in the failure log under CPU time over the budget on a slower machine. The time of each bench below is the span of its run folders in the run of dd6625e, one single-threaded simulation or command each, summed by `python3 -m peripherytrim.cputime build/signoff`.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| peripherytrim | macro | 5 | 83.6 |
| peripherytrim | trim | 10 | 69.1 |
| peripherytrim, fault bitcell_access_one_micron | model | 5 | 14.9 |
| peripherytrim, fault bitcell_long_access | model | 5 | 14.8 |
| peripherytrim, fault predecoder_swap | address | 1 | 12.0 |
| peripherytrim | address | 1 | 11.2 |
| peripherytrim | model | 5 | 8.5 |
| peripherytrim | delay | 30 | 6.6 |
| delay_line | delay | 20 | 3.9 |
| column_slice | offset | 30 | 3.2 |
| peripherytrim | offset | 30 | 3.0 |
| peripherytrim | flow | 1 | 3.0 |
| peripherytrim, fault critical_path_drain_loads | cp | 1 | 2.8 |
| peripherytrim | cp | 1 | 2.7 |
| peripherytrim | energy | 1 | 1.3 |
| peripherytrim | leakage | 1 | 1.0 |
| peripherytrim | writes | 1 | 0.4 |
| peripherytrim | snm | 20 | 0.2 |
| peripherytrim | logic | 1 | under 0.1 |
| peripherytrim, fault reject_compare_four_bits | logic | 1 | under 0.1 |
| peripherytrim, fault done_ignores_start | logic | 1 | under 0.1 |
| all | all benches | 171 | 242.2 |

What is not met or not built stands in signoff/pending with its reason.

## Commands

Simulate the whole macro at typical writing eight words with data unique to each, then reading them back with opposite data on consecutive reads through every amplifier, and print what it read against what it wrote (eight words took 4.8 CPU-minutes, with the layout and netlists, on the machine and day of the fresh-clone run of b98914d; `WORDS=32` writes and reads all 32 words and takes about four times as long):

    make demo
    make demo WORDS=32

Draw the column slice and the delay line into build/layout/ with the kit's device cells, and render doc/column_slice.png and doc/delay_line.png from them:

    make layout
    make layout-png

Regenerate the trim search cases of the logic bench from the model bench at the five corners, and the datasheet's curves from the last sign-off run:

    make cases
    make plots

Run the corner crossings outside CI (doc/corners.rst holds their results):

    make crossings

Find the setup and hold of every input at tt, ss and sf by moving one input's edge on the critical path, outside CI; the datasheet's setup and hold table comes from its run of ed5167c, which took 54 minutes on 8 cores and 421 CPU-minutes with eight simulations at a time (`make setup-hold JOBS=8`):

    make setup-hold

Run the tests, then the whole sign-off, every configuration in signoff/ in turn, six simulations at a time (`make test JOBS=8` runs eight):

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines; only its last line SIGNOFF PASS counts as signed off. signoff/peripherytrim.limits.toml is an unchanged copy of the locked limits, and signoff/peripherytrim.toml adds the blocks and benches. signoff/column_slice.toml signs off the drawn column slice alone: DRC, LVS, extraction and the offset row on the extracted netlist, with the planted layout fault. signoff/delay_line.toml does the same for the drawn delay line, with the trim range row at both ends of supply and temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; array.sp is generated by circuits/array.py |
| benches/ | ngspice decks; macro, address, cp, energy, writes and leakage are generated by `python3 -m peripherytrim.stimulus` |
| peripherytrim/ | stimulus generation, the trim bench (peripherytrim/trim.py), the setup and hold sweep (peripherytrim/setup_hold.py), the logic and flow benches and the measurements of the benches, in Python |
| sizing/ | sizing/tables.py and the gm/ID, FO4 and read-stack tables it generates |
| rtl/ | the SystemVerilog trim search and its guard package |
| model/ | the read-fail model (model/readfail.py), its bench (model/bench.py), the trim search cases and the datasheet curves |
| flow/ | the stock OpenROAD flow of the trim search, run by flow/run.sh |
| tests/ | pytest tests, with their inputs in tests/cases/, the Icarus testbenches in tests/logic/, and the planted faults in tests/faults/ |
| layout/ | the gdstk script that draws the column slice and the delay line, and the picture renderer |
| crossings/ | the configuration of the passives crossings, run by `make crossings` and kept out of CI |
| timing/ | the configuration of the setup and hold sweep, run by `make setup-hold` and kept out of CI |
| demo/ | the configuration of `make demo`, whose deck `python3 -m peripherytrim.stimulus --demo` writes into build/demo/; kept out of CI |
| doc/ | datasheet, trim search and model references, design review table, failure log, corner crossings, and the pictures of the drawn blocks and the main curves |
