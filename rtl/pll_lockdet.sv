// Lock and loss-of-lock detector

`timescale 1ns / 1ps

module pll_lockdet #(
    parameter int WINDOW   = 16,
    parameter int CLEAN    = 128,
    parameter int PE_LIMIT = 4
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
  logic [$clog2(PE_LIMIT+1)-1:0] pe_run;

  // Window counts may differ by one, since fb edges near the reference edge
  // land on either side of the Gray sample.
  assign window     = count - window_start;
  assign window_end = period == WINDOW - 1;
  assign window_bad = window_end && (window > WINDOW + 1 || window < WINDOW - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pe_q <= 1'b1;
    else pe_q <= pe_wide;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      period       <= '0;
      window_start <= '0;
      clean        <= '0;
      pe_run       <= '0;
    end else if (!enable) begin
      period       <= '0;
      window_start <= count;
      clean        <= '0;
      pe_run       <= '0;
    end else begin
      period <= window_end ? '0 : period + 1'b1;
      if (window_end) window_start <= count;

      // clean periods towards lock
      if (pe_q || window_bad) clean <= '0;
      else if (clean != CLEAN) clean <= clean + 1'b1;

      // run of flagged periods
      if (!pe_q) pe_run <= '0;
      else if (pe_run != PE_LIMIT) pe_run <= pe_run + 1'b1;
    end

  assign lock_found = clean == CLEAN;
  assign lol_event  = locked && ((pe_q && pe_run == PE_LIMIT - 1) || window_bad);

endmodule
