package trim_search_pkg;

  // codes added to the last passing code: the larger of the model's guard and the floor guard,
  // both measured. the floor guard, the smallest code that keeps 100 mV of split at every corner
  // for a part that never fails, is 9: at sf (1.08 V, 0 C) the model bench read 115.3 mV at code 9
  // and 98.7 mV at code 8, with the column slice and delay line extracted (signoff sim of 1579837,
  // five corners). the trim bench read 146.8 mV at code 10 at sf in the same state, and its five
  // mismatch samples at typical lost up to 4.6 % of split at their code. the model's guard for a
  // read-fail probability under 1e-6 is at most 5 (sf). the model bench prints both guards and
  // guard_margin_codes at every corner.
  localparam int unsigned GUARD = 9;

  localparam int unsigned CODE_BITS = 4;
  localparam int unsigned SLOWEST = (1 << CODE_BITS) - 1;

endpackage
