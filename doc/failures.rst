Design failures
===============

Macro operating point
  The operating point of the whole macro did not converge (256 bistable cells and the latches) and left every node at NaN. The benches now ramp the supplies from zero with ``uic``, so the state comes from a real power-up.

Macro run time
  The address bench took 27.7 minutes on one core at reltol 1e-4 with a 20 ps step cap, past the 20 minutes allowed a corner. The decks now use reltol 1e-3 and a 100 ps cap, which cut a nine-cycle run from 3.5 to 1.5 minutes and moved its access by 2 %.

CI time with the trim bench
  With the trim bench added, a whole CI run took 188 CPU-minutes, over the 180 allowed, although the delay bench already capped its step at 5 ps and the offset search took 11 steps, each halving its bench. Reltol 2e-3 in the macro and address decks took 16 % less time on a short run, but the macro bench at fs then stopped on a timestep too small at 382 ns, so it was dropped. A 300 ps step cap in the macro deck stopped the same way at ss, sf and fs, so the macro and address decks stay at reltol 1e-3 and 100 ps. The time was found elsewhere: the offset deck caps its step at 10 ps (sigma 9.88 against 9.86 mV, in 0.4 of the time), the delay deck runs 4 ns a code instead of 6 with a 10 ps step cap (range moved by 0.4 %), the trim and cp decks run at reltol 3e-4, the trim bench reads codes 15 and 0 at the corner from data written once, and at tt it takes the corner's reads from its search, which already runs at that condition. A single WLEN pulse a code was tried in the delay deck and dropped, because the first pulse after the operating point came 6 ps off the settled one.

Delay line fixed part
  A first cut of four alternating starved stages with series switches had 308 ps of fixed delay and a range of 1.73, because the stages were limited by their slow input edges. The starved stages now have no series switch, the unit gates are driven by WLEN directly, and the last starved stage drives SAE.

Delay line starver ratio
  A series PMOS switch robbed the starver of headroom and the current ratio reached only 2.2 against 2.9. The starver source now goes to VDD and the input only switches an NMOS that holds the node low.

Delay line reset
  SAE fell 178 ps after WLEN at ss through a weak NAND. SAE is now reset directly by an NMOS, 132 ps at worst.

Sense amplifier resolution
  The first latch (1/0.25 devices) took 390 ps. A 2/0.13 latch and two 2/0.25 input fingers a side bring it to about 270 ps from SAE to OUT at 30 mV, still slower than the 70 ps of the plan's budget.

Sense amplifier offset
  The first offset sigma was 13.1 mV because the latch NMOS mismatch is referred almost one to one to the input. Latch NMOS of 2/0.25 gave 9.8 mV.

Critical path split
  The critical path's split at sense enable was 5.96 % off the full array's at tt, because lumped capacitors stood in for the seven slices without a data path and carried less charge than their gates, so SAE and the isolation edge came early. The seven slices were then made real column_slice instances on the critical path's bitlines, and the split error was 0.71 %.

Sense amplifier input sag
  With the read mux open at evaluation, the amplifier input gates dropped from 1.2 V to about 0.56 V, because the channel charge of the large input pair is drawn from about 5 fF of input node. A capacitor on the input or a boost from SAE did not speed resolution, so neither was kept; isolation at SAE leaves the sag in place.

Undecided latch at zero differential
  With no mismatch and exactly 0 V of input, the latch stayed undecided. The offset search takes an undecided step as not the low-end decision, and its post script rejects an undecided end of the range, so a dead SAE voids the run.

Dead trim window
  The trim bench's search at tt never failed: code 0 still gave 238 mV of split at 1.20 V and 27 C, because the SAE path through the control block added about 190 ps after the delay line, and the bitline slope is near 1.8 mV/ps. SAE now comes from the delay line's own node through one gate, and code 0 gives 30.7 to 37.6 mV at the five corners.

