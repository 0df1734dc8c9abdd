`timescale 1ns / 1ps

module logic_reset;

  logic clk = 1'b0;
  logic clk_d1 = 1'b0;
  logic clk_d2 = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] gain = 2'd0;
  logic test = 1'b0;
  logic cmp_high = 1'b0;
  logic cmp_low = 1'b0;
  wire [17:0] outputs;
  integer unknowns = 0;
  integer samples = 0;

  sequencer dut (
      .clk(clk), .clk_d1(clk_d1), .clk_d2(clk_d2), .rst_n(rst_n), .gain(gain), .test(test),
      .frame_start(1'b1), .exposure(6'd0), .cmp_high(cmp_high), .cmp_low(cmp_low),
      .phi1(outputs[0]), .phi2(outputs[1]), .g2_out(outputs[2]), .g2_ref(outputs[3]),
      .g3_out(outputs[4]), .g3_ref(outputs[5]), .en_a(outputs[6]), .en_b(outputs[7]),
      .en_tcur(outputs[8]), .en_tpre(outputs[9]), .strobe(outputs[10]), .reset(outputs[11]),
      .store_a(outputs[12]), .store_b(outputs[13]), .comp(outputs[14]), .sel(outputs[15]),
      .evt_high(outputs[16]), .evt_low(outputs[17]));

  // 500 kHz clock and its taps at 40 and 80 ns
  always #1000 clk = ~clk;
  always @(clk) clk_d1 <= #40 clk;
  always @(clk) clk_d2 <= #80 clk;

  // comparator decisions change between strobes
  always @(negedge clk) begin
    cmp_high <= $random;
    cmp_low <= $random;
  end

  // every output is sampled 19 ns after each edge of the clock and of both taps
  task automatic check;
    samples = samples + 1;
    if ((^outputs) === 1'bx) begin
      unknowns = unknowns + 1;
      $display("unknown output at %0t ns: %b", $time, outputs);
    end
  endtask

  initial begin
    #500 rst_n = 1'b0;
    #10 check();
    #4500 rst_n = 1'b1;
    repeat (160) begin
      @(clk or clk_d1 or clk_d2);
      #19 check();
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
