`timescale 1ns / 1ps

module event_generator_model #(
    parameter real GAIN_TEN = 10.0,      // closed-loop gain of each setting
    parameter real GAIN_FIVE = 5.0,
    parameter real GAIN_TWO = 2.0,
    parameter real REST_V = 1.88,        // shifted level at the strobe for D = 0, volts
    parameter real NOISE_V = 0.0,        // input-referred rms noise at the column lines, volts
    parameter real OFFSET_HIGH_V = 0.0,  // Evt_high comparator trips when V_s - vth_h > OFFSET_HIGH_V
    parameter real OFFSET_LOW_V = 0.0,   // Evt_low comparator trips when vth_l - V_s > OFFSET_LOW_V
    parameter real DECISION_NS = 5.0,    // strobe rise to comparator output
    parameter integer SEED = 1
) (
    input  logic clk, rst_n, strobe, phi2, g2_out, g3_out,
    input  real  d, vth_h, vth_l,        // D of the frame being decided, current line minus previous line
    output logic cmp_high, cmp_low,      // latched comparator decisions
    output logic evt_high, evt_low       // registered events
);

  localparam real TWO_PI = 6.283185307179586;

  integer seed = SEED;
  integer strobes = 0;
  integer captured = 0;
  real gain;
  real noise;
  real level;
  logic decide_high;
  logic decide_low;

  // seeded normal draw, Box-Muller on two uniform draws in (0, 1)
  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  // comparators, latched until the next decision
  always @(posedge strobe) begin
    strobes = strobes + 1;

    case ({g2_out, g3_out})
      2'b00: gain = GAIN_TEN;
      2'b10: gain = GAIN_FIVE;
      2'b11: gain = GAIN_TWO;
      default: gain = 0.0;
    endcase

    noise = (NOISE_V == 0.0) ? 0.0 : NOISE_V * normal();
    level = (phi2 === 1'b1) ? REST_V + gain * (d + noise) : REST_V;
    decide_high = (level - vth_h > OFFSET_HIGH_V);
    decide_low = (vth_l - level > OFFSET_LOW_V);

    // g3_out without g2_out selects no legal group, and an unknown control decides nothing
    if ((^{g2_out, g3_out, phi2} === 1'bx) || ({g2_out, g3_out} == 2'b01)) begin
      decide_high = 1'bx;
      decide_low = 1'bx;
    end

    #(DECISION_NS);
    if (rst_n === 1'b1) begin
      cmp_high = decide_high;
      cmp_low = decide_low;
    end
  end

  always @(negedge rst_n) begin
    cmp_high = 1'b0;
    cmp_low = 1'b0;
  end

  // event registers, the sequencer's function
  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      evt_high <= 1'b0;
      evt_low <= 1'b0;
      captured <= strobes;
    end else begin
      evt_high <= (strobes != captured) & cmp_high & ~cmp_low;
      evt_low <= (strobes != captured) & cmp_low & ~cmp_high;
      captured <= strobes;
    end

endmodule
