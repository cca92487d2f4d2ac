// Loss-of-reference detector

`timescale 1ns / 1ps

module pll_lor #(
    parameter int QUIET_PERIODS = 4,
    parameter int CLEAR_PERIODS = 16
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic rst_n,
    input  logic fb,
    input  logic fb_rst_n,
    output logic lor_ref,
    output logic lor
);

  logic       lor_rst_n;
  logic       ref_toggle;
  logic       toggle_fall;
  logic       toggle_sync;
  logic       toggle_last;
  logic       ref_seen;
  logic [2:0] quiet;
  logic       lor_fb;
  logic       lor_event;
  logic       ack_fb;
  logic       event_ref;
  logic       lor_fb_ref;
  logic       lor_ack;
  logic [$clog2(CLEAR_PERIODS)-1:0] clear_count;

  // toggle on every reference edge
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else ref_toggle <= !ref_toggle;

  // Sample the toggle on fb's falling edge. In lock the reference edge sits
  // on fb's rising edge, so the first flop samples half a period away from it.
  always_ff @(negedge fb or negedge fb_rst_n)
    if (!fb_rst_n) toggle_fall <= 1'b0;
    else toggle_fall <= ref_toggle;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
    end else begin
      toggle_sync <= toggle_fall;
      toggle_last <= toggle_sync;
    end

  assign ref_seen = toggle_sync ^ toggle_last;

  // count fb periods without a reference edge
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      quiet     <= '0;
      lor_fb    <= 1'b0;
      lor_event <= 1'b0;
    end else begin
      if (ref_seen) quiet <= '0;
      else if (quiet != QUIET_PERIODS) quiet <= quiet + 1'b1;

      // Keep the flag until the reference side has acknowledged the event,
      // so the LOR pin never drops between the two flags.
      if (!lor_fb && !ref_seen && quiet == QUIET_PERIODS - 1) begin
        lor_fb    <= 1'b1;
        lor_event <= !lor_event;
      end else if (lor_fb && ref_seen && ack_fb == lor_event) begin
        lor_fb <= 1'b0;
      end
    end

  pll_sync sync_ack (
      .clk  (fb),
      .rst_n(fb_rst_n),
      .d    (lor_ack),
      .q    (ack_fb)
  );

  // reference side of the handshake
  assign lor_rst_n = rst_n && ref_rst_n;

  pll_sync #(.WIDTH(2)) sync_event (
      .clk  (ref_clk),
      .rst_n(lor_rst_n),
      .d    ({lor_event, lor_fb}),
      .q    ({event_ref, lor_fb_ref})
  );

  // LOR is set by the reset pin at once and cleared after 16 clean periods
  always_ff @(posedge ref_clk or negedge lor_rst_n)
    if (!lor_rst_n) begin
      lor_ack     <= 1'b0;
      lor_ref     <= 1'b1;
      clear_count <= '0;
    end else begin
      lor_ack <= event_ref;
      if (event_ref != lor_ack || lor_fb_ref) begin
        lor_ref     <= 1'b1;
        clear_count <= '0;
      end else if (lor_ref) begin
        if (clear_count == CLEAR_PERIODS - 1) lor_ref <= 1'b0;
        clear_count <= clear_count + 1'b1;
      end
    end

  assign lor = lor_ref || lor_fb;

endmodule