Mirrored sense timing
  With SAE moved into the delay line, a mirrored starved edge followed by a NAND2 and an inverter into the eight amplifier tails added about 100 ps after the last starved node, so the fixed part reached about 120 ps and the range fell to 2.0 at tt. The units now discharge the line's node directly, as the selected cells discharge their bitlines, and SAE comes from that node through one NOR2 at a fanout near 2. The fixed part is 55 to 128 ps and the range 2.36 to 2.44 over the corners and their supply and temperature ends.

Three-gate sense path
  A sharp inverter on the slow node, followed by the NAND2 and inverter, gave clean edges but a fixed part of 124 ps and a range of 2.07 at tt, so it was dropped.

Isolation after sense enable
  With the mux gate driven by a NAND3 whose NMOS sat on the slow node, the mux closed 75 ps after SAE at code 12 and up to 160 ps after it at code 15, because the NMOS stayed on while the node fell slowly and the wide pull-up coupled the gate below ground. The mux is now opened by a strong path that ends when WLEN rises, held open by a weak device, and closed by a 32 um pull-up, so it closes 29 ps before SAE at code 0 and 64 ps before it at code 15 at tt.

Slow sense-enable reset
  At ss, 1.08 V, SAE had not fallen 750 ps after WLEN, because the node's restore device (4 um) and the SAE reset device (2 um) were small against the sense driver's load. The reset device is now 4 um and SAE falls within 360 ps at ss, 1.08 V.

Cycle longer than the period at ss
  At ss, 1.08 V and 100 C, a read at code 15 held WLEN high until 2.87 ns after the clock, because WLEN only fell once the access register had been reset, and the next access found WLEN still high. WLEN now falls two gates after DONE, and the access register's reset follows. With the starving load sized for the extracted layouts, a read at code 15 at ss, 1.08 V and 100 C still took 3.2 ns from the clock until DONE had fallen again, so the next access found the access register held in reset. DONE's pull-down was halved so that it fires earlier in the slow ramp, and the trim bench's corner reads ran at a 4 ns period for a while, which hid the fault: at ss, 1.08 V, code 15 and 14 still lost the access after a long cycle at 3.0 ns. The access register is now reset by a short pulse from DONE, the delay line's node is restored only after act has fallen, and SAE is held by a latch of its own until precharge starts. The trim bench's corner reads run at 3.0 ns with back-to-back writes and reads of opposite data at code 15, and the fresh-clone run of 0905494 lost no access at any corner (period_failures 0).

Read energy
  The macro bench gave 2.527 pJ a read at tt, over the 2 pJ limit, and a bench with a supply for each block 2.41 pJ at code 12. Three attempts at sizes followed: the units stopped at DONE with WLEN two gates after it (2.41 pJ), the precharge halved to 0.6 um (2.30 pJ on the schematics, 2.40 pJ with the extracted column slice, then set back, see Half-selected cells lost at fs), and a smaller keeper and SAE reset (0.03 to 0.04 pJ each, not kept). The macro bench then read 2.658 pJ and the energy bench 2.585 pJ by block. A later bench with a supply of its own for every driver put 0.35 pJ on the starved node, 0.32 pJ on the bitlines, 0.40 pJ on the amplifiers' drain and latch nodes, 0.29 pJ on SAE and 0.21 pJ on PRE_N. An earlier version of this note put about 0.1 pJ of crowbar current on the slow SAE ramp; that bench measured the same SAE charge with a 190 ps edge as with a 45 ps edge (220 and 221 fC), so there is none, and the statement is withdrawn. The charge was set by how a read ended, so the structure was changed; see Read energy by block after the read was ended at the sense point.

Column slice amplifier input short
  The first drawing of the column slice failed LVS with SA_BLB and DRAIN_BLB on one net: the amplifier's SA_BLB feed came down in Metal2 across the Metal2 jog that took DRAIN_BLB from the reset pmos to the middle of the input pair. That jog is now Metal1, under the feed.

