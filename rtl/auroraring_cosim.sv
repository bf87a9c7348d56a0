`timescale 1ps / 1ps

// The ivlng shim of ngspice keeps each port in one 32-bit word, so the inputs
// and outputs are split into two ports each. Their bits are listed in the
// d_cosim instance in declaration order, most significant bit first.
module auroraring_cosim (
    input  wire [13:0] in_control,
    input  wire [31:0] in_wdata,
    output wire [18:0] out_status,
    output wire [31:0] out_cfg_n
);

  wire [31:0] cfg;

  wire       start;
  wire       cnt_rst_n;
  wire [2:0] random;
  wire       random_valid;
  wire [8:0] count;
  wire       block_ok;
  wire       ready;
  wire       alert;
  wire       fail;

  auroraring_controller controller (
      .clk         (in_control[13]),
      .rst_n       (in_control[12]),
      .reg_we      (in_control[11]),
      .reg_addr    (in_control[10:9]),
      .reg_wdata   (in_wdata),
      .count_sync  (in_control[8:0]),
      .start       (start),
      .cnt_rst_n   (cnt_rst_n),
      .cfg         (cfg),
      .random      (random),
      .random_valid(random_valid),
      .count       (count),
      .block_ok    (block_ok),
      .ready       (ready),
      .alert       (alert),
      .fail        (fail)
  );

  assign out_status = {start, cnt_rst_n, random_valid, alert, fail, block_ok, ready, random, count};

  // the deck restores CFG through one kit inverter a bit, half the devices of a buffer
  assign out_cfg_n = ~cfg;

endmodule
