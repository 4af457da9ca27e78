// halrail control testbench
`timescale 1ns / 1ps

module halrail_ctrl_tb;

  localparam integer PERIOD = 2500;
  localparam integer SEED = 11;
  localparam integer EPISODES = 60;
  localparam integer STEADY_CLOCKS = 200;

  // Starting after a rise of en, the synchroniser takes two clocks before
  // chop is first sampled.
  localparam integer START_CLOCKS = 2;
  localparam integer RELEASE_CLOCKS = 4;

  logic clk = 1'b0;
  logic en = 1'bx;
  logic chop = 1'b0;
  wire ph;

  integer seed = SEED;
  integer failures = 0;

  halrail_ctrl dut (.clk(clk), .en(en), .chop(chop), .ph(ph));

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL at %0t ns: %0s", $time, what);
  endtask

  function automatic integer pick(input integer low, input integer high);
    pick = low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  // count the clocks since en and chop last moved
  integer en_clocks = 0;
  integer chop_clocks = 0;
  integer low_clocks = 0;
  logic started = 1'b0;
  logic reported = 1'b0;
  logic fell_last = 1'b0;
  logic chop_at_fall = 1'b0;
  logic settled_low = 1'b0;
  realtime last_rise = 0;

  always @(posedge en) begin
    en_clocks = 0;
    started = 1'b0;
    reported = 1'b0;
  end

  always @(negedge en) fell_last = 1'b0;

  always @(posedge chop) begin
    chop_clocks = 0;
    started = 1'b0;
    reported = 1'b0;
  end

  always @(negedge chop) low_clocks = 0;

  // check the phase just after every rising clk
  always @(posedge clk) begin : clock_check
    logic ph_before, chop_before, en_before;
    last_rise = $realtime;
    ph_before = ph;
    chop_before = chop;
    en_before = en;
    #1;
    if (en_before === 1'b1 && en === 1'b1) begin
      en_clocks = en_clocks + 1;
      if (chop_before) chop_clocks = chop_clocks + 1;
      else low_clocks = low_clocks + 1;

      if (ph !== 1'b0 && ph !== 1'b1) fail("ph is unknown");
      if (ph_before === 1'b1 && ph !== 1'b0) fail("phase B lasted longer than one clock period");
      if (fell_last && chop_at_fall && ph !== 1'b1) fail("phase A lasted longer than one clock period while chopping");
      if (ph === 1'b1) started = 1'b1;
      if (chop_before && !started && !reported && chop_clocks >= START_CLOCKS && en_clocks >= RELEASE_CLOCKS) begin
        fail("chopping did not start within two clocks of chop rising");
        reported = 1'b1;
      end
      if (!chop_before && low_clocks >= 2 && ph !== 1'b0) fail("chopping did not stop in phase A");

      fell_last = ph_before === 1'b1 && ph === 1'b0;
      chop_at_fall = chop_before;
    end else if (en_before === 1'b0) begin
      if (ph !== 1'b0) fail("ph is not in phase A while en is low");
      if ({dut.sync1, dut.sync2, dut.chopping} !== 3'b000) fail("the logic is not held in reset while en is low");
      if (dut.gated_clock !== 1'b0) fail("the gated clock is high while en is low");
    end
  end

  // Accept a move of ph while en is low, since the reset clears it at once.
  always @(ph)
    if (en === 1'b1 && $realtime != last_rise) fail("ph moved away from a rising clk");

  always @(dut.gated_clock)
    if (settled_low) fail("the gated clock moved while en was low");

  // time every phase while the steady run is measured
  logic measuring = 1'b0;
  realtime last_change = 0;
  realtime high_time = 0;
  realtime low_time = 0;
  integer phases = 0;

  always @(ph)
    if (measuring) begin
      if ($realtime - last_change != PERIOD) fail($sformatf("a phase lasted %0.3f ns, not one clock period", $realtime - last_change));
      if (ph === 1'b0) high_time = high_time + ($realtime - last_change);
      else low_time = low_time + ($realtime - last_change);
      phases = phases + 1;
      last_change = $realtime;
    end

  task automatic clocks(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // move chop at a random point of a clock period, clear of its edges
  task automatic set_chop(input logic level);
    @(posedge clk);
    #(pick(10, PERIOD - 10));
    chop = level;
  endtask

  // drop en anywhere in a clock period, high or low half, and hold it
  task automatic sleep(input integer count);
    @(posedge clk);
    #(pick(2, PERIOD - 2));
    en = 1'b0;
    #1;
    if (ph !== 1'b0) fail("ph did not park in phase A when en fell");
    if ({dut.sync1, dut.sync2, dut.chopping, dut.ph} !== 4'b0000) fail("en low did not reset the logic");
    settled_low = 1'b1;
    clocks(count);
    #(pick(2, PERIOD - 2));
    settled_low = 1'b0;
    en = 1'b1;
  endtask

  // wait for ph to reach a phase, at most a few clocks
  task automatic reach(input logic level);
    integer count;
    for (count = 0; count < 4 && ph !== level; count = count + 1) @(ph or posedge clk);
  endtask

  integer episode;
  integer action;

  initial begin
    $display("reset with the clock running");
    #(pick(2, PERIOD));
    en = 1'b0;
    #1;
    if (ph !== 1'b0) fail("ph did not park in phase A after reset");
    settled_low = 1'b1;
    repeat (8) set_chop(pick(0, 1));
    chop = 1'b0;
    #(pick(2, PERIOD));
    settled_low = 1'b0;
    en = 1'b1;
    clocks(4);

    $display("chop rising from parked");
    set_chop(1'b1);
    clocks(8);

    $display("chop falling in phase A");
    reach(1'b0);
    #(pick(10, PERIOD / 2));
    chop = 1'b0;
    clocks(6);
    if (ph !== 1'b0) fail("ph did not park in phase A");

    $display("chop falling in phase B");
    set_chop(1'b1);
    clocks(4);
    reach(1'b1);
    #(pick(10, PERIOD / 2));
    chop = 1'b0;
    clocks(6);

    $display("chop pulse shorter than one clock");
    @(posedge clk);
    #(pick(10, PERIOD / 4));
    chop = 1'b1;
    #(PERIOD / 2);
    chop = 1'b0;
    clocks(6);

    $display("en falling in phase B");
    set_chop(1'b1);
    clocks(4);
    reach(1'b1);
    sleep(pick(2, 6));
    clocks(8);

    $display("steady chopping for %0d clocks", STEADY_CLOCKS);
    reach(1'b1);
    @(posedge clk);
    #1;
    last_change = $realtime - 1;
    measuring = 1'b1;
    clocks(STEADY_CLOCKS);
    #1;
    measuring = 1'b0;
    if (phases != STEADY_CLOCKS) fail($sformatf("%0d phases in %0d clocks", phases, STEADY_CLOCKS));
    if (high_time != low_time || high_time == 0) fail($sformatf("duty %0.6f, not 0.5", high_time / (high_time + low_time)));
    $display("phase B %0.3f ns and phase A %0.3f ns in total", high_time, low_time);

    $display("%0d random episodes, seed %0d", EPISODES, SEED);
    for (episode = 0; episode < EPISODES; episode = episode + 1) begin
      action = pick(0, 3);
      case (action)
        0: set_chop(~chop);
        1: sleep(pick(1, 8));
        2: begin
          @(posedge clk);
          #(pick(10, PERIOD / 2));
          chop = ~chop;
          #(pick(10, PERIOD / 2 - 20));
          chop = ~chop;
        end
        default: ;
      endcase
      clocks(pick(1, 12));
    end
    chop = 1'b0;
    clocks(6);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