Column slice first DRC
  The first DRC run found the NWell of the outer output pmos 0.02 um past the cell's edge, GatPoly notches where the input pair's gate bars met their contacts and where a latch-crossing knee ran 0.085 um under its contact, a DRAIN_BL via 0.155 um above a dummy's strip, Metal2 to Metal4 spacing at the square pads of stacked vias, and too little Metal3 in a 0.4 um jog. The cell is now 7.1 um wide, the gate bars are 0.3 um tall, the knee sits 0.4 um below its contact, the DRAIN_BL row is 0.05 um higher, stacked-via pads are 0.2 um wide along their track, and the jog is 0.5 um.

Column slice tail fingers
  With the tail drawn as four fingers, each half of the input pair reached only its own tail strip, and LVS found TAIL split in two. A Metal2 bar across the pair's two TAIL strips joins them.

Delay line access drains open
  The first extraction of the delay line failed LVS with RSEL_EN lacking all 22 access drains. The Metal1 lines from the RSEL_EN bar stopped at the edge of the units' diffusion, but the kit's cell for the 0.15 um access device starts its strip's Metal1 0.02 um inside its 0.3 um contact pad, so every line ended 0.02 um short. The lines now run 0.1 um into the strip.

Delay line first DRC
  The first DRC run found pSD gaps of 0.12 to 0.18 um between neighbouring pmos of the logic row and between the sense-enable pull-up and the restore pmos, because each device cell ends its pSD 0.18 um past its diffusion and pSD needs 0.31 um; the keeper's drain via pad on its 0.3 um strip, under the 0.09 um2 Metal1 area; and the SAE bar 0.18 um from the lower VSS rail, where the SAE pull-down's strip abuts the bar and makes it wider than 0.3 um, which needs 0.22 um over a run of more than 1 um. One pSD box now spans the logic row's pmos and another the gap beside the restore pmos, the keeper's via pad is 0.32 um wide, and the SAE bar is 0.26 um tall with its lower edge 0.22 um from the rail.

Column slice coupling
  The first drawing's extraction put 2.41 fF between the amplifier inputs and 0.93 fF from SA_BL to BLB1, and each input totalled 7.4 fF, because the inputs ran 14 um side by side on Metal2 from the read mux past the write mux and the driver, beside BLB1 and DL. The bitlines sat at minimum space (1.36 to 1.56 fF between neighbours, BL0 and BLB0 29 % apart in total), and the SAE strap ran beside OUT_N (1.43 fF) and DRAIN_BLB (0.81 fF). On the trim bench at tt the split at the production code was 97.2 mV. The read mux now sits directly over the amplifier, which is drawn tail first, and the write driver at the bottom; the bitlines are mirrored about the axis with a VDDM shield on each side, the middle shield runs on between the inputs, and SAE goes down the axis on Metal4. The read mux devices are drawn in the script with the bitline and input strips contacted in opposite halves of the finger, because the kit's cell alone coupled 0.10 fF across each gate; the input precharge gates are mirrored to the right so that PRE_N couples to both inputs alike, and the inner pair's gate bar runs long to match the outer pair's poly. The inputs now total 2.05 and 2.06 fF, with 0.22 fF between them, at most 0.04 fF to a bitline, 0.02 fF to DL or DLB and 0.05 fF to SAE. Neighbouring bitlines couple at most 0.15 fF and each pair is within 1.8 %, and SAE couples 0.03 fF to OUT and OUT_N and at most 0.12 fF to a drain. The split at the production code is now 152.1 mV, the offset sigma 7.80 mV against 9.33 mV, and the cell is 31.09 um tall against 28.11 um.

Column slice systematic offset
  With no mismatch the offset bench gave +12.1 mV on the previous drawing's extraction, -6.6 mV on the first drawing's and -0.1 mV on the schematic, because DRAIN_BL took the input pair's two outer strips (1.36 um2 of junction) and DRAIN_BLB the shared middle one (0.76 um2). The redrawn pair stands on two mirrored diffusions, so that each drain has one end strip in each (0.51 and 0.51 um2 a side). The first extraction of that drawing gave -7.9 mV. Added capacitors showed about 30 mV/fF on a drain or latch node, 55 to 60 mV/fF on an amplifier input and over 100 mV/fF on the coupling from a latch node to SAE, and averaging each mirrored pair of extracted capacitors brought the offset to -0.1 mV, so the wiring was the cause. The fixes below leave +8.6 mV, about 3 mV of it from RSEL0_N in the read mux and 2.5 mV from TAIL on SA_BL.

