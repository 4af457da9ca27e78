// halrail model modes testbench
`timescale 1ns / 1fs

module halrail_modes_tb;

  localparam real STEP_NS = 1.0;
  localparam integer PERIOD = 2500;
  localparam integer SEED = 7;
  localparam integer SLEEPS = 6;
  localparam integer PHASES = 16;

  // Phase-end samples are taken 20 ns before the rising clk, as the ADC takes them.
  localparam integer SAMPLE_AHEAD = 20;

  // The loop settles to well under 20 uV by the end of a phase, so the pairs
  // are held to it. The output must be within 1 mV of its awake value by the
  // fitted wake time, give or take the model's step on each side.
  localparam real PAIR_TOLERANCE = 20e-6;
  localparam real OFFSET_TOLERANCE = 1e-3;
  localparam real WAKE_BAND = 1e-3;
  localparam real WAKE_SLACK_NS = 2.0 * STEP_NS;

  logic clock = 1'b0;
  logic en = 1'b1;
  logic chop = 1'b0;
  logic clk = 1'b0;
  logic ph;
  real vin, out, cs;

  integer seed = SEED;
  integer failures = 0;

  halrail_model #(.STEP(STEP_NS * 1.0e-9)) model (
    .clock(clock), .vin(vin), .en(en), .chop(chop), .clk(clk), .out(out), .cs(cs), .ph(ph)
  );

  always #(STEP_NS / 2) clock = ~clock;
  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t ns: %0s", $time, what);
  endtask

  function automatic integer pick(input integer low, input integer high);
    pick = low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // check every step: finite outputs, a known ph, phase A with chop or en low,
  // and out held while asleep
  logic checking = 1'b0;
  logic sleeping = 1'b0;
  real held;

  always @(negedge clock)
    if (checking) begin
      if (out != out || cs != cs || out - out != 0.0 || cs - cs != 0.0) fail("non-finite output");
      if (ph !== 1'b0 && ph !== 1'b1) fail("ph is unknown");
      else if (ph && !chop) fail("ph left phase A with chop low");
      else if (ph && !en) fail("ph left phase A with en low");
      if (sleeping && out != held) fail($sformatf("out moved from %.9f V to %.9f V while asleep", held, out));
    end

  // time every phase while the chopping is measured
  logic measuring = 1'b0;
  realtime last_change = 0;
  realtime time_a = 0;
  realtime time_b = 0;

  always @(ph)
    if (measuring) begin
      if ($realtime - last_change != PERIOD)
        fail($sformatf("a phase lasted %0.3f ns, not one clock period", $realtime - last_change));
      if (ph === 1'b0) time_b = time_b + ($realtime - last_change);
      else time_a = time_a + ($realtime - last_change);
      last_change = $realtime;
    end

  task automatic clocks(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // Settle unchopped at a level, then chop and pair the phase ends
  task automatic chopped_mean(input real level);
    real unchopped, sample, error_a, error_b;
    real errors [0:PHASES-1];
    logic phases [0:PHASES-1];
    integer count, pairs;
    begin
      vin = level;
      chop = 1'b0;
      #30000;
      unchopped = cs;
      if (magnitude(unchopped - level - model.offset(level)) > OFFSET_TOLERANCE)
        fail($sformatf("unchopped at %.3f V, cs is %.6f V against an offset of %.3f mV", level, unchopped,
                       model.offset(level) * 1e3));

      // chop from a random point of a clock period, and wait for phase B
      @(posedge clk);
      #(pick(10, PERIOD - 10));
      chop = 1'b1;
      for (count = 0; count < 4 && ph !== 1'b1; count = count + 1) @(posedge clk or ph);
      if (ph !== 1'b1) fail("chopping did not start within four clocks of chop rising");

      // phase ends, with each phase timed
      #1;
      last_change = $realtime - 1;
      time_a = 0;
      time_b = 0;
      measuring = 1'b1;
      for (count = 0; count < PHASES; count = count + 1) begin
        @(posedge clk);
        #(PERIOD - SAMPLE_AHEAD);
        sample = cs;
        errors[count] = sample - unchopped;
        phases[count] = ph;
      end
      measuring = 1'b0;
      if (time_a != time_b || time_a == 0)
        fail($sformatf("duty %0.6f, not 0.5", time_b / (time_a + time_b)));

      // each phase A with the phase B after it
      pairs = 0;
      for (count = 0; count + 1 < PHASES; count = count + 2) begin
        if (phases[count] === phases[count + 1]) fail("two phase ends in a row in the same phase");
        error_a = phases[count] ? errors[count + 1] : errors[count];
        error_b = phases[count] ? errors[count] : errors[count + 1];
        if (magnitude((error_a + error_b) / 2 - model.chop_residual) > PAIR_TOLERANCE)
          fail($sformatf("two-phase mean %.1f uV from unchopped at %.3f V, against a residual of %.1f uV",
                         (error_a + error_b) * 0.5e6, level, model.chop_residual * 1e6));
        if (magnitude(error_a - error_b - model.chop_square) > PAIR_TOLERANCE)
          fail($sformatf("phase A %.1f uV above phase B at %.3f V, against %.1f uV", (error_a - error_b) * 1e6,
                         level, model.chop_square * 1e6));
        pairs = pairs + 1;
      end
      $display("  %.3f V: %0d pairs, phase A %.0f ns and phase B %.0f ns in total", level, pairs, time_a, time_b);

      // stop chopping anywhere in a period, and stay in phase A
      @(posedge clk);
      #(pick(10, 2 * PERIOD - 10));
      chop = 1'b0;
      clocks(4);
    end
  endtask

  // Sleep at mid-supply, move the input while asleep, and time the wake-up
  task automatic sleep_and_wake(input logic chopping);
    real level, awake, woken, outside;
    begin
      level = model.supply / 2;
      vin = level;
      chop = 1'b0;
      #20000;
      awake = out;
      chop = chopping;
      clocks(pick(3, 8));

      // en falls anywhere in a clock period
      // Its edges are kept a quarter step off the checks, since the logic's
      // reset reaches ph through nonblocking assignments in the same time step.
      #(pick(2, PERIOD - 2) + 0.25);
      en = 1'b0;
      #1;
      if ({model.control.sync1, model.control.sync2, model.control.chopping, model.request} !== 4'b0000)
        fail("en low did not reset the logic");
      if (ph !== 1'b0) fail("ph did not park in phase A when en fell");
      @(negedge clock);
      held = out;
      sleeping = 1'b1;

      // move the input away and back while asleep, and drop chop
      #(pick(1000, 4000));
      vin = level + 0.2 * (pick(0, 1) ? 1.0 : -1.0);
      #(pick(1000, 4000));
      vin = level;
      chop = 1'b0;
      #(pick(1000, 4000));
      if ({model.control.sync1, model.control.sync2, model.control.chopping, model.request} !== 4'b0000)
        fail("the logic left its reset while en was low");

      // wake, and find the last step outside the band
      sleeping = 1'b0;
      #0.25 en = 1'b1;
      woken = $realtime;
      outside = woken;
      repeat ($rtoi(model.wake_time * 1.0e9 / STEP_NS) + 3000) begin
        @(negedge clock);
        if (magnitude(out - awake) > WAKE_BAND) outside = $realtime;
      end
      if (outside - woken > model.wake_time * 1.0e9 + WAKE_SLACK_NS)
        fail($sformatf("out back within 1 mV %.0f ns after en rose, against a wake-up time of %.0f ns",
                       outside - woken, model.wake_time * 1.0e9));
      $display("  out back within 1 mV %.0f ns after en rose, fitted wake-up time %.0f ns", outside - woken,
               model.wake_time * 1.0e9);
    end
  endtask

  integer episode;

  initial begin
    // reset the logic once, as a rise of the supply would
    vin = 0.6;
    #0.2 en = 1'b0;
    #0.2 en = 1'b1;
    clocks(3);
    checking = 1'b1;

    $display("chopping at three levels, %0d phases each", PHASES);
    chopped_mean(model.supply / 4);
    chopped_mean(model.supply / 2);
    chopped_mean(3 * model.supply / 4);

    $display("%0d sleeps at mid-supply, seed %0d", SLEEPS, SEED);
    for (episode = 0; episode < SLEEPS; episode = episode + 1) sleep_and_wake(episode % 2 == 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
