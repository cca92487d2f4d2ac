// fb edge counter with Gray crossing

`timescale 1ns / 1ps

module pll_fbcount #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             fb_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_ref;

  // Fold the Gray code in doubling shifts, which makes the conversion
  // log2(WIDTH) gates deep. A bit-serial fold is WIDTH - 1 gates deep, and
  // ahead of the band-search arithmetic it misses 100 MHz at the slow corner.
  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value = code;
    for (int shift = 1; shift < WIDTH; shift *= 2) value ^= value >> shift;
    return value;
  endfunction

  // count in binary, publish in Gray
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  pll_sync #(.WIDTH(WIDTH)) sync_gray (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (gray),
      .q    (gray_ref)
  );

  assign count = gray_to_binary(gray_ref);

endmodule
