`timescale 1ns / 1ps

module trim_search_tb;
  import trim_search_pkg::*;

  localparam int LATENCY = 2;
  localparam int STALE_CYCLES = 3;
  localparam int TIMEOUT = 400;
  localparam int SETTLE = 4;

  logic                 clock = 1'b0;
  logic                 reset_n = 1'b0;
  logic                 start = 1'b0;
  logic                 result_valid = 1'b0;
  logic                 result_pass = 1'b0;
  logic                 request;
  logic                 done;
  logic                 reject;
  logic [CODE_BITS-1:0] code;

  trim_search dut (.*);

  always #5 clock = ~clock;

  typedef enum {LISTEN, WAIT, ANSWER} tester_t;

  int    failures = 0;
  int    cases = 0;
  int    errors;
  string reason;

  task automatic miss(input string text);
    if (errors == 0) reason = text;
    errors++;
  endtask

  function automatic bit answer_at(input string answers, input int tested);
    return answers[SLOWEST - tested] == "p";
  endfunction

  function automatic bit readable(input string answers, input int hold, input int stale, input int done,
                                  input int reject);
    if (answers.len() != SLOWEST + 1 || hold < 1 || stale > 1 || stale < 0) return 0;
    if (done > 1 || done < 0 || reject > 1 || reject < 0) return 0;
    for (int index = 0; index <= SLOWEST; index++)
      if (answers[index] != "p" && answers[index] != "f") return 0;
    return 1;
  endfunction

  task automatic idle_check(input string when);
    if (request !== 1'b0 || code !== CODE_BITS'(SLOWEST) || done !== 1'b0 || reject !== 1'b0)
      miss($sformatf("%s: request %b, code %0d, done %b, reject %b", when, request, code, done, reject));
  endtask

  // the tester drives and samples on the falling edge, away from the search's rising edge
  task automatic run_case(input string answers, input int hold, input int stale, input int reset_at,
                          output int last_seen);
    tester_t              tester;
    int                   cycle;
    int                   count;
    int                   next_code;
    bit                   ended;
    bit                   finished;
    logic                 previous_request;
    logic [CODE_BITS-1:0] previous_code;
    logic [CODE_BITS-1:0] final_code;
    logic                 final_reject;

    reset_n = 1'b0;
    start = 1'b0;
    result_valid = 1'b0;
    result_pass = 1'b0;
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    @(negedge clock);

    if (stale) begin
      result_valid = 1'b1;
      result_pass = 1'b0;
    end
    start = 1'b1;
    tester = LISTEN;
    next_code = SLOWEST;
    last_seen = -1;
    ended = 1'b0;
    finished = 1'b0;
    previous_request = 1'b0;
    previous_code = code;

    for (cycle = 1; cycle <= TIMEOUT && !finished; cycle++) begin
      @(negedge clock);

      if (cycle == reset_at) begin
        reset_n = 1'b0;
        #1 idle_check("in reset");
        @(negedge clock);
        start = 1'b0;
        result_valid = 1'b0;
        result_pass = 1'b0;
        reset_n = 1'b1;
        #1 idle_check("after reset");
        @(negedge clock);
        start = 1'b1;
        tester = LISTEN;
        next_code = SLOWEST;
        last_seen = -1;
        ended = 1'b0;
        previous_request = 1'b0;
        previous_code = code;
        continue;
      end

      if (stale && cycle == STALE_CYCLES + 1) result_valid = 1'b0;

      // icarus 13 gives $isunknown of a concatenation as 1 with every bit known, so reduce instead
      if ((^{request, code, done, reject}) === 1'bx)
        miss($sformatf("unknown output at cycle %0d: request %b, code %b, done %b, reject %b", cycle, request,
                       code, done, reject));
      if (previous_request && request && code !== previous_code)
        miss($sformatf("code moved from %0d to %0d while request was high", previous_code, code));

      case (tester)
        LISTEN: begin
          if (request === 1'b1) begin
            if (result_valid)
              miss("request rose while result_valid was high");
            if (ended)
              miss($sformatf("request at code %0d after the search had its last answer", code));
            else if (code != next_code)
              miss($sformatf("tested code %0d where %0d was due", code, next_code));
            tester = WAIT;
            count = LATENCY;
          end
        end

        WAIT: begin
          if (request !== 1'b1) begin
            miss($sformatf("request fell at code %0d before an answer", code));
            tester = LISTEN;
          end else if (--count == 0) begin
            result_valid = 1'b1;
            result_pass = answer_at(answers, code);
            if (result_pass) last_seen = code;
            ended = !result_pass || code == 0;
            next_code = code - 1;
            count = hold;
            tester = ANSWER;
          end
        end

        ANSWER: begin
          if (request !== 1'b0)
            miss($sformatf("request high with result_valid high at code %0d", code));
          if (--count == 0) begin
            result_valid = 1'b0;
            result_pass = 1'b0;
            tester = LISTEN;
          end
        end
      endcase

      if (done === 1'b1) begin
        if (!ended) miss($sformatf("done before the last answer, at code %0d", code));
        finished = 1'b1;
      end
      previous_request = request;
      previous_code = code;
    end

    if (!finished) miss($sformatf("no done within %0d cycles", TIMEOUT));

    // start stays high, so a search that restarts on its level shows here
    final_code = code;
    final_reject = reject;
    repeat (SETTLE) begin
      @(negedge clock);
      if (request !== 1'b0 || done !== 1'b1 || code !== final_code || reject !== final_reject)
        miss("outputs moved after done with start held high");
    end
    start = 1'b0;
  endtask

  string name;
  string answers;
  string rest;
  string extra;
  string path;
  int    fd;
  int    fields;
  int    hold;
  int    stale;
  int    reset_at;
  int    last_expected;
  int    code_expected;
  int    done_expected;
  int    reject_expected;
  int    last_seen;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    while ($fscanf(fd, "%s", name) == 1) begin
      if (name[0] == "#") begin
        void'($fgets(rest, fd));
        continue;
      end

      cases++;
      errors = 0;
      reason = "";
      last_seen = -1;
      rest = "";
      void'($fgets(rest, fd));
      extra = "";
      fields = $sscanf(rest, "%s %d %d %d %d %d %d %d %s", answers, hold, stale, reset_at, last_expected,
                       code_expected, done_expected, reject_expected, extra);
      if (fields != 8 || !readable(answers, hold, stale, done_expected, reject_expected)) begin
        failures++;
        $display("case %s: miss, unreadable line", name);
        continue;
      end

      run_case(answers, hold, stale, reset_at, last_seen);
      if (last_seen != last_expected)
        miss($sformatf("last passing %0d, expected %0d", last_seen, last_expected));
      if (code !== code_expected[CODE_BITS-1:0] || code_expected > SLOWEST || code_expected < 0)
        miss($sformatf("code %0d, expected %0d", code, code_expected));
      if (done !== 1'(done_expected))
        miss($sformatf("done %b, expected %0d", done, done_expected));
      if (reject !== 1'(reject_expected))
        miss($sformatf("reject %b, expected %0d", reject, reject_expected));

      if (errors) begin
        failures++;
        $display("case %s: miss, last %0d, code %0d, done %b, reject %b, %s", name, last_seen, code, done,
                 reject, reason);
      end else begin
        $display("case %s: pass, last %0d, code %0d, done %b, reject %b", name, last_seen, code, done, reject);
      end
    end
    $fclose(fd);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
