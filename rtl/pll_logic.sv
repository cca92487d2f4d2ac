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

  // placeholder drive until the sequencer lands
  assign bias_en = 1'b0;
  assign amp_en  = 1'b0;
  assign tail    = 4'd0;
  assign band    = 3'd4;
  assign trim    = 3'd4;
  assign \force  = 1'b1;
  assign pump_en = 1'b0;
  assign out_en  = 1'b0;
  assign lock    = 1'b0;
  assign lol     = 1'b0;
  assign lor     = 1'b1;
  assign rdata   = 8'd0;

endmodule
