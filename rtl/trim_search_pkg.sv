package trim_search_pkg;

  // codes added to the last passing code, the larger of the model's fail-probability guard and the
  // guard that keeps 100 mV of split at every corner for a part that never fails. 9 is the second,
  // set by the trim bench at the five corners with the column slice and the delay line extracted:
  // at code 9 it read 110.9 mV at ff (1.32 V, 100 C), the lowest corner, where the search at 1.20 V
  // and 27 C gave 135.6 mV at code 9 and 110.1 mV at code 8. The model's guard is not computed yet.
  localparam int unsigned GUARD = 9;

  localparam int unsigned CODE_BITS = 4;

endpackage
