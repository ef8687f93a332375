module trim_search
  import trim_search_pkg::*;
(
  input  logic                 clock,
  input  logic                 reset_n,
  input  logic                 start,
  output logic                 request,
  input  logic                 result_valid,
  input  logic                 result_pass,
  output logic [CODE_BITS-1:0] code,
  output logic                 done,
  output logic                 reject
);

  if (GUARD > SLOWEST) begin : guard_check
    $error("GUARD must be at most %0d", SLOWEST);
  end

  typedef enum logic [2:0] {IDLE, ASK, RELEASE, FINISH, DONE} state_t;

  state_t               state;
  logic                 start_seen;
  logic [CODE_BITS-1:0] last_passing;
  logic                 failed_slowest;
  logic [CODE_BITS:0]   production;

  assign production = {1'b0, last_passing} + (CODE_BITS + 1)'(GUARD);

  // the tester answers once per request: request falls after result_valid is sampled, and the
  // next request waits for result_valid to be low, so a held or stale answer counts once
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state          <= IDLE;
      start_seen     <= 1'b1;
      code           <= CODE_BITS'(SLOWEST);
      last_passing   <= '0;
      failed_slowest <= 1'b0;
      request        <= 1'b0;
      done           <= 1'b0;
      reject         <= 1'b0;
    end else begin
      start_seen <= start;
      case (state)
        IDLE, DONE: begin
          if (start && !start_seen) begin
            state          <= ASK;
            code           <= CODE_BITS'(SLOWEST);
            failed_slowest <= 1'b0;
            done           <= 1'b0;
            reject         <= 1'b0;
          end
        end

        ASK: begin
          if (!request && !result_valid) begin
            request <= 1'b1;
          end else if (request && result_valid) begin
            request <= 1'b0;
            if (!result_pass) begin
              failed_slowest <= (code == CODE_BITS'(SLOWEST));
              last_passing   <= code + 1'b1;
              state          <= FINISH;
            end else if (code == '0) begin
              last_passing <= '0;
              state        <= FINISH;
            end else begin
              state <= RELEASE;
            end
          end
        end

        RELEASE: begin
          code  <= code - 1'b1;
          state <= ASK;
        end

        FINISH: begin
          done  <= 1'b1;
          state <= DONE;
          if (failed_slowest || production > (CODE_BITS + 1)'(SLOWEST)) begin
            reject <= 1'b1;
            code   <= CODE_BITS'(SLOWEST);
          end else begin
            code <= production[CODE_BITS-1:0];
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
