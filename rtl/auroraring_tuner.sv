`timescale 1ns / 1ps

module auroraring_tuner #(
    parameter int          BLOCK = 256,
    parameter int          TRIALS = 500,
    parameter logic [31:0] SEED = 32'h2545_f491,
    parameter int          REPETITION_CUTOFF = 51,
    parameter int          PROPORTION_CUTOFF = 433
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        manual,
    input  logic [31:0] cfg_in,
    input  logic        cfg_in_written,
    input  logic [ 8:0] window_low,
    input  logic [ 8:0] window_high,
    input  logic        racing,
    input  logic        waiting,
    input  logic        sample_valid,
    input  logic [ 8:0] sample,
    output logic        hold,
    output logic [31:0] cfg,
    output logic        block_ok,
    output logic        ready,
    output logic        alert,
    output logic        search_failed
);

  localparam logic [8:0] TIMEOUT = 9'd511;

  typedef enum logic [1:0] {
    IDLE,
    PROPOSE,
    RUN,
    FAILED
  } state_t;

  state_t      state;
  logic [31:0] lfsr;
  logic [ 8:0] trials;
  logic [ 8:0] taken;
  logic [16:0] sum;
  logic        manual_last;
  logic        health_failed;
  logic        health_failing;
  logic        restart;
  logic        last_sample;
  logic [16:0] total;
  logic        block_passed;
  logic        block_failed;
  logic        stale;
  logic        counted;

  // A change of mode or of the manual configuration restarts the block, and
  // the race then running still counts with the old configuration, so its
  // sample is left out. No block mixes two configurations.
  assign restart = enable && (manual != manual_last || (manual && cfg_in_written));
  // A failed trial holds the next race back at once, so no race starts on the
  // rejected configuration. Samples arrive registered from the sampler.
  assign hold = state == PROPOSE || state == FAILED || (state == RUN && !manual && block_failed);
  assign counted = sample_valid && !stale;

  // block statistics, the sample that ends a block included
  assign total = sum + 17'(sample);
  assign last_sample = taken == 9'(BLOCK - 1);
  assign block_failed = counted && (sample == TIMEOUT || health_failed || health_failing ||
                        (last_sample && (total < 17'(window_low) * 17'(BLOCK) ||
                                         total > 17'(window_high) * 17'(BLOCK))));
  assign block_passed = counted && last_sample && !block_failed;

  auroraring_health #(
      .REPETITION_CUTOFF(REPETITION_CUTOFF),
      .PROPORTION_CUTOFF(PROPORTION_CUTOFF)
  ) health (
      .clk   (clk),
      .rst_n (rst_n),
      .clear (state != RUN || restart || block_failed),
      .valid (counted),
      .sample(sample[2:0]),
      .failed(health_failed),
      .failing(health_failing)
  );

  // proposals, x^32 + x^22 + x^2 + x + 1
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) lfsr <= SEED;
    else lfsr <= {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h8020_0003 : 32'h0);
  end

  // search and block checks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      cfg           <= '0;
      trials        <= '0;
      taken         <= '0;
      sum           <= '0;
      manual_last   <= 1'b0;
      block_ok      <= 1'b0;
      ready         <= 1'b0;
      alert         <= 1'b0;
      search_failed <= 1'b0;
      stale         <= 1'b0;
    end else begin
      manual_last <= manual;
      block_ok    <= 1'b0;
      if (sample_valid) stale <= 1'b0;

      // CFG moves only on an edge that keeps START low, so the selected
      // inverters' rails have a whole cycle to recharge before the race
      if (manual && waiting) cfg <= cfg_in;

      if (!enable) begin
        state         <= IDLE;
        taken         <= '0;
        sum           <= '0;
        trials        <= '0;
        ready         <= 1'b0;
        search_failed <= 1'b0;
      end else if (restart) begin
        stale  <= racing && manual;
        if (manual) state <= RUN;
        else state <= PROPOSE;
        taken  <= '0;
        sum    <= '0;
        trials <= '0;
        ready  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            if (manual) state <= RUN;
            else state <= PROPOSE;
          end
          PROPOSE: begin
            cfg    <= lfsr;
            trials <= trials + 9'd1;
            state  <= RUN;
          end
          RUN: begin
            if (block_failed) begin
              alert <= 1'b1;
              ready <= 1'b0;
              taken <= '0;
              sum   <= '0;
              if (!manual) begin
                if (trials >= 9'(TRIALS)) begin
                  state         <= FAILED;
                  search_failed <= 1'b1;
                end else begin
                  state <= PROPOSE;
                end
              end
            end else if (block_passed) begin
              block_ok <= 1'b1;
              ready    <= 1'b1;
              alert    <= 1'b0;
              trials   <= '0;
              taken    <= '0;
              sum      <= '0;
            end else if (counted) begin
              taken <= taken + 9'd1;
              sum   <= total;
            end
          end
          FAILED: ;
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
