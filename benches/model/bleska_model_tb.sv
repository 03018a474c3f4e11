`timescale 1ns / 1ps

module bleska_model_tb;

  real vdd = 1.2;
  real vss = 0.0;
  real iref = 1.0e-6;
  real vin = 0.24;
  real vout;
  logic clk_s = 1'b1;
  logic clk_c = 1'b0;
  logic en = 1'b0;
  logic ready;

  bleska_model dut (
      .vdd(vdd),
      .vss(vss),
      .vin(vin),
      .vout(vout),
      .clk_s(clk_s),
      .clk_c(clk_c),
      .iref(iref),
      .en(en),
      .ready(ready)
  );

  localparam real PI = 3.14159265358979;

  // converter clock as in the benches, 16 MHz from 20 ns
  initial begin
    #20;
    forever begin
      clk_c = 1'b1;
      #31.25;
      clk_c = 1'b0;
      #31.25;
    end
  end

  int held_file;
  int wave_file;
  string held_name;
  string wave_name;
  real sample_vin;

  // held value 400 ns into a hold that starts now
  task automatic hold_and_read(real track_ns);
    sample_vin = vin;
    clk_s = 1'b0;
    #400.5;
    // the model's own settled value beside it
    $fdisplay(held_file, "%.3f %.9f %.9f %.9f", $realtime - 400.5, sample_vin, vout, dut.target);
    #99.5;
    clk_s = 1'b1;
    #(track_ns);
  endtask

  // 0.6 V steps: the stimulus of the transistor run in the model bench
  task automatic steps();
    en = 1'b1;
    #1900;
    hold_and_read(20.0);
    vin = 0.84;
    #480;
    hold_and_read(20.0);
    vin = 0.24;
    #480;
    hold_and_read(0.0);
    #10;
  endtask

  // full-scale sine, coherent over the record: 2007 cycles in 4096 samples
  real frequency;
  int samples;
  task automatic sine();
    frequency = 2007.0 / 4096.0 * 1.0e6;
    samples = 4096;
    en = 1'b1;
    fork
      forever begin
        vin = 0.54 + 0.3 * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
        #0.1;
      end
    join_none
    #3000;
    repeat (samples) hold_and_read(500.0);
  endtask

  initial begin
    if (!$value$plusargs("held=%s", held_name)) held_name = "held.txt";
    held_file = $fopen(held_name, "w");
    if ($value$plusargs("wave=%s", wave_name)) begin
      wave_file = $fopen(wave_name, "w");
      fork
        forever begin
          #1;
          $fdisplay(wave_file, "%.1f %.9f %.9f %0d", $realtime, vin, vout, ready);
        end
      join_none
    end
    if ($test$plusargs("sine")) sine();
    else steps();
    $fclose(held_file);
    $finish;
  end

endmodule
