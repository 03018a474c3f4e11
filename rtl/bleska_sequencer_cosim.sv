`timescale 1ns / 1ps

// d_cosim maps vector bits most significant first, so the array order in the
// SPICE instance is [en clk] and [ready bias_en].
module bleska_sequencer_cosim (
    input  logic [1:0] in,
    output logic [1:0] out
);

  bleska_sequencer sequencer (
      .clk    (in[0]),
      .en     (in[1]),
      .bias_en(out[0]),
      .ready  (out[1])
  );

endmodule
