`timescale 1ns / 1ps

module auroraring_sampler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       pause,
    input  logic [8:0] count_sync,
    output logic       start,
    output logic       waiting,
    output logic       cnt_rst_n,
    output logic [8:0] count,
    output logic [2:0] random,
    output logic       random_valid,
    output logic       timeout
);

  typedef enum logic [1:0] {
    IDLE,
    ARM,
    RACE
  } state_t;

  // COUNT_SYNC shows on each edge the count captured one edge earlier. On
  // the edge that raises START and the next it holds the last race's count
  // and then the cleared counter, so the reads compared are taken from the
  // second edge after START rises.
  localparam logic [1:0] COMPARE_AGE = 2'd3;
  localparam logic [8:0] TIMEOUT = 9'd511;

  state_t     state;
  state_t     state_next;
  logic       start_next;
  logic [1:0] age;
  logic [8:0] previous;
  logic       repeated;
  logic       settled;

  // A read taken while the counter ripples can equal the read before it, so
  // the race is over only when three consecutive reads agree. repeated holds
  // the comparison of the two reads before, so COUNT_SYNC, which arrives half
  // a cycle late from the falling-edge rank, passes one comparator only.
  assign settled = run && state == RACE && age == COMPARE_AGE &&
                   count_sync == previous && repeated;

  // START is low now and stays low through the next edge
  assign waiting = state == IDLE || (state == ARM && pause);

  // next state
  always_comb begin
    state_next = state;
    start_next = 1'b0;
    if (!run) begin
      state_next = IDLE;
    end else begin
      case (state)
        // START stays low for one more edge, so the first race runs on the
        // configuration written before the sampler was enabled
        IDLE: state_next = ARM;
        // a new configuration is loaded here, so START waits one edge for it
        ARM: begin
          if (!pause) begin
            state_next = RACE;
            start_next = 1'b1;
          end
        end
        RACE: begin
          if (settled) begin
            state_next = ARM;
          end else begin
            start_next = 1'b1;
          end
        end
        default: state_next = IDLE;
      endcase
    end
  end

  // race control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      start           <= 1'b0;
      cnt_rst_n       <= 1'b0;
      age             <= '0;
      previous        <= '0;
      repeated        <= 1'b0;
    end else begin
      state           <= state_next;
      start           <= start_next;
      cnt_rst_n       <= start_next;
      previous        <= count_sync;
      repeated        <= count_sync == previous;
      if (state != RACE) begin
        age <= '0;
      end else if (age != COMPARE_AGE) begin
        age <= age + 2'd1;
      end
    end
  end

  // published sample
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count        <= '0;
      random       <= '0;
      random_valid <= 1'b0;
      timeout      <= 1'b0;
    end else begin
      random_valid <= settled;
      if (settled) begin
        count   <= count_sync;
        random  <= count_sync[2:0];
        timeout <= count_sync == TIMEOUT;
      end
    end
  end

endmodule
