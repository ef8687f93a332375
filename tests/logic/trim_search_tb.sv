`timescale 1ns / 1ps

module trim_search_tb;
  import trim_search_pkg::*;

  localparam int LATENCY = 2;
  localparam int LATENCY_MAX = 6;
  localparam int STALE_CYCLES = 3;
  localparam int STALE_MAX = 5;
  localparam int GAP_MAX = 3;
  localparam int EARLY_MAX = 5;
  localparam int STRAY_ODDS = 8;
  localparam int TIMEOUT = 600;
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

  // every kind runs each case line against the same expectations. plain cases reset first and answer after
  // LATENCY cycles, the others draw their latencies from seed and begin where the last search ended.
  typedef enum {PLAIN, CHAIN, PULSE, STALE_RESET, EARLY_START} kind_t;
  typedef enum {LISTEN, WAIT, ANSWER} tester_t;

  int    failures = 0;
  int    cases = 0;
  int    seed = 5;
  int    errors;
  string reason;

  task automatic miss(input string text);
    if (errors == 0) reason = text;
    errors++;
  endtask

  function automatic string kind_prefix(input kind_t kind);
    case (kind)
      CHAIN:       return "chain/";
      PULSE:       return "pulse/";
      STALE_RESET: return "stale_reset/";
      EARLY_START: return "early_start/";
      default:     return "";
    endcase
  endfunction

  function automatic bit answer_at(input string answers, input int tested);
    return answers[SLOWEST - tested] == "p";
  endfunction

  function automatic int tested_codes(input string answers);
    for (int index = 0; index < SLOWEST; index++)
      if (answers[index] == "f") return index + 1;
    return SLOWEST + 1;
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

  // reset from any state, with the inputs low at the release unless an answer is held across it
  task automatic reset_search(input bit keep_answer);
    reset_n = 1'b0;
    #1 idle_check("in reset");
    @(negedge clock);
    start = 1'b0;
    if (!keep_answer) begin
      result_valid = 1'b0;
      result_pass = 1'b0;
    end
    reset_n = 1'b1;
    #1 idle_check("after reset");
  endtask

  // the tester drives and samples on the falling edge, away from the search's rising edge
  task automatic run_case(input kind_t kind, input string answers, input int hold, input int stale,
                          input int reset_at, output int last_seen);
    tester_t              tester;
    int                   cycle;
    int                   count;
    int                   next_code;
    int                   answered;
    int                   reset_answer;
    int                   stale_left;
    bit                   random_latency;
    bit                   ended;
    bit                   finished;
    logic                 previous_request;
    logic [CODE_BITS-1:0] previous_code;
    logic [CODE_BITS-1:0] final_code;
    logic                 final_reject;

    random_latency = kind != PLAIN;
    reset_answer = kind == STALE_RESET ? $dist_uniform(seed, 1, tested_codes(answers)) : 0;

    // into the start
    case (kind)
      PLAIN: begin
        reset_n = 1'b0;
        start = 1'b0;
        result_valid = 1'b0;
        result_pass = 1'b0;
        repeat (2) @(negedge clock);
        reset_n = 1'b1;
        @(negedge clock);
      end

      EARLY_START: begin
        reset_search(1'b0);

        // start rises before the first clock edge after the release
        #2 start = 1'b1;
        repeat ($dist_uniform(seed, 2, EARLY_MAX)) begin
          @(negedge clock);
          idle_check("with start raised in the first cycle after reset");
        end
        start = 1'b0;
        @(negedge clock);
      end

      default: repeat ($dist_uniform(seed, 1, GAP_MAX)) @(negedge clock);
    endcase

    stale_left = 0;
    if (stale) begin
      result_valid = 1'b1;
      result_pass = 1'b0;
      stale_left = STALE_CYCLES + 1;
    end
    start = 1'b1;
    tester = LISTEN;
    next_code = SLOWEST;
    answered = 0;
    last_seen = -1;
    ended = 1'b0;
    finished = 1'b0;
    previous_request = 1'b0;
    previous_code = code;

    for (cycle = 1; cycle <= TIMEOUT && !finished; cycle++) begin
      @(negedge clock);

      if (cycle == reset_at || (tester == ANSWER && answered == reset_answer)) begin
        reset_search(tester == ANSWER && answered == reset_answer);
        @(negedge clock);
        if (result_valid) stale_left = $dist_uniform(seed, 2, STALE_MAX);
        start = 1'b1;
        tester = LISTEN;
        next_code = SLOWEST;
        answered = 0;
        reset_answer = 0;
        last_seen = -1;
        ended = 1'b0;
        previous_request = 1'b0;
        previous_code = code;
        continue;
      end

      // one-cycle start pulses, with stray ones that a running search must ignore
      if (kind == PULSE) begin
        if (start) start = 1'b0;
        else if (done === 1'b0 && $dist_uniform(seed, 1, STRAY_ODDS) == 1) start = 1'b1;
      end

      if (stale_left > 0 && --stale_left == 0) begin
        result_valid = 1'b0;
        result_pass = 1'b0;
      end

      // icarus 13 gives $isunknown of a concatenation as 1 with every bit known, so reduce instead
      if ((^{request, code, done, reject}) === 1'bx)
        miss($sformatf("unknown output at cycle %0d: request %b, code %b, done %b, reject %b", cycle, request,
                       code, done, reject));
      if (previous_request && request && code !== previous_code)
        miss($sformatf("code moved from %0d to %0d while request was high", previous_code, code));
      if (done !== 1'b1 && reject !== 1'b0)
        miss($sformatf("reject %b during the search, at code %0d", reject, code));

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
            count = random_latency ? $dist_uniform(seed, 1, LATENCY_MAX) : LATENCY;
          end
        end

        WAIT: begin
          if (request !== 1'b1) begin
            miss($sformatf("request fell at code %0d before an answer", code));
            tester = LISTEN;
          end else if (--count == 0) begin
            result_valid = 1'b1;
            result_pass = answer_at(answers, code);
            answered++;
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

    // a search that restarts on the level of a held start shows here
    if (kind == PULSE) start = 1'b0;
    final_code = code;
    final_reject = reject;
    repeat (SETTLE) begin
      @(negedge clock);
      if (result_valid && tester == ANSWER && --count == 0) begin
        result_valid = 1'b0;
        result_pass = 1'b0;
      end
      if (request !== 1'b0 || done !== 1'b1 || code !== final_code || reject !== final_reject)
        miss($sformatf("outputs moved after done with start %b", start));
    end
    start = 1'b0;
    result_valid = 1'b0;
    result_pass = 1'b0;
  endtask

  string names[$];
  string answer_list[$];
  int    holds[$];
  int    stales[$];
  int    reset_cycles[$];
  int    last_list[$];
  int    code_list[$];
  int    done_list[$];
  int    reject_list[$];
  bit    readable_list[$];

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
  string label;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);

    // case lines
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name[0] == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      rest = "";
      void'($fgets(rest, fd));
      answers = "";
      extra = "";
      fields = $sscanf(rest, "%s %d %d %d %d %d %d %d %s", answers, hold, stale, reset_at, last_expected,
                       code_expected, done_expected, reject_expected, extra);
      names.push_back(name);
      answer_list.push_back(answers);
      holds.push_back(hold);
      stales.push_back(stale);
      reset_cycles.push_back(reset_at);
      last_list.push_back(last_expected);
      code_list.push_back(code_expected);
      done_list.push_back(done_expected);
      reject_list.push_back(reject_expected);
      readable_list.push_back(fields == 8 && readable(answers, hold, stale, done_expected, reject_expected));
    end
    $fclose(fd);

    // every line in every kind, in file order
    for (int kind = PLAIN; kind <= EARLY_START; kind++) begin
      for (int index = 0; index < names.size(); index++) begin
        label = {kind_prefix(kind_t'(kind)), names[index]};
        cases++;
        if (!readable_list[index]) begin
          failures++;
          $display("case %s: miss, unreadable line", label);
          continue;
        end

        errors = 0;
        reason = "";
        last_expected = last_list[index];
        code_expected = code_list[index];
        done_expected = done_list[index];
        reject_expected = reject_list[index];
        run_case(kind_t'(kind), answer_list[index], holds[index], stales[index], reset_cycles[index],
                 last_seen);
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
          $display("case %s: miss, last %0d, code %0d, done %b, reject %b, %s", label, last_seen, code, done,
                   reject, reason);
        end else begin
          $display("case %s: pass, last %0d, code %0d, done %b, reject %b", label, last_seen, code, done,
                   reject);
        end
      end
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
