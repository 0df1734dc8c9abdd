`timescale 1ns / 1ps

// trip points of the real-number model at gain ten by bisection over d, one frame a step
module model_trip;

  parameter real GAIN_TEN = 10.0;
  parameter real GAIN_FIVE = 5.0;
  parameter real GAIN_TWO = 2.0;
  parameter real REST_V = 1.88;
  parameter real OFFSET_HIGH_V = 0.0;
  parameter real OFFSET_LOW_V = 0.0;
  parameter real DECISION_NS = 5.0;
  parameter real VTH_HIGH_V = 2.28;
  parameter real VTH_LOW_V = 1.48;
  // search windows, volts, as the transistor search
  parameter real HIGH_LO_V = 0.032;
  parameter real HIGH_HI_V = 0.048;
  parameter integer STEPS = 24;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic phi2 = 1'b0;
  real d = 0.0;
  real vth_h = VTH_HIGH_V;
  real vth_l = VTH_LOW_V;
  logic cmp_high, cmp_low, evt_high, evt_low;

  event_generator_model #(
      .GAIN_TEN(GAIN_TEN), .GAIN_FIVE(GAIN_FIVE), .GAIN_TWO(GAIN_TWO), .REST_V(REST_V), .NOISE_V(0.0),
      .OFFSET_HIGH_V(OFFSET_HIGH_V), .OFFSET_LOW_V(OFFSET_LOW_V), .DECISION_NS(DECISION_NS), .SEED(1)
  ) dut (
      .clk(clk), .rst_n(rst_n), .strobe(clk), .phi2(phi2), .g2_out(1'b0), .g3_out(1'b0),
      .d(d), .vth_h(vth_h), .vth_l(vth_l),
      .cmp_high(cmp_high), .cmp_low(cmp_low), .evt_high(evt_high), .evt_low(evt_low)
  );

  // 500 kHz clock; the strobe is its rising edge, and phi2 closes 40 ns after the falling edge and
  // opens 40 ns after the rising one, as the sequencer's delayed clocks place it
  always #1000 clk = ~clk;
  always @(negedge clk) #40 phi2 = 1'b1;
  always @(posedge clk) #40 phi2 = 1'b0;

  // one frame at a difference: applied while clk is low, decided at the strobe, read once registered
  task automatic frame(input real difference, output logic high, output logic low);
    d = difference;
    @(posedge clk);
    @(negedge clk);
    #10;
    high = evt_high;
    low = evt_low;
  endtask

  real lo, hi, middle;
  real trip_high, trip_low;
  logic high, low;
  integer errors = 0;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // no event at D = 0
    frame(0.0, high, low);
    frame(0.0, high, low);
    if (high !== 1'b0 || low !== 1'b0) begin
      $display("error: events %b %b at D = 0", high, low);
      errors = errors + 1;
    end

    lo = HIGH_LO_V;
    hi = HIGH_HI_V;
    repeat (STEPS) begin
      middle = (lo + hi) / 2.0;
      frame(middle, high, low);
      if (high === 1'b1) hi = middle;
      else if (high === 1'b0) lo = middle;
      else errors = errors + 1;
    end
    trip_high = (lo + hi) / 2.0;

    lo = -HIGH_HI_V;
    hi = -HIGH_LO_V;
    repeat (STEPS) begin
      middle = (lo + hi) / 2.0;
      frame(middle, high, low);
      if (low === 1'b1) lo = middle;
      else if (low === 1'b0) hi = middle;
      else errors = errors + 1;
    end
    trip_low = (lo + hi) / 2.0;

    // a search that ended at its window edge never crossed the trip point
    if (trip_high - HIGH_LO_V < 2.0 * (hi - lo) || HIGH_HI_V - trip_high < 2.0 * (hi - lo) ||
        trip_low + HIGH_HI_V < 2.0 * (hi - lo) || -HIGH_LO_V - trip_low < 2.0 * (hi - lo)) begin
      $display("error: a model trip search ended at the edge of its window");
      errors = errors + 1;
    end

    if (errors == 0) begin
      $display("model_high_mv = %.6f", trip_high * 1e3);
      $display("model_low_mv = %.6f", trip_low * 1e3);
    end
    $display("model_errors = %0d", errors);
    $finish;
  end

endmodule
