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

Read energy
  The macro bench gives 2.527 pJ a read at tt, over the 2 pJ limit. Not fixed yet. In a short run by hand with a supply for each block, the control block (0.9 pJ), the slices (0.58 pJ) and the delay line (0.42 pJ) took the largest shares.

Critical path split
  The critical path's split at sense enable was 5.96 % off the full array's at tt, because lumped capacitors stood in for the seven slices without a data path and carried less charge than their gates, so SAE and the isolation edge came early. The seven slices are now real column_slice instances on the critical path's bitlines, and the split error is 0.71 %.

Sense amplifier input sag
  With the read mux open at evaluation, the amplifier input gates dropped from 1.2 V to about 0.56 V, because the channel charge of the large input pair is drawn from about 5 fF of input node. A capacitor on the input or a boost from SAE did not speed resolution, so neither was kept; isolation at SAE leaves the sag in place.

Undecided latch at zero differential
  With no mismatch and exactly 0 V of input, the latch stayed undecided. The offset search takes an undecided step as not the low-end decision, and its post script rejects an undecided end of the range, so a dead SAE voids the run.

Dead trim window
  The trim bench's search at tt never fails: code 0 still gives 238 mV of split at 1.20 V and 27 C, and code 15 gives 515 mV, so every part ships at code 0 plus the guard. The SAE path through the control block adds about 190 ps after the delay line, and the bitline slope is near 1.8 mV/ps. Not fixed yet.

Column slice amplifier input short
  The first drawing of the column slice failed LVS with SA_BLB and DRAIN_BLB on one net: the amplifier's SA_BLB feed came down in Metal2 across the Metal2 jog that took DRAIN_BLB from the reset pmos to the middle of the input pair. That jog is now Metal1, under the feed.

Column slice first DRC
  The first DRC run found the NWell of the outer output pmos 0.02 um past the cell's edge, GatPoly notches where the input pair's gate bars met their contacts and where a latch-crossing knee ran 0.085 um under its contact, a DRAIN_BL via 0.155 um above a dummy's strip, Metal2 to Metal4 spacing at the square pads of stacked vias, and too little Metal3 in a 0.4 um jog. The cell is now 7.1 um wide, the gate bars are 0.3 um tall, the knee sits 0.4 um below its contact, the DRAIN_BL row is 0.05 um higher, stacked-via pads are 0.2 um wide along their track, and the jog is 0.5 um.

Column slice tail fingers
  With the tail drawn as four fingers, each half of the input pair reached only its own tail strip, and LVS found TAIL split in two. A Metal2 bar across the pair's two TAIL strips joins them.
