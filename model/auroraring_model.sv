`timescale 1ps / 1ps

// Real-number model of the ring, counter and synchronizer. Each race is
// worked out when START rises, one revolution at a time:
//
//   delta   = sum_i (-1)^i (t_f,i - t_r,i)
//   s_(k+1) = s_k - |delta| - a exp(-(s_k - g_c) / lambda) - w_k
//
// where s is the tap phase that shrinks, g_c the collapse gap, the exponential
// the extra loss of the last revolutions fitted from transistor races, and w_k
// the jitter of the gap, normal with sigma_rev a revolution. A tap rise is
// carried while its shrinking phase outlasts g_c. Element delays take the form
// d_i(a) + p_i(c), own and previous stage's inverter.
//
// Parameters come from the file +die=FILE of 64-bit hex words (IEEE doubles, times in ps),
// written by auroraring.model:
//   own_fall[18][4], own_rise[18][4], previous_fall[18][4], previous_rise[18][4],
//   launch, collapse_gap, compression, compression_length, sigma_rev,
//   settle, seed
module auroraring_model (
    input  logic       clk,
    input  logic       start,
    input  logic       cnt_rst_n,
    input  logic [31:0] cfg,
    output logic [8:0] count_sync
);

  localparam int ELEMENTS = 18;
  localparam int WORDS = 4 * ELEMENTS * 4 + 7;
  localparam int MAX_COUNT = 511;

  logic [63:0] words[WORDS];
  real own_fall[ELEMENTS][4];
  real own_rise[ELEMENTS][4];
  real previous_fall[ELEMENTS][4];
  real previous_rise[ELEMENTS][4];
  real launch;
  real collapse_gap;
  real compression;
  real compression_length;
  real sigma_rev;
  real settle;
  longint unsigned noise_state;

  // the race now running
  real first_rise;
  real revolution;
  int  carried;
  real race_delta;

  string parameters;

  initial begin
    if (!$value$plusargs("die=%s", parameters)) $fatal(1, "no +die=FILE of model parameters");
    $readmemh(parameters, words);
    for (int element = 0; element < ELEMENTS; element++) begin
      for (int choice = 0; choice < 4; choice++) begin
        own_fall[element][choice]      = $bitstoreal(words[0 * 72 + 4 * element + choice]);
        own_rise[element][choice]      = $bitstoreal(words[1 * 72 + 4 * element + choice]);
        previous_fall[element][choice] = $bitstoreal(words[2 * 72 + 4 * element + choice]);
        previous_rise[element][choice] = $bitstoreal(words[3 * 72 + 4 * element + choice]);
      end
    end
    launch             = $bitstoreal(words[288]);
    collapse_gap       = $bitstoreal(words[289]);
    compression        = $bitstoreal(words[290]);
    compression_length = $bitstoreal(words[291]);
    sigma_rev          = $bitstoreal(words[292]);
    settle             = $bitstoreal(words[293]);
    noise_state        = longint'($bitstoreal(words[294]));
    if (!(collapse_gap > 0.0 && compression_length > 0.0 && sigma_rev >= 0.0 && settle > 0.0))
      $fatal(1, "model parameters in %s are out of range", parameters);
    if (noise_state == 0) noise_state = 64'h9e37_79b9_7f4a_7c15;
    first_rise = 0.0;
    revolution = 1.0;
    carried    = 0;
  end

  // element i is a NAND at 0 and 9; stage k drives element k for k <= 8 and
  // element k + 1 above, on CFG[2k-1:2k-2]
  function automatic int choice_of(input logic [31:0] bits, input int element);
    if (element == 0 || element == 9) return 0;
    return int'(bits >> (2 * (element <= 8 ? element - 1 : element - 2))) & 3;
  endfunction

  function automatic real fall_of(input logic [31:0] bits, input int element);
    int upstream = (element + ELEMENTS - 1) % ELEMENTS;
    return own_fall[element][choice_of(bits, element)] + previous_fall[element][choice_of(bits, upstream)];
  endfunction

  function automatic real rise_of(input logic [31:0] bits, input int element);
    int upstream = (element + ELEMENTS - 1) % ELEMENTS;
    return own_rise[element][choice_of(bits, element)] + previous_rise[element][choice_of(bits, upstream)];
  endfunction

  // normal deviate by Box-Muller on a xorshift64 stream
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 7;
    noise_state ^= noise_state << 17;
    return (real'(noise_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(6.283185307179586 * uniform());
  endfunction

  // one race, revolution by revolution
  task automatic race(input logic [31:0] bits, input real now);
    real edge_a = 0.0;
    real edge_b = 0.0;
    real tap_a;
    real tap_b;
    real low;
    real high;
    real shrinking;

    // both edges leave their nand falling; A passes element i falling when i is even
    for (int element = 0; element < ELEMENTS; element++) begin
      edge_a += element % 2 == 0 ? fall_of(bits, element) : rise_of(bits, element);
      edge_b += element % 2 == 0 ? rise_of(bits, element) : fall_of(bits, element);
      if (element == 4) tap_a = edge_a;
    end
    race_delta = edge_a - edge_b;
    revolution = edge_b;

    // A reaches the tap through elements 0 to 4, B through 9 to 17 and 0 to 4
    tap_b = 0.0;
    for (int element = 9; element < ELEMENTS; element++)
      tap_b += element % 2 == 0 ? rise_of(bits, element) : fall_of(bits, element);
    for (int element = 0; element <= 4; element++)
      tap_b += element % 2 == 0 ? rise_of(bits, element) : fall_of(bits, element);
    low  = tap_b - tap_a;
    high = edge_a - low;
    first_rise = now + launch + tap_b;

    // the tap phase that shrinks each revolution
    shrinking = race_delta > 0.0 ? low : high;
    carried = 0;
    while (shrinking > collapse_gap && carried < MAX_COUNT + 1) begin
      carried++;
      shrinking -= (race_delta > 0.0 ? race_delta : -race_delta)
                 + compression * $exp(-(shrinking - collapse_gap) / compression_length)
                 + sigma_rev * normal();
    end
  endtask

  // counter: rise k shows settle * (bits toggled) / 9 after it, and the count
  // stops at 511
  function automatic real settled_by(input int rise);
    int toggled = $clog2(((rise - 1) ^ rise) + 1);
    return first_rise + (rise - 1) * revolution + settle * toggled / 9.0;
  endfunction

  function automatic int count_at(input real now);
    int newest;
    if (carried == 0 || now < first_rise) return 0;
    newest = int'($floor((now - first_rise) / revolution)) + 1;
    if (newest > carried) newest = carried;
    if (newest > MAX_COUNT) newest = MAX_COUNT;
    if (settled_by(newest) > now) newest--;
    return newest;
  endfunction

  always @(posedge start) race(cfg, real'($realtime));

  always @(negedge cnt_rst_n) carried = 0;

  // two ranks, the second on the falling edge
  logic [8:0] first_rank = '0;
  initial count_sync = '0;
  always @(posedge clk) first_rank <= cnt_rst_n ? 9'(count_at(real'($realtime))) : '0;
  always @(negedge clk) count_sync <= first_rank;

endmodule
