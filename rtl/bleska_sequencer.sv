module bleska_sequencer #(
    // Converter clocks from bias_en to ready. At 62.5 ns each, 29 clocks (1.81 us)
    // cover the 1.2 us settling of the bias lines and vcm and let the amplifier's
    // boost decay after it has charged out from zero, while the synchroniser and
    // one period of clock phase still bring ready within 2 us of en.
    parameter int unsigned N = 29
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic ready
);

  localparam int unsigned WIDTH = 5;

  // The clocks are counted by a maximal-length shift register (period 31)
  // instead of a binary counter, because it needs far fewer gates and every
  // gate leaks in power-down.
  function automatic logic [WIDTH-1:0] advance(logic [WIDTH-1:0] state);
    return {state[WIDTH-2:0], state[4] ~^ state[2]};
  endfunction

  function automatic logic [WIDTH-1:0] state_after(int unsigned steps);
    logic [WIDTH-1:0] state = '0;
    for (int unsigned step = 0; step < steps; step++) state = advance(state);
    return state;
  endfunction

  localparam logic [WIDTH-1:0] LAST = state_after(N - 1);

  if (N < 2 || N > 31) begin : g_range
    $error("N must lie from 2 to 31");
  end

  logic             sync;
  logic [WIDTH-1:0] state;
  logic [WIDTH-1:0] next_state;
  logic             counting;
  logic             clock_gated;

  assign next_state = advance(state);

  // clock gate
  // The registers only hold once ready is set, so their clock is stopped to
  // save the current of its 16 MHz edges, and en falling clears ready and
  // opens the gate again. The latch follows while clk is low, so the gated
  // clock carries no shortened pulse. Synthesis takes the kit's gating cell,
  // which the flow times as a clock gate.
  assign counting = !ready;
`ifdef SYNTHESIS
  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(counting),
      .GCLK(clock_gated)
  );
`else
  logic gate_open;

  always_latch begin
    if (!clk) gate_open = counting;
  end

  assign clock_gated = clk && gate_open;
`endif

  // enable synchroniser
  always_ff @(posedge clock_gated or negedge en) begin
    if (!en) begin
      sync    <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      sync    <= 1'b1;
      bias_en <= sync;
    end
  end

  // settling count
  // Zeros are shifted in until bias_en, and the register holds from ready
  // until en falls, because the gate stops its clock.
  always_ff @(posedge clock_gated or negedge en) begin
    if (!en) begin
      state <= '0;
      ready <= 1'b0;
    end else begin
      state <= {next_state[WIDTH-1:1], bias_en && !ready && next_state[0]};
      ready <= ready || (state == LAST);
    end
  end

endmodule
