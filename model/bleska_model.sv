`timescale 1ns / 1ps

module bleska_model (
    input  real  vdd,
    input  real  vss,
    input  real  vin,
    output real  vout,
    input  logic clk_s,
    input  logic clk_c,
    input  real  iref,
    input  logic en,
    output logic ready
);

  // source and converter array, outside the macro
  real r_source = 1.0e3;
  real c_array = 2.0e-12;
  real t_array_connect = 60.0e-9;
  real t_array_leave = 401.0e-9;
  real plate_start = 0.0;

  // track current steps of the x table, which runs on straight past its ends
  localparam int X_POINTS = 17;
  localparam real X_STEP = 0.5e-6;

  // defaults written by scripts/model_defaults.tcl
  // from the model bench at tt on the extracted core (make model-defaults).
  // The bench gives every corner's own figures as plusargs.

  // input switch resistance at 0.24 to 0.84 V in steps of 0.1 V
  real ron[7] = '{110.412, 114.972, 119.714, 124.652, 129.802, 135.181, 140.806};

  // hold capacitor and the loads on out
  real c_hold = 3.10679e-12;
  real c_out = 2.86006e-12;

  // track: x against the current into it, x_track + x_shift at -4 to 4 uA in steps of 0.5 uA
  real x_track = 0.521238;
  real x_shift[17] = '{-0.0298492, -0.0267919, -0.0235962, -0.0202407, -0.0167073, -0.0129621, -0.00896577, -0.00466726, 0, 0.00463958, 0.00891703, 0.0128972, 0.0166337, 0.0201556, 0.0234977, 0.0266813, 0.0297339};

  // hold: boosted slew, then the closed loop
  real i_branch = 3.91475e-06;
  real a_rise = 0.85416;
  real a_fall = 0.848693;
  real f_cross = 3.42439e+06;
  real phase_margin = 78.7331;
  real t_boost_rise = 4.365e-08;
  real t_boost_fall = 6.49785e-08;

  // held error at 0.24 to 0.84 V in steps of 50 mV
  real held_error[13] = '{0.000460635, 0.000345378, 0.000259703, 0.000173735, 9.68779e-05, 2.52227e-05, -3.37075e-05, -0.000203899, -0.000265623, -0.000315131, -0.000359992, -0.00040192, -0.000440778};

  // bias lines after bias_en
  real t_bias = 1.89467e-07;
  // end of written defaults

  // state
  real sampled;  // a - x + x_track, the level on the hold capacitor
  real plate;  // the array's plate, left at the previous sample
  real bias;  // share of the settled bias current
  real bias_on_at;
  real hold_at;
  real start;  // out when the present settling segment began
  real segment_at;
  real target;
  real level_out;
  logic holding;
  logic array_on;

  localparam real PI = 3.14159265358979;
  localparam real STEP = 1.0e-9;
  localparam int SUBSTEPS = 10;

  function automatic real plusarg(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    r_source = plusarg("r_source", r_source);
    c_array = plusarg("c_array", c_array);
    t_array_connect = plusarg("t_array_connect", t_array_connect);
    t_array_leave = plusarg("t_array_leave", t_array_leave);
    plate_start = plusarg("plate_start", plate_start);
    foreach (ron[level]) ron[level] = plusarg($sformatf("ron%0d", level), ron[level]);
    c_hold = plusarg("c_hold", c_hold);
    c_out = plusarg("c_out", c_out);
    x_track = plusarg("x_track", x_track);
    foreach (x_shift[point]) x_shift[point] = plusarg($sformatf("x_shift%0d", point), x_shift[point]);
    i_branch = plusarg("i_branch", i_branch);
    a_rise = plusarg("a_rise", a_rise);
    a_fall = plusarg("a_fall", a_fall);
    f_cross = plusarg("f_cross", f_cross);
    phase_margin = plusarg("phase_margin", phase_margin);
    t_boost_rise = plusarg("t_boost_rise", t_boost_rise);
    t_boost_fall = plusarg("t_boost_fall", t_boost_fall);
    foreach (held_error[level]) held_error[level] = plusarg($sformatf("held_error%0d", level), held_error[level]);
    t_bias = plusarg("t_bias", t_bias);
    sampled = 0.0;
    plate = plate_start;
    bias = 0.0;
    bias_on_at = 0.0;
    hold_at = 0.0;
    start = 0.0;
    segment_at = 0.0;
    target = 0.0;
    level_out = 0.0;
    holding = 1'b0;
    array_on = 1'b0;
  end

  // switch resistance, linear between the levels
  function automatic real switch_resistance(real level);
    real position;
    int below;
    position = (level - 0.24) / 0.1;
    if (position <= 0.0) return ron[0];
    if (position >= 6.0) return ron[6];
    below = int'($floor(position));
    return ron[below] + (position - below) * (ron[below+1] - ron[below]);
  endfunction

  // held value against the sample, straight between the transfer levels and
  // on along the end segments outside them
  function automatic real static_error(real level);
    real position;
    int below;
    position = (level - 0.24) / 0.05;
    below = int'($floor(position));
    if (below < 0) below = 0;
    if (below > 11) below = 11;
    return held_error[below] + (position - below) * (held_error[below+1] - held_error[below]);
  endfunction

  // x error for a track current, the amplifier as a follower through the
  // autozero switch, straight between the swept currents
  function automatic int x_segment(real current);
    int below;
    below = int'($floor(current / X_STEP)) + (X_POINTS - 1) / 2;
    if (below < 0) return 0;
    if (below > X_POINTS - 2) return X_POINTS - 2;
    return below;
  endfunction

  function automatic real x_error_slope(real current);
    int below;
    below = x_segment(current);
    return (x_shift[below+1] - x_shift[below]) / X_STEP;
  endfunction

  function automatic real x_error(real current);
    int below;
    below = x_segment(current);
    return x_shift[below] + (current - (below - (X_POINTS - 1) / 2) * X_STEP) * x_error_slope(current);
  endfunction

  // wake-up sequencer, gated at the pins as in the macro
  logic bias_en_seq;
  logic ready_seq;
  logic bias_en;

  bleska_sequencer sequencer (
      .clk    (clk_c),
      .en     (en),
      .bias_en(bias_en_seq),
      .ready  (ready_seq)
  );

  assign bias_en = bias_en_seq & en;
  assign ready = ready_seq & en;

  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  always @(posedge bias_en) bias_on_at = now();

  // track: the source and switch charge the hold capacitor against x, so
  // (r_source + ron) i + x_error(i) = vin - sampled, solved by Newton steps
  task automatic track(real duration);
    real current;
    real resistance;
    real drive;
    real step;
    step = duration / SUBSTEPS;
    for (int substep = 0; substep < SUBSTEPS; substep++) begin
      resistance = r_source + switch_resistance(sampled);
      drive = vin - sampled;
      current = drive / (resistance + x_error_slope(0.0));
      repeat (8) current -= (resistance * current + x_error(current) - drive)
          / (resistance + x_error_slope(current));
      sampled += current * step / c_hold;
    end
  endtask

  // hold: the closed loop, second order from its crossover and phase margin
  function automatic real closed_loop(real elapsed, real error, real slope);
    real w_cross;
    real w_unity;
    real pole;
    real w_natural;
    real damping;
    real sigma;
    real w_damped;
    w_cross = 2.0 * PI * f_cross * bias;
    w_unity = w_cross / $sin(phase_margin * PI / 180.0);
    pole = w_cross * $tan(phase_margin * PI / 180.0);
    w_natural = $sqrt(w_unity * pole);
    damping = 0.5 * $sqrt(pole / w_unity);
    sigma = damping * w_natural;
    if (damping >= 1.0) return error * $exp(-elapsed * w_natural);
    w_damped = w_natural * $sqrt(1.0 - damping * damping);
    return $exp(-sigma * elapsed) * (error * $cos(w_damped * elapsed)
        + (slope + sigma * error) / w_damped * $sin(w_damped * elapsed));
  endfunction

  // slewing: the output current builds up from the idle tail 2 I_branch to
  // I0/(1 - A) with the boost loop's time constant
  real peak_current;
  real idle_current;
  real boost_time;
  real load;
  real direction;  // +1 while out falls toward the target, -1 while it rises
  real slewing;  // time spent slewing in this segment
  real exit_error;
  real exit_slope;

  function automatic real slew_current(real elapsed);
    return peak_current - (peak_current - idle_current) * $exp(-elapsed / boost_time);
  endfunction

  function automatic real slewed(real elapsed);
    return (peak_current * elapsed
        - (peak_current - idle_current) * boost_time * (1.0 - $exp(-elapsed / boost_time))) / load;
  endfunction

  // the amplifier leaves slewing where the linear loop asks for no more
  // current than it has
  function automatic real linear_error(real elapsed);
    return slew_current(elapsed) / (load * 2.0 * PI * f_cross * bias);
  endfunction

  task automatic begin_segment(real level, real slope);
    real error;
    real low;
    real high;
    real middle;
    start = level;
    segment_at = now();
    error = start - target;
    direction = (error < 0.0) ? -1.0 : 1.0;
    load = c_out + (array_on ? c_array : 0.0);
    idle_current = 2.0 * i_branch * bias;
    peak_current = idle_current / (1.0 - ((error < 0.0) ? a_rise : a_fall));
    boost_time = (error < 0.0) ? t_boost_rise : t_boost_fall;
    slewing = 0.0;
    exit_error = error;
    exit_slope = slope;
    if (bias < 1.0e-3 || direction * error <= linear_error(0.0)) return;
    low = 0.0;
    high = direction * error * load / idle_current;
    repeat (50) begin
      middle = 0.5 * (low + high);
      if (direction * error - slewed(middle) > linear_error(middle)) low = middle;
      else high = middle;
    end
    slewing = high;
    exit_error = direction * linear_error(slewing);
    exit_slope = -direction * slew_current(slewing) / load;
  endtask

  function automatic real hold_level(real elapsed);
    if (bias < 1.0e-3) return start;
    if (elapsed < slewing) return start - direction * slewed(elapsed);
    return target + closed_loop(elapsed - slewing, exit_error, exit_slope);
  endfunction

  // sampling edge: the held value settles to the sample plus its static error
  always @(negedge clk_s) begin
    if (en) begin
      holding = 1'b1;
      hold_at = now();
      target = sampled + static_error(sampled);
      begin_segment(x_track * (bias < 1.0 ? bias : 1.0), 0.0);
    end
  end

  always @(posedge clk_s) begin
    if (holding && array_on) plate = level_out;
    holding = 1'b0;
    array_on = 1'b0;
  end

  // time steps of 1 ns
  always begin
    #1;
    if (!en) begin
      bias = 0.0;
      holding = 1'b0;
      array_on = 1'b0;
      sampled = 0.0;
      level_out = vss;
    end else begin
      // the amplifier's currents follow iref, nominally 1 uA
      bias = bias_en ? (1.0 - $exp(-(now() - bias_on_at) / t_bias)) * iref / 1.0e-6 : 0.0;
      if (!holding) begin
        track(STEP);
        level_out = x_track * (bias < 1.0 ? bias : 1.0);
      end else begin
        if (!array_on && now() - hold_at >= t_array_connect && now() - hold_at < t_array_leave) begin
          // charge sharing with the plate, then the amplifier recovers
          array_on = 1'b1;
          begin_segment((c_out * level_out + c_array * plate) / (c_out + c_array), 0.0);
        end else if (array_on && now() - hold_at >= t_array_leave) begin
          plate = level_out;
          array_on = 1'b0;
          begin_segment(level_out, 0.0);
        end
        level_out = hold_level(now() - segment_at);
      end
    end
    vout = level_out;
  end

endmodule
