// Behavioural analog around the logic

`timescale 1ns / 1fs

module pll_analog (
    input  logic       ref_clk,
    input  logic       bias_en,
    input  logic       bypass,
    input  logic       amp_en,
    input  logic [3:0] tail,
    input  logic [2:0] band,
    input  logic [2:0] trim,
    input  logic       force_mid,
    input  logic       pump_en,
    input  logic       out_en,
    output logic       fb      = 1'b0,
    output logic       pe_wide = 1'b0,
    output logic       amp_ok  = 1'b0,
    output logic       gated
);

  localparam int NOMINAL = 0;
  localparam int CEILING = 1;
  localparam int FLOOR   = 2;

  localparam real VMID       = 0.9;
  localparam real VTUNE_LOW  = 0.35;
  localparam real VTUNE_HIGH = 1.45;
  localparam real KVCO_MID   = 0.122;   // GHz/V at 3.2 GHz
  localparam real BAND_STEP  = 1.011;
  localparam real R1         = 12.0e3;
  localparam real C1         = 40.0e-12;
  localparam real ICP_UNIT   = 25.0e-6;
  localparam real FORCE_TAU  = 100.0;   // ns
  localparam real START_NS   = 500.0;
  localparam real TRIP_NS    = 100.0;
  localparam real WIDE_PS    = 150.0;
  localparam real GATE_NS    = 3.0;

  // Settling of vbp and the tank after a code step: the schematic's 0.2 mV
  // and 0.2 % take under 70 ns with the bias filter bypassed, and about five
  // of the filter's 1.6 us time constants with it in.
  localparam real SETTLE_BYPASSED_NS = 70.0;
  localparam real SETTLE_FILTERED_NS = 8000.0;

  function automatic int plan_from_args();
    int value;
    if (!$value$plusargs("plan=%d", value)) value = NOMINAL;
    return value;
  endfunction

  // Band tables from the specification's bounds: the nominal plan puts
  // band 4 at 3.2 GHz, the ceiling plan ends the top band at 3.47 GHz at
  // the low end of the window, the floor plan starts the bottom band at
  // 3.15 GHz at its high end.
  function automatic real band_from_plan(input int which, input int code);
    real top;
    real bottom;
    case (which)
      CEILING: begin
        top = 3.4;
        repeat (20) top = 3.47 - KVCO_MID * (top / 3.2) ** 3 * (VMID - VTUNE_LOW);
        return top / BAND_STEP ** (7 - code);
      end
      FLOOR: begin
        bottom = 3.2;
        repeat (20) bottom = 3.15 + KVCO_MID * (bottom / 3.2) ** 3 * (VTUNE_HIGH - VMID);
        return bottom * BAND_STEP ** code;
      end
      default: return 3.2 * BAND_STEP ** (code - 4);
    endcase
  endfunction

  // Every state takes its value here, ahead of any process, since an
  // initial block would race with the testbench's own writes at time 0.
  int     plan          = plan_from_args();
  real    band_ghz[8]   = '{band_from_plan(plan, 0), band_from_plan(plan, 1), band_from_plan(plan, 2),
                            band_from_plan(plan, 3), band_from_plan(plan, 4), band_from_plan(plan, 5),
                            band_from_plan(plan, 6), band_from_plan(plan, 7)};
  real    vc1           = VMID;
  real    vc1_time      = 0.0;
  real    leak          = 0.0;
  real    kick_ns       = 0.0;
  real    fb_delay      = 0.0;
  real    up_start      = 0.0;
  real    dn_start      = 0.0;
  real    last_error_ps = 0.0;
  real    bias_time     = 0.0;
  real    above_ns      = 0.0;
  real    settle_until  = 0.0;
  logic   up            = 1'b0;
  logic   dn            = 1'b0;
  logic   wide_seen     = 1'b0;
  logic   running       = 1'b0;
  logic   fb_pfd        = 1'b0;
  int     border_base   = 9;
  int     border_shift  = 1;
  int     band_end      = 0;

  // band gain rises as the cube of frequency
  function automatic real kvco(input int code);
    return KVCO_MID * (band_ghz[code] / 3.2) ** 3;
  endfunction

  // band_end pins the VCO at one end of its band (1 low, -1 high)
  function automatic real vtune_now();
    if (band_end > 0) return VTUNE_HIGH;
    if (band_end < 0) return VTUNE_LOW;
    return vc1 < VTUNE_LOW ? VTUNE_LOW : (vc1 > VTUNE_HIGH ? VTUNE_HIGH : vc1);
  endfunction

  function automatic real vco_ghz();
    return band_ghz[band] - kvco(band) * (vtune_now() - VMID);
  endfunction

  // filter between pump events: force pulls C1 to vmid, leakage charges it
  function automatic void settle_filter();
    real span;
    span = $realtime - vc1_time;
    if (force_mid) vc1 = VMID + (vc1 - VMID) * $exp(-span / FORCE_TAU);
    else vc1 = vc1 + leak * span * 1.0e-9 / C1;
    if (vc1 < 0.05) vc1 = 0.05;
    if (vc1 > 1.75) vc1 = 1.75;
    vc1_time = $realtime;
  endfunction

  // Pump pulse: the integral part moves C1, the proportional part R1 * Icp
  // advances or retards the VCO phase for the width of the pulse.
  function automatic void pump_pulse(input real width_ns, input bit sink);
    real icp;
    real sign;
    settle_filter();
    last_error_ps = (sink ? width_ns : -width_ns) * 1.0e3;
    if (width_ns * 1.0e3 > WIDE_PS) wide_seen = 1'b1;
    if (!pump_en || force_mid) return;
    icp  = ICP_UNIT * (4 + trim);
    sign = sink ? 1.0 : -1.0;
    vc1  = vc1 - sign * icp * width_ns * 1.0e-9 / C1;
    kick_ns = kick_ns + sign * kvco(band) * 1.0e9 * icp * R1 * width_ns / (vco_ghz() * 1.0e9);
  endfunction

  // bias and start-up
  always @(bias_en) begin
    bias_time = $realtime;
    if (!bias_en) running = 1'b0;
  end

  // A code step kicks vbp through the switched units' gate-drain capacitance
  // and the tail runs above its code until vbp settles.
  function automatic real settle_time();
    return bypass ? SETTLE_BYPASSED_NS : SETTLE_FILTERED_NS;
  endfunction

  always @(tail) settle_until = $realtime + settle_time();
  always @(posedge bias_en) settle_until = $realtime + START_NS + settle_time();

  always @(bias_en) begin
    if (bias_en) begin
      #(START_NS);
      if (bias_en) running = 1'b1;
    end
  end

  // divided VCO clock, phase kicks applied to the next half period
  always begin
    real half;
    if (!running) begin
      fb_pfd = 1'b0;
      @(posedge running);
    end
    settle_filter();
    half    = 16.0 / vco_ghz() - kick_ns;
    kick_ns = 0.0;
    if (half < 0.1) half = 0.1;
    #(half);
    if (running) fb_pfd = !fb_pfd;
  end

  // the logic sees fb through its own delay
  always @(fb_pfd) fb <= #(fb_delay) fb_pfd;

  // tri-state PFD with no dead zone
  always @(posedge ref_clk) begin
    if (dn) begin
      dn = 1'b0;
      pump_pulse($realtime - dn_start, 1'b0);
    end else if (!up) begin
      up       = 1'b1;
      up_start = $realtime;
    end
  end

  always @(posedge fb_pfd) begin
    if (up) begin
      up = 1'b0;
      pump_pulse($realtime - up_start, 1'b1);
    end else if (!dn) begin
      dn       = 1'b1;
      dn_start = $realtime;
    end
  end

  // wide-error flag, retimed 1 ns after the reference edge
  always @(posedge ref_clk) begin
    #1.0;
    pe_wide   <= wide_seen || (up && ($realtime - up_start) * 1.0e3 > WIDE_PS) ||
                 (dn && ($realtime - dn_start) * 1.0e3 > WIDE_PS);
    wide_seen = 1'b0;
  end

  // peak detector and comparator, border shifted in the upper bands
  always begin
    #5.0;
    if (!amp_en) begin
      amp_ok   = 1'b0;
      above_ns = 0.0;
    end else if (running && tail + ($realtime < settle_until ? 1 : 0) >= border_base + (band >= 4 ? border_shift : 0)) begin
      above_ns = above_ns + 5.0;
      if (above_ns >= TRIP_NS) amp_ok = 1'b1;
    end else begin
      above_ns = 0.0;
    end
  end

  // gate chain: gated while disabled or while the bias is off
  assign #(GATE_NS) gated = !(out_en && running);

endmodule
