module regs;
  localparam logic [23:0] ICP_DEFAULT = {3'd3, 3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd5, 3'd6};
endmodule
