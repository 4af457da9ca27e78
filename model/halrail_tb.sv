// halrail model testbench
`timescale 1ns / 1fs

module halrail_tb;

  // fixed model time step
  parameter real STEP_NS = 1.0;
  localparam integer MAX_POINTS = 4096;

  logic clock = 1'b0;
  logic en = 1'b1;
  logic chop = 1'b0;
  logic clk = 1'b0;
  logic ph;
  real vin, out, cs;
  real sleep_at, wake_at, chop_at, clk_start, clk_period;
  real wave_time [0:MAX_POINTS-1];
  real wave_level [0:MAX_POINTS-1];
  integer wave_points;
  integer cursor = 0;
  real offset, amplitude, frequency, stop;
  integer every, sine;
  reg [8*1024:1] pwl_path, out_path;

  halrail_model #(.STEP(STEP_NS * 1.0e-9)) model (
    .clock(clock), .vin(vin), .en(en), .chop(chop), .clk(clk), .out(out), .cs(cs), .ph(ph)
  );

  // Reset the control logic with a short low pulse on en before the first step,
  // then sleep between +sleep and +wake, seconds, with en's edges at those times
  initial begin
    #0.1 en = 1'b0;
    #0.1 en = 1'b1;
    if ($value$plusargs("sleep=%f", sleep_at)) begin
      if (!$value$plusargs("wake=%f", wake_at) || wake_at <= sleep_at)
        $fatal(1, "testbench: +sleep needs a later +wake");
      #(sleep_at * 1.0e9 - 0.2) en = 1'b0;
      #((wake_at - sleep_at) * 1.0e9) en = 1'b1;
    end
  end

  // Chop from +chop, seconds, with clk rising at +clock_start and every +clock_period
  initial
    if ($value$plusargs("chop=%f", chop_at)) begin
      if (!$value$plusargs("clock_start=%f", clk_start) || !$value$plusargs("clock_period=%f", clk_period)
          || clk_period <= 0.0)
        $fatal(1, "testbench: +chop needs +clock_start and +clock_period");
      fork
        #(chop_at * 1.0e9) chop = 1'b1;
        begin
          #(clk_start * 1.0e9) clk = 1'b1;
          forever begin
            #(clk_period * 0.5e9) clk = 1'b0;
            #(clk_period * 0.5e9) clk = 1'b1;
          end
        end
      join
    end

  // Read the input's PWL points, one time and level a line
  task automatic read_pwl;
    integer file, count;
    real when, level;
    begin
      file = $fopen(pwl_path, "r");
      if (file == 0) $fatal(1, "testbench: cannot open %0s", pwl_path);
      wave_points = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%f %f\n", when, level);
        if (count != 2) $fatal(1, "testbench: unreadable line in %0s", pwl_path);
        if (wave_points == MAX_POINTS) $fatal(1, "testbench: more than %0d PWL points", MAX_POINTS);
        if (wave_points > 0 && when <= wave_time[wave_points - 1])
          $fatal(1, "testbench: PWL times must increase");
        wave_time[wave_points] = when;
        wave_level[wave_points] = level;
        wave_points = wave_points + 1;
      end
      $fclose(file);
      if (wave_points < 1) $fatal(1, "testbench: empty PWL file %0s", pwl_path);
    end
  endtask

  // Interpolate the input at a time
  // The search starts from the last segment found, since time only moves on.
  function real source(input real when);
    begin
      if (sine) source = offset + amplitude * $sin(6.283185307179586 * frequency * when);
      else if (when <= wave_time[0]) source = wave_level[0];
      else if (when >= wave_time[wave_points - 1]) source = wave_level[wave_points - 1];
      else begin
        if (when < wave_time[cursor]) cursor = 0;
        while (wave_time[cursor + 1] < when) cursor = cursor + 1;
        source = wave_level[cursor] + (wave_level[cursor + 1] - wave_level[cursor])
                 * (when - wave_time[cursor]) / (wave_time[cursor + 1] - wave_time[cursor]);
      end
    end
  endfunction

  initial begin : run
    integer file, steps, n;
    real step, now;

    // Take the stimulus and the record from the plusargs
    sine = $test$plusargs("sine");
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "testbench: no +stop=SECONDS");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "testbench: no +out=FILE");
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (sine) begin
      if (!$value$plusargs("offset=%f", offset) || !$value$plusargs("amplitude=%f", amplitude)
          || !$value$plusargs("frequency=%f", frequency))
        $fatal(1, "testbench: a sine needs +offset, +amplitude and +frequency");
    end else begin
      if (!$value$plusargs("pwl=%s", pwl_path)) $fatal(1, "testbench: no +pwl=FILE and no +sine");
      read_pwl;
    end
    step = STEP_NS * 1.0e-9;
    steps = $rtoi(stop / step + 0.5);
    $display("model step %g ns, %0d steps", STEP_NS, steps);

    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "testbench: cannot write %0s", out_path);
    $fdisplay(file, "time vin out cs ph");

    // Hold each step's input at its midpoint, then advance the model
    for (n = 0; n <= steps; n = n + 1) begin
      now = n * step;
      vin = n == 0 ? source(0.0) : source(now - 0.5 * step);
      #(STEP_NS / 2) clock = 1'b1;
      #(STEP_NS / 2) clock = 1'b0;

      // Stop on a non-finite output
      if (out != out || cs != cs || out - out != 0.0 || cs - cs != 0.0)
        $fatal(1, "testbench: non-finite output at %g s", now);
      if (n % every == 0) $fdisplay(file, "%.12e %.12e %.12e %.12e %0d", now, source(now), out, cs, ph);
    end
    $fclose(file);
    $finish;
  end

endmodule
