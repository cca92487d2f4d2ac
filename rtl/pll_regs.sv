// Register block

`timescale 1ns / 1ps

module pll_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       lock,
    input  logic       lol,
    input  logic       lor,
    input  logic [2:0] state,
    input  logic [1:0] error,
    input  logic [3:0] tail,
    input  logic [2:0] band,
    input  logic       pending_ack,
    output logic       start,
    output logic       override,
    output logic       tail_pending,
    output logic       band_pending,
    output logic [3:0] tail_next,
    output logic [2:0] band_next,
    output logic       lol_clear,
    output logic [2:0] icp,
    output logic [7:0] rdata
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] TAIL   = 3'd2;
  localparam logic [2:0] BAND   = 3'd3;
  localparam logic [2:0] ICP    = 3'd4;

  // Pump trim by band, bands 7 down to 0. Icp runs as 25 uA x (4 + trim) at
  // tt. Each code comes from tuning::pump_trim with Kvco at the band's lock
  // point at tt, and a band with no lock point there takes its nearest
  // neighbour's (see the loop gain section of the design guide).
  localparam logic [23:0] ICP_DEFAULT = {3'd4, 3'd4, 3'd4, 3'd4, 3'd5, 3'd5, 3'd5, 3'd5};

  logic [23:0] icp_table;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= 1'b1;
      override     <= 1'b0;
      tail_pending <= 1'b0;
      band_pending <= 1'b0;
      tail_next    <= '0;
      band_next    <= '0;
      lol_clear    <= 1'b0;
      icp_table    <= ICP_DEFAULT;
    end else begin
      lol_clear <= we && addr == STATUS && wdata[6];

      // applied codes leave the queue
      if (pending_ack) begin
        tail_pending <= 1'b0;
        band_pending <= 1'b0;
      end

      if (we) begin
        case (addr)
          CTRL: begin
            start    <= wdata[0];
            override <= wdata[1];
            if (!wdata[1]) begin
              tail_pending <= 1'b0;
              band_pending <= 1'b0;
            end
          end
          TAIL:
          if (override) begin
            tail_next    <= wdata[3:0];
            tail_pending <= 1'b1;
          end
          BAND:
          if (override) begin
            band_next    <= wdata[2:0];
            band_pending <= 1'b1;
          end
          ICP: icp_table[3*band+:3] <= wdata[2:0];
          default: ;
        endcase
      end
    end

  assign icp = icp_table[3*band+:3];

  // read mux
  always_comb
    case (addr)
      CTRL:    rdata = {6'b0, override, start};
      STATUS:  rdata = {lock, lol, lor, state, error};
      TAIL:    rdata = {4'b0, tail};
      BAND:    rdata = {5'b0, band};
      ICP:     rdata = {5'b0, icp};
      default: rdata = 8'b0;
    endcase

endmodule