Column slice VSS strap
  The substrate strap to the output nmos ran on the left only, 0.31 um beside the DRAIN_BL track, which gave DRAIN_BL about 0.4 fF more to VSS and shielded it from OUT while DRAIN_BLB took 0.15 fF of OUT_N. A mirrored VSS stub now runs on the right down to the VDD rail.

Column slice input rows
  With the inner gates' input row 0.35 um above the pair, SA_BLB took 0.27 fF of TAIL against 0.15 fF for SA_BL, and 0.13 fF of its drain against 0.06 fF, from the strip ends. The outer gates are now joined on Metal1 0.8 um above the pair and the inner gates on poly 0.5 um higher, and TAIL crosses the rows on Metal3. The inputs have 0.74 and 0.73 fF to VSS, 0.14 and 0.11 fF to TAIL and 0.25 fF between them. A Metal1 bar on each input 0.5 um apart (0.68 fF between the inputs) and a DRAIN_BLB Metal2 bar across the pair (0.77 fF between the drains, 0.96 fF to TAIL) were tried and dropped.

Column slice latch rows and SAE
  The LAT_BLB crossing row sits 0.5 um below the LAT_BL row, nearer the SAE via stack, and LAT_BLB took 0.327 fF of SAE against 0.270 fF, worth about -6.5 mV of offset. The left stack's Metal2 pad now reaches as far under the upper row, which gives 0.334 and 0.327 fF.

Column slice PRE_N line
  At the precharge row the PRE_N Metal3 line lay 1 um from WSEL1 and took 0.47 fF of it. It now runs midway between RESTORE_N and WSEL1 and takes 0.29 fF.

Column slice redraw DRC
  The first DRC run of the redrawn slice found Metal1 under the minimum area (0.085 against 0.09 um2) at the via pads on the 0.3 um reset strips and the 0.2 um input precharge strips, and 0.125 um of Metal1 between the dummy's VSS plate and the DRAIN_BL via. The pads are now 0.32 um wide and the plate starts at the dummy's diffusion.

Half-selected cells lost at fs
  With the bitline precharge halved to 0.6 um, the macro bench at fs (1.32 V, 0 C) read six words of the first checkerboard pass as 0x00 instead of 0xFF, every one an even word in an odd row whose odd neighbour was written next in the same row. The cells that had just been written with 1 were flipped when their row opened again for the neighbour's write, which points at a written bitline not restored in time. The precharge devices are back at 1.2 um. The writes bench, whose two writes go to different rows, passed at fs and did not show it.

Macro decks at trtol 20
  To save CPU time the macro, address and energy decks were run at trtol 20, which took a fifth off a six-cycle run. In the fresh-clone run the macro bench then stopped at tt and sf on a timestep too small in the clock driver (node xdclk.mid), so the function rows had no value there. The decks are back at reltol 1e-3 with the default trtol, which passed at every corner before.

Macro deck stopped at sf during the power-up
  Back at the default trtol, the next fresh-clone run stopped the macro bench at sf (1.08 V, 0 C) on a timestep too small in the clock driver (node xdclk.mid) 1.1 ns into the run, during the power-up and before the first clock edge. The 100 ps step cap let the solver take a step that it could not recover from; the same deck with a 50 ps cap ran to the end with no error and 0 of 512 bits wrong. The trapezoidal rule at the 100 ps cap also ran the whole sf deck (944 s, 0 of 512 bits wrong), and at a 50 ps cap the whole tt deck (845 s against about 1000 s for gear, the same 512 bits read, read energy 2.641 against 2.614 pJ). The macro and address decks now run with the trapezoidal rule at 100 ps; the whole tt deck then reads a read energy of 2.658 pJ. It stays out of the trim decks: there it moved the split at some codes by more than 10 % against gear.


