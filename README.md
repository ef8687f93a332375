# peripherytrim

peripherytrim is a 256-bit single-port SRAM macro for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C), organised as 32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. Its sense enable comes from a current-starved delay line whose starving units are replica read stacks: they discharge the line's node as the selected cells discharge their bitlines, so the delay follows the cell current. A 4-bit trim code sets it per part in production, so that no part is padded for the worst sense amplifier. Every block is a hand-written SPICE subcircuit in circuits/, and the column slice and the delay line are drawn by layout/core.py and simulated from their extracted layouts.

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

Figures from the last fresh-clone run of `.ci/run`, on commit 15c67df (the column slice and the delay line from their extracted layouts, every other block from its schematic, and the model's figures from the model bench in the same run). That run exited 0 with an empty HOME: peripherytrim ended SIGNOFF OPEN, every row it missed standing in signoff/pending, and column_slice and delay_line ended SIGNOFF PASS. All four planted faults of peripherytrim (predecoder_swap, critical_path_drain_loads, bitcell_long_access, reject_compare_four_bits) and the planted layout fault of column_slice were caught.

| Figure | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Read access, clock to Q, at the production code | 4.0 ns max | 2.170 ns | ss | extracted slice and delay line, trim bench (critical path) |
| Split at sense enable, at the production code | 100 mV min | 127.6 mV | ff | same, trim bench |
| Split at code 0 at tt (own row) | 100 mV max | 38.5 mV | tt | same, trim bench |
| Split at code 15 (own row) | 150 mV min | 216.1 mV | ff | same, trim bench |
| Trim mismatch, 5 samples at tt (own rows) | 100 mV min, 4.0 ns max | 136.8 mV, 1.327 ns, code 10 in every sample | tt | same, trim bench |
| Read access at typical (stretch) | 2.5 ns max | 1.316 ns | tt | same, trim bench |
| Address-unique pass, bit errors (function_tt) | 0 | 0 of 256 bits | tt | same, address bench |
| Checkerboard and inverse at code 10, bit errors | 0 | 0 of 512 at every corner | all five | same, macro bench |
| Offset sigma, 30 samples | 15 mV max | 7.8 mV (mean about +12 mV) | tt | extracted slice, offset bench |
| Read SNM | 150 mV min | 177.2 mV | ff, 100 C, 1.08 V | schematic bitcell, snm bench |
| Trim range, largest and smallest step | 2.0 min, 15 % max, 0.1 % min | 2.40 to 2.47, at most 11.8 %, at least 3.26 % | fs 0 C 1.08 V; sf 100 C 1.32 V; tt 0 C 1.32 V | extracted delay line, delay bench |
| Trim steps over 10 mismatch samples (own rows) | 15 % max, 0.1 % min | 11.1 to 13.0 %, at least 3.13 % | tt | same |
| Array standby leakage | 2 uA max | 1.51 uA | ff | schematic array, extracted slices, leakage bench |
| Read energy | 2 pJ max | 2.658 pJ, unmet | tt | extracted slice and delay line, macro bench |
| Read energy by block (own row) | 1.8 pJ max | 2.585 pJ, unmet | tt | extracted slice and delay line, energy bench |
| Critical path against full array, access and split | 5 % max | 0.034 % and 1.435 % | tt | extracted slice and delay line, cp bench |
| Isolation ahead of SAE (own row) | 0 ps min | 36.2 ps | tt | extracted slice and delay line, cp bench |
| Back-to-back writes (own row) | 0 failures | 0 | tt | extracted slice and delay line, writes bench |
| Model access against one transistor read | 10 % max | -2.88 to -3.17 % | ss | model against the critical path, model bench |
| Read-fail probability at the production code, log10 | -6 max (-7 stretch) | -12.51 | ff | model, model bench |
| Guard margin, package guard minus the larger of the model's two (own row) | 0 codes min | 2 codes | ff | model, model bench |
| Trim search bench failures, cases, unknown outputs after reset | 0, 10 min, 0 | 0 of 43 cases, 0 unknown | | Icarus, logic bench |
| Flow violations, setup and hold slack at slow and fast | 0, 0 ns min | 0; setup 2.241 and 3.273 ns; hold 0.240 and 0.103 ns | | stock OpenROAD flow, flow bench |

Every part of the trim bench's search passed down to code 0, so the production code was code 0 plus the guard of 10 at every corner and in every sample.

| Corner | Production code | Access (ns) | Split (mV) | Split at code 15 (mV) | Model access (ns) | Transistor read (ns) | Model split (mV) | Transistor split (mV) | Model guard | log10 fail |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 1.316 | 169.5 | 303.3 | 1.274 | 1.313 | 177.2 | 186.0 | 1 | -26.83 |
| ss | 10 | 2.170 | 140.6 | 249.0 | 2.095 | 2.164 | 163.5 | 163.7 | 3 | -22.95 |
| ff | 10 | 0.950 | 127.6 | 216.1 | 0.919 | 0.948 | 134.3 | 134.2 | 3 | -12.51 |
| sf | 10 | 1.692 | 154.0 | 279.1 | 1.644 | 1.693 | 167.2 | 175.2 | 2 | -25.71 |
| fs | 10 | 1.068 | 170.7 | 322.3 | 1.033 | 1.065 | 181.0 | 192.5 | 1 | -27.31 |

The trim bench's access and split come from its corner reads, each with Q first set to the opposite value; the model bench's transistor read is its own single read of a 1 and a 0 from cells set at the start, so the two splits differ by up to 13 %. Splits of the trim bench's search at tt from code 15 to 0: 303.3 274.7 245.7 217.2 188.5 169.5 149.2 129.7 110.6 97.9 82.7 73.1 60.3 54.4 45.4 38.5 mV.

Stage times of a read on the full macro at tt and code 10 (cp bench) against the plan's budget:

| Stage | Budget (ps) | Measured (ps) |
|---|---|---|
| CLK to WLEN | 150 | 520 |
| WLEN to the far wordline | 100 | 150 |
| Wordline to SAE | 150 to 200 | 243 |
| SAE to Q | 190 | 421 |

Read energy of one read at tt by block (energy bench, each block on its own supply): control 0.759 pJ, delay line 0.722 pJ, column slices 0.536 pJ from VDD and 0.345 pJ from VDDM, data_io 0.123 pJ, row decoder 0.101 pJ, total 2.585 pJ.

## CPU time

The last fresh-clone run of `.ci/run`, on commit 15c67df with the sign-off running six simulations at a time, took 31 minutes 53 seconds on 8 cores and 158.2 CPU-minutes (user and system time of `.ci/run`, read from `time`), against the 180 CPU-minutes that CI may take. Earlier runs of the same work on this machine have differed by up to a third in CPU time. The time of each bench below is the span of its run folders in that run, one single-threaded simulation or command each, summed by `python3 -m peripherytrim.cputime build/signoff`.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| peripherytrim | macro | 5 | 64.4 |
| peripherytrim | trim | 10 | 47.6 |
| peripherytrim, fault bitcell_long_access | model | 5 | 10.4 |
| peripherytrim | address | 1 | 7.1 |
| peripherytrim, fault predecoder_swap | address | 1 | 6.6 |
| peripherytrim | model | 5 | 5.8 |
| peripherytrim | delay | 30 | 5.1 |
| delay_line | delay | 20 | 3.5 |
| column_slice | offset | 30 | 2.3 |
| peripherytrim | cp | 1 | 2.2 |
| peripherytrim | offset | 30 | 2.1 |
| peripherytrim, fault critical_path_drain_loads | cp | 1 | 2.1 |
| peripherytrim | flow | 1 | 0.9 |
| peripherytrim | energy | 1 | 0.9 |
| peripherytrim | leakage | 1 | 0.8 |
| peripherytrim | writes | 1 | 0.3 |
| peripherytrim | snm | 20 | 0.2 |
| peripherytrim, fault reject_compare_four_bits | logic | 1 | under 0.1 |
| peripherytrim | logic | 1 | under 0.1 |
| all | all benches | 165 | 162.1 |

What is not met or not built stands in signoff/pending with its reason.

## Commands

Simulate the macro writing and reading at typical, printing what it read against what it wrote:

    make demo

Draw the column slice and the delay line into build/layout/ with the kit's device cells, and render doc/column_slice.png and doc/delay_line.png from them:

    make layout
    make layout-png

Regenerate the trim search cases of the logic bench from the model bench at the five corners, and the datasheet's curves from the last sign-off run:

    make cases
    make plots

Run the corner crossings outside CI (doc/corners.rst holds their results):

    make crossings

Run the tests, then the whole sign-off, every configuration in signoff/ in turn, six simulations at a time (`make test JOBS=8` runs eight):

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines; only its last line SIGNOFF PASS counts as signed off. signoff/peripherytrim.limits.toml is an unchanged copy of the locked limits, and signoff/peripherytrim.toml adds the blocks and benches. signoff/column_slice.toml signs off the drawn column slice alone: DRC, LVS, extraction and the offset row on the extracted netlist, with the planted layout fault. signoff/delay_line.toml does the same for the drawn delay line, with the trim range row at both ends of supply and temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; array.sp is generated by circuits/array.py |
| benches/ | ngspice decks; macro, address, cp, energy, writes and leakage are generated by `python3 -m peripherytrim.stimulus` |
| peripherytrim/ | stimulus generation, the trim bench (peripherytrim/trim.py), the logic and flow benches and the measurements of the benches, in Python |
| sizing/ | sizing/tables.py and the gm/ID, FO4 and read-stack tables it generates |
| rtl/ | the SystemVerilog trim search and its guard package |
| model/ | the read-fail model (model/readfail.py), its bench (model/bench.py), the trim search cases and the datasheet curves |
| flow/ | the stock OpenROAD flow of the trim search, run by flow/run.sh |
| tests/ | pytest tests, with their inputs in tests/cases/, the Icarus testbenches in tests/logic/, and the planted faults in tests/faults/ |
| layout/ | the gdstk script that draws the column slice and the delay line, and the picture renderer |
| crossings/ | the configuration of the passives crossings, run by `make crossings` and kept out of CI |
| doc/ | datasheet, trim search and model references, design review table, failure log, corner crossings, and the pictures of the drawn blocks and the main curves |
