`timescale 1ps / 1ps

module reset_test;

  localparam int CLOCK_PS = 5000;
  localparam int OUTPUT_BITS = 51;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        reg_we = 1'bx;
  logic [ 1:0] reg_addr = 'x;
  logic [31:0] reg_wdata = 'x;
  logic [ 8:0] count_sync = 'x;
  logic        start;
  logic        cnt_rst_n;
  logic [31:0] cfg;
  logic [ 2:0] random;
  logic        random_valid;
  logic [ 8:0] count;
  logic        block_ok;
  logic        ready;
  logic        alert;
  logic        fail;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     reset_errors = 0;
  int                     checks = 0;
  logic [ 8:0]            ring_count = '0;

  auroraring_controller dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .reg_we      (reg_we),
      .reg_addr    (reg_addr),
      .reg_wdata   (reg_wdata),
      .count_sync  (count_sync),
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

  assign outputs = {start, cnt_rst_n, cfg, random, random_valid, count, block_ok, ready, alert, fail};

  always #(CLOCK_PS / 2) clk = ~clk;

  task automatic check_known(input string where);
    logic [OUTPUT_BITS-1:0] bad;
    for (int index = 0; index < OUTPUT_BITS; index++) bad[index] = outputs[index] === 1'bx || outputs[index] === 1'bz;
    if (bad != '0) $display("unknown at %0t ps (%s): %b", $time, where, bad);
    unknown |= bad;
    checks++;
  endtask

  task automatic check_reset_values(input string where);
    if (cfg !== '0 || count !== '0 || random !== '0 || random_valid !== 1'b0 || alert !== 1'b0 ||
        fail !== 1'b0 || block_ok !== 1'b0 || ready !== 1'b0 ||
        dut.window_low !== 9'd70 || dut.window_high !== 9'd85) begin
      reset_errors++;
      $display("off its reset value at %0t ps (%s)", $time, where);
    end
  endtask

  // START and CNT_RST_N while RST_N is low
  always @(clk or start or cnt_rst_n) begin
    if (rst_n === 1'b0) begin
      #1;
      if (rst_n === 1'b0 && (start !== 1'b0 || cnt_rst_n !== 1'b0)) begin
        reset_errors++;
        $display("START %b CNT_RST_N %b during reset at %0t ps", start, cnt_rst_n, $time);
      end
    end
  end

  // counter and synchronizer, three counts per CLK cycle, COUNT_SYNC after the falling edge
  logic [8:0] first_rank = '0;
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (cnt_rst_n === 1'b0) ring_count <= '0;
      else if (start === 1'b1 && ring_count < 9'd60) ring_count <= ring_count + 9'd3;
      first_rank <= ring_count;
    end
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) count_sync <= first_rank;
  end

  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic unknown_inputs;
    reg_we     = 1'bx;
    reg_addr   = 'x;
    reg_wdata  = 'x;
    count_sync = 'x;
  endtask

  task automatic known_inputs;
    reg_we     = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    count_sync = '0;
  endtask

  initial begin
    // power-up with unknown inputs
    #1;
    rst_n = 1'b0;
    #100;
    check_known("power-up reset asserted");
    repeat (3) @(posedge clk);
    #1200;
    check_known("power-up reset held");
    check_reset_values("power-up reset held");
    known_inputs();
    #1000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100;
    check_known("after power-up reset");
    check_reset_values("after power-up reset");

    // races, then reset in mid-race
    write_register(2'd1, 32'h0f0f_3c3c);
    write_register(2'd0, 32'd3);
    @(posedge random_valid);
    @(posedge start);
    repeat (2) @(posedge clk);
    #1300;
    if (start !== 1'b1) $fatal(1, "no race running before the mid-race reset");
    rst_n = 1'b0;
    #1;
    unknown_inputs();
    #99;
    check_known("mid-race reset asserted");
    repeat (3) @(posedge clk);
    #1200;
    check_known("mid-race reset held");
    check_reset_values("mid-race reset held");
    known_inputs();
    #1000;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #100;
    check_known("after mid-race reset");
    check_reset_values("after mid-race reset");

    if (checks != 6) $fatal(1, "only %0d of 6 checks ran", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset_errors = %0d", reset_errors);
    $finish;
  end

  // bounded run
  initial begin
    #1ms;
    $fatal(1, "reset test did not finish");
  end

endmodule
