`timescale 1ps / 1ps

module logic_bench;

  localparam int CLOCK_PS = 5000;
  localparam int BLOCK = 256;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [ 1:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [ 8:0] ring_sync;
  logic [ 8:0] count_sync;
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

  int          failures = 0;
  int          cases = 0;
  logic        pinned = 1'b0;
  logic [ 8:0] pinned_count = '0;
  int          block_oks = 0;
  int          samples = 0;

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

  auroraring_model ring (
      .clk       (clk),
      .start     (start),
      .cnt_rst_n (cnt_rst_n),
      .cfg       (cfg),
      .count_sync(ring_sync)
  );

  // an attack that locks the count, as a disturbed ring would
  assign count_sync = pinned ? pinned_count : ring_sync;

  always #(CLOCK_PS / 2) clk = ~clk;

  always @(posedge clk) begin
    if (block_ok) block_oks++;
    if (random_valid) samples++;
  end

  task automatic miss(input string what);
    failures++;
    $display("miss at %0t ps: %s", $time, what);
  endtask

  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic wait_samples(input int wanted);
    int target = samples + wanted;
    while (samples < target) @(posedge clk);
  endtask

  task automatic restart_controller;
    rst_n = 1'b0;
    pinned = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  // mean of the next samples, read as they are published
  task automatic mean_of(input int wanted, output real mean);
    real total = 0.0;
    for (int index = 0; index < wanted; index++) begin
      @(posedge clk);
      while (!random_valid) @(posedge clk);
      total += count;
    end
    mean = total / wanted;
  endtask

  logic [31:0] accepted_cfg;
  real         mean;
  int          oks;
  int          proposals;

  // proposals since the last reset
  always @(posedge clk) begin
    if (rst_n == 1'b0) proposals = 0;
    else if (dut.tuner.state == dut.tuner.PROPOSE) proposals++;
  end

  initial begin
    logic [31:0] slow_cfg;
    logic [31:0] fast_cfg;
    logic [31:0] long_cfg;
    if (!$value$plusargs("slow=%h", slow_cfg)) $fatal(1, "no +slow=CFG, a configuration that times out");
    if (!$value$plusargs("fast=%h", fast_cfg)) $fatal(1, "no +fast=CFG, a configuration of a short mean");
    if (!$value$plusargs("long=%h", long_cfg)) $fatal(1, "no +long=CFG, a configuration of a long mean");
    restart_controller();

    // search: the tuner accepts a configuration whose blocks pass
    cases++;
    write_register(2'd0, 32'd1);
    fork
      wait (ready === 1'b1);
      begin
        wait (fail === 1'b1);
        miss("search failed on the logic bench die");
      end
    join_any
    disable fork;
    accepted_cfg = cfg;
    mean_of(BLOCK, mean);
    if (mean < 70.0 || mean > 85.0) miss($sformatf("accepted configuration %h has a mean of %.1f", cfg, mean));
    oks = block_oks;
    wait_samples(2 * BLOCK);
    if (block_oks - oks < 1) miss("no BLOCK_OK over two blocks of an accepted configuration");
    if (cfg !== accepted_cfg || ready !== 1'b1 || alert !== 1'b0) miss("accepted configuration not kept");
    $display("search: configuration %h after %0d proposals, mean %.2f", accepted_cfg, proposals, mean);

    // attack on the last 53 samples of a block
    cases++;
    wait (dut.tuner.taken == 9'(BLOCK - 53));
    oks = block_oks;
    pinned_count = 9'd40;
    pinned = 1'b1;
    wait (dut.tuner.taken == 9'd0 || alert === 1'b1);
    repeat (2) @(posedge clk);
    pinned = 1'b0;
    if (alert !== 1'b1) miss("a block with its last 53 samples pinned at 40 passed");
    if (block_oks != oks) miss("BLOCK_OK for an attacked block");
    if (ready !== 1'b0) miss("READY stayed high after an attacked block");
    wait (ready === 1'b1 || fail === 1'b1);
    if (ready !== 1'b1) miss("search did not resume after the attack");

    // timeout: a configuration that runs to 511 fails its block at once
    cases++;
    restart_controller();
    write_register(2'd1, slow_cfg);
    write_register(2'd0, 32'd3);
    wait_samples(1);
    repeat (2) @(posedge clk);
    if (count !== 9'd511) miss($sformatf("configuration %h gave %0d, not a timeout", slow_cfg, count));
    if (alert !== 1'b1) miss("a timeout did not raise ALERT");
    if (block_ok !== 1'b0 || ready !== 1'b0) miss("BLOCK_OK or READY after a timeout");

    // configuration change in mid-block: 200 samples near 40, then 56 near 215 would average 78
    cases++;
    restart_controller();
    write_register(2'd1, fast_cfg);
    write_register(2'd0, 32'd3);
    wait_samples(200);
    oks = block_oks;
    write_register(2'd1, long_cfg);
    wait_samples(BLOCK - 200 + 8);
    if (block_oks != oks) miss("BLOCK_OK for a block that straddled a configuration change");
    write_register(2'd1, accepted_cfg);
    wait_samples(BLOCK + 2);
    if (block_oks == oks) miss("no BLOCK_OK for the first whole block after a configuration change");

    // refused window
    cases++;
    restart_controller();
    write_register(2'd2, {7'd0, 9'd70, 7'd0, 9'd85});
    repeat (2) @(posedge clk);
    if (fail !== 1'b1 || dut.window_low !== 9'd70 || dut.window_high !== 9'd85)
      miss("an inverted window was not refused with FAIL");

    // a window no configuration reaches ends the search after 500 trials
    cases++;
    restart_controller();
    write_register(2'd2, {7'd0, 9'd3, 7'd0, 9'd2});
    write_register(2'd0, 32'd1);
    wait (fail === 1'b1 || ready === 1'b1);
    if (ready === 1'b1) miss("a configuration passed a window of 2 to 3");
    if (proposals != 500) miss($sformatf("FAIL after %0d trials, not 500", proposals));
    repeat (20) @(posedge clk);
    if (start !== 1'b0) miss("races go on after FAIL");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
