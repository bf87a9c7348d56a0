`timescale 1ps / 1ps

module stop_rule_test;

  localparam int CLOCK_PS = 5000;
  localparam int PERIODS = 4;
  localparam int RACES_PER_PERIOD = 2000;
  localparam int SHORTEST_RACE = 30;
  localparam int LONGEST_RACE = 100;
  localparam int OVERHEAD_LIMIT_PS = 30000;
  // START buffer and bridges, not modelled as delays here
  localparam int BUFFER_PS = 500;
  // A bit that changes within this distance of its capture point is captured as a random value. The window
  // covers the spread of the measured ripple delays (12 ps) and the ring's jitter over two revolutions, twice
  // over. At 2.55 ns two revolutions take about one CLK period, and there the three-read rule fails from a
  // window of about 100 ps.
  localparam int WINDOW_PS = 25;
  localparam int FLOP_PS = 250;
  localparam int RESET_PS = 300;

  // revolution periods: the new ring's expected tt and ss_cold, then the first cut's
  int PERIOD_PS[PERIODS] = '{2080, 3500, 2550, 4480};
  int SS_COLD[PERIODS] = '{0, 1, 0, 1};

  // capture points of dfrbp_1 before its CLK edge, in ps, for a rising then a falling input
  // python3 benches/synchronizer.py metastability tt, and ss_cold
  int TT_CAPTURE_PS[2] = '{87, 84};
  int SS_COLD_CAPTURE_PS[2] = '{147, 135};

  // ripple delays of the transistor counter into the first rank, in ps, mean rise then fall of each bit: bit 0
  // after the rising tap edge at the ring node, every other bit after the fall of the bit below. Bit 8 never
  // falls in a ripple, so it carries bit 7's fall.
  // python3 benches/synchronizer.py ripple tt (256 tap edges at 2.08 ns)
  int TT_DELAY_PS[18] = '{273, 297, 259, 239, 180, 161, 181, 161, 181, 160, 178, 159, 180, 160, 180, 160, 184, 160};
  // python3 benches/synchronizer.py ripple ss_cold (256 tap edges at 3.50 ns)
  int SS_COLD_DELAY_PS[18] = '{456, 485, 432, 398, 297, 262, 296, 262, 295, 261, 293, 258, 295, 261, 297, 261, 303, 261};

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_we = 1'b0;
  logic [ 1:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [ 8:0] count_sync = '0;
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

  int       seed = 20261223;
  int       misses = 0;
  int       period_misses[PERIODS];
  int       cut_short = 0;
  int       wrong_counts = 0;
  int       late_restarts = 0;
  int       unresolved_captures = 0;
  int       worst_overhead_ps[PERIODS];
  int       race_index = -1;
  int       period_index = 0;
  int       race_cycles = 0;
  int       tap_edges = 0;
  time      last_tap = 0;
  logic     published = 1'b1;
  logic     awaiting_start = 1'b0;
  logic     finishing = 1'b0;
  logic     race_missed = 1'b0;
  logic     tap = 1'b0;
  logic [8:0] counter = '0;
  logic [8:0] first_rank = '0;
  time      last_change[9];

  function int uniform(input int low, input int high);
    uniform = low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function int delay_ps(input int bit_index, input logic falling);
    delay_ps = SS_COLD[period_index] ? SS_COLD_DELAY_PS[2 * bit_index + falling] :
                                       TT_DELAY_PS[2 * bit_index + falling];
  endfunction

  task automatic miss(input string what);
    misses++;
    if (!race_missed) period_misses[period_index]++;
    race_missed = 1'b1;
    if (misses <= 20) $display("miss at %0t ps, period %0d ps: %s", $time, PERIOD_PS[period_index], what);
  endtask

  // ripple counter
  // A toggle in flight when CNT_RST_N falls is dropped, as the dfrbp_1 reset holds the flop.
  always @(posedge tap) begin
    if (cnt_rst_n && !(&counter)) begin
      #(delay_ps(0, counter[0]));
      if (cnt_rst_n) counter[0] = ~counter[0];
    end
  end

  for (genvar bit_index = 1; bit_index < 9; bit_index++) begin : ripple
    always @(negedge counter[bit_index-1]) begin
      if (cnt_rst_n) begin
        #(delay_ps(bit_index, counter[bit_index]));
        if (cnt_rst_n) counter[bit_index] = ~counter[bit_index];
      end
    end
  end

  always @(negedge cnt_rst_n) begin
    #(RESET_PS);
    if (!cnt_rst_n) counter = '0;
  end

  for (genvar bit_index = 0; bit_index < 9; bit_index++) begin : changes
    initial last_change[bit_index] = 0;
    always @(counter[bit_index]) last_change[bit_index] = $time;
  end

  // synchronizer: first rank on the rising edge, second on the falling edge
  logic [8:0] captured;
  int         capture_ps;
  always @(posedge clk) begin
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      capture_ps = SS_COLD[period_index] ? SS_COLD_CAPTURE_PS[!counter[bit_index]] :
                                           TT_CAPTURE_PS[!counter[bit_index]];
      if (last_change[bit_index] == 0 || last_change[bit_index] < $time - capture_ps - WINDOW_PS) begin
        captured[bit_index] = counter[bit_index];
      end else if (last_change[bit_index] > $time - capture_ps + WINDOW_PS) begin
        captured[bit_index] = !counter[bit_index];
      end else begin
        captured[bit_index] = $random(seed) & 1;
        unresolved_captures++;
      end
    end
    #(FLOP_PS);
    first_rank = rst_n ? captured : '0;
  end

  always @(negedge clk) begin
    #(FLOP_PS);
    count_sync = rst_n ? first_rank : '0;
  end

  // ring
  // The first tap edge follows START by a delay that steps through one CLK period from race to race, so the
  // CLK phase sweeps every point of the ripple at every count.
  int launch_ps;
  int period_ps;
  always @(posedge start) begin
    if (awaiting_start) begin
      if ($time - last_tap + BUFFER_PS > OVERHEAD_LIMIT_PS) begin
        late_restarts++;
        miss($sformatf("race %0d: %0d ps from the last tap edge to START", race_index,
                       $time - last_tap + BUFFER_PS));
      end
      if ($time - last_tap + BUFFER_PS > worst_overhead_ps[period_index])
        worst_overhead_ps[period_index] = $time - last_tap + BUFFER_PS;
      awaiting_start = 1'b0;
    end
    if (!published) miss($sformatf("race %0d published nothing", race_index));
    race_index++;
    race_missed = 1'b0;
    period_index = race_index / RACES_PER_PERIOD < PERIODS ? race_index / RACES_PER_PERIOD : PERIODS - 1;
    period_ps = PERIOD_PS[period_index];
    race_cycles = uniform(SHORTEST_RACE, LONGEST_RACE);
    launch_ps = 300 + (race_index * 1931) % CLOCK_PS;
    tap_edges = 0;
    published = 1'b0;
    #(launch_ps);
    while (tap_edges < race_cycles && start) begin
      tap = 1'b1;
      last_tap = $time;
      tap_edges++;
      #(period_ps / 2);
      tap = 1'b0;
      #(period_ps - period_ps / 2);
    end
  end

  always @(negedge start) begin
    if (rst_n === 1'b1 && !finishing && race_index >= 0 && tap_edges < race_cycles) begin
      cut_short++;
      miss($sformatf("race %0d cut short after %0d of %0d cycles", race_index, tap_edges, race_cycles));
    end
  end

  // published samples
  always @(negedge clk) begin
    if (random_valid === 1'b1) begin
      if (published) miss($sformatf("race %0d published twice", race_index));
      if (count !== race_cycles[8:0] || random !== race_cycles[2:0] || dut.timeout !== 1'b0) begin
        wrong_counts++;
        miss($sformatf("race %0d: count %0d for %0d cycles", race_index, count, race_cycles));
      end
      published = 1'b1;
      awaiting_start = 1'b1;
    end
  end

  task automatic write_register(input logic [1:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  initial begin
    for (int index = 0; index < PERIODS; index++) begin
      period_misses[index] = 0;
      worst_overhead_ps[index] = 0;
    end
    #12000;
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    write_register(2'd1, 32'h0000_0000);
    write_register(2'd0, 32'd3);

    wait (race_index == PERIODS * RACES_PER_PERIOD);
    finishing = 1'b1;
    write_register(2'd0, 32'd0);
    repeat (3) @(posedge clk);

    for (int index = 0; index < PERIODS; index++)
      $display("period %0d ps: %0d races, %0d missed, worst overhead %0.3f ns", PERIOD_PS[index], RACES_PER_PERIOD,
               period_misses[index], worst_overhead_ps[index] / 1000.0);
    $display("races = %0d", race_index);
    $display("unresolved_captures = %0d", unresolved_captures);
    $display("cut_short = %0d", cut_short);
    $display("wrong_counts = %0d", wrong_counts);
    $display("late_restarts = %0d", late_restarts);
    $display("stop_rule_misses = %0d", misses);
    $finish;
  end

  // bounded run
  initial begin
    #50ms;
    miss("run did not finish");
    $display("stop_rule_misses = %0d", misses);
    $finish;
  end

endmodule
