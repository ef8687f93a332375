package trim_search_pkg;

  // codes added to the last passing code: the larger of the model's guard and the floor guard,
  // both measured. the floor guard, the smallest code that keeps 100 mV of split at every corner
  // for a part that never fails, is 9. in the fresh-clone run of 0905494, with the column slice and
  // delay line extracted, sf (1.08 V, 0 C) gave the smallest splits at code 9: 115.3 mV on the model
  // bench and 124.7 mV on the trim bench, and the trim bench's five mismatch samples at typical lost
  // up to 10.4 % of split at code 9 (151.3 against 168.8 mV), which leaves 103.3 and 111.8 mV. the
  // model's guard for a read-fail probability under 1e-6 is at most 5 (sf). the model bench prints
  // both guards and guard_margin_codes at every corner.
  localparam int unsigned GUARD = 9;

  localparam int unsigned CODE_BITS = 4;
  localparam int unsigned SLOWEST = (1 << CODE_BITS) - 1;

endpackage
