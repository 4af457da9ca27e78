// halrail real-number model
`timescale 1ns / 1fs

module halrail_model #(
  parameter real STEP = 1.0e-9,
  parameter integer MAX_POINTS = 16,
  parameter integer MAX_ORDER = 12,
  parameter integer HISTORY = 1024,
  parameter integer MAX_KICK_POINTS = 16,
  parameter integer MAX_KICK_SAMPLES = 256
) (
  input logic clock,
  input real vin,
  input logic en,
  input logic chop,
  input logic clk,
  output real out,
  output real cs,
  output logic ph
);

  localparam real TWO_PI = 6.283185307179586;

  // swing limits, the follower's output at 0 V and at VDD in a DC sweep
  real out_low, out_high;

  // slew rates, the steepest slopes of full-swing rising and falling steps (V/s)
  real slew_stage1, slew_sink;

  // how far the first stage's state may run past the swing limits (V)
  // The first stage drives the output transistor's gate over its own range,
  // whatever the output's level, so a step that ends near a rail turns the
  // output transistor as far off as one about mid-supply.
  real stage1_range;

  // output compliance, from the sink's and the source's current against out
  // Each current runs out as a tanh of the output's distance from its rail,
  // with the knee in volts. slew_source is the source's current over the
  // load far from vdd, scaled from slew_sink by the two currents' ratio.
  real supply, sink_knee, source_knee, slew_source;

  // power-down (s)
  // wake_time is the wake-up time fitted at mid-supply, from en's rise until
  // out is within 1 mV of its final value, and wake_restart the part of it
  // that the loop itself takes there once the bias has started.
  real wake_time, wake_restart;

  // chopped mode, from a chopped run at mid-supply (V)
  // chop_residual is the two-phase mean's error less the unchopped offset,
  // chop_square the phase-A error less the phase-B error, and kick_scale the
  // factor on the front end's kick that meets the ripple at mid-supply.
  real chop_residual, chop_square, kick_scale;

  // front end's kick, from a run of the choppers, the pair and the summing
  // stage with o1 held (V s)
  // kick_wave holds, for each level in kick_level, the charge that a phase
  // change has delivered into o1 by each multiple of kick_spacing after it,
  // divided by the front end's transconductance. The first stage's input
  // takes the charge's rate over each step, so that it delivers the same
  // charge into the Miller capacitor.
  integer kick_points, kick_samples;
  real kick_spacing;
  real kick_level [0:MAX_KICK_POINTS-1];
  real kick_wave [0:MAX_KICK_POINTS*MAX_KICK_SAMPLES-1];
  integer since_change;

  // common-mode tables, one entry for each input level
  // The DC gain is the loop gain's by double injection at 1 Hz. pole1, pole2
  // and delay fit the follower's response that the loop gain gives, and pole3
  // is where the gate's phase from out to cs passes -45 deg. The loop also
  // has a zero at pole3, where the gate starts to hide the 5 pF from out.
  integer points;
  real cm [0:MAX_POINTS-1];
  real gain [0:MAX_POINTS-1];
  real pole1 [0:MAX_POINTS-1];
  real pole2 [0:MAX_POINTS-1];
  real pole3 [0:MAX_POINTS-1];
  real delay [0:MAX_POINTS-1];

  // input-referred offset, a polynomial fitted to the DC sweep, out (1 + A) / A - in
  integer order;
  real poly_low, poly_high;
  real poly [0:MAX_ORDER];

  // state: dominant pole, second pole, sampling capacitor, input history
  real x1, x2, x3;
  real history [0:HISTORY-1];
  integer newest;
  reg ready = 1'b0;

  // power-down state: asleep until the bias has started, and the time left
  reg asleep = 1'b0;
  real waking;

  // phase at the last step, for the kick
  reg last_phase = 1'b0;

  // control logic, and the phase driver, which applies phase A whenever chop is low
  logic request;
  halrail_ctrl control (.clk(clk), .en(en), .chop(chop), .ph(request));
  assign ph = chop & request;

  // Find a level's place in the common-mode tables, held at their ends
  integer place;
  real share;
  task locate(input real level);
    begin
      place = 0;
      while (place < points - 2 && level > cm[place + 1]) place = place + 1;
      share = (level - cm[place]) / (cm[place + 1] - cm[place]);
      if (share < 0.0) share = 0.0;
      if (share > 1.0) share = 1.0;
    end
  endtask

  function real clip(input real value, input real low, input real high);
    clip = value < low ? low : (value > high ? high : value);
  endfunction

  // Input-referred offset, held at the ends of the fit range
  function real offset(input real level);
    integer k;
    real u, sum;
    begin
      u = (2.0 * clip(level, poly_low, poly_high) - poly_low - poly_high) / (poly_high - poly_low);
      sum = 0.0;
      for (k = order; k >= 0; k = k - 1) sum = sum * u + poly[k];
      offset = sum;
    end
  endfunction

  // coefficients of the present step
  real held, level_target, target, open_gain, w1, w2, lead, gate_share;

  // Front end's input-referred charge some time after a phase change, held at its end
  function real kick(input real level, input real after);
    integer low, sample;
    real along, share_level, early, late;
    begin
      along = after / kick_spacing;
      sample = $rtoi(along);
      if (sample > kick_samples - 2) begin
        sample = kick_samples - 2;
        along = 1.0;
      end else along = along - sample;
      low = 0;
      while (low < kick_points - 2 && level > kick_level[low + 1]) low = low + 1;
      share_level = clip((level - kick_level[low]) / (kick_level[low + 1] - kick_level[low]), 0.0, 1.0);
      early = kick_wave[low * kick_samples + sample]
              + share_level * (kick_wave[(low + 1) * kick_samples + sample] - kick_wave[low * kick_samples + sample]);
      late = kick_wave[low * kick_samples + sample + 1]
             + share_level * (kick_wave[(low + 1) * kick_samples + sample + 1] - kick_wave[low * kick_samples + sample + 1]);
      kick = early + along * (late - early);
    end
  endfunction

  // Soft current limit, limit tanh(rate / limit), zero for a limit of zero
  function real limited(input real rate, input real limit);
    limited = limit > 0.0 ? limit * $tanh(rate / limit) : 0.0;
  endfunction

  // Rate of the dominant pole's state, w1 (A e - x1)
  // The first stage's current into the Miller capacitor runs out softly, as a
  // tanh, because a bulk-driven pair leaves its linear range gradually.
  function real first(input real s1, input real s2);
    real demand;
    begin
      demand = w1 * (open_gain * (target - clip(s2, out_low, out_high)) - s1);
      first = slew_stage1 * $tanh(demand / slew_stage1);
    end
  endfunction

  // Rate of the output's state, from the first stage's state and rate
  // The rate term puts the loop's zero at the gate's pole. The second pole
  // follows the output pfet's current, which is the sink's current plus the
  // load's, since the pfet runs in weak inversion. On a rising
  // output, with slew_sink the sink's current over the load, r = w2 d (1 + r /
  // slew_sink) solves to r = w2 d / (1 - w2 d / slew_sink), with the pfet's
  // current held to four times its quiescent value. On a falling output the
  // pfet turns off exponentially, and the sink alone sets the rate. Near
  // either rail the device that drives the output leaves saturation, so its
  // current, and with it the rate, falls off as the compliance sets.
  function real second(input real s1, input real r1, input real s2);
    real demand, sink_rate, source_rate;
    begin
      demand = w2 * (s1 + lead * r1 - s2);
      sink_rate = slew_sink * $tanh((s2 > 0.0 ? s2 : 0.0) / sink_knee);
      source_rate = slew_source * $tanh((s2 < supply ? supply - s2 : 0.0) / source_knee);
      if (demand < 0.0) second = -limited(-demand, sink_rate);
      else second = limited(demand / (1.0 - demand / slew_sink > 0.25 ? 1.0 - demand / slew_sink : 0.25), source_rate);
    end
  endfunction

  // Delay the input by the fitted time, interpolated between samples
  // The delay stands for the loop's poles above the second, which hold back
  // the start of a step.
  task delayed(input real level, output real late_level);
    real samples, share_late;
    integer whole, early, late;
    begin
      locate(level);
      samples = (delay[place] + share * (delay[place + 1] - delay[place])) / STEP;
      whole = $rtoi(samples);
      share_late = samples - whole;
      early = (newest - whole + HISTORY) % HISTORY;
      late = (early - 1 + HISTORY) % HISTORY;
      late_level = history[early] + share_late * (history[late] - history[early]);
    end
  endtask

  // Advance one fixed step, the input held
  task advance(input real source);
    real level, gate_hz;
    begin
      newest = (newest + 1) % HISTORY;
      history[newest] = source;
      delayed(source, level);

      // Take the common-mode tables at the input level, when it has moved
      if (level != held) begin
        held = level;
        level_target = level + offset(level);
        locate(level);
        open_gain = gain[place] + share * (gain[place + 1] - gain[place]);
        w1 = TWO_PI * (pole1[place] + share * (pole1[place + 1] - pole1[place]));
        w2 = TWO_PI * (pole2[place] + share * (pole2[place + 1] - pole2[place]));
        gate_hz = pole3[place] + share * (pole3[place + 1] - pole3[place]);
        lead = 1.0 / (TWO_PI * gate_hz);
        gate_share = 1.0 - $exp(-TWO_PI * STEP * gate_hz);
      end

      // Chopped offset, a square wave on ph about the residual two-phase offset
      target = level_target;
      if (chop) target = level_target + chop_residual + (ph ? -0.5 : 0.5) * chop_square;
      if (ph != last_phase) since_change = 0;
      last_phase = ph;
      if (since_change < kick_samples * (kick_spacing / STEP) + 1) begin
        target = target + kick_scale * (kick(level, (since_change + 1) * STEP) - kick(level, since_change * STEP)) / STEP;
        since_change = since_change + 1;
      end

      // Power-down, out held on the load until the bias has started again
      // The loop restarts with the first stage's state at the low swing
      // limit, as the output stage woke while power-down pulled o1 to vdd.
      if (!en) begin
        asleep = 1'b1;
        waking = wake_time - wake_restart;
      end else if (asleep) begin
        waking = waking - STEP;
        if (waking < 0.5 * STEP) begin
          asleep = 1'b0;
          x1 = out_low;
        end
      end
      if (asleep) x3 = x3 + gate_share * (x2 - x3);
      else integrate;
    end
  endtask

  // Advance both poles and the sampling capacitor over one step
  // The two poles of the loop take a fourth-order Runge-Kutta step. The gate's
  // pole can be far faster than the step, so it takes its exact exponential
  // response to the mean of the output over the step.
  task integrate;
    real a1, a2, b1, b2, c1, c2, d1, d2, half, previous;
    begin
      half = 0.5 * STEP;
      previous = x2;
      a1 = first(x1, x2);
      a2 = second(x1, a1, x2);
      b1 = first(x1 + half * a1, x2 + half * a2);
      b2 = second(x1 + half * a1, b1, x2 + half * a2);
      c1 = first(x1 + half * b1, x2 + half * b2);
      c2 = second(x1 + half * b1, c1, x2 + half * b2);
      d1 = first(x1 + STEP * c1, x2 + STEP * c2);
      d2 = second(x1 + STEP * c1, d1, x2 + STEP * c2);
      x1 = x1 + STEP * (a1 + 2.0 * b1 + 2.0 * c1 + d1) / 6.0;
      x2 = x2 + STEP * (a2 + 2.0 * b2 + 2.0 * c2 + d2) / 6.0;

      // Clip the output at the swing limits and the first stage past them
      x1 = clip(x1, out_low - stage1_range, out_high + stage1_range);
      x2 = clip(x2, out_low, out_high);

      // Charge the sampling capacitor through the gate
      x3 = x3 + gate_share * (0.5 * (previous + x2) - x3);
    end
  endtask

  // Read the parameter file named by +params=FILE
  // Each line is a name and a value, and a table's entries come in order.
  // A line that begins with # says where the file came from.
  task load;
    reg [8*1024:1] path;
    reg [8*1024:1] line;
    reg [8*32:1] name;
    real value;
    integer file, count, n_cm, n_gain, n_pole1, n_pole2, n_pole3, n_delay, n_poly, n_level, n_wave;
    begin
      if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open the parameter file %0s", path);
      points = -1;
      order = -1;
      n_cm = 0; n_gain = 0; n_pole1 = 0; n_pole2 = 0; n_pole3 = 0; n_delay = 0; n_poly = 0;
      n_level = 0; n_wave = 0; kick_points = -1; kick_samples = -1;
      out_low = 1.0 / 0.0; out_high = out_low; slew_stage1 = out_low; slew_sink = out_low;
      poly_low = out_low; poly_high = out_low;
      supply = out_low; sink_knee = out_low; source_knee = out_low; slew_source = out_low;
      stage1_range = out_low; wake_time = out_low; wake_restart = out_low;
      chop_residual = out_low; chop_square = out_low; kick_scale = out_low;
      kick_spacing = out_low;
      while ($fgets(line, file)) begin
        count = $sscanf(line, "%s %f", name, value);
        if (count <= 0 || name == "#") continue;
        if (count != 2) $fatal(1, "model: unreadable line in %0s", path);
        if (value != value || value - value != 0.0) $fatal(1, "model: %0s is not finite", name);
        if (name == "out_low") out_low = value;
        else if (name == "out_high") out_high = value;
        else if (name == "slew_stage1") slew_stage1 = value;
        else if (name == "slew_sink") slew_sink = value;
        else if (name == "stage1_range") stage1_range = value;
        else if (name == "supply") supply = value;
        else if (name == "sink_knee") sink_knee = value;
        else if (name == "source_knee") source_knee = value;
        else if (name == "slew_source") slew_source = value;
        else if (name == "wake_time") wake_time = value;
        else if (name == "wake_restart") wake_restart = value;
        else if (name == "chop_residual") chop_residual = value;
        else if (name == "chop_square") chop_square = value;
        else if (name == "kick_scale") kick_scale = value;
        else if (name == "kick_spacing") kick_spacing = value;
        else if (name == "kick_points") kick_points = $rtoi(value);
        else if (name == "kick_samples") kick_samples = $rtoi(value);
        else if (name == "kick_level") begin
          if (n_level >= MAX_KICK_POINTS) $fatal(1, "model: more kick levels than the model holds");
          kick_level[n_level] = value; n_level = n_level + 1;
        end
        else if (name == "kick_wave") begin
          if (n_wave >= MAX_KICK_POINTS * MAX_KICK_SAMPLES) $fatal(1, "model: longer kick than the model holds");
          kick_wave[n_wave] = value; n_wave = n_wave + 1;
        end
        else if (name == "points") points = $rtoi(value);
        else if (name == "order") order = $rtoi(value);
        else if (name == "poly_low") poly_low = value;
        else if (name == "poly_high") poly_high = value;
        else if (n_cm >= MAX_POINTS || n_gain >= MAX_POINTS || n_pole1 >= MAX_POINTS
                 || n_pole2 >= MAX_POINTS || n_pole3 >= MAX_POINTS || n_delay >= MAX_POINTS
                 || n_poly > MAX_ORDER)
          $fatal(1, "model: table longer than the model holds");
        else if (name == "cm") begin cm[n_cm] = value; n_cm = n_cm + 1; end
        else if (name == "gain") begin gain[n_gain] = value; n_gain = n_gain + 1; end
        else if (name == "pole1") begin pole1[n_pole1] = value; n_pole1 = n_pole1 + 1; end
        else if (name == "pole2") begin pole2[n_pole2] = value; n_pole2 = n_pole2 + 1; end
        else if (name == "pole3") begin
          if (value <= 0.0) $fatal(1, "model: pole3 %g Hz is not positive", value);
          pole3[n_pole3] = value; n_pole3 = n_pole3 + 1;
        end
        else if (name == "delay") begin
          if (value < 0.0 || value > (HISTORY - 2) * STEP) $fatal(1, "model: delay %g s out of range", value);
          delay[n_delay] = value; n_delay = n_delay + 1;
        end
        else if (name == "poly") begin poly[n_poly] = value; n_poly = n_poly + 1; end
        else $fatal(1, "model: unknown parameter %0s", name);
      end
      $fclose(file);

      // Check that every parameter came, and that the tables agree
      if (out_low - out_low != 0.0 || out_high - out_high != 0.0 || out_high <= out_low)
        $fatal(1, "model: swing limits missing");
      if (slew_stage1 - slew_stage1 != 0.0 || slew_sink - slew_sink != 0.0 || slew_stage1 <= 0.0 || slew_sink <= 0.0)
        $fatal(1, "model: slew rates missing");
      if (stage1_range - stage1_range != 0.0 || stage1_range < 0.0)
        $fatal(1, "model: first-stage range missing");
      if (supply - supply != 0.0 || sink_knee - sink_knee != 0.0 || source_knee - source_knee != 0.0
          || slew_source - slew_source != 0.0 || supply < out_high || sink_knee <= 0.0 || source_knee <= 0.0
          || slew_source <= 0.0)
        $fatal(1, "model: output compliance missing");
      if (wake_time - wake_time != 0.0 || wake_restart - wake_restart != 0.0 || wake_restart < 0.0
          || wake_time < wake_restart)
        $fatal(1, "model: wake-up time missing");
      if (chop_residual - chop_residual != 0.0 || chop_square - chop_square != 0.0 || kick_scale - kick_scale != 0.0)
        $fatal(1, "model: chopped offset missing");
      if (kick_spacing - kick_spacing != 0.0 || kick_spacing < STEP
          || kick_points < 2 || kick_samples < 2 || kick_samples > MAX_KICK_SAMPLES || n_level != kick_points
          || n_wave != kick_points * kick_samples)
        $fatal(1, "model: front end's kick missing");
      for (n_level = 1; n_level < kick_points; n_level = n_level + 1)
        if (kick_level[n_level] <= kick_level[n_level - 1]) $fatal(1, "model: kick levels must rise");
      if (points < 2 || n_cm != points || n_gain != points || n_pole1 != points
          || n_pole2 != points || n_pole3 != points || n_delay != points)
        $fatal(1, "model: the common-mode tables do not hold %0d points", points);
      if (order < 0 || n_poly != order + 1 || poly_low - poly_low != 0.0
          || poly_high - poly_high != 0.0 || poly_high <= poly_low)
        $fatal(1, "model: polynomial incomplete");
    end
  endtask

  // Start from the follower's own DC point
  task start(input real level);
    real a;
    begin
      locate(level);
      a = gain[place] + share * (gain[place + 1] - gain[place]);
      held = level - 1.0;
      for (newest = 0; newest < HISTORY; newest = newest + 1) history[newest] = level;
      newest = 0;
      since_change = 1 << 30;
      x1 = clip(a / (1.0 + a) * (level + offset(level)), out_low, out_high);
      x2 = x1;
      x3 = x1;
    end
  endtask

  initial load;

  always @(posedge clock) begin
    if (!ready) begin
      start(vin);
      ready = 1'b1;
    end else advance(vin);
    out = x2;
    cs = x3;
  end

endmodule
