package trim_search_pkg;

  // codes added to the last passing code. It must be the larger of the model's
  // fail-probability guard and the guard that keeps 100 mV of split for a part that
  // never fails; 12 is an estimate, not yet taken from the trim bench or the model
  localparam int unsigned GUARD = 12;

  localparam int unsigned CODE_BITS = 4;

endpackage
