package trim_search_pkg;

  // codes added to the last passing code: the larger of the model's guard and the floor guard.
  // the floor guard is 10. code 9 read 110.9 mV at ff (1.32 V, 100 C) on the trim bench with the
  // column slice and delay line extracted (fresh-clone run of b85c820), and the trim bench's five
  // mismatch samples at typical lost up to 9.2 % of split at their code, which leaves 100.7 mV at
  // ff. code 10 keeps about 112 mV after the same loss. the model bench prints its own guard and
  // guard_margin_codes at every corner.
  localparam int unsigned GUARD = 10;

  localparam int unsigned CODE_BITS = 4;
  localparam int unsigned SLOWEST = (1 << CODE_BITS) - 1;

endpackage
