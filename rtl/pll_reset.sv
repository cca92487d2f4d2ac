// Reset release for the reference and fb domains

`timescale 1ns / 1ps

module pll_reset (
    input  logic ref_clk,
    input  logic fb,
    input  logic rst_n,
    input  logic gated,
    output logic ref_rst_n,
    output logic fb_rst_n
);

  logic       pending;
  logic       core_arst_n;
  logic [1:0] ref_release;
  logic [1:0] fb_release;

  // Hold the pin's request until the core has been reset. The core reset
  // waits for gated, so tail, band, force and bias stay put while the
  // output gates close; out_en, pump_en and lock drop at once through LOR.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) pending <= 1'b1;
    else if (!ref_rst_n) pending <= 1'b0;

  assign core_arst_n = !(pending && gated);

  // release the core on the reference
  always_ff @(posedge ref_clk or negedge core_arst_n)
    if (!core_arst_n) ref_release <= 2'b00;
    else ref_release <= {ref_release[0], 1'b1};

  assign ref_rst_n = ref_release[1];

  // Release the fb domain on fb itself. With no fb edges the domain simply
  // stays in reset, which leaves every count at zero.
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_release <= 2'b00;
    else fb_release <= {fb_release[0], 1'b1};

  assign fb_rst_n = fb_release[1];

endmodule
