// halrail control reset test
`timescale 1ns / 1ps

module halrail_ctrl_reset_tb;

  localparam integer PERIOD = 2500;
  localparam integer SEED = 5;
  localparam integer TRIALS = 40;
  localparam integer HISTORY = 30;
  localparam integer KNOWN_CLOCKS = 24;

  // The flip-flops clear while en is low, so ph must be known from 1 ns
  // after en falls. The internal state must be known two clocks after en
  // rises, once the synchroniser has released the reset.
  localparam integer SETTLE_CLOCKS = 2;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic chop = 1'b0;
  wire ph;

  integer seed = SEED;
  integer reset_failures = 0;
  integer unknown_before = 0;

  halrail_ctrl dut (.clk(clk), .en(en), .chop(chop), .ph(ph));

  task automatic fail(input integer trial, input string what);
    reset_failures = reset_failures + 1;
    $display("FAIL in trial %0d at %0t ns: %0s", trial, $time, what);
  endtask

  function automatic integer pick(input integer low, input integer high);
    pick = low + $unsigned($random(seed)) % (high - low + 1);
  endfunction

  function automatic logic level(input integer choice);
    level = choice == 0 ? 1'b0 : choice == 1 ? 1'b1 : choice == 2 ? 1'bx : 1'bz;
  endfunction

  function automatic logic known(input logic value);
    known = value === 1'b0 || value === 1'b1;
  endfunction

  function automatic logic state_known();
    state_known = known(dut.sync1) && known(dut.sync2) && known(dut.chopping) && known(dut.ph);
  endfunction

  // check ph at one instant
  task automatic check_output(input integer trial, input string when);
    if (!known(ph)) fail(trial, $sformatf("ph is %b %0s", ph, when));
  endtask

  // run one clock period, moving chop to a random level while clk is low
  task automatic clock_period();
    integer offset;
    offset = pick(10, PERIOD / 2 - 10);
    #(offset);
    chop = level(pick(0, 1));
    #(PERIOD / 2 - offset);
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  endtask

  integer trial;
  integer step;

  initial begin
    $display("%0d trials, seed %0d", TRIALS, SEED);
    for (trial = 0; trial < TRIALS; trial = trial + 1) begin
      // scramble the state with a random history of clk, en and chop
      for (step = 0; step < HISTORY; step = step + 1) begin
        #(pick(1, PERIOD));
        case (pick(0, 3))
          0: clk = level(pick(0, 2));
          1: chop = level(pick(0, 3));
          2: en = pick(0, 3) == 0 ? 1'bx : 1'b1;
          default: clk = ~clk;
        endcase
      end
      #(pick(1, PERIOD));
      if (!state_known()) unknown_before = unknown_before + 1;
      if (trial == 0 && known(ph)) fail(trial, "ph is known before the first reset, so the test shows nothing");

      // drop en with clk and chop wherever the history left them
      en = 1'b0;
      #1;
      check_output(trial, "1 ns after en fell");
      clk = level(pick(0, 1));
      repeat (pick(1, 6)) begin
        #(pick(10, PERIOD));
        clk = ~clk;
        chop = level(pick(0, 3));
        check_output(trial, "while en was low");
      end

      // release en at a random point of a free-running clock
      chop = level(pick(0, 1));
      #(pick(1, PERIOD / 2));
      en = 1'b1;
      check_output(trial, "when en rose");
      for (step = 0; step < KNOWN_CLOCKS; step = step + 1) begin
        clock_period();
        check_output(trial, $sformatf("%0d clocks after en rose", step + 1));
        if (step + 1 >= SETTLE_CLOCKS && !state_known())
          fail(trial, $sformatf("the state is %b%b%b%b %0d clocks after en rose", dut.sync1, dut.sync2, dut.chopping, dut.ph, step + 1));
      end
    end

    $display("%0d of %0d trials had an unknown state before the reset", unknown_before, TRIALS);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

endmodule