Delay deck pulse shorter than the slowest code
  The delay deck held WLEN high for 1 ns a pulse, but at ss and 1.08 V code 15 takes 1.02 ns from WLEN to SAE, so SAE rose as WLEN was already falling and the restore device was turning on. The smallest step at ss, 0 C and 1.08 V read 0.32 % where the other conditions read about 3.4 %. The deck now runs all sixteen codes in one transient, one pulse a code after a first pulse that settles the line, each 1.6 ns high and 1.2 ns low with the code changed half way through the low phase. At ss, 0 C and 1.08 V the smallest step is now 3.45 % and the range 2.47; a run takes about 11 s against 19 s.

CPU time over the budget
  The fresh-clone run of the sense timing with the extracted slice and delay line took 200.7 CPU-minutes and 36.7 minutes on 8 cores, over the 180 CPU-minutes allowed. The trim bench (ten runs of a 65-cycle deck on the 1200-device critical path) and the macro bench (five runs of a 129-cycle deck on the 2778-device macro) take 79 and 78 of them; a step of either costs about 31 us a device, and their step counts are set by the events of each cycle, not by the step cap. Attempts: trtol 20 (stopped on a timestep too small, see above); the trapezoidal rule in the macro and address decks (about 5 % less per macro run); the delay deck in one transient (11 s a run against 19 s); reltol 1e-3 with a 25 ps cap in the trim deck (the same time as reltol 3e-4 at 50 ps) and a 100 ps cap there (no time saved, splits moved by up to 10 %), neither kept; abstol, vntol and KLU in the macro deck (no time saved). With eight runs at once a deck took up to 1.5 times as long as alone (the trim deck at tt 8.0 minutes early in the run against 6.3 alone). The sign-off now runs six simulations at a time: two fresh-clone runs then took 178.3 and 146.4 CPU-minutes (37.9 and 31.6 minutes), with the same figures; the spread between runs of the same work is that large on this machine, so the slower figure is the one to hold under the budget.

Model split from an idealised column
  The first model fitted the bitline slope on a column of 16 cells read through the slice with the wordline, the read mux gate and SAE from bench drivers. At tt it predicted 251 mV at code 9 where the critical path read 130 mV, and its access was 7 % short. The bitline itself fell at about 1.8 mV/ps in both, but in the critical path the read mux gate only reaches about 0.3 V, because the opening pull-down stops when WLEN rises and a weak device holds it, and the mux begins to close about 100 ps after the wordline, so the amplifier inputs follow the bitline late and stop early. SAE also rises over about 150 ps from the delay line's gate into eight slices, against 50 ps from a bench driver, so SAE to Q came out short. Replaying the control block's waveforms onto the column was tried next and still read 232 mV, because a stand-in of lumped gates without the slices' extracted wire let the mux gate fall to 0 V. The model now fits the slope and the lost time from two reads of a reduced read path (control, decoder, delay line, one real slice and column, the other slices as gate loads with their extracted wire read from the netlist), and predicts 177.2 mV at code 10 at tt against 177.0 mV on the critical path, with the access 2.4 % short.

Critical path slices as gate loads
  To save CPU time the seven slices without a data path were replaced by their bitline precharge and gate-only devices of their total size. Gate-only tail and resets left SAE with a fifth less charge than seven real slices, because they miss the Miller charge as the amplifier's inner nodes fall; the split error passed at tt (1.82 %) and failed at ff (6.96 %, SAE 3.5 ps early). The kit's default pre_layout=1 added overlap that the extracted wire already holds (PRE_N 32 % heavy), and ng=14 lost 20 to 30 % of the gate fringe. The stand-in now keeps one amplifier seven times as wide with seven separate tails, inputs held a full swing apart so that it resolves every read, pre_layout=0 and one finger on every device, and the extracted wire of seven slices; the control lines' charge matches seven extracted slices within 1 % (8 % on WSEL). The critical path has 991 devices against 1238, the trim search at tt runs about 17 % faster, the split error is 1.44 % at tt, and the planted drain-load fault still reads 6.33 %.

