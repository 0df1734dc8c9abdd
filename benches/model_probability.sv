`timescale 1ns / 1ps

// share of frames flagged by the real-number model with its noise, at one setting, over a range of d
module model_probability;

  parameter real GAIN_TEN = 10.0;
  parameter real GAIN_FIVE = 5.0;
  parameter real GAIN_TWO = 2.0;
  parameter real REST_V = 1.88;
  parameter real NOISE_V = 0.0;
  parameter real OFFSET_HIGH_V = 0.0;
  parameter real OFFSET_LOW_V = 0.0;
  parameter real DECISION_NS = 5.0;
  parameter integer SEED = 1;
  parameter real VTH_HIGH_V = 2.28;
  parameter real VTH_LOW_V = 1.48;
  // feedback groups of the setting: 0 0 is ten, 1 0 five, 1 1 two
  parameter bit G2_OUT = 1'b0;
  parameter bit G3_OUT = 1'b0;
  // d of the first point and the step, volts
  parameter real START_V = 0.0;
  parameter real STEP_V = 1e-3;
  parameter integer POINTS = 11;
  parameter integer FRAMES = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic phi2 = 1'b0;
  real d = 0.0;
  real vth_h = VTH_HIGH_V;
  real vth_l = VTH_LOW_V;
  logic cmp_high, cmp_low, evt_high, evt_low;

  event_generator_model #(
      .GAIN_TEN(GAIN_TEN), .GAIN_FIVE(GAIN_FIVE), .GAIN_TWO(GAIN_TWO), .REST_V(REST_V), .NOISE_V(NOISE_V),
      .OFFSET_HIGH_V(OFFSET_HIGH_V), .OFFSET_LOW_V(OFFSET_LOW_V), .DECISION_NS(DECISION_NS), .SEED(SEED)
  ) dut (
      .clk(clk), .rst_n(rst_n), .strobe(clk), .phi2(phi2), .g2_out(G2_OUT), .g3_out(G3_OUT),
      .d(d), .vth_h(vth_h), .vth_l(vth_l),
      .cmp_high(cmp_high), .cmp_low(cmp_low), .evt_high(evt_high), .evt_low(evt_low)
  );

  // clock and phases as in the trip bench
  always #1000 clk = ~clk;
  always @(negedge clk) #40 phi2 = 1'b1;
  always @(posedge clk) #40 phi2 = 1'b0;

  integer point, frame, high, low, unknown;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    unknown = 0;
    for (point = 0; point < POINTS; point = point + 1) begin
      d = START_V + point * STEP_V;
      high = 0;
      low = 0;
      for (frame = 0; frame < FRAMES; frame = frame + 1) begin
        @(posedge clk);
        @(negedge clk);
        #10;
        if (evt_high === 1'b1) high = high + 1;
        else if (evt_high !== 1'b0) unknown = unknown + 1;
        if (evt_low === 1'b1) low = low + 1;
        else if (evt_low !== 1'b0) unknown = unknown + 1;
      end
      $display("point %0d %.9f %0d %0d %0d", point, d, FRAMES, high, low);
    end
    $display("unknown = %0d", unknown);
    $finish;
  end

endmodule
