// halrail chopping control
`timescale 1ns / 1ps

module halrail_ctrl (
  input logic clk,
  input logic en,
  input logic chop,
  output logic ph
);

  logic gated_clock;
  logic sync1, sync2;
  logic chopping;

  // Gate the clock with a plain AND, not a latch-based gate, so that nothing
  // toggles while en is low. A runt pulse when en rises lands on sync1 only.
  assign gated_clock = clk & en;

  // release the reset on the clock
  always_ff @(posedge gated_clock or negedge en)
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end

  // sample chop while parked and at the end of each phase B
  always_ff @(posedge gated_clock or negedge sync2)
    if (!sync2) begin
      chopping <= 1'b0;
      ph <= 1'b0;
    end else begin
      if (!chopping || ph)
        chopping <= chop;
      ph <= chopping && !ph;
    end

endmodule
