package trim_search_pkg;

  // codes added to the last passing code; the larger of the model's fail-probability
  // guard and the guard that keeps 100 mV of split for a part that never fails
  localparam int unsigned GUARD = 12;

  localparam int unsigned CODE_BITS = 4;

endpackage
