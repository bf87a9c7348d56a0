`timescale 1ns / 1ps

// Repetition count and adaptive proportion tests of NIST SP 800-90B, Section
// 4.4, on the 3-bit samples. The cutoffs follow from 0.40 bits a sample
// (python3 -m auroraring.entropy cutoffs 0.40). The model gives 0.33 to 0.72
// bits at ss_cold, the corner of least noise, as the tuned mean moves, so the
// false-alarm rate lies above 2^-20 on the dies of least entropy; cutoffs for
// 0.33 bits would not catch a count locked for 53 samples (design notes,
// 'Health-test cutoffs at the default window').
module auroraring_health #(
    parameter int REPETITION_CUTOFF = 51,
    parameter int PROPORTION_CUTOFF = 433,
    parameter int PROPORTION_WINDOW = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       valid,
    input  logic [2:0] sample,
    output logic       failed,
    output logic       failing
);

  logic [2:0] last;
  logic [5:0] repeats;
  logic [2:0] window_first;
  logic [9:0] position;
  logic [9:0] hits;
  logic       repeat_fails;
  logic       proportion_fails;

  // this sample fails, so the block that it closes fails with it
  assign repeat_fails = valid && repeats != '0 && sample == last && repeats + 6'd1 >= 6'(REPETITION_CUTOFF);
  assign proportion_fails = valid && position != '0 && sample == window_first &&
                            hits + 10'd1 >= 10'(PROPORTION_CUTOFF);
  assign failing = repeat_fails || proportion_fails;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last         <= '0;
      repeats      <= '0;
      window_first <= '0;
      position     <= '0;
      hits         <= '0;
      failed       <= 1'b0;
    end else if (clear) begin
      repeats  <= '0;
      position <= '0;
      hits     <= '0;
      failed   <= 1'b0;
    end else if (valid) begin
      // repetition count
      if (repeats != '0 && sample == last) begin
        repeats <= repeats + 6'd1;
      end else begin
        repeats <= 6'd1;
      end
      last <= sample;

      // adaptive proportion, against the first sample of each window
      if (position == '0) begin
        window_first <= sample;
        hits         <= 10'd1;
      end else if (sample == window_first) begin
        hits <= hits + 10'd1;
      end
      position <= position == 10'(PROPORTION_WINDOW - 1) ? '0 : position + 10'd1;
      if (repeat_fails || proportion_fails) failed <= 1'b1;
    end
  end

endmodule
