`timescale 1ns / 1ps

module bleska_reset_test;

  localparam int CASES = 5;
  localparam int COUNT = 29;
  localparam real HALF_PERIOD = 31.25;
  localparam real RESET_TIME = 300.1;
  localparam real ENABLE_TIME = 1000.1;
  localparam real CLEAR_TIME = 4000.1;
  localparam real RESTART_TIME = 4600.1;
  localparam real END_TIME = 7000.0;

  typedef enum int {RESET, COUNTING, CLEAR, RECOUNTING} phase_t;

  logic [CASES-1:0] clk = 'x;
  logic [CASES-1:0] en = 'x;
  wire  [CASES-1:0] bias_en;
  wire  [CASES-1:0] ready;

  string view;

  int edges[CASES];
  int restart_edges[CASES];
  int found_unknown[CASES][2];
  real first_unknown[CASES][2];
  bit failed[CASES][2][4];
  bit clock_failed[CASES];
  int failures = 0;
  int unknown_outputs = 0;

  for (genvar index = 0; index < CASES; index++) begin : g_case
    bleska_sequencer dut (
        .clk    (clk[index]),
        .en     (en[index]),
        .bias_en(bias_en[index]),
        .ready  (ready[index])
    );
  end

  function automatic string case_name(int index);
    case (index)
      0: return "clock_running";
      1: return "clock_stopped_low";
      2: return "clock_stopped_high";
      3: return "enabled_at_start";
      default: return "clock_unknown";
    endcase
  endfunction

  function automatic string output_name(int which);
    return which == 0 ? "bias_en" : "ready";
  endfunction

  task automatic run_clock(int index, real start, real stop);
    #(start - $realtime);
    forever begin
      clk[index] = 1'b0;
      #HALF_PERIOD;
      if ($realtime >= stop) break;
      clk[index] = 1'b1;
      #HALF_PERIOD;
    end
  endtask

  // stimulus
  // Every case starts with x in every flop. en changes 0.1 ns off the
  // 0.25 ns grid of the clock edges, so no edge ties with an en edge.
  initial begin
    if (!$value$plusargs("view=%s", view)) view = "rtl";
    run_clock(0, 0.0, END_TIME);
  end

  initial begin
    #50 clk[1] = 1'b0;
    run_clock(1, 800.0, END_TIME);
  end

  initial begin
    #50 clk[2] = 1'b1;
    run_clock(2, 1500.0, END_TIME);
  end

  initial begin
    en[3] = 1'b1;
    run_clock(3, 0.0, END_TIME);
  end

  initial run_clock(4, 800.0, END_TIME);

  initial begin
    #RESET_TIME en = '0;
    #(ENABLE_TIME - RESET_TIME) en = '1;
    #(CLEAR_TIME - ENABLE_TIME) en = '0;
    #(RESTART_TIME - CLEAR_TIME) en = '1;
  end

  // clocks counted since en rose, for each enable
  for (genvar index = 0; index < CASES; index++) begin : g_edges
    always @(posedge clk[index]) begin
      if ($realtime >= ENABLE_TIME && $realtime < CLEAR_TIME && en[index] === 1'b1)
        edges[index] += 1;
      if ($realtime >= RESTART_TIME && en[index] === 1'b1) restart_edges[index] += 1;
    end
  end

  // the registers' clock stays stopped while ready is set
  for (genvar index = 0; index < CASES; index++) begin : g_gate
    always @(posedge g_case[index].dut.clock_gated) begin
      if (ready[index] === 1'b1 && !clock_failed[index]) begin
        clock_failed[index] = 1;
        failures += 1;
        $display("FAIL %0.3f ns: %s: the registers' clock ran with ready set", $realtime,
                 case_name(index));
      end
    end
  end

  // checks
  task automatic check_output(int index, int which, logic value, phase_t phase);
    logic expected;
    case (phase)
      RESET, CLEAR: expected = 1'b0;
      COUNTING: expected = which == 0 ? edges[index] >= 2 : edges[index] >= COUNT + 2;
      default: expected = which == 0 ? restart_edges[index] >= 2 : restart_edges[index] >= COUNT + 2;
    endcase
    if ($isunknown(value)) begin
      if (found_unknown[index][which] == 0) first_unknown[index][which] = $realtime;
      found_unknown[index][which] += 1;
    end
    if (value !== expected && !failed[index][which][phase]) begin
      failed[index][which][phase] = 1;
      failures += 1;
      $display("FAIL %0.3f ns: %s %s %s: expected %b, found %b after %0d clocks",
               $realtime, case_name(index), output_name(which), phase.name(), expected, value,
               phase == RECOUNTING ? restart_edges[index] : edges[index]);
    end
  endtask

  initial begin
    phase_t phase;
    #(RESET_TIME + 0.2);
    while ($realtime < END_TIME) begin
      phase = $realtime < ENABLE_TIME ? RESET
            : $realtime < CLEAR_TIME ? COUNTING
            : $realtime < RESTART_TIME ? CLEAR : RECOUNTING;
      for (int index = 0; index < CASES; index++) begin
        check_output(index, 0, bias_en[index], phase);
        check_output(index, 1, ready[index], phase);
      end
      #5;
    end

    for (int index = 0; index < CASES; index++) begin
      for (int which = 0; which < 2; which++) begin
        if (found_unknown[index][which] > 0) begin
          unknown_outputs += 1;
          $display("unknown: %s %s %s from %0.3f ns, %0d samples", view, case_name(index),
                   output_name(which), first_unknown[index][which], found_unknown[index][which]);
        end
      end
    end
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
