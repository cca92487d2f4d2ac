// PLL sequencer and status logic

`timescale 1ns / 1ps

module pll_logic (
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       pe_wide,
    input  logic       amp_ok,
    input  logic       gated,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic       bias_en,
    output logic       vbp_bypass,
    output logic       amp_en,
    output logic [3:0] tail,
    output logic [2:0] band,
    output logic [2:0] trim,
    output logic       \force ,
    output logic       pump_en,
    output logic       out_en,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic [7:0] rdata
);

  logic       ref_rst_n;
  logic       fb_rst_n;
  logic       gated_s;
  logic       amp_ok_s;
  logic       lor_ref;
  logic       lor_s;
  logic [9:0] count;
  logic       lock_found;
  logic       lol_event;
  logic       detect_en;
  logic       locked;
  logic       start;
  logic       override;
  logic       tail_pending;
  logic       band_pending;
  logic [3:0] tail_next;
  logic [2:0] band_next;
  logic       pending_ack;
  logic       lol_clear;
  logic       force_mid;
  logic       pump_q;
  logic       out_q;
  logic       lock_q;
  logic [2:0] state;
  logic [1:0] error;

  // resets
  pll_reset reset (
      .ref_clk  (ref_clk),
      .fb       (fb),
      .rst_n    (rst_n),
      .gated    (gated),
      .ref_rst_n(ref_rst_n),
      .fb_rst_n (fb_rst_n)
  );

  // analog status into the reference domain
  pll_sync #(.WIDTH(2), .RESET(2'b00)) sync_status (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    ({gated, amp_ok}),
      .q    ({gated_s, amp_ok_s})
  );

  // loss of reference
  pll_lor lor_detect (
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .rst_n    (rst_n),
      .fb       (fb),
      .fb_rst_n (fb_rst_n),
      .lor_ref  (lor_ref),
      .lor      (lor)
  );

  // LOR is set asynchronously by the pin, so retime it for the sequencer
  pll_sync #(.RESET(1'b1)) sync_lor (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (lor_ref),
      .q    (lor_s)
  );

  // fb counts
  pll_fbcount fb_count (
      .fb       (fb),
      .fb_rst_n (fb_rst_n),
      .ref_clk  (ref_clk),
      .ref_rst_n(ref_rst_n),
      .count    (count)
  );

  pll_lockdet lock_detect (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .enable    (detect_en),
      .locked    (locked),
      .pe_wide   (pe_wide),
      .count     (count),
      .lock_found(lock_found),
      .lol_event (lol_event)
  );

  pll_seq sequencer (
      .clk         (ref_clk),
      .rst_n       (ref_rst_n),
      .start       (start),
      .override    (override),
      .gated_s     (gated_s),
      .amp_ok_s    (amp_ok_s),
      .lor_s       (lor_s),
      .lor         (lor),
      .count       (count),
      .lock_found  (lock_found),
      .lol_event   (lol_event),
      .lol_clear   (lol_clear),
      .tail_pending(tail_pending),
      .band_pending(band_pending),
      .tail_next   (tail_next),
      .band_next   (band_next),
      .pending_ack (pending_ack),
      .bias_en     (bias_en),
      .bypass      (vbp_bypass),
      .amp_en      (amp_en),
      .tail        (tail),
      .band        (band),
      .force_mid   (force_mid),
      .pump_q      (pump_q),
      .out_q       (out_q),
      .lock_q      (lock_q),
      .lol_q       (lol),
      .state       (state),
      .error       (error),
      .detect_en   (detect_en),
      .locked      (locked)
  );

  pll_regs registers (
      .clk         (ref_clk),
      .rst_n       (ref_rst_n),
      .addr        (addr),
      .wdata       (wdata),
      .we          (we),
      .lock        (lock),
      .lol         (lol),
      .lor         (lor),
      .state       (state),
      .error       (error),
      .tail        (tail),
      .band        (band),
      .pending_ack (pending_ack),
      .start       (start),
      .override    (override),
      .tail_pending(tail_pending),
      .band_pending(band_pending),
      .tail_next   (tail_next),
      .band_next   (band_next),
      .lol_clear   (lol_clear),
      .icp         (trim),
      .rdata       (rdata)
  );

  // LOR gates the outputs and parks the pump even with the reference stopped
  assign \force  = force_mid;
  assign pump_en = pump_q && !lor;
  assign out_en  = out_q && !lor;
  assign lock    = lock_q && !lor;

endmodule
