`timescale 1ps / 1ps

module sampler_test;

  localparam int CLOCK_PS = 5000;
  // dfrbp_1 clock to output at ss_hot, per ripple stage
  localparam int RIPPLE_PS = 350;
  localparam int LAUNCH_PS = 400;
  // last ring edge to the next START: settling, wait for an edge, then the
  // capture, three reads and the cycle with START low (the output buffers are
  // not modelled)
  localparam int OVERHEAD_LIMIT_PS = 3200 + 5000 + 20000;

  typedef enum logic [1:0] {
    NORMAL,
    PAUSE,
    CUT,
    RESET
  } kind_t;

  localparam int MAX_RACES = 40;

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

  int          failures = 0;
  int          published = 0;
  int          expected_publishes = 0;
  int          worst_overhead_ps = 0;
  int          races = 0;
  int          race_cycles[MAX_RACES];
  int          race_period_ps[MAX_RACES];
  kind_t       race_kind[MAX_RACES];
  int          race_pause_at[MAX_RACES];
  time         last_tap[MAX_RACES];
  int          race_index = -1;
  int          cfg_race = 18;
  logic        tap = 1'b0;
  logic [ 8:0] counter = '0;
  logic [ 8:0] sync_first;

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

  always #(CLOCK_PS / 2) clk = ~clk;

  task automatic miss(input string what);
    failures++;
    $display("miss at %0t ps: %s", $time, what);
  endtask

  // ripple counter
  // Each stage toggles one stage delay after its clock and obeys a reset that
  // is low by then, as the dfrbp_1 chain does.
  always @(posedge tap) begin
    if (cnt_rst_n && !(&counter)) begin
      #(RIPPLE_PS);
      if (cnt_rst_n) counter[0] = ~counter[0];
    end
  end

  for (genvar bit_index = 1; bit_index < 9; bit_index++) begin : ripple
    always @(negedge counter[bit_index-1]) begin
      #(RIPPLE_PS);
      if (cnt_rst_n) counter[bit_index] = ~counter[bit_index];
    end
  end

  always @(negedge cnt_rst_n) counter = '0;

  // two-flop synchronizer, the second flop on the falling edge
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_first <= '0;
    else sync_first <= counter;
  end

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) count_sync <= '0;
    else count_sync <= sync_first;
  end

  // ring
  // PAUSE freezes the tap across two edges of CLK, so the sampler sees two
  // equal values, and resumes before the third is captured. The race must go
  // on and publish every cycle.
  task automatic run_ring(input int index);
    int period_ps = race_period_ps[index];
    #(LAUNCH_PS);
    for (int cycle = 0; cycle < race_cycles[index]; cycle++) begin
      if (!start) return;
      if (race_kind[index] == PAUSE && cycle == race_pause_at[index]) begin
        @(posedge clk);
        #50;
        tap = 1'b1;
        last_tap[index] = $time;
        #(period_ps / 2);
        tap = 1'b0;
        @(posedge clk);
        @(posedge clk);
        #1000;
      end else begin
        tap = 1'b1;
        last_tap[index] = $time;
        #(period_ps / 2);
        tap = 1'b0;
        #(period_ps - period_ps / 2);
      end
    end
  endtask

  initial begin
    forever begin
      @(posedge start);
      race_index++;
      if (race_index < races) begin
        run_ring(race_index);
      end else begin
        miss($sformatf("race %0d started beyond the plan", race_index));
      end
    end
  end

  // publish after each race
  task automatic check_race(input int index);
    int    cycles = race_cycles[index];
    kind_t kind = race_kind[index];
    int    expected = cycles > 511 ? 511 : cycles;
    int    overhead_ps;
    time   edge_time;
    #100;
    if (kind == NORMAL || kind == PAUSE) begin
      expected_publishes++;
      if (!random_valid) begin
        miss($sformatf("race %0d of %0d cycles published nothing", index, cycles));
      end else if (count !== expected || random !== expected[2:0] ||
                   dut.timeout !== (expected == 511)) begin
        miss($sformatf("race %0d: count %0d random %0d timeout %b, expected %0d", index, count,
                       random, dut.timeout, expected));
      end
      @(posedge clk);
      edge_time = $time;
      #100;
      // a configuration written during the race is loaded on this edge, and START waits one more
      if (index == cfg_race && !start) begin
        @(posedge clk);
        edge_time = $time;
        #100;
      end
      if (!start) miss($sformatf("race %0d: START did not rise on the edge after it fell", index));
      if (random_valid) miss($sformatf("race %0d: RANDOM_VALID high for more than one cycle", index));
      $display("race %0d: %0d cycles, period %0d ps, count %0d, timeout %b", index, cycles,
               race_period_ps[index], count, dut.timeout);
      if (cycles > 0 && cycles <= 511 && index != cfg_race) begin
        overhead_ps = int'(edge_time - last_tap[index]);
        $display("race %0d: %0d ps from the last tap edge to START", index, overhead_ps);
        if (overhead_ps > worst_overhead_ps) worst_overhead_ps = overhead_ps;
        if (overhead_ps > OVERHEAD_LIMIT_PS) begin
          miss($sformatf("race %0d: %0d ps from the last tap edge to START", index, overhead_ps));
        end
      end
    end else if (random_valid) begin
      miss($sformatf("race %0d of kind %0d published %0d", index, kind, count));
    end
    if (kind == CUT) begin
      @(posedge clk);
      #100;
      if (start) miss($sformatf("race %0d: START rose again while disabled", index));
    end
  endtask

  always @(negedge start) begin
    if (rst_n === 1'b1 && race_index >= 0 && race_index < races) check_race(race_index);
  end

  // cycle checks
  logic [31:0] cfg_before;
  logic        valid_before = 1'b0;
  always @(negedge clk) begin
    if (random_valid === 1'b1) published++;
    if (random_valid === 1'b1 && valid_before) miss("RANDOM_VALID high for two cycles");
    valid_before = random_valid === 1'b1;
    if (cnt_rst_n !== start) miss("CNT_RST_N differs from START");
    if (rst_n && start && cfg !== cfg_before) miss("CFG changed while START was high");
    if (block_ok !== 1'b0 || ready !== 1'b0) miss("BLOCK_OK or READY is not low");
    cfg_before = cfg;
  end

  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic plan_race(input int cycles, input int period_ps, input kind_t kind = NORMAL,
                           input int pause_at = 0);
    race_cycles[races]    = cycles;
    race_period_ps[races] = period_ps;
    race_kind[races]      = kind;
    race_pause_at[races]  = pause_at;
    last_tap[races]       = 0;
    races++;
  endtask

  task automatic wait_race(input int index);
    wait (race_index >= index);
  endtask

  task automatic wait_publish;
    @(posedge random_valid);
  endtask

  initial begin
    // races in their order
    plan_race(35, 1613);
    plan_race(60, 1613);
    plan_race(78, 1400);
    plan_race(100, 1900);
    plan_race(0, 1613);
    plan_race(1, 1613);
    plan_race(2, 1000);
    plan_race(256, 1613);
    // 256 ripples through every bit; the periods move the last edge across a CLK cycle
    for (int step = 0; step < 6; step++) plan_race(256, 1600 + 4 * step);
    plan_race(80, 1613, PAUSE, 30);
    plan_race(45, 1613);
    plan_race(600, 1000);
    plan_race(70, 1613);
    plan_race(90, 1613);
    plan_race(40, 1613);
    plan_race(200, 1613, CUT);
    plan_race(50, 1777);
    plan_race(300, 1613, RESET);
    plan_race(33, 1613);
    plan_race(64, 1250);
    plan_race(400, 1613, CUT);

    // power-up reset
    #12000;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // window: reset values, refused and accepted writes
    if (dut.window_low !== 9'd70 || dut.window_high !== 9'd85 || fail !== 1'b0)
      miss("window after reset is not 70 to 85");
    write_register(2'd2, {7'd0, 9'd80, 7'd0, 9'd90});
    #100;
    if (fail !== 1'b1) miss("inverted window not refused");
    if (dut.window_low !== 9'd70 || dut.window_high !== 9'd85) miss("refused window was taken");
    write_register(2'd2, {7'd0, 9'd85, 7'd0, 9'd85});
    #100;
    if (fail !== 1'b1) miss("empty window not refused");
    write_register(2'd2, {7'd0, 9'd90, 7'd0, 9'd60});
    #100;
    if (fail !== 1'b0 || dut.window_low !== 9'd60 || dut.window_high !== 9'd90)
      miss("window 60 to 90 not taken");

    // manual mode
    write_register(2'd1, 32'h1234_5678);
    write_register(2'd0, 32'd3);
    @(posedge start);
    #100;
    if (cfg !== 32'h1234_5678) miss($sformatf("first race runs on CFG %h", cfg));

    // write CFG_IN during a race
    wait_race(cfg_race);
    #60000;
    if (!start) miss("race 18 is not running at the CFG_IN write");
    write_register(2'd1, 32'hcafe_0001);
    #100;
    if (cfg !== 32'h1234_5678) miss("CFG changed at once on a write during a race");
    @(negedge start);
    #100;
    if (cfg !== 32'h1234_5678) miss("CFG changed on the edge that lowered START");
    @(posedge clk);
    #100;
    if (cfg !== 32'hcafe_0001) miss("CFG not loaded on the edge after START fell");
    if (start) miss("START rose on the edge that loaded CFG");

    // disable during a race
    wait_race(20);
    #100000;
    write_register(2'd0, 32'd0);
    repeat (4) @(posedge clk);
    #100;
    if (start || cnt_rst_n) miss("sampler still racing while disabled");
    write_register(2'd0, 32'd3);

    // reset during a race
    wait_race(22);
    #100000;
    rst_n = 1'b0;
    #1;
    if (start !== 1'b0 || cnt_rst_n !== 1'b0) miss("START or CNT_RST_N not low in reset");
    #12000;
    if (start !== 1'b0 || cnt_rst_n !== 1'b0 || counter !== '0)
      miss("counter not held clear in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #100;
    if (cfg !== '0 || count !== '0 || alert !== 1'b0 || fail !== 1'b0 ||
        dut.window_low !== 9'd70 || dut.window_high !== 9'd85)
      miss("registers not at their reset values after a reset in mid-race");
    write_register(2'd1, 32'h0000_00ff);
    write_register(2'd0, 32'd3);

    // last races
    wait_race(24);
    wait_publish();
    #20000;
    write_register(2'd0, 32'd0);
    repeat (4) @(posedge clk);

    if (race_index != races - 1) miss($sformatf("%0d races run, %0d planned", race_index + 1, races));
    if (published != expected_publishes)
      miss($sformatf("%0d samples published, %0d expected", published, expected_publishes));
    $display("races = %0d", race_index + 1);
    $display("published = %0d", published);
    $display("worst_overhead_ns = %0.3f", worst_overhead_ps / 1000.0);
    $display("sampler_failures = %0d", failures);
    $finish;
  end

  // bounded run
  initial begin
    #20ms;
    miss("run did not finish");
    $display("sampler_failures = %0d", failures);
    $finish;
  end

endmodule
