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
  logic        start_next;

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

  // ring configuration
  // CFG is loaded on the edge that lowers START or keeps it low, so the ring
  // has the whole low cycle to settle on the new configuration.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cfg <= '0;
    end else if (manual && !start_next) begin
      cfg <= cfg_in;
    end
  end

  auroraring_sampler sampler (
      .clk         (clk),
      .rst_n       (rst_n),
      .run         (enable && manual),
      .count_sync  (count_sync),
      .start       (start),
      .start_next  (start_next),
      .cnt_rst_n   (cnt_rst_n),
      .count       (count),
      .random      (random),
      .random_valid(random_valid),
      .alert       (alert)
  );

  assign fail     = window_refused;
  assign block_ok = 1'b0;
  assign ready    = 1'b0;

endmodule
