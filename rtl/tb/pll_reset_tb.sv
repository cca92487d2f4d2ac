// Reset test of every output bit

`timescale 1ns / 1ps

module pll_reset_tb;

  logic        ref_clk;
  logic        ref_run;
  logic        rst_n;
  logic [2:0]  addr;
  logic [7:0]  wdata;
  logic        we;
  logic        fb;
  logic        pe_wide;
  logic        amp_ok;
  logic        gated;
  logic        bias_en;
  logic        vbp_bypass;
  logic        amp_en;
  logic [3:0]  tail;
  logic [2:0]  band;
  logic [2:0]  trim;
  logic        force_mid;
  logic        pump_en;
  logic        out_en;
  logic        lock;
  logic        lol;
  logic        lor;
  logic [7:0]  rdata;
  logic [26:0] outputs;
  int          with_reference;

  pll_logic dut (
      .ref_clk(ref_clk),
      .fb     (fb),
      .rst_n  (rst_n),
      .pe_wide(pe_wide),
      .amp_ok (amp_ok),
      .gated  (gated),
      .addr   (addr),
      .wdata  (wdata),
      .we     (we),
      .bias_en(bias_en),
      .vbp_bypass(vbp_bypass),
      .amp_en (amp_en),
      .tail   (tail),
      .band   (band),
      .trim   (trim),
      .\force (force_mid),
      .pump_en(pump_en),
      .out_en (out_en),
      .lock   (lock),
      .lol    (lol),
      .lor    (lor),
      .rdata  (rdata)
  );

  assign outputs = {bias_en, vbp_bypass, amp_en, tail, band, trim, force_mid, pump_en, out_en, lock, lol, lor, rdata};

  // reference, running only when asked
  initial ref_clk = 1'b0;
  always begin
    wait (ref_run);
    #5.0 ref_clk = 1'b1;
    #5.0 ref_clk = 1'b0;
  end

  // sample every bit from 20 ns into reset until 2 us after release
  task automatic power_up();
    logic [26:0] seen;
    ref_run = with_reference != 0;
    rst_n   = 1'bx;
    #1.0 rst_n = 1'b0;
    #19.0;
    seen = '0;
    repeat (2280) begin
      #1.0;
      if ($realtime > 300.0 && $realtime < 302.0) rst_n = 1'b1;
      for (int i = 0; i < 27; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen[i] = 1'b1;
    end
    $display("reset %s reference: unknown mask %027b", ref_run ? "with" : "without", seen);
    $display("unknown_bits = %0d", $countones(seen));
  endtask

  initial begin
    // inputs as the analog holds them with the bias off
    fb      = 1'b0;
    pe_wide = 1'b0;
    amp_ok  = 1'b0;
    gated   = 1'b1;
    addr    = 3'd1;
    wdata   = 8'h00;
    we      = 1'b0;
    if (!$value$plusargs("reference=%d", with_reference)) with_reference = 1;
    power_up();
    $finish;
  end

endmodule
