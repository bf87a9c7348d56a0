`timescale 1ps / 1ps

// One model die around the controller RTL: the mean count of the all-zero
// configuration, then the tuner's search, then samples of the configuration it
// accepts, held in manual mode.
//   +die=FILE      model parameters
//   +before=N      samples of the all-zero configuration (default 256)
//   +after=N       samples kept after READY (default 256)
//   +samples=FILE  where those samples go, one count a line
//   +untuned=FILE  where the all-zero configuration's samples go
module auroraring_die;

  localparam int CLOCK_PS = 5000;
  localparam int TRIAL_LIMIT = 600;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [ 1:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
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

  auroraring_controller controller (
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
      .count_sync(count_sync)
  );

  always #(CLOCK_PS / 2) clk = ~clk;

  int proposals = 0;
  int passed_blocks = 0;
  logic [31:0] accepted_cfg;
  always @(posedge clk) begin
    if (controller.tuner.state == controller.tuner.PROPOSE) proposals++;
    if (block_ok) passed_blocks++;
  end

  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic collect(input int samples, input int file, output real mean, output int timeouts,
                         output real period);
    real     total = 0.0;
    realtime first;
    timeouts = 0;
    for (int index = 0; index < samples; index++) begin
      @(posedge random_valid);
      if (index == 0) first = $realtime;
      #1;
      total += count;
      if (count == 9'd511) timeouts++;
      if (file != 0) $fdisplay(file, "%0d", count);
    end
    mean = total / samples;
    period = samples > 1 ? ($realtime - 1 - first) / (samples - 1) : 0.0;
  endtask

  initial begin
    int    untuned = 256;
    int    after = 256;
    string path;
    int    file = 0;
    int    untuned_file = 0;
    real   mean;
    real   period;
    int    timeouts;

    void'($value$plusargs("before=%d", untuned));
    void'($value$plusargs("after=%d", after));
    if ($value$plusargs("samples=%s", path)) begin
      file = $fopen(path, "w");
      if (file == 0) $fatal(1, "cannot open %s", path);
    end
    if ($value$plusargs("untuned=%s", path)) begin
      untuned_file = $fopen(path, "w");
      if (untuned_file == 0) $fatal(1, "cannot open %s", path);
    end

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    // the all-zero configuration, before tuning
    write_register(2'd1, 32'h0);
    write_register(2'd0, 32'd3);
    collect(untuned, untuned_file, mean, timeouts, period);
    if (untuned_file != 0) $fclose(untuned_file);
    $display("mean_count_before = %.3f", mean);
    $display("timeouts_before = %0d", timeouts);
    $display("sample_ns_before = %.3f", period / 1000.0);
    write_register(2'd0, 32'd0);
    repeat (4) @(posedge clk);

    // search
    write_register(2'd0, 32'd1);
    wait (ready === 1'b1 || fail === 1'b1 || proposals > TRIAL_LIMIT);
    $display("trials = %0d", proposals);
    $display("accepted = %0d", ready === 1'b1);
    $display("cfg = %08h", cfg);
    if (ready !== 1'b1) begin
      $display("search ended without a configuration");
      $finish;
    end

    // samples of the accepted configuration, held in manual mode so that a block that fails does not send
    // the tuner searching in the middle of the record
    accepted_cfg = cfg;
    write_register(2'd1, accepted_cfg);
    write_register(2'd0, 32'd3);
    passed_blocks = 0;
    collect(after, file, mean, timeouts, period);
    $display("blocks_passed = %0d", passed_blocks);
    $display("mean_count_after = %.3f", mean);
    $display("timeouts_after = %0d", timeouts);
    $display("sample_ns = %.3f", period / 1000.0);
    if (file != 0) $fclose(file);
    $finish;
  end

endmodule