Address deck with the predecoder fault stopped during the power-up
  In the fresh-clone run of 724dbe3 the planted predecoder fault was not judged: its address deck stopped 0.7 ns into the power-up, before the first clock edge, on a timestep too small at the clock driver (trapezoidal rule, 100 ps cap), so function_tt had no value and the fault counted as missed. The same deck ran with gear at 100 ps and with the trapezoidal rule at 50 ps. The address deck now runs at 50 ps; both its runs (fault and product) then ran to the end in 366 s each, about what they took at 100 ps, the fault with 48 of 256 bits wrong and the product with none.

Weak logic bench
  Every case of the trim search testbench began with a reset, the tester answered after exactly two cycles, and start stayed high for the whole search. A search that ignored start once done, and one whose new start left reject set, both passed all 43 cases. The testbench now reruns every case from the last search's done with random latencies from a fixed seed, one-cycle start pulses, a stale answer held across a reset and a start in the first cycle after reset. Those two searches now fail 129 and 100 of 215 cases. The RTL itself was correct.

Sense enable reset at the next access
  With SAE held through the precharge and reset only when the next access raised act, the amplifier's reset came after the input precharge had ended, and its kickback lifted both inputs and the open bitlines to about 1.6 V. The next read then resolved 27 mV of input split the wrong way at tt. SAE is now reset by PRE at the start of the precharge, after the row has closed, so the precharge takes up the kickback.

Stacked access units
  With the starved node's capacitor removed, the units were weakened by stacking two, three and four access devices in series. The stacks turned on late in the rise of WLEN and lost current as the node fell, so the fixed part grew with the stack (81, 141 and 173 ps at tt for one, three and four devices) and the range stayed at 2.08 to 2.13. A unit is now an access device of the bitcell over a 0.15 by 1.2 um pull-down, which sets a nearly constant current as the node falls; the range is 2.46 to 2.54 over the corners on the schematic, with code 0 at about 30 mV of split at tt.

Faster wordline end
  To cut the bitline energy, the row drivers' pull-downs and their WLEN pull-ups were doubled, which ended the wordline 114 ps after WLEN instead of 195 ps. The bitlines of the open row still reached 0 V, because they fall at about 3 mV/ps and stay open for more than 400 ps even at code 0, so the array energy moved by 1.5 % while WLEN took 0.035 pJ more. The decoder was set back.

Sense amplifier without drain reset
  Leaving out the two drain reset devices would have saved about 0.07 pJ a read, but the offset sigma rose from 11.3 to 15.0 mV over 28 samples on the schematic, because the pair's drains then start each evaluation near VDD less a threshold and the latch's own mismatch weighs more. The reset devices stay, at 0.3 um.

Delay line redraw first DRC
  The first DRC run of the redrawn delay line found a Metal1 notch where a 0.16 um strap joined the pull-up's 0.31 um RSEL_EN contact pad to the unit bar, and Metal2 errors at the RSEL_EN riser's landing on the 0.2 um unit bar, where the riser's track ran 0.145 um past its pad and a WLEN strap via pad stood 0.045 um out of its line. The strap is now as wide as the pad, the track ends at the bar, and both vias have pads along their lines.

Delay line code 7 slower than code 8
  The first extraction of the redrawn delay line was not monotonic at 1.08 V: at tt and 0 C code 7 took 428 ps against 421 ps for code 8. The TRIMB3 bus ran at minimum space between DONE_N and TRIMB2 and carried 14.3 fF of wire, 5.2 fF of it to TRIMB2, which falls as TRIMB3 rises at that change of code, so TRIMB3 was only at 0.75 V when WLEN rose 0.6 ns after the change. The buses are now spread with TRIMB3 clear of the others, and the bit-3 and bit-2 units share contacts in pairs. TRIMB3 carries 5.2 fF, and the smallest step is 2.0 % at fs, 100 C, 1.08 V, against about 4.2 % on the schematic there, because its nor2 still settles slowly into eight long gates.

Delay line WLEN strap
  Strapping the WLEN poly bar of the units at every gap put 1.93 fF between WLEN and RSEL_EN. Contacts at every tenth gap cut this to 0.80 fF.

