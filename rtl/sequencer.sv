`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       clk_d1,
    input  logic       clk_d2,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  logic       test,
    input  logic       frame_start,
    input  logic [5:0] exposure,
    input  logic       cmp_high,
    input  logic       cmp_low,
    output logic       phi1,
    output logic       phi2,
    output logic       g2_out,
    output logic       g2_ref,
    output logic       g3_out,
    output logic       g3_ref,
    output logic       en_a,
    output logic       en_b,
    output logic       en_tcur,
    output logic       en_tpre,
    output logic       strobe,
    output logic       reset,
    output logic       store_a,
    output logic       store_b,
    output logic       comp,
    output logic       sel,
    output logic       evt_high,
    output logic       evt_low
);

  localparam logic [1:0] READ = 2'd0;
  localparam logic [1:0] DECIDE = 2'd1;
  localparam logic [1:0] RESET = 2'd2;
  localparam logic [1:0] INTEGRATE = 2'd3;

  logic [1:0] slot;
  logic [1:0] release_sync;
  logic       run_n;
  logic       armed;
  logic       pd_hold;
  logic       idle;
  logic [7:0] remaining;
  logic       primed;
  logic       strobe_en;
  logic       sel_q;
  logic       g2_sel;
  logic       g3_sel;
  logic       cur_window;
  logic       pre_window;
  logic       bank;
  logic       bank_pre;
  logic       lines_on;
  logic       track;
  logic       store;
  logic       idle_d1;
  logic       idle_d2;
  logic       last_integrate;

  // release synchronised to the late tap's fall, far from every edge the registers use
  always_ff @(negedge clk_d2 or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // frame slot, advanced on the rising edge; the reset slot repeats while no frame is started
  assign last_integrate = (remaining == 8'd0);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) slot <= RESET;
    else if (slot == RESET && idle) slot <= RESET;
    else if (slot == INTEGRATE && !last_integrate) slot <= INTEGRATE;
    else slot <= slot + 2'd1;

  // exposure rows of four slots after the first integrate slot
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) remaining <= 8'd0;
    else if (slot == RESET) remaining <= {exposure, 2'b00};
    else if (slot == INTEGRATE && !last_integrate) remaining <= remaining - 8'd1;

  // frame request, sampled as the reset slot's clk falls; its reset then stays closed past the slot
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) idle <= 1'b0;
    else idle <= (slot == RESET) && !frame_start;

  // The photodiode reset closes only on a rising edge after rst_n falls, so store and compensation,
  // which open as their window register resets, are open before it. armed is sampled without a reset
  // and is unknown until the first edge, while the clock gates it low.
  always_ff @(posedge clk) armed <= ~run_n;

  // a hold bank holds an exposed frame only after a whole reset, integrate, store and read since release
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) primed <= 1'b0;
    else if (slot == DECIDE) primed <= 1'b1;

  // strobe only at the end of a primed read slot; the enable moves while clk is low, so the strobe cannot glitch
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) strobe_en <= 1'b0;
    else strobe_en <= (slot == READ) && primed;

  assign strobe = clk & strobe_en;

  // row select spans two slot changes, so it is a register on the late tap instead of a slot decode
  always_ff @(negedge clk_d2 or negedge run_n)
    if (!run_n) sel_q <= 1'b1;
    else sel_q <= (slot == INTEGRATE && last_integrate) || (slot == READ);

  assign sel = sel_q;

  // amplifier phases
  // Outside the read slot the amplifier is held in phi1, because an idle column line would rail
  // its output and kick the filtered bias gates. The idle flags change on the same taps as the
  // phases they extend, and only while those phases already agree, so neither phase can glitch.
  always_ff @(posedge clk_d1 or negedge run_n)
    if (!run_n) idle_d1 <= 1'b1;
    else idle_d1 <= (slot != READ);

  always_ff @(posedge clk_d2 or negedge run_n)
    if (!run_n) idle_d2 <= 1'b1;
    else idle_d2 <= (slot != READ);

  assign phi1 = (clk & clk_d2) | idle_d2;
  assign phi2 = ~clk_d1 & ~idle_d1;

  // feedback groups
  assign g2_sel = (gain == 2'd1) || (gain == 2'd2);
  assign g3_sel = (gain == 2'd2);
  assign g2_out = phi2 & g2_sel;
  assign g2_ref = phi1 | ~g2_sel;
  assign g3_out = phi2 & g3_sel;
  assign g3_ref = phi1 | ~g3_sel;

  // Two hold banks take the frames in turn: bank names the one that takes and reads the current frame,
  // and the other one holds the frame before it. bank turns as the reset slot starts, while the
  // current-frame window is shut; the previous-frame window takes its copy at the fall of clk, while
  // that window is shut, so neither window can glitch. Both clear only at their own edges, and the
  // column lines stay off the mux from rst_n falling to the first rising edge after the release, so a
  // reset cannot swap the lines inside a window.
  always_ff @(posedge clk)
    if (!run_n) bank <= 1'b0;
    else if (slot == DECIDE) bank <= ~bank;

  always_ff @(negedge clk) bank_pre <= bank;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) lines_on <= 1'b0;
    else lines_on <= 1'b1;

  // mux, break before make on both taps
  assign cur_window = clk_d1 & clk_d2;
  assign pre_window = ~clk_d1 & ~clk_d2;
  assign en_a = ((cur_window & ~bank) | (pre_window & bank_pre)) & lines_on & ~test;
  assign en_b = ((cur_window & bank) | (pre_window & ~bank_pre)) & lines_on & ~test;
  assign en_tcur = cur_window & test;
  assign en_tpre = pre_window & test;

  // The current bank's store closes with row select, in the second half of the last integrate slot,
  // and opens 40 ns into the read slot; compensation opens 40 ns later. The frame is then held a
  // whole phase before phi1 samples it, and the same capacitor keeps it for the next read.
  always_ff @(negedge clk_d2 or negedge run_n)
    if (!run_n) track <= 1'b0;
    else track <= (slot == INTEGRATE) && last_integrate;

  // pixel switches; the idle flags fall 40 and 80 ns into the read slot, and each decode changes one
  // input at a time, so none can glitch
  assign store = track & idle_d1;
  assign store_a = store & ~bank;
  assign store_b = store & bank;
  assign comp = track & idle_d2;

  // Once a frame is taken the photodiode is held in reset until its next exposure starts, so a bright
  // pixel never drains to ground under steady light. The hold closes at the early tap's fall in the
  // read slot, 920 ns after compensation opens, and ends at the same tap's fall in the reset slot.
  always_ff @(negedge clk_d1 or negedge run_n)
    if (!run_n) pd_hold <= 1'b0;
    else pd_hold <= (slot == READ) || (slot == DECIDE);

  // The reset opens at the early tap's fall, 40 ns after idle has settled on clk's fall, so a held
  // reset never drops for a gate delay. Within rst_n it closes once a period, from the second tap.
  assign reset = pd_hold | ((slot == RESET) & ((clk_d1 & clk_d2 & (run_n | armed)) | idle));

  // events, gated ahead of the registers and held for one clock
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      evt_high <= 1'b0;
      evt_low  <= 1'b0;
    end else begin
      evt_high <= strobe_en & cmp_high & ~cmp_low;
      evt_low  <= strobe_en & cmp_low & ~cmp_high;
    end

endmodule
