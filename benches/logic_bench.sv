`timescale 1ns / 1ps

module logic_bench;

  logic clk = 1'b0;

  always #1000 clk = ~clk;

  // shortest delay-cell steps, and long taps with unequal rise and fall
  logic_run #(.LABEL("taps 30/60 ns"), .RISE1(30.0), .RISE2(60.0), .FALL1(30.0), .FALL2(60.0)) short_taps (.clk(clk));
  logic_run #(.LABEL("taps 45/90 ns rising, 40/84 ns falling"), .RISE1(45.0), .RISE2(90.0), .FALL1(40.0), .FALL2(84.0))
      long_taps (.clk(clk));

  initial begin
    wait (short_taps.done && long_taps.done);
    $display("checks = %0d", short_taps.checks + long_taps.checks);
    $display("failures = %0d", short_taps.failures + long_taps.failures);
    $finish;
  end

  // the pattern takes 0.4 ms, so a run still going at 2 ms has hung
  initial begin
    #2_000_000;
    $display("logic failure at %0.3f us: the pattern did not finish", $realtime / 1000.0);
    $display("checks = %0d", short_taps.checks + long_taps.checks);
    $display("failures = %0d", short_taps.failures + long_taps.failures + 1);
    $finish;
  end

endmodule

module logic_run #(
    parameter LABEL = "",
    parameter real RISE1 = 40.0,
    parameter real RISE2 = 80.0,
    parameter real FALL1 = 40.0,
    parameter real FALL2 = 80.0
) (
    input logic clk
);

  // model parameters, away from the nominal ones so that a slip in the trip points shows
  localparam real GAIN_TEN = 9.7;
  localparam real GAIN_FIVE = 4.85;
  localparam real GAIN_TWO = 1.94;
  localparam real REST_V = 2.05;
  localparam real OFFSET_HIGH_V = 0.012;
  localparam real OFFSET_LOW_V = 0.009;
  localparam real DECISION_NS = 8.0;
  localparam real HIGH_V = REST_V + 0.4;
  localparam real LOW_V = REST_V - 0.4;

  // required gaps, ns
  localparam real GUARD = 30.0;
  localparam real GAP = 10.0;
  localparam real MARGIN_MV = 0.5;

  localparam logic [1:0] READ = 2'd0;
  localparam logic [1:0] DECIDE = 2'd1;
  localparam logic [1:0] RESET = 2'd2;
  localparam logic [1:0] INTEGRATE = 2'd3;

  localparam logic [1:0] NONE = 2'd0;
  localparam logic [1:0] HIGH = 2'd1;
  localparam logic [1:0] LOW = 2'd2;

  localparam int COUNT = 18;
  localparam int PHI1 = 0;
  localparam int PHI2 = 1;
  localparam int G2_OUT = 2;
  localparam int G2_REF = 3;
  localparam int G3_OUT = 4;
  localparam int G3_REF = 5;
  localparam int EN_A = 6;
  localparam int EN_B = 7;
  localparam int EN_TCUR = 8;
  localparam int EN_TPRE = 9;
  localparam int STROBE = 10;
  localparam int PD_RESET = 11;
  localparam int STORE_A = 12;
  localparam int STORE_B = 13;
  localparam int COMP = 14;
  localparam int SEL = 15;
  localparam int EVT_HIGH = 16;
  localparam int EVT_LOW = 17;

  logic clk_d1 = 1'b0;
  logic clk_d2 = 1'b0;
  logic rst_n = 1'b1;
  logic [1:0] gain = 2'b00;
  logic test = 1'b0;
  logic frame_start = 1'b1;
  logic [5:0] exposure = 6'd0;
  real d = 0.0;
  real vth_h = HIGH_V;
  real vth_l = LOW_V;
  logic [1:0] stimulus_class = NONE;

  wire [COUNT-1:0] outputs;
  wire cmp_high, cmp_low;
  wire model_high, model_low;

  int checks = 0;
  int failures = 0;
  logic done = 1'b0;

  // delay cell taps
  always @(posedge clk) begin
    clk_d1 <= #(RISE1) 1'b1;
    clk_d2 <= #(RISE2) 1'b1;
  end

  always @(negedge clk) begin
    clk_d1 <= #(FALL1) 1'b0;
    clk_d2 <= #(FALL2) 1'b0;
  end

  sequencer dut (
      .clk(clk), .clk_d1(clk_d1), .clk_d2(clk_d2), .rst_n(rst_n), .gain(gain), .test(test),
      .frame_start(frame_start), .exposure(exposure), .cmp_high(cmp_high), .cmp_low(cmp_low),
      .phi1(outputs[PHI1]), .phi2(outputs[PHI2]), .g2_out(outputs[G2_OUT]), .g2_ref(outputs[G2_REF]),
      .g3_out(outputs[G3_OUT]), .g3_ref(outputs[G3_REF]), .en_a(outputs[EN_A]), .en_b(outputs[EN_B]),
      .en_tcur(outputs[EN_TCUR]), .en_tpre(outputs[EN_TPRE]), .strobe(outputs[STROBE]),
      .reset(outputs[PD_RESET]), .store_a(outputs[STORE_A]), .store_b(outputs[STORE_B]), .comp(outputs[COMP]),
      .sel(outputs[SEL]), .evt_high(outputs[EVT_HIGH]), .evt_low(outputs[EVT_LOW]));

  event_generator_model #(
      .GAIN_TEN(GAIN_TEN), .GAIN_FIVE(GAIN_FIVE), .GAIN_TWO(GAIN_TWO), .REST_V(REST_V), .NOISE_V(0.0),
      .OFFSET_HIGH_V(OFFSET_HIGH_V), .OFFSET_LOW_V(OFFSET_LOW_V), .DECISION_NS(DECISION_NS), .SEED(1)
  ) model (
      .clk(clk), .rst_n(rst_n), .strobe(outputs[STROBE]), .phi2(outputs[PHI2]), .g2_out(outputs[G2_OUT]),
      .g3_out(outputs[G3_OUT]), .d(d), .vth_h(vth_h), .vth_l(vth_l), .cmp_high(cmp_high), .cmp_low(cmp_low),
      .evt_high(model_high), .evt_low(model_low));

  function automatic string name(input int index);
    case (index)
      PHI1: return "phi1";
      PHI2: return "phi2";
      G2_OUT: return "g2_out";
      G2_REF: return "g2_ref";
      G3_OUT: return "g3_out";
      G3_REF: return "g3_ref";
      EN_A: return "en_a";
      EN_B: return "en_b";
      EN_TCUR: return "en_tcur";
      EN_TPRE: return "en_tpre";
      STROBE: return "strobe";
      PD_RESET: return "reset";
      STORE_A: return "store_a";
      STORE_B: return "store_b";
      COMP: return "comp";
      SEL: return "sel";
      EVT_HIGH: return "evt_high";
      default: return "evt_low";
    endcase
  endfunction

  function automatic string slot_name(input logic [1:0] value);
    case (value)
      READ: return "read";
      DECIDE: return "decide";
      RESET: return "reset";
      default: return "integrate";
    endcase
  endfunction

  task automatic fail(input string what);
    failures = failures + 1;
    $display("logic failure at %0.3f us, %0s: %0s", $realtime / 1000.0, LABEL, what);
  endtask

  task automatic check(input logic good, input string what);
    checks = checks + 1;
    if (good !== 1'b1) fail(what);
  endtask

  // Frame slot, hold bank and reset window as the bench sees them. The release reaches the slots at
  // the second fall of the late tap, the reset slot repeats while no frame is started, and the bank
  // turns as each decide slot ends. The bank clears at rising edges within the reset, its copy follows
  // at falling edges, and the column lines join the mux at the first rising edge after the release.
  logic [1:0] slot = RESET;
  logic [1:0] release_sync = 2'b00;
  logic run;
  logic idle = 1'b0;
  logic pd_armed = 1'b0;
  logic primed = 1'b0;
  logic strobed = 1'b0;
  logic bank = 1'b0;
  logic bank_pre = 1'b0;
  logic lines_on = 1'b0;
  logic held_reset = 1'b0;
  logic [7:0] remaining = 8'd0;
  logic [5:0] exposure_used = 6'd0;
  logic armed = 1'b0;
  logic in_reset = 1'b0;
  logic fresh = 1'b0;
  realtime clk_rose_at = -1.0;
  realtime clk_fell_at = -1.0;
  realtime reset_opened_at = -1.0;
  int opened = -1;

  always @(negedge clk_d2 or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  always @(posedge clk or negedge run)
    if (!run) begin
      slot <= RESET;
      remaining <= 8'd0;
      primed <= 1'b0;
    end else begin
      if (slot == DECIDE) primed <= 1'b1;
      if (slot == RESET) begin
        remaining <= {exposure, 2'b00};
        exposure_used <= exposure;
      end else if (slot == INTEGRATE && remaining != 8'd0) remaining <= remaining - 8'd1;
      if (slot == RESET && idle) slot <= RESET;
      else if (slot == INTEGRATE && remaining != 8'd0) slot <= INTEGRATE;
      else slot <= slot + 2'd1;
    end

  always @(negedge clk or negedge run)
    if (!run) begin
      idle <= 1'b0;
      strobed <= 1'b0;
    end else begin
      idle <= (slot == RESET) && !frame_start;
      strobed <= (slot == READ) && primed;
    end

  always @(posedge clk)
    if (!run) bank <= 1'b0;
    else if (slot == DECIDE) bank <= ~bank;

  always @(negedge clk) bank_pre <= bank;

  always @(posedge clk or negedge run)
    if (!run) lines_on <= 1'b0;
    else lines_on <= 1'b1;

  // a taken frame holds the photodiode in reset from the read slot's early-tap fall on
  always @(negedge clk_d1 or negedge run)
    if (!run) held_reset <= 1'b0;
    else held_reset <= (slot == READ) || (slot == DECIDE);

  always @(posedge clk) pd_armed <= ~run;

  always @(posedge clk) begin
    clk_rose_at = $realtime;
    fresh = in_reset && run === 1'b1;
    if (run === 1'b1) in_reset = 1'b0;
  end

  always @(negedge clk) clk_fell_at = $realtime;

  // switch edges
  logic [COUNT-1:0] previous;
  realtime changed_at [COUNT];
  int moves [COUNT];
  logic judging = 1'b0;
  realtime instant;

  initial
    for (int i = 0; i < COUNT; i++) begin
      changed_at[i] = 0.0;
      moves[i] = 0;
    end

  always @(outputs) begin
    for (int i = 0; i < COUNT; i++)
      if (outputs[i] !== previous[i]) begin
        changed_at[i] = $realtime;
        moves[i] = moves[i] + 1;
      end
    previous = outputs;

    // judge once every output of this instant has settled
    if (!judging) begin
      judging = 1'b1;
      instant = $realtime;
      fork
        begin
          #0.001;
          judge_edges(instant);
          judging = 1'b0;
        end
      join_none
    end
  end

  // The current-frame window takes the bank's line, and the previous-frame window the other line of the
  // bank copied at the last fall of clk, which lags the bank in the first interval of each reset slot.
  function automatic int cur_enable();
    return test ? EN_TCUR : bank ? EN_B : EN_A;
  endfunction

  function automatic int pre_enable();
    return test ? EN_TPRE : bank_pre ? EN_A : EN_B;
  endfunction

  // when other moves at t, index must have been at value for at least gap ns
  task automatic held(input int other, input string move, input int index, input logic value, input real gap,
                      input realtime t);
    real since;
    since = t - changed_at[index];
    check(outputs[index] === value && since >= gap - 1e-6,
          $sformatf("%0s %0s while %0s had been %b for %0.3f ns, %0s at %b for %0.0f ns needed",
                    name(other), move, name(index), outputs[index], since, name(index), value, gap));
  endtask

  // the amplifier output may first move 30 ns after the strobe rises
  task automatic guarded(input int index, input string move, input realtime t);
    if (outputs[STROBE] === 1'b1) held(index, move, STROBE, 1'b1, GUARD, t);
  endtask

  // exposure from the photodiode reset opening to the store opening
  task automatic exposure_check(input int index, input realtime t);
    real wanted;
    wanted = 3000.0 + RISE1 - FALL1 + 8000.0 * exposure_used;
    check(reset_opened_at >= 0.0 && t - reset_opened_at > wanted - 0.001 && t - reset_opened_at < wanted + 0.001,
          $sformatf("exposure of %0.3f ns as %0s fell, %0.3f ns expected for %0d rows", t - reset_opened_at,
                    name(index), wanted, exposure_used));
  endtask

  // banks in turn, bank A first after each release
  task automatic bank_check(input int index);
    if (opened < 0)
      check(index == STORE_A, $sformatf("%0s fell first after the release, store_a expected", name(index)));
    else
      check(index != opened, $sformatf("%0s fell in two reads in a row, the banks alternate", name(index)));
    opened = index;
  endtask

  task automatic judge_edge(input int index, input realtime t);
    logic value;
    string move;
    value = outputs[index];
    move = value ? "rose" : "fell";
    check(moves[index] == 1, $sformatf("%0s moved %0d times in one instant", name(index), moves[index]));
    check(value !== 1'bx && value !== 1'bz, $sformatf("%0s went unknown", name(index)));
    if (index == PD_RESET && !value) reset_opened_at = t;

    // inside the reset window the photodiode reset still closes only after both stores and compensation,
    // and the mux still breaks before it makes
    if (in_reset && index == PD_RESET && value) begin
      held(index, move, STORE_A, 1'b0, GAP, t);
      held(index, move, STORE_B, 1'b0, GAP, t);
      held(index, move, COMP, 1'b0, GAP, t);
    end
    if (in_reset && index >= EN_A && index <= EN_TPRE && value)
      for (int other = EN_A; other <= EN_TPRE; other++)
        if (other != index) held(index, move, other, 1'b0, GAP, t);

    // orders, outside the reset window
    if (!in_reset) begin
      case (index)
        PHI1:
          if (value) begin
            held(index, move, PHI2, 1'b0, GAP, t);
            guarded(index, move, t);
          end else held(index, move, cur_enable(), 1'b1, GAP, t);
        PHI2:
          if (value) held(index, move, PHI1, 1'b0, GAP, t);
          else if (strobed) held(index, move, STROBE, 1'b1, GUARD, t);
        G2_OUT, G3_OUT:
          if (value) held(index, move, index + 1, 1'b0, GAP, t);
          else guarded(index, move, t);
        G2_REF, G3_REF:
          if (value) begin
            held(index, move, index - 1, 1'b0, GAP, t);
            guarded(index, move, t);
          end
        EN_A, EN_B, EN_TCUR, EN_TPRE: begin
          if (value)
            for (int other = EN_A; other <= EN_TPRE; other++)
              if (other != index) held(index, move, other, 1'b0, GAP, t);
          if (outputs[PHI1] === 1'b0) held(index, move, PHI1, 1'b0, GAP, t);
          guarded(index, move, t);
        end
        STROBE:
          if (value) begin
            check(clk_rose_at == t && slot == DECIDE,
                  $sformatf("strobe rose in the %0s slot, %0.3f ns after the rising clock edge", slot_name(slot),
                            t - clk_rose_at));
            held(index, move, PHI2, 1'b1, GAP, t);
            held(index, move, PHI1, 1'b0, GAP, t);
            held(index, move, pre_enable(), 1'b1, GAP, t);
          end else
            check(clk_fell_at == t, $sformatf("strobe fell %0.3f ns after the falling clock edge", t - clk_fell_at));
        STORE_A, STORE_B:
          if (value) begin
            held(index, move, SEL, 1'b1, 0.0, t);
            held(index, move, PHI2, 1'b0, GAP, t);
            held(index, move, STROBE, 1'b0, GAP, t);
          end else begin
            exposure_check(index, t);
            bank_check(index);
          end
        COMP:
          if (value) held(index, move, SEL, 1'b1, 0.0, t);
          else begin
            held(index, move, STORE_A, 1'b0, GAP, t);
            held(index, move, STORE_B, 1'b0, GAP, t);
          end
        SEL:
          if (!value) begin
            held(index, move, STORE_A, 1'b0, GAP, t);
            held(index, move, STORE_B, 1'b0, GAP, t);
            held(index, move, COMP, 1'b0, GAP, t);
          end
        PD_RESET:
          if (value) begin
            held(index, move, STORE_A, 1'b0, GAP, t);
            held(index, move, STORE_B, 1'b0, GAP, t);
            held(index, move, COMP, 1'b0, GAP, t);
          end
        default:
          check(clk_fell_at == t, $sformatf("%0s %0s %0.3f ns after the falling clock edge", name(index), move,
                                           t - clk_fell_at));
      endcase
    end
  endtask

  task automatic judge_edges(input realtime t);
    if (armed) begin
      for (int i = 0; i < COUNT; i++)
        if (moves[i] > 0) judge_edge(i, t);
      never_together();
    end
    for (int i = 0; i < COUNT; i++) moves[i] = 0;
  endtask

  task automatic apart(input int first, input int second);
    check(!(outputs[first] && outputs[second]),
          $sformatf("%0s and %0s at %b and %b, never both high", name(first), name(second), outputs[first],
                    outputs[second]));
  endtask

  task automatic never_together();
    apart(PHI1, PHI2);
    apart(G2_OUT, G2_REF);
    apart(G3_OUT, G3_REF);
    apart(EVT_HIGH, EVT_LOW);
    apart(STORE_A, STORE_B);
    check($countones(outputs[EN_TPRE:EN_A]) <= 1 && ^outputs[EN_TPRE:EN_A] !== 1'bx,
          $sformatf("mux enables at %b (en_tpre, en_tcur, en_b, en_a), one at most", outputs[EN_TPRE:EN_A]));
  endtask

  // states of the slot tables of the datasheet's Operation section, sampled in the middle of each interval
  function automatic logic [COUNT-1:0] expected(input int interval, input logic [1:0] shown);
    logic [COUNT-1:0] value;
    logic group2, group3, store;
    value = '0;
    store = 1'b0;
    group2 = (gain == 2'b01) || (gain == 2'b10);
    group3 = (gain == 2'b10);

    if (in_reset) begin
      value[PHI1] = 1'b1;
      value[SEL] = 1'b1;
      value[PD_RESET] = pd_armed & clk_d1 & clk_d2 & (slot == RESET);
    end else begin
      case (slot)
        READ: begin
          value[PHI1] = interval <= 2;
          value[PHI2] = interval >= 4;
          value[SEL] = 1'b1;
          store = interval == 0;
          value[COMP] = interval <= 1;
          value[PD_RESET] = interval >= 4;
        end
        DECIDE: begin
          value[PHI1] = interval >= 2;
          value[PHI2] = interval == 0;
          value[STROBE] = strobed && interval <= 2;
          value[SEL] = interval <= 4;
          value[PD_RESET] = 1'b1;
        end
        RESET: begin
          value[PHI1] = 1'b1;
          value[PD_RESET] = (interval <= 1 && held_reset) || interval == 2 || interval == 3 || idle;
        end
        default: begin
          value[PHI1] = 1'b1;
          value[SEL] = (interval == 5) ? remaining == 8'd0 : fresh;
          store = interval == 5 && remaining == 8'd0;
          value[COMP] = store;
        end
      endcase
      value[bank ? STORE_B : STORE_A] = store;
      value[EVT_HIGH] = shown == HIGH;
      value[EVT_LOW] = shown == LOW;
    end

    value[G2_OUT] = value[PHI2] & group2;
    value[G2_REF] = value[PHI1] | ~group2;
    value[G3_OUT] = value[PHI2] & group3;
    value[G3_REF] = value[PHI1] | ~group3;

    // the mux follows the taps in every slot, the column lines only while lines_on
    if ((interval == 0 || interval == 5) && (test || lines_on)) value[pre_enable()] = 1'b1;
    if ((interval == 2 || interval == 3) && (test || lines_on)) value[cur_enable()] = 1'b1;
    return value;
  endfunction

  logic [1:0] pending = NONE;
  logic waiting = 1'b0;
  logic [1:0] shown = NONE;

  task automatic compare_states(input string when);
    logic [COUNT-1:0] wanted;
    wanted = expected(0, shown);
    for (int i = 0; i < COUNT; i++)
      if (i < EN_A || i > EN_TPRE)
        check(outputs[i] === wanted[i], $sformatf("%0s %b %0s, %b expected", name(i), outputs[i], when, wanted[i]));
  endtask

  always @(posedge clk) begin : intervals
    real middle [6];
    realtime start;
    logic [COUNT-1:0] wanted;
    middle[0] = RISE1 / 2.0;
    middle[1] = (RISE1 + RISE2) / 2.0;
    middle[2] = (RISE2 + 1000.0) / 2.0;
    middle[3] = 1000.0 + FALL1 / 2.0;
    middle[4] = 1000.0 + (FALL1 + FALL2) / 2.0;
    middle[5] = 1500.0 + FALL2 / 2.0;
    start = $realtime;
    for (int interval = 0; interval < 6; interval++) begin
      #(start + middle[interval] - $realtime);
      if (armed) begin
        wanted = expected(interval, shown);
        for (int i = 0; i < COUNT; i++)
          check(outputs[i] === wanted[i],
                $sformatf("%0s %b in interval %0d of the %0s slot%0s, %b expected", name(i), outputs[i], interval,
                          slot_name(slot), in_reset ? " within the reset window" : "", wanted[i]));
      end
    end
  end

  // events against the model's trip points
  int frames = 0;
  int high_events = 0;
  int low_events = 0;

  function automatic real setting_gain();
    case (gain)
      2'b01: return GAIN_FIVE;
      2'b10: return GAIN_TWO;
      default: return GAIN_TEN;
    endcase
  endfunction

  always @(posedge clk) begin
    #0.002;
    if (armed && !in_reset && slot == DECIDE && strobed) begin : decide
      real trip_high, trip_low, d_mv;
      logic high, low;
      logic [1:0] decided;
      trip_high = 1000.0 * (vth_h - REST_V + OFFSET_HIGH_V) / setting_gain();
      trip_low = 1000.0 * (vth_l - REST_V - OFFSET_LOW_V) / setting_gain();
      d_mv = 1000.0 * d;
      high = d_mv > trip_high;
      low = d_mv < trip_low;
      decided = (high && !low) ? HIGH : (low && !high) ? LOW : NONE;
      check(d_mv - trip_high >= MARGIN_MV || trip_high - d_mv >= MARGIN_MV,
            $sformatf("stimulus D of %0.3f mV within %0.1f mV of the high trip point %0.3f mV", d_mv, MARGIN_MV,
                      trip_high));
      check(d_mv - trip_low >= MARGIN_MV || trip_low - d_mv >= MARGIN_MV,
            $sformatf("stimulus D of %0.3f mV within %0.1f mV of the low trip point %0.3f mV", d_mv, MARGIN_MV,
                      trip_low));
      check(decided == stimulus_class,
            $sformatf("stimulus D of %0.3f mV between trip points %0.3f and %0.3f mV gives class %0d, the pattern %0d",
                      d_mv, trip_low, trip_high, decided, stimulus_class));
      pending = decided;
      waiting = 1'b1;
      frames = frames + 1;
    end
  end

  always @(negedge clk) begin
    #0.001;
    shown = waiting ? pending : NONE;
    waiting = 1'b0;
    if (armed) begin
      if (shown == HIGH) high_events = high_events + 1;
      if (shown == LOW) low_events = low_events + 1;
      check(outputs[EVT_HIGH] === (shown == HIGH) && outputs[EVT_LOW] === (shown == LOW),
            $sformatf("sequencer events %b%b, %b%b expected (high, low)", outputs[EVT_HIGH], outputs[EVT_LOW],
                      shown == HIGH, shown == LOW));
      check(model_high === (shown == HIGH) && model_low === (shown == LOW),
            $sformatf("model events %b%b, %b%b expected (high, low)", model_high, model_low, shown == HIGH,
                      shown == LOW));
    end
  end

  always @(negedge rst_n) begin
    armed = 1'b1;
    in_reset = 1'b1;
    opened = -1;
    waiting = 1'b0;
    shown = NONE;
    #0.001 compare_states("as rst_n fell");
  end

  always @(posedge rst_n) #0.001 compare_states("as rst_n rose");

  // stimulus
  task automatic wait_slot(input logic [1:0] wanted);
    do begin
      @(posedge clk);
      #1;
    end while (slot != wanted || in_reset);
  endtask

  // gain, test and thresholds change between the mux windows of the integrate slot, and D in the read slot.
  // test reaches the mux enables without a register, so a change inside a window would swap a column line
  // for a test pin with no break.
  task automatic frame(input logic [1:0] pins, input logic test_pin, input real d_mv, input logic swapped,
                       input logic [1:0] class_wanted);
    wait_slot(INTEGRATE);
    #(RISE1 + (RISE2 - RISE1) / 4.0 - 1.0);
    gain = pins;
    test = test_pin;
    vth_h = swapped ? LOW_V : HIGH_V;
    vth_l = swapped ? HIGH_V : LOW_V;
    wait_slot(READ);
    #99;
    d = d_mv / 1000.0;
    stimulus_class = class_wanted;
  endtask

  task automatic reset_inside(input logic [1:0] wanted, input real offset, input real length);
    wait_slot(wanted);
    #(offset - 1.0);
    rst_n = 1'b0;
    #(length);
    rst_n = 1'b1;
  endtask

  initial begin
    #500 rst_n = 1'b0;
    #5000 rst_n = 1'b1;

    // the first read after a release compares with a bank that no store has written since, so it is
    // never strobed; its D would give an event
    frame(2'b00, 1'b0, 60.0, 1'b0, NONE);

    // gain ten, both signs on either side of each trip point
    frame(2'b00, 1'b0, 60.0, 1'b0, HIGH);
    frame(2'b00, 1'b0, -60.0, 1'b0, LOW);
    frame(2'b00, 1'b0, 20.0, 1'b0, NONE);
    frame(2'b00, 1'b0, -20.0, 1'b0, NONE);
    frame(2'b00, 1'b0, 43.5, 1'b0, HIGH);
    frame(2'b00, 1'b0, 41.3, 1'b0, NONE);
    frame(2'b00, 1'b0, -43.2, 1'b0, LOW);
    frame(2'b00, 1'b0, -41.2, 1'b0, NONE);

    // gain five, reset while phi2 is closed, released just after the late tap falls
    frame(2'b01, 1'b0, 87.0, 1'b0, HIGH);
    frame(2'b01, 1'b0, 80.0, 1'b0, NONE);
    reset_inside(READ, 1700.0, 3301.0 + FALL2);
    frame(2'b01, 1'b0, -86.5, 1'b0, NONE);
    frame(2'b01, 1'b0, -86.5, 1'b0, LOW);
    frame(2'b01, 1'b0, -80.0, 1'b0, NONE);

    // gain two through the test pins, reset between the strobe and the event register, released just
    // before the late tap falls
    frame(2'b10, 1'b1, 220.0, 1'b0, HIGH);
    frame(2'b10, 1'b1, 200.0, 1'b0, NONE);
    frame(2'b10, 1'b1, -215.0, 1'b0, LOW);
    reset_inside(DECIDE, 600.0, 4399.0 + FALL2);
    frame(2'b10, 1'b1, 220.0, 1'b0, NONE);
    frame(2'b10, 1'b1, -200.0, 1'b0, NONE);

    // pins 11 give ten, reset while an event is shown, released just after a rising edge
    frame(2'b11, 1'b1, 45.0, 1'b0, HIGH);
    frame(2'b11, 1'b0, -45.0, 1'b0, LOW);
    reset_inside(RESET, 500.0, 3501.0);
    frame(2'b00, 1'b0, 60.0, 1'b1, NONE);

    // swapped thresholds: both comparators trip near the rest level and no event is set
    frame(2'b00, 1'b0, 0.0, 1'b1, NONE);
    frame(2'b00, 1'b0, 30.0, 1'b1, NONE);
    frame(2'b00, 1'b0, -30.0, 1'b1, NONE);
    frame(2'b00, 1'b0, 60.0, 1'b1, HIGH);
    frame(2'b00, 1'b0, -60.0, 1'b1, LOW);
    frame(2'b10, 1'b0, 0.0, 1'b1, NONE);
    frame(2'b00, 1'b0, 0.0, 1'b0, NONE);

    // frame_start low for three reset slots of idle, raised while clk is low, then frames of one and
    // two exposure rows; the frame in flight decides its D of zero
    wait_slot(INTEGRATE);
    exposure = 6'd1;
    frame_start = 1'b0;
    wait_slot(RESET);
    repeat (3) @(posedge clk);
    #1300 frame_start = 1'b1;
    frame(2'b00, 1'b0, 60.0, 1'b0, HIGH);
    frame(2'b00, 1'b0, -60.0, 1'b0, LOW);
    exposure = 6'd2;
    frame(2'b00, 1'b0, 20.0, 1'b0, NONE);
    frame(2'b10, 1'b0, -215.0, 1'b0, LOW);
    exposure = 6'd0;
    frame(2'b00, 1'b0, 0.0, 1'b0, NONE);

    // reset in the last integrate slot while a store, compensation and row select are closed, released
    // in the current-frame window. The read after it is not strobed.
    reset_inside(INTEGRATE, 1700.0, 2500.0);
    frame(2'b00, 1'b0, 60.0, 1'b0, NONE);
    frame(2'b00, 1'b0, 0.0, 1'b0, NONE);

    // let the last event clear
    repeat (8) @(posedge clk);
    check(frames == 33, $sformatf("%0d frames decided, 33 expected", frames));
    check(high_events == 7 && low_events == 7,
          $sformatf("%0d high and %0d low events, 7 and 7 expected", high_events, low_events));
    $display("%0s: %0d frames, %0d high and %0d low events, %0d checks, %0d failures", LABEL, frames, high_events,
             low_events, checks, failures);
    done = 1'b1;
  end

endmodule
