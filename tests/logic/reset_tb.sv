`timescale 1ns / 1ps

module reset_tb;
  import trim_search_pkg::*;

  localparam int RANDOM_CYCLES = 20;
  localparam int DRIVEN_CYCLES = 8;

  logic                 clock = 1'bx;
  logic                 reset_n;
  logic                 start = 1'bx;
  logic                 result_valid = 1'bx;
  logic                 result_pass = 1'bx;
  logic                 request;
  logic                 done;
  logic                 reject;
  logic [CODE_BITS-1:0] code;

  trim_search dut (.*);

  int unknown_outputs = 0;
  int seed = 11;

  task automatic sample(input string when);
    // icarus 13 gives $isunknown of a concatenation as 1 with every bit known, so reduce instead
    if ((^{request, code, done, reject}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s: request %b, code %b, done %b, reject %b", when, request, code, done, reject);
    end
  endtask

  initial begin
    // reset_n falls from x at 1 ns because an initialiser raises no event for the asynchronous reset
    #1 reset_n = 1'b0;

    // unknown inputs and an unknown clock in reset
    #9 sample("in reset with unknown inputs");
    clock = 1'b0;
    #5 clock = 1'b1;
    #5 clock = 1'b0;
    sample("in reset after a clock edge with unknown inputs");

    // random inputs in reset
    repeat (RANDOM_CYCLES) begin
      {start, result_valid, result_pass} = 3'($random(seed));
      #5 clock = 1'b1;
      #5 clock = 1'b0;
      sample("in reset with random inputs");
    end

    // inputs driven to 0 across the release
    start = 1'b0;
    result_valid = 1'b0;
    result_pass = 1'b0;
    #2 reset_n = 1'b1;
    #1 sample("at the release of reset");
    repeat (DRIVEN_CYCLES) begin
      #2 clock = 1'b1;
      #5 clock = 1'b0;
      #3 sample("after a clock edge out of reset");
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
