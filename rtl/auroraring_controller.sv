`timescale 1ns / 1ps

module auroraring_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [ 1:0] reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic [ 8:0] count_sync,
    output logic        start,
    output logic        cnt_rst_n,
    output logic [31:0] cfg,
    output logic [ 2:0] random,
    output logic        random_valid,
    output logic [ 8:0] count,
    output logic        block_ok,
    output logic        ready,
    output logic        alert,
    output logic        fail
);

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_CFG_IN = 2'd1;
  localparam logic [1:0] ADDR_WINDOW = 2'd2;
  localparam logic [8:0] WINDOW_LOW_RESET = 9'd70;
  localparam logic [8:0] WINDOW_HIGH_RESET = 9'd85;

  logic        enable;
  logic        manual;
  logic [31:0] cfg_in;
  logic [ 8:0] window_low;
  logic [ 8:0] window_high;
  logic        window_refused;
  logic        waiting;

  // register writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      manual         <= 1'b0;
      cfg_in         <= '0;
      window_low     <= WINDOW_LOW_RESET;
      window_high    <= WINDOW_HIGH_RESET;
      window_refused <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          enable <= reg_wdata[0];
          manual <= reg_wdata[1];
        end
        ADDR_CFG_IN: cfg_in <= reg_wdata;
        ADDR_WINDOW: begin
          // a window that is empty or inverted is refused and the old one kept
          if (reg_wdata[8:0] < reg_wdata[24:16]) begin
            window_low     <= reg_wdata[8:0];
            window_high    <= reg_wdata[24:16];
            window_refused <= 1'b0;
          end else begin
            window_refused <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // sampler and tuner
  logic hold;
  logic timeout;
  logic search_failed;

  auroraring_sampler sampler (
      .clk         (clk),
      .rst_n       (rst_n),
      .run         (enable && !hold),
      .pause       (manual && cfg != cfg_in),
      .count_sync  (count_sync),
      .start       (start),
      .waiting     (waiting),
      .cnt_rst_n   (cnt_rst_n),
      .count       (count),
      .random      (random),
      .random_valid(random_valid),
      .timeout     (timeout)
  );

  auroraring_tuner tuner (
      .clk           (clk),
      .rst_n         (rst_n),
      .enable        (enable),
      .manual        (manual),
      .cfg_in        (cfg_in),
      .cfg_in_written(reg_we && reg_addr == ADDR_CFG_IN),
      .window_low    (window_low),
      .window_high   (window_high),
      .racing        (start),
      .waiting       (waiting),
      .sample_valid  (random_valid),
      .sample        (count),
      .hold          (hold),
      .cfg           (cfg),
      .block_ok      (block_ok),
      .ready         (ready),
      .alert         (alert),
      .search_failed (search_failed)
  );

  assign fail = window_refused || search_failed;

endmodule
