`timescale 1ns / 1ps

module bleska_sequencer_tb;

  localparam int COUNT = 29;
  localparam int READY_CLOCK = COUNT + 2;
  localparam real CLOCK_HALF = 31.25;
  localparam real SAMPLE_HALF = 500.0;
  localparam real READY_LIMIT = 2000.0;
  localparam real SETTLING_TIME = 1200.0;
  localparam real EARLIEST_HOLD = 5.0;
  localparam real HOLD_VALID = 400.0;
  localparam real HELD_LIMIT = 15e-3;
  localparam real SETTLED_LIMIT = 0.3e-3;

  typedef enum int {
    LATE,
    SLOW_CLEAR,
    WHILE_OFF,
    EARLY,
    WRONG_COUNT,
    HELD_ERROR,
    UNSETTLED,
    CLOCK_RUNNING,
    UNCHECKED,
    CHECKS
  } check_t;

  real vdd = 1.2;
  real vss = 0.0;
  real vin = 0.54;
  real vout;
  real iref = 1e-6;
  logic clk_s = 1'b1;
  logic clk_c = 1'b0;
  logic en = 1'b0;
  logic ready;

  bleska_model dut (
      .vdd  (vdd),
      .vss  (vss),
      .vin  (vin),
      .vout (vout),
      .clk_s(clk_s),
      .clk_c(clk_c),
      .iref (iref),
      .en   (en),
      .ready(ready)
  );

  int unsigned seed = 32'h2545_f491;
  int events = 300;

  int failures[CHECKS];
  int enables = 0;
  int clock_stops = 0;
  int edges = 0;
  real enable_time = 0.0;
  real ready_time = 0.0;
  bit clock_running = 1'b1;
  bit awaiting_hold = 1'b0;
  bit reported_off = 1'b0;

  int deadlines_checked = 0;
  int ready_rises = 0;
  int stopped_clocks = 0;
  int holds_checked = 0;
  real worst_held = 0.0;
  real worst_settling = 0.0;
  int glitches = 0;
  int reenables = 0;
  int drops = 0;

  function automatic string requirement(check_t check);
    case (check)
      LATE: return "ready within 2 us of en";
      SLOW_CLEAR: return "ready low at once when en falls";
      WHILE_OFF: return "ready never high while en is low";
      EARLY: return "ready only after every bias line has settled, 1.2 us after en";
      WRONG_COUNT: return "ready on the 31st converter clock after en";
      HELD_ERROR: return "first held sample after ready within 15 mV of its input";
      UNSETTLED: return "first held sample after ready within 0.3 mV of its end of hold";
      CLOCK_RUNNING: return "the sequencer's registers get no clock while ready is high";
      default: return "every check of the bench has run";
    endcase
  endfunction

  function automatic string figure_name(check_t check);
    case (check)
      LATE: return "late_ready";
      SLOW_CLEAR: return "slow_clear";
      WHILE_OFF: return "ready_while_off";
      EARLY: return "early_ready";
      WRONG_COUNT: return "wrong_count";
      HELD_ERROR: return "held_error";
      UNSETTLED: return "unsettled_hold";
      CLOCK_RUNNING: return "clock_after_ready";
      default: return "unchecked";
    endcase
  endfunction

  function automatic void fail(check_t check, string detail);
    failures[check] += 1;
    $display("FAIL %0.3f ns: %s: %s", $realtime, requirement(check), detail);
  endfunction

  function automatic real distance(real a, real b);
    return a > b ? a - b : b - a;
  endfunction

  // xorshift, so the sequence is the same in every simulator
  function automatic int unsigned draw(int unsigned bound);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed % bound;
  endfunction

  function automatic int unsigned between(int unsigned low, int unsigned high);
    return low + draw(high - low + 1);
  endfunction

  // clocks
  always begin
    wait (clock_running);
    #CLOCK_HALF;
    if (clock_running) clk_c = ~clk_c;
  end

  always #SAMPLE_HALF clk_s = ~clk_s;

  always @(posedge clk_s) vin = 0.24 + 0.6 * real'(draw(60001)) / 60000.0;

  // en edges
  always @(posedge en) begin
    enables += 1;
    edges = 0;
    enable_time = $realtime;
    fork
      begin
        automatic int enable = enables;
        automatic int stops_before = clock_stops;
        automatic bit running = clock_running;
        #READY_LIMIT;
        if (enable == enables && en && running && stops_before == clock_stops) begin
          deadlines_checked += 1;
          if (!ready) fail(LATE, $sformatf("ready still low, %0d clocks after en", edges));
        end
      end
    join_none
  end

  always @(negedge en) begin
    awaiting_hold = 1'b0;
    reported_off  = 1'b0;
    #0.001;
    if (ready) fail(SLOW_CLEAR, "ready still high 1 ps after en fell");
  end

  always @(posedge clk_c) begin
    if (en) edges += 1;
    else if (ready && !reported_off) begin
      reported_off = 1'b1;
      fail(WHILE_OFF, "ready high at a converter clock with en low");
    end
  end

  // clock gate
  // ready is read before the edge's own updates, so the edge that sets it
  // is not counted
  always @(posedge clk_c) begin
    if (ready) stopped_clocks += 1;
  end

  always @(posedge dut.sequencer.clock_gated) begin
    if (ready) fail(CLOCK_RUNNING, "the gated clock rose with ready high");
  end

  // ready
  always @(posedge ready) begin
    ready_rises += 1;
    ready_time = $realtime;
    if (!en) fail(WHILE_OFF, "ready rose with en low");
    if ($realtime - enable_time < SETTLING_TIME)
      fail(EARLY, $sformatf("ready %0.1f ns after en", $realtime - enable_time));
    if (edges != READY_CLOCK)
      fail(WRONG_COUNT, $sformatf("ready on clock %0d after en", edges));
    awaiting_hold = en;
  end

  // first hold after ready
  always @(negedge clk_s) begin
    if (awaiting_hold && ready && $realtime - ready_time >= EARLIEST_HOLD) begin
      awaiting_hold = 1'b0;
      fork
        begin
          automatic int  enable = enables;
          automatic real hold_time = $realtime;
          automatic real sample = vin;
          automatic real held;
          #HOLD_VALID;
          if (enable == enables && en) begin
            held = vout;
            holds_checked += 1;
            if (distance(held, sample) > worst_held) worst_held = distance(held, sample);
            if (distance(held, sample) > HELD_LIMIT)
              fail(HELD_ERROR, $sformatf("hold from %0.3f ns held %0.4f V against %0.4f V sampled",
                                         hold_time, held, sample));
            #(SAMPLE_HALF - HOLD_VALID - 0.001);
            if (enable == enables && en) begin
              if (distance(held, vout) > worst_settling) worst_settling = distance(held, vout);
              if (distance(held, vout) > SETTLED_LIMIT)
                fail(UNSETTLED, $sformatf("hold from %0.3f ns held %0.4f V at 400 ns and %0.4f V at its end",
                                          hold_time, held, vout));
            end
          end
        end
      join_none
    end
  end

  // stimulus
  // An en edge lies 0.1 ns off the 0.25 ns grid of the converter clock edges,
  // so it never ties with a clock edge and the clock count stays exact.
  task automatic wait_ns(int unsigned low, int unsigned high);
    #(between(low, high));
  endtask

  task automatic stop_clock();
    if (draw(2) == 0) @(posedge clk_c);
    else @(negedge clk_c);
    #0.1;
    clock_running = 1'b0;
    clock_stops += 1;
  endtask

  task automatic start_clock();
    #0.15;
    clock_running = 1'b1;
    #0.1;
  endtask

  task automatic wake(int unsigned low, int unsigned high);
    en = 1'b1;
    wait_ns(low, high);
  endtask

  task automatic sleep(int unsigned low, int unsigned high);
    en = 1'b0;
    wait_ns(low, high);
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("events=%d", events));
    #1000.1;

    repeat (events) begin
      case (draw(10))
        0, 1, 2: begin
          wake(2100, 6000);
          sleep(50, 1500);
        end
        3, 4: begin
          glitches += 1;
          wake(1, 124);
          sleep(100, 1000);
        end
        5, 6: begin
          reenables += 1;
          wake(200, 1800);
          sleep(1, 300);
          wake(2100, 4000);
          sleep(50, 1000);
        end
        7: begin
          drops += 1;
          wake(2100, 3000);
          sleep(1, 60);
          wake(2100, 3000);
          sleep(50, 1000);
        end
        default: begin
          if (draw(2) == 0) wake(200, 3000);
          stop_clock();
          wait_ns(100, 1000);
          case (draw(4))
            0: en = ~en;
            1: begin
              en = ~en;
              wait_ns(1, 500);
              en = ~en;
            end
            2: begin
              en = 1'b0;
              wait_ns(1, 500);
              en = 1'b1;
            end
            default: en = 1'b1;
          endcase
          wait_ns(100, 2000);
          start_clock();
          wake(2100, 3000);
          sleep(50, 1000);
        end
      endcase
    end

    if (deadlines_checked == 0) fail(UNCHECKED, "no wake-up reached its 2 us deadline with the clock running");
    if (ready_rises == 0) fail(UNCHECKED, "ready never rose");
    if (holds_checked == 0) fail(UNCHECKED, "no held sample after ready was checked");
    if (stopped_clocks == 0) fail(UNCHECKED, "no converter clock came while ready was high");

    $display("events = %0d", events);
    $display("glitches = %0d", glitches);
    $display("reenables = %0d", reenables);
    $display("drops = %0d", drops);
    $display("clock_stops = %0d", clock_stops);
    $display("ready_rises = %0d", ready_rises);
    $display("deadlines_checked = %0d", deadlines_checked);
    $display("holds_checked = %0d", holds_checked);
    $display("stopped_clocks = %0d", stopped_clocks);
    $display("worst_held_error_mv = %0.6f", worst_held * 1e3);
    $display("worst_settling_mv = %0.6f", worst_settling * 1e3);
    for (int check = 0; check < CHECKS; check++)
      $display("%s_failures = %0d", figure_name(check_t'(check)), failures[check]);
    $display("bench_failures = %0d", failures.sum());
    $finish;
  end

endmodule
