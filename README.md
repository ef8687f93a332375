# peripherytrim

peripherytrim is a 256-bit single-port SRAM macro for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, 0 to 100 C), organised as 32 words of 8 bits in a 16 by 16 array with a 2:1 column mux. Its sense-enable delay comes from a current-starved delay line whose starving units are replica read stacks, and a 4-bit trim code sets it per part in production, so that no part is padded for the worst sense amplifier. Every block is a hand-written SPICE subcircuit in circuits/.

```
 CLK CE WE A0..A4 ──► control ──RA0..3, WLEN──► row_decoder ──WL0..15──► array 16 x 16 bitcells
                        │   ▲                      │ DWL (dummy wordline)        │ BL/BLB
                        │   └──────────────────────┘                             ▼
                        │ WLEN ──► delay_line (TRIM0..3) ──SAE_INT──► control ──SAE──► 8 x column_slice
                        │ PRE_N RSEL0/1_N WSEL0/1 WEN ────────────────────────────────► (precharge, mux,
 D0..D7 ──► 8 x data_io ◄──────────────────────────── OUT/OUT_N ◄───────────────────── write driver, StrongARM)
             └──► Q0..Q7
```

## Results

Figures from the last run of `.ci/run` in a fresh clone, which ran the tests and `signoff run signoff/peripherytrim.toml` on 8 cores and ended SIGNOFF OPEN (exit 0). Every figure is from schematics, because no block is drawn or extracted yet.

| Figure | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Read access, clock to Q, at the production code | 4.0 ns max | 2.389 ns | ss | schematic, trim bench (critical path) |
| Split at sense enable, at the production code | 100 mV min | 352.3 mV | ss | schematic, trim bench (critical path) |
| Read access at typical (stretch) | 2.5 ns max | 1.462 ns | tt | schematic, trim bench (critical path) |
| Address-unique pass, bit errors (function_tt) | 0 | 0 of 256 bits | tt | schematic, address bench |
| Checkerboard and inverse at code 12, bit errors | 0 | 0 of 512 bits at every corner | all five | schematic, macro bench |
| Read SNM | 150 mV min | 177.2 mV | ff, 1.08 V, 100 C | schematic, snm bench |
| Trim range | 2.0 min | 2.313 | fs, 1.08 V, 100 C | schematic, delay bench |
| Largest trim step | 15 % max | 11.33 % | ss, 1.08 V, 0 C | schematic, delay bench |
| Smallest trim step (monotonic) | 0.1 % min | 3.21 % | fs, 1.32 V, 0 C | schematic, delay bench |
| Offset sigma, 30 samples | 15 mV max | 9.88 mV | tt | schematic, offset bench |
| Array standby leakage | 2 uA max | 1.51 uA | ff | schematic, leakage bench |
| Read energy | 2 pJ max | 2.527 pJ, unmet | tt | schematic, macro bench |
| Critical path against full array, access | 5 % max | 0.005 % | tt | schematic, cp bench |
| Critical path against full array, split | 5 % max (own row) | 0.71 % | tt | schematic, cp bench |
| Model access error, read-fail probability | 10 %, 1e-6 | not measured, model not built | | |
| Trim search logic and its flow | | not built | | |

The trim bench searches at each corner's process at 1.20 V and 27 C, then reads at the corner. Its search never failed at any corner, so every corner shipped at code 0 plus the guard of 12. This is the dead trim window that the pending list holds.

| Corner | Production code | Access (ns) | Split (mV) | Split at code 0 (mV) | Split at code 15 (mV) | Residual at WLEN (mV) |
|---|---|---|---|---|---|---|
| tt | 12 | 1.462 | 413.6 | 238.2 | 514.7 | 0.00 |
| ss | 12 | 2.389 | 352.3 | 200.1 | 440.6 | 0.03 |
| ff | 12 | 1.037 | 395.1 | 220.9 | 500.8 | 0.02 |
| sf | 12 | 1.877 | 374.1 | 207.8 | 463.5 | 0.00 |
| fs | 12 | 1.189 | 429.2 | 248.5 | 524.4 | 0.00 |

At tt the search's split fell from 514.7 mV at code 15 to 413.6 mV at code 12 and 238.2 mV at code 0. The macro bench also prints its worst clock to Q over the reads (1.49 ns at tt, 2.45 ns at ss, 1.06 ns at ff, 1.93 ns at sf, 1.21 ns at fs) and the peak of any unselected wordline (21.4 mV at ff). Read energy is judged at tt only, and the macro bench printed 3.22 pJ at ff and 3.08 pJ at fs.

The planted faults were both caught: predecoder_swap gave 52 bit errors in function_tt, and critical_path_drain_loads gave a split error of 7.37 %.

## CPU time

The whole run took 35 minutes and 151 CPU-minutes (user and system time of `.ci/run`). CPU time of each bench in it, from the times of the files in each run folder, with the other benches sharing the 8 cores:

| Bench | Runs | CPU-minutes |
|---|---|---|
| macro | 5 corners | 86.2 (15.5 to 19.0 a corner) |
| trim | 5 corners | 34.6 (6.1 to 7.4 a corner) |
| address | tt | 9.0 |
| delay | 5 corners at 4 points | 4.2 |
| offset | 30 samples at tt | 2.8 |
| cp | tt | 2.3 |
| leakage | ff | 0.8 |
| snm | 5 corners at 4 points | 0.2 |
| planted faults | address and cp again at tt | 11.1 (8.8 and 2.3) |

The same revision's runs have varied by up to a fifth with the load of the machine, and an earlier run of nearly the same benches took 181 CPU-minutes.

What is not met or not built stands in signoff/pending with its reason.

## Commands

Simulate the macro writing and reading at typical, printing what it read against what it wrote:

    make demo

Draw the column slice and the delay line into build/layout/ with the kit's device cells, and render doc/column_slice.png and doc/delay_line.png from them:

    make layout
    make layout-png

Run the tests, then the whole sign-off, every configuration in signoff/ in turn:

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines; only its last line SIGNOFF PASS counts as signed off. signoff/peripherytrim.limits.toml is an unchanged copy of the locked limits, and signoff/peripherytrim.toml adds the blocks and benches. signoff/column_slice.toml signs off the drawn column slice alone: DRC, LVS, extraction and the offset row on the extracted netlist, with the planted layout fault. signoff/delay_line.toml does the same for the drawn delay line, with the trim range row at both ends of supply and temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; array.sp is generated by circuits/array.py |
| benches/ | ngspice decks; macro, address, cp and leakage are generated by `python3 -m peripherytrim.stimulus` |
| peripherytrim/ | stimulus generation, the trim bench (peripherytrim/trim.py) and the measurements of the benches, in Python |
| sizing/ | sizing/tables.py and the gm/ID, FO4 and read-stack tables it generates |
| rtl/ | the trim guard package of the SystemVerilog search |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| layout/ | the gdstk script that draws the column slice and the delay line, and the picture renderer |
| doc/ | design review table, failure log and the pictures of the drawn blocks |
