// Lock and loss-of-lock detector

`timescale 1ns / 1ps

module pll_lockdet #(
    parameter int WINDOW   = 16,
    parameter int CLEAN    = 128,
    parameter int PE_HOLD  = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       locked,
    input  logic       pe_wide,
    input  logic [9:0] count,
    output logic       lock_found,
    output logic       lol_event
);

  logic                          pe_q;
  logic [$clog2(WINDOW)-1:0]     period;
  logic [9:0]                    window_start;
  logic [9:0]                    window;
  logic                          window_end;
  logic                          window_bad;
  logic [$clog2(CLEAN+1)-1:0]    clean;
  logic [$clog2(PE_HOLD+1)-1:0]  wide_score;
  logic                          wide_held;

  // Window counts may differ by one, since fb edges near the reference edge
  // land on either side of the Gray sample.
  assign window     = count - window_start;
  assign window_end = period == WINDOW - 1;
  assign window_bad = window_end && (window > WINDOW + 1 || window < WINDOW - 1);

  // A linear model of the loop (R1 12 kohm, C1 40 pF, C2 0.8 pF, an estimate)
  // at its lowest bandwidth of 2.2 MHz holds the error of a 0.3 % reference
  // step above 59 ps, the smallest flag fitted at the fast corner, for 0.80 us,
  // and of a 1.5 % step for 1.38 us. PE_HOLD of 256 periods (2.56 us) rides
  // through both with margin, and LOL still rises 2.59 us after the VCO is
  // pinned at a band end (logic bench cases band_end_low and band_end_high,
  // RTL).
  assign wide_held  = pe_q && wide_score >= PE_HOLD - 1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pe_q <= 1'b1;
    else pe_q <= pe_wide;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      period       <= '0;
      window_start <= '0;
      clean        <= '0;
      wide_score   <= '0;
    end else if (!enable) begin
      period       <= '0;
      window_start <= count;
      clean        <= '0;
      wide_score   <= '0;
    end else begin
      period <= window_end ? '0 : period + 1'b1;
      if (window_end) window_start <= count;

      // clean periods towards lock
      if (pe_q || window_bad) clean <= '0;
      else if (clean != CLEAN) clean <= clean + 1'b1;

      // Score flagged periods up and clean ones down, in lock only. A slip
      // at a band end leaves only a few clean periods in each cycle of the
      // error, so the score still climbs where a run of flags would restart.
      if (!locked) wide_score <= '0;
      else if (pe_q && wide_score != PE_HOLD) wide_score <= wide_score + 1'b1;
      else if (!pe_q && wide_score != 0) wide_score <= wide_score - 1'b1;
    end

  assign lock_found = clean == CLEAN;
  assign lol_event  = locked && (wide_held || window_bad);

endmodule