Delay line static trim enables
  With the trim inverters moved beside the READ and PRE inverters, the RSEL_EN riser from the restore drain landed on the RSEL_EN bar 0.175 um from a unit's top strip, and the flat via's 0.21 um Metal1 pad on the 0.2 um bar left a notch under 0.18 um. The restore pmos now lands its drain midway between two units. The Metal4 VDD riser that feeds the fixed units' gates first stood 0.185 um from the Metal4 pad of the TRIMB3 bus landing; it now stands 0.7 um to the right of the TRIM3 inverter. With the inverters the code 7 to 8 step is 6.1 to 7.0 % at every corner and end, against 2.0 % before at fs, 100 C and 1.08 V.

Column slice reset strips open
  The first extraction with the 0.2 um reset fingers left the VDD strip of each reset pair floating, because the kit's cell for a finger under 0.3 um starts its strip's Metal1 0.02 um inside the pad and the line from the VDD rail ended 0.02 um short. The line now runs 0.1 um into the strip.

Column slice drains shorted
  With the reset pairs moved onto the latch pmos's outer strips, DRAIN_BLB's wide Metal2 track lay over the DRAIN_BL via on the input pair's outer right strip, and LVS found the two drains on one net. The track now stays 0.375 um outside the pair and is reached by a Metal2 jog along the drain row.

Column slice reset pSD
  The first DRC run of the new reset pairs found 0.24 um of pSD gap between each output pmos and its reset pair, where 0.31 um is needed. A pSD box now fills each gap.

Column slice SAE pad after the reset change
  After the reset change the nominal offset rose from 8.6 to 12.9 mV, because the left SAE pad's reach under the upper crossing row had been matched to the old reset contacts and now gave LAT_BL 0.277 fF of SAE against 0.236 fF, and DRAIN_BL 0.189 against 0.143 fF. Without the reach the offset is +1.4 mV.

Column slice bitline shields
  Removing the VDDM shields between the columns below the restore saved 1.0 fF on every bitline but put 0.39 fF between BL1 and BL0, and moving the outer shields 0.2 um further out saved only 0.55 fF, so a Metal2 shield 0.31 um away costs about 0.15 fF/um of bitline. The outer pair now runs on Metal4, where no shield is needed beside it, and carries 2.70 fF of wire in the slice against 4.24 fF.

Column slice select rows
  With the select bars rising at both ends, 0.29 um bars and 0.48 um between the rows, RSEL0_N and RSEL1_N coupled 2.37 fF. The bars are now 0.16 um and the rows 0.8 um apart, which gives 0.90 fF.

Column slice input precharge DRC
  The first DRC run of the new PRE_N feed found GatPoly width errors where the gate stubs ended at the middle of their joining bar, and a 0.12 um2 well-tie diffusion where 0.122 um2 is needed; the next try put the larger tie 0.16 um inside the NWell where 0.24 um is needed. The stubs now run to the bar's outer edge, and the ties are 0.15 um2 and half-turn symmetric.

Column slice PRE_N on Metal5
  A Metal5 riser to the input precharge cut PRE_N by only 0.11 fF, because it added 0.37 fF to VSS, and doubled the coupling between BL1 and BLB1 from 0.11 to 0.22 fF. A Metal5 PRE_N line across the cell gave 4.07 fF against 3.83 fF. Both were dropped.

