`timescale 1ns / 1ps

module auroraring_sampler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [8:0] count_sync,
    output logic       start,
    output logic       start_next,
    output logic       cnt_rst_n,
    output logic [8:0] count,
    output logic [2:0] random,
    output logic       random_valid,
    output logic       alert
);

  typedef enum logic [1:0] {
    IDLE,
    ARM,
    RACE,
    CONFIRM
  } state_t;

  // COUNT_SYNC lags the counter by two edges, so the values seen on the first
  // three edges after START rises are stale or cleared and only seed the
  // comparison.
  localparam logic [1:0] FIRST_COMPARE = 2'd3;
  localparam logic [8:0] TIMEOUT = 9'd511;

  state_t     state;
  state_t     state_next;
  logic [1:0] age;
  logic [8:0] previous;
  logic       repeated;
  logic       publish;

  // A running ring moves the count by two or more between edges, so a repeated
  // value means a stopped counter. The value after the stop was captured
  // before START fell and must agree too, which rejects a read in mid-ripple.
  assign repeated = count_sync == previous;
  assign publish  = run && state == CONFIRM && repeated;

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
        ARM: begin
          state_next = RACE;
          start_next = 1'b1;
        end
        RACE: begin
          if (age == FIRST_COMPARE && repeated) begin
            state_next = CONFIRM;
          end else begin
            start_next = 1'b1;
          end
        end
        CONFIRM: begin
          state_next = RACE;
          start_next = 1'b1;
        end
      endcase
    end
  end

  // race control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      start     <= 1'b0;
      cnt_rst_n <= 1'b0;
      age       <= '0;
      previous  <= '0;
    end else begin
      state     <= state_next;
      start     <= start_next;
      cnt_rst_n <= start_next;
      previous  <= count_sync;
      if (state != RACE) begin
        age <= '0;
      end else if (age != FIRST_COMPARE) begin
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
      alert        <= 1'b0;
    end else begin
      random_valid <= publish;
      if (publish) begin
        count  <= previous;
        random <= previous[2:0];
        alert  <= previous == TIMEOUT;
      end
    end
  end

endmodule