Read energy by block after the read was ended at the sense point
  The energy bench's table by block is held at 1.8 pJ at tt by a row of the project's own configuration. Attempts, each from the energy bench at tt with the column slice and the delay line extracted:

  1. No capacitor on the starved node, units that stop at the end of the read, SAE one gate from the node with a holder of its own, a smaller amplifier, a bitline restore of its own on the write path and data-in registers clocked on writes only: 2.585 to 2.048 pJ.
  2. The column slice redrawn for read energy (outer bitlines on Metal4, narrower select rows, smaller resets) and the delay line's trim enables made static: 1.858 pJ (control 0.633, delay line 0.262, column slices 0.403 from VDD and 0.315 from VDDM, data_io 0.146, row decoder 0.101). The macro bench at tt read 1.843 pJ, under the specification's 2 pJ.
  3. The end of the wordline made faster: the row drivers' pull-downs and their WLEN pull-ups doubled, which moved SAE to the wordline's fall from 395 to 215 ps with the control block's end-of-cycle pull-up and WLEN pull-down also doubled, and the largest bitline swing from 1166 to 995 mV on the cp bench. VDDM fell from 0.315 to 0.272 pJ while the control block rose from 0.633 to 0.679 pJ, 1.860 pJ in all; the decoder change alone gave 1.864 pJ. Not kept.

  The bitlines of the open row fall at 2 to 3 mV/ps, and at code 10 the sense point comes about 250 ps after the wordline rises (cp bench at tt), so they have dropped about 0.5 V at the sense point and reach about 0 V before the row closes; holding the swing near 0.5 V would need the row to close within some 50 ps of the sense point, which the control block's end of cycle and the decoder, about 400 ps between them, do not reach. What is left over the plan's budget by block is the bitlines (0.315 against 0.15 pJ) and the amplifiers' drain, latch and output nodes (0.403 against 0.30 pJ). The row stays pending at 1.858 pJ.

CPU time over the budget on a slower machine
  The fresh-clone run of 0905494 took 353.0 CPU-minutes and 69 minutes on 8 cores with six simulations at a time, and the run of b98914d with the same figures 357.4 CPU-minutes and 70 minutes, against the 180 CPU-minutes and 45 minutes allowed. The macro bench's five runs took 129.7 CPU-minutes against 64.4 in the run of 15c67df, and the trim bench's ten runs 104.5 against 47.6, with decks of about the same length. A 30 ns piece of the macro deck took 118 s for this design and 112 s for the design of 75782e6, side by side under the same load, with 3425 and 3307 Newton iterations, so the design costs about 5 % more a step; the old piece alone took 100 s, against about 52 s from the 31 us a device and step measured in an earlier run (see CPU time over the budget), so the same work ran about half as fast that day. Work added since: the address deck on gear (18.0 and 15.0 CPU-minutes for the product and the predecoder fault, against 7.1 and 6.6), the model-bench fault bitcell_access_one_micron (21.9) beside the missed bitcell_long_access (21.8), and one more logic fault (under 0.1). Tried: step caps of 200 and 1000 ps on the 30 ns macro piece (576 and 559 timepoints against 637, the same time, because about 5.4 Newton iterations a timepoint set it), and the trapezoidal rule with xmu 0.4 in the address deck (12.0 against 14.5 CPU-minutes at tt under load, 256 bits read right), not kept with only one run behind it. The macro bench's 512 bits at each of the five corners and the trim bench's searches at five corners and five samples alone take 234 CPU-minutes at that speed. The fresh-clone runs of 192eda2 and dd6625e, with the same work and figures, took 219.4 and 230.2 CPU-minutes and 44.9 and 47.1 minutes, 77.6 and 83.6 of them in the macro bench and 65.4 and 69.1 in the trim bench. Not met.

Address deck stopped on the trapezoidal rule at tt
  With the read ended at the sense point, the address deck at tt stopped at 99.3 ns on a timestep too small at the clock driver's inner node (xdclk.mid), where the trapezoidal rule rang on the clock edge (1.17, 1.22 and 1.19 V on successive 50 ps points); at a 20 ps cap it stopped at 130.5 ns. Gear at the 50 ps cap ran the whole deck with 0 of 256 bits wrong, and the address deck now runs on gear, at about twice the CPU time of the trapezoidal rule.

Planted bitcell fault absorbed by the trim
  The planted fault bitcell_long_access (the bitcell's access devices at 0.5 um where the delay line's units keep 0.25 um) no longer moves read_fail past its limit: the cell current falls by a quarter to a third, the nominal part still passes the search at code 0, and at sf read_fail moves from -12.52 to -7.61, under -6. The fault stays in and stands in the pending list. The same slip at 1 um, bitcell_access_one_micron, takes the cell current to less than half and moves read_fail to -2.48 at sf and above -6 at every corner, and is caught.

