// Self-checking testbench of the logic

`timescale 1ns / 1fs

module pll_logic_tb;

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] TRIM    = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] RETRIM  = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] HOLD    = 3'd7;

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] TAIL   = 3'd2;
  localparam logic [2:0] BAND   = 3'd3;
  localparam logic [2:0] ICP    = 3'd4;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic       fb;
  logic       pe_wide;
  logic       amp_ok;
  logic       gated;
  logic       bias_en;
  logic       vbp_bypass;
  logic       amp_en;
  logic [3:0] tail;
  logic [2:0] band;
  logic [2:0] trim;
  logic       force_mid;
  logic       pump_en;
  logic       out_en;
  logic       lock;
  logic       lol;
  logic       lor;
  logic [7:0] rdata;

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

  pll_analog analog (
      .ref_clk  (ref_clk),
      .bias_en  (bias_en),
      .bypass   (vbp_bypass),
      .amp_en   (amp_en),
      .tail     (tail),
      .band     (band),
      .trim     (trim),
      .force_mid(force_mid),
      .pump_en  (pump_en),
      .out_en   (out_en),
      .fb       (fb),
      .pe_wide  (pe_wide),
      .amp_ok   (amp_ok),
      .gated    (gated)
  );

  string case_name          = "";
  int    failed             = 0;
  int    checks             = 0;
  int    control_violations = 0;
  int    ungate_violations  = 0;
  int    relock_violations  = 0;
  real   ref_half           = 5.0;
  real   last_ref_edge      = 0.0;
  real   lock_time          = 0.0;
  real   lock_error_ps      = 0.0;
  bit    ref_run            = 1'b0;
  bit    ref_stop_high      = 1'b0;
  bit    monitor_on         = 1'b0;

  // excursion seen after an event in lock
  bit    watching           = 1'b0;
  bit    lol_seen           = 1'b0;
  int    wide_periods       = 0;
  real   peak_error_ps      = 0.0;
  real   gated_ns           = 0.0;

  // reference with stops at either level
  always begin
    wait (ref_run);
    ref_clk       = 1'b1;
    last_ref_edge = $realtime;
    #(ref_half);
    if (!ref_run && ref_stop_high) wait (ref_run);
    ref_clk = 1'b0;
    #(ref_half);
  end

  // check helpers
  function automatic void check(input string name, input bit ok);
    checks++;
    if (ok) begin
      $display("  check %s: ok", name);
    end else begin
      failed++;
      $display("  check %s: FAIL at %0.1f ns", name, $realtime);
    end
  endfunction

  // Codes, force and bias may move only while every output is gated.
  logic [3:0] tail_seen;
  logic [2:0] band_seen;
  logic       force_seen;
  logic       bias_seen;

  always @(tail or band or force_mid or bias_en) begin
    if (monitor_on && (tail !== tail_seen || band !== band_seen ||
                       force_mid !== force_seen || bias_en !== bias_seen) &&
        !(gated === 1'b1 && out_en === 1'b0)) begin
      control_violations++;
      $display("  control change while ungated at %0.1f ns", $realtime);
    end
    tail_seen  = tail;
    band_seen  = band;
    force_seen = force_mid;
    bias_seen  = bias_en;
  end

  // outputs only with lock, and lock only from a fresh detection
  logic [2:0] state_before;
  logic       lock_before;

  always @(posedge ref_clk) begin
    #2.0;
    if (monitor_on && out_en === 1'b1 && lock !== 1'b1) begin
      ungate_violations++;
      $display("  out_en without lock at %0.1f ns", $realtime);
    end
    if (monitor_on && lock === 1'b1 && lock_before !== 1'b1 && state_before !== ACQUIRE) begin
      relock_violations++;
      $display("  lock rose from state %0d at %0.1f ns", state_before, $realtime);
    end
    state_before = dut.state;
    lock_before  = lock;
  end

  always @(posedge lock) begin
    lock_time     = $realtime;
    lock_error_ps = analog.last_error_ps;
  end

  // register port, driven between reference edges
  task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    @(negedge ref_clk);
    we   = 1'b0;
    addr = STATUS;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    #1.0;
    data = rdata;
    addr = STATUS;
  endtask

  function automatic logic [2:0] state_now();
    return dut.state;
  endfunction

  task automatic wait_state(input logic [2:0] target, input real limit_us, output bit reached);
    real deadline;
    deadline = $realtime + limit_us * 1.0e3;
    reached  = 1'b0;
    while ($realtime < deadline && !reached) begin
      #1.0;
      if (state_now() == target) reached = 1'b1;
    end
  endtask

  task automatic wait_leave_hold(input real limit_us);
    real deadline;
    deadline = $realtime + limit_us * 1.0e3;
    while ($realtime < deadline && (lor !== 1'b0 || state_now() == HOLD)) #1.0;
  endtask

  task automatic wait_lor_clear(input real limit_us);
    real deadline;
    deadline = $realtime + limit_us * 1.0e3;
    while ($realtime < deadline && lor !== 1'b0) #1.0;
  endtask

  task automatic wait_gated(input real limit_ns);
    real deadline;
    deadline = $realtime + limit_ns;
    while ($realtime < deadline && gated !== 1'b1) #0.1;
  endtask

  task automatic wait_lock(input real limit_us, output bit reached);
    real deadline;
    deadline = $realtime + limit_us * 1.0e3;
    reached  = 1'b0;
    while ($realtime < deadline && !reached) begin
      #1.0;
      if (lock === 1'b1) reached = 1'b1;
    end
  endtask

  always @(posedge ref_clk)
    if (watching && pe_wide === 1'b1) wide_periods++;

  // Track the largest phase error ahead of any LOL, LOL itself and the gated
  // time over a span. Sampling each 1 ns sees every pump pulse, since each
  // error is held for a period.
  task automatic watch(input real span_ns);
    real deadline;
    deadline      = $realtime + span_ns;
    lol_seen      = 1'b0;
    wide_periods  = 0;
    peak_error_ps = 0.0;
    gated_ns      = 0.0;
    watching      = 1'b1;
    while ($realtime < deadline) begin
      #1.0;
      if (lol === 1'b1) lol_seen = 1'b1;
      if (!lol_seen && (analog.last_error_ps > peak_error_ps || -analog.last_error_ps > peak_error_ps))
        peak_error_ps = analog.last_error_ps > 0.0 ? analog.last_error_ps : -analog.last_error_ps;
      if (gated !== 1'b0) gated_ns += 1.0;
    end
    watching = 1'b0;
  endtask

  task automatic power_up(input real ref_mhz);
    ref_half   = 500.0 / ref_mhz;
    rst_n      = 1'b0;
    we         = 1'b0;
    addr       = STATUS;
    wdata      = 8'h00;
    monitor_on = 1'b0;
    #1.0;
    monitor_on = 1'b1;
    ref_run    = 1'b1;
    #200.0;
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // cold start to lock at one reference frequency
  task automatic cold_start(input real ref_mhz);
    bit   reached;
    real  release_time;
    logic [7:0] status;
    power_up(ref_mhz);
    release_time = $realtime;
    wait_lock(30.0, reached);
    check("lock within 30 us", reached);
    if (reached) $display("  lock after %0.2f us, phase error %0.1f ps at lock",
                          (lock_time - release_time) / 1.0e3, lock_error_ps);
    check("phase error under 25 ps at lock", reached && lock_error_ps < 25.0 && lock_error_ps > -25.0);
    #500.0;
    check("outputs ungated after lock", out_en === 1'b1 && gated === 1'b0);
    read_reg(STATUS, status);
    check("status reads lock, no error", status[7] == 1'b1 && status[1:0] == 2'd0 && status[4:2] == LOCKED);
    check("no lol and no lor", lol === 1'b0 && lor === 1'b0);
    #3000.0;
    check("lock holds for 3 us", lock === 1'b1 && out_en === 1'b1);
  endtask

  task automatic lock_first(input real ref_mhz, output bit reached);
    power_up(ref_mhz);
    wait_lock(30.0, reached);
    check("locked before the event", reached);
    #1000.0;
  endtask

  // reference stopped in lock at one level
  task automatic stop_in_lock(input bit high);
    bit  reached;
    real stop_edge;
    real vc1_before;
    real lor_time;
    real gated_time;
    logic [2:0] resumed;
    lock_first(100.0, reached);
    if (!reached) return;
    ref_stop_high = high;
    @(posedge ref_clk);
    #0.5;
    ref_run    = 1'b0;
    stop_edge  = last_ref_edge;
    vc1_before = analog.vc1;
    fork
      begin
        @(posedge lor);
        lor_time = $realtime;
      end
      begin
        #500.0;
        lor_time = 1.0e9;
      end
    join_any
    disable fork;
    wait_gated(stop_edge + 500.0 - $realtime);
    gated_time = $realtime;
    if (lor === 1'b1 && gated === 1'b1)
      $display("  LOR after %0.2f periods, gated after %0.2f periods",
               (lor_time - stop_edge) / (2.0 * ref_half), (gated_time - stop_edge) / (2.0 * ref_half));
    else $display("  no LOR or no gating within 500 ns");
    check("LOR within 8 periods", lor_time - stop_edge <= 16.0 * ref_half);
    check("gated within 8 periods", gated === 1'b1 && gated_time - stop_edge <= 16.0 * ref_half);
    check("lock low", lock === 1'b0);
    check("pump parked", pump_en === 1'b0);
    #2000.0;
    check("vtune held within 5 mV", analog.vc1 - vc1_before < 0.005 && vc1_before - analog.vc1 < 0.005);
    check("LOR still set", lor === 1'b1 && lock === 1'b0 && gated === 1'b1);

    // reference returns
    ref_run = 1'b1;
    wait_lor_clear(3.0);
    check("LOR clears", lor === 1'b0);
    check("lock low after LOR clears", lock === 1'b0);
    wait_leave_hold(1.0);
    resumed = state_now();
    check("restarts at band search", resumed == SEARCH);
    wait_lock(30.0, reached);
    check("locks again", reached);
  endtask

  // fb stepped in lock, which the loop corrects without a slip
  task automatic fb_step(input real step_ns);
    bit reached;
    lock_first(100.0, reached);
    if (!reached) return;
    @(posedge ref_clk);
    #3.0;
    analog.kick_ns = analog.kick_ns + step_ns;
    watch(3000.0);
    $display("  peak phase error %0.1f ps, pe_wide in %0d periods", peak_error_ps, wide_periods);
    check("LOL stays low", !lol_seen && lol === 1'b0);
    check("outputs never gated", gated_ns == 0.0 && out_en === 1'b1);
    check("lock held, no LOR", lock === 1'b1 && lor === 1'b0);
  endtask

  // Reference frequency stepped in lock on a rising edge. A judged step must
  // ride through; the others print whether LOL rose and the gated time.
  task automatic ref_step(input real step_pct, input bit judged);
    bit reached;
    logic [7:0] status;
    lock_first(100.0, reached);
    if (!reached) return;
    @(posedge ref_clk);
    ref_half = 5.0 / (1.0 + step_pct / 100.0);
    watch(judged ? 10000.0 : 25000.0);
    $display("  step %0.1f %%: peak phase error %0.1f ps, pe_wide in %0d periods, LOL %0d, gated %0.3f us",
             step_pct, peak_error_ps, wide_periods, lol_seen, gated_ns / 1.0e3);
    $display("figure peak_ps %0.1f", peak_error_ps);
    $display("figure wide_periods %0d", wide_periods);
    $display("figure lol %0d", lol_seen);
    $display("figure gated_us %0.3f", gated_ns / 1.0e3);
    if (judged) begin
      check("LOL stays low", !lol_seen);
      check("outputs never gated", gated_ns == 0.0);
    end
    check("locked at the end, no LOR", lock === 1'b1 && out_en === 1'b1 && lor === 1'b0);
    read_reg(STATUS, status);
    check("status LOL bit matches the pin", status[6] == lol);
  endtask

  // Loss of lock: the VCO pinned at one end of its band (1 low, -1 high), as
  // when the band runs out. LOL must rise within 4 us and gate within 20 ns.
  task automatic band_end_loss(input int side);
    bit reached;
    real pinned;
    real lol_time;
    real gated_time;
    logic [7:0] status;
    lock_first(100.0, reached);
    if (!reached) return;
    @(posedge ref_clk);
    analog.band_end = side;
    pinned          = $realtime;
    fork
      begin
        @(posedge lol);
        lol_time = $realtime;
      end
      begin
        #10000.0;
        lol_time = 1.0e9;
      end
    join_any
    disable fork;
    wait_gated(100.0);
    gated_time = $realtime;
    if (lol === 1'b1 && gated === 1'b1) begin
      $display("  VCO at the %0s end of its band: LOL after %0.3f us, gated %0.1f ns after LOL",
               side > 0 ? "low" : "high", (lol_time - pinned) / 1.0e3, gated_time - lol_time);
      $display("figure lol_us %0.3f", (lol_time - pinned) / 1.0e3);
      $display("figure gated_ns %0.1f", gated_time - lol_time);
    end else begin
      $display("  no LOL or no gating within 10 us");
    end
    check("LOL within 4 us", lol === 1'b1 && lol_time - pinned <= 4000.0);
    check("gated within 20 ns of LOL", gated === 1'b1 && gated_time - lol_time <= 20.0);
    check("lock low, out_en low, no LOR", lock === 1'b0 && out_en === 1'b0 && lor === 1'b0);
    analog.band_end = 0;
    wait_leave_hold(1.0);
    check("restarts at band search", state_now() == SEARCH);
    wait_lock(30.0, reached);
    check("locks again", reached);
    read_reg(STATUS, status);
    check("LOL sticky after relock", status[6] == 1'b1 && lol === 1'b1);
    write_reg(STATUS, 8'h40);
    #20.0;
    check("LOL cleared by writing one", lol === 1'b0 && lock === 1'b1);
  endtask

  // Reference jumped far out of the band in lock, so that a window count
  // misses. LOL must rise within 1 us, ahead of the wide-error hold.
  task automatic ref_jump(input real step_pct);
    bit reached;
    real jumped;
    real lol_time;
    real gated_time;
    lock_first(100.0, reached);
    if (!reached) return;
    @(posedge ref_clk);
    ref_half = 5.0 / (1.0 + step_pct / 100.0);
    jumped   = $realtime;
    fork
      begin
        @(posedge lol);
        lol_time = $realtime;
      end
      begin
        #5000.0;
        lol_time = 1.0e9;
      end
    join_any
    disable fork;
    wait_gated(100.0);
    gated_time = $realtime;
    if (lol === 1'b1 && gated === 1'b1) begin
      $display("  reference up %0.1f %%: LOL after %0.3f us, gated %0.1f ns after LOL",
               step_pct, (lol_time - jumped) / 1.0e3, gated_time - lol_time);
      $display("figure lol_us %0.3f", (lol_time - jumped) / 1.0e3);
      $display("figure gated_ns %0.1f", gated_time - lol_time);
    end else begin
      $display("  no LOL or no gating within 5 us");
    end
    check("LOL within 1 us", lol === 1'b1 && lol_time - jumped <= 1000.0);
    check("gated within 20 ns of LOL", gated === 1'b1 && gated_time - lol_time <= 20.0);
    check("lock low, out_en low, no LOR", lock === 1'b0 && out_en === 1'b0 && lor === 1'b0);
    @(posedge ref_clk);
    ref_half = 5.0;
    wait_lock(30.0, reached);
    check("locks again at 100 MHz", reached);
  endtask

  // fb seen by the logic swept through a whole period
  task automatic fb_sweep();
    bit reached;
    bit lost;
    lock_first(100.0, reached);
    if (!reached) return;
    lost = 1'b0;
    for (int step = 0; step <= 1000; step++) begin
      analog.fb_delay = step * 0.01;
      @(posedge ref_clk);
      if (lor !== 1'b0 || lol !== 1'b0 || lock !== 1'b1 || out_en !== 1'b1) lost = 1'b1;
    end
    check("no LOR, no LOL, lock held through the sweep", !lost);
  endtask

  // reference lost in the first tail trim
  task automatic loss_in_trim();
    bit reached;
    logic [2:0] resumed;
    power_up(100.0);
    wait_state(TRIM, 5.0, reached);
    check("tail trim reached", reached);
    if (!reached) return;
    while (tail != 4'd3 && state_now() == TRIM) #1.0;
    ref_stop_high = 1'b0;
    @(posedge ref_clk);
    #0.5;
    ref_run = 1'b0;
    #1000.0;
    check("LOR set in trim", lor === 1'b1);
    ref_run = 1'b1;
    wait_lor_clear(3.0);
    wait_leave_hold(1.0);
    resumed = state_now();
    check("restarts at tail trim", resumed == TRIM && tail == 4'd0);
    wait_lock(30.0, reached);
    check("locks after the restart", reached);
  endtask

  // no reference at reset release
  task automatic absent_at_reset();
    bit reached;
    ref_half   = 5.0;
    rst_n      = 1'b0;
    we         = 1'b0;
    addr       = STATUS;
    wdata      = 8'h00;
    monitor_on = 1'b1;
    #200.0;
    rst_n = 1'b1;
    #2000.0;
    check("LOR set with no reference", lor === 1'b1);
    check("sequence waits", bias_en === 1'b0 && out_en === 1'b0 && lock === 1'b0);
    ref_run = 1'b1;
    #100.0;
    check("LOR still set 10 periods after the reference starts", lor === 1'b1);
    #200.0;
    check("LOR cleared", lor === 1'b0);
    wait_lock(30.0, reached);
    check("locks once the reference runs", reached);
  endtask

  // band search that must fail
  task automatic band_range();
    logic [7:0] status;
    bit reached;
    power_up(110.0);
    wait_lock(30.0, reached);
    read_reg(STATUS, status);
    $display("  status %08b, band %0d", status, band);
    check("error BAND_RANGE", status[1:0] == 2'd2);
    check("lock low and outputs gated", !reached && lock === 1'b0 && out_en === 1'b0 && gated === 1'b1);
  endtask

  task automatic tail_range();
    logic [7:0] status;
    bit reached;
    analog.border_base = 99;
    power_up(100.0);
    wait_lock(30.0, reached);
    read_reg(STATUS, status);
    $display("  status %08b, tail %0d", status, tail);
    check("error TAIL_RANGE", status[1:0] == 2'd1);
    check("lock low and outputs gated", !reached && lock === 1'b0 && out_en === 1'b0 && gated === 1'b1);
  endtask

  // Retrim in band 3 after a trim in band 4, with the border moved out of
  // reach on either side
  task automatic retrim_miss(input int shift);
    logic [7:0] status;
    bit reached;
    analog.border_shift = shift;
    power_up(98.5);
    wait_state(RETRIM, 20.0, reached);
    check("retrim reached", reached);
    check("retrim in band 3", band == 3'd3);
    wait_lock(20.0, reached);
    read_reg(STATUS, status);
    $display("  status %08b, tail %0d", status, tail);
    check("error TAIL_RANGE", status[1:0] == 2'd1);
    check("lock low and outputs gated", !reached && lock === 1'b0 && out_en === 1'b0 && gated === 1'b1);
  endtask

  // register port in lock
  task automatic registers();
    bit reached;
    logic [7:0] value;
    logic [2:0] band_locked;
    lock_first(100.0, reached);
    if (!reached) return;
    band_locked = band;
    read_reg(CTRL, value);
    check("CTRL reads start after reset", value == 8'h01);
    read_reg(TAIL, value);
    check("TAIL reads the tail code", value == {4'b0, tail});
    read_reg(BAND, value);
    check("BAND reads the band code", value == {5'b0, band});
    read_reg(ICP, value);
    check("ICP reads the default trim of band 4", band == 3'd4 && value == 8'h04 && trim == 3'd4);
    write_reg(ICP, 8'h06);
    read_reg(ICP, value);
    check("ICP write sets the pump trim", value == 8'h06 && trim == 3'd6);
    write_reg(BAND, 8'h01);
    write_reg(TAIL, 8'h02);
    #500.0;
    check("BAND and TAIL writes without override are ignored",
          band == band_locked && tail != 4'd2 && out_en === 1'b1 && lock === 1'b1);
    read_reg(3'd5, value);
    check("unused address reads zero", value == 8'h00);
  endtask

  // static phase error of either sign
  task automatic wide_error(input real leak_amps);
    bit reached;
    analog.leak = leak_amps;
    power_up(100.0);
    wait_state(ACQUIRE, 30.0, reached);
    check("loop closed", reached);
    wait_lock(20.0, reached);
    $display("  phase error %0.1f ps", analog.last_error_ps);
    check("phase error above the flag", analog.last_error_ps > 150.0 || analog.last_error_ps < -150.0);
    check("pe_wide high", pe_wide === 1'b1);
    check("lock blocked", !reached && lock === 1'b0 && out_en === 1'b0);
  endtask

  // reset pulse at every step
  task automatic reset_each_step();
    bit reached;
    logic [2:0] steps[6];
    steps = '{BIAS, TRIM, SEARCH, RETRIM, ACQUIRE, LOCKED};
    power_up(100.0);
    foreach (steps[i]) begin
      wait_state(steps[i], 30.0, reached);
      check($sformatf("state %0d reached", steps[i]), reached);
      if (!reached) return;
      #300.0;
      @(negedge ref_clk);
      rst_n = 1'b0;
      #40.0;
      check($sformatf("out_en low in reset at state %0d", steps[i]), out_en === 1'b0 && lock === 1'b0);
      #60.0;
      rst_n = 1'b1;
      #100.0;
      check($sformatf("codes at reset values after state %0d", steps[i]),
            bias_en === 1'b0 && tail === 4'd0 && band === 3'd4 && force_mid === 1'b1);
    end
    wait_lock(30.0, reached);
    check("locks after the last reset", reached);
  endtask

  // BAND write with override at every step
  task automatic band_write_each_step();
    bit reached;
    logic [2:0] steps[6];
    logic [2:0] chosen;
    steps = '{BIAS, TRIM, SEARCH, RETRIM, ACQUIRE, LOCKED};
    power_up(100.0);
    wait_lock(30.0, reached);
    chosen = band;
    check("first lock", reached);
    write_reg(CTRL, 8'h01);
    write_reg(CTRL, 8'h00);
    foreach (steps[i]) begin
      if (steps[i] == BIAS) write_reg(CTRL, 8'h01);
      wait_state(steps[i], 30.0, reached);
      check($sformatf("state %0d reached", steps[i]), reached);
      if (!reached) return;
      #100.0;
      write_reg(CTRL, 8'h03);
      write_reg(BAND, {5'b0, chosen});
      wait_lock(30.0, reached);
      check($sformatf("locks in the written band after state %0d", steps[i]), reached && band == chosen);
      write_reg(CTRL, 8'h01);
    end
  endtask

  // Tail trim against the analog's settling, seen at the ports: the logic
  // reads amp_ok at the end of each dwell of a code with the detector on.
  int         open_changes    = 0;
  int         unsettled_trips = 0;
  int         dwells          = 0;
  real        dwell_start     = -1.0;
  real        least_dwell_ns  = 1.0e9;
  real        first_enable_ns = -1.0;
  real        open_time       = -1.0;
  real        open_lead_ns    = -1.0;
  logic [3:0] first_border    = 4'hf;

  always @(tail) begin
    if (vbp_bypass !== 1'b1 && bias_en === 1'b1) open_changes++;
    if (amp_en === 1'b1 && dwell_start >= 0.0) begin
      dwells++;
      if ($realtime - dwell_start < least_dwell_ns) least_dwell_ns = $realtime - dwell_start;
      dwell_start = $realtime;
    end
  end

  always @(posedge amp_en) begin
    dwell_start = $realtime;
    if (first_enable_ns < 0.0) first_enable_ns = $realtime - analog.bias_time;
  end

  always @(negedge amp_en) begin
    if (dwell_start >= 0.0 && $realtime - dwell_start < least_dwell_ns) least_dwell_ns = $realtime - dwell_start;
    if (first_border === 4'hf && amp_ok === 1'b1) first_border = tail;
    dwell_start = -1.0;
  end

  always @(posedge amp_ok)
    if (analog.settle_until > $realtime) unsettled_trips++;

  always @(negedge vbp_bypass) open_time = $realtime;

  always @(posedge pump_en)
    if (open_lead_ns < 0.0 && open_time >= 0.0) open_lead_ns = $realtime - open_time;

  task automatic filter_waits();
    bit reached;
    power_up(100.0);
    wait_lock(30.0, reached);
    check("locks", reached);
    if (!reached) return;
    $display("  detector first on %0.1f ns after bias_en, %0d code dwells, shortest %0.1f ns, filter open %0.1f ns before the pump",
             first_enable_ns, dwells, least_dwell_ns, open_lead_ns);
    $display("figure enable_ns %0.1f", first_enable_ns);
    $display("figure dwell_ns %0.1f", least_dwell_ns);
    $display("figure open_lead_ns %0.1f", open_lead_ns);
    check("detector on after the bias and vbp settled", first_enable_ns >= analog.START_NS + analog.SETTLE_BYPASSED_NS);
    check("every dwell outlasts vbp's settling and the detector", dwells > 0 &&
          least_dwell_ns >= analog.SETTLE_BYPASSED_NS + analog.TRIP_NS);
    check("no trip while vbp settles", unsettled_trips == 0);
    check("first trim at the border of band 4", first_border == 4'(analog.border_base + analog.border_shift));
    check("retrim at the border of the lock band",
          tail == 4'(analog.border_base + (band >= 4 ? analog.border_shift : 0)));
    check("tail moves only with the filter bypassed", open_changes == 0);
    check("filter open at least 16 periods before the pump", open_lead_ns >= 160.0);
    check("filter open in lock", vbp_bypass === 1'b0);
  endtask

  // a case that runs past its time is a failed case
  initial begin
    #200000.0;
    $display("verdict %s fail (time-out at 200 us)", case_name);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "";
    $display("case %s", case_name);
    if (case_name == "cold_98p5") cold_start(98.5);
    else if (case_name == "cold_100") cold_start(100.0);
    else if (case_name == "cold_101p5") cold_start(101.5);
    else if (case_name == "ref_110") band_range();
    else if (case_name == "tail_range") tail_range();
    else if (case_name == "stop_high") stop_in_lock(1'b1);
    else if (case_name == "stop_low") stop_in_lock(1'b0);
    else if (case_name == "loss_in_trim") loss_in_trim();
    else if (case_name == "fb_early") fb_step(2.0);
    else if (case_name == "fb_late") fb_step(-2.0);
    else if (case_name == "fb_sweep") fb_sweep();
    else if (case_name == "absent_at_reset") absent_at_reset();
    else if (case_name == "reset_steps") reset_each_step();
    else if (case_name == "band_write") band_write_each_step();
    else if (case_name == "registers") registers();
    else if (case_name == "retrim_above") retrim_miss(-4);
    else if (case_name == "retrim_below") retrim_miss(4);
    else if (case_name == "wide_lead") wide_error(10.0e-6);
    else if (case_name == "wide_lag") wide_error(-10.0e-6);
    else if (case_name == "ref_up_0p3") ref_step(0.3, 1'b1);
    else if (case_name == "ref_down_0p3") ref_step(-0.3, 1'b1);
    else if (case_name == "ref_up_1p5") ref_step(1.5, 1'b0);
    else if (case_name == "ref_down_1p5") ref_step(-1.5, 1'b0);
    else if (case_name == "band_end_low") band_end_loss(1);
    else if (case_name == "band_end_high") band_end_loss(-1);
    else if (case_name == "ref_jump_20") ref_jump(20.0);
    else if (case_name == "filter_waits") filter_waits();
    else begin
      $display("unknown case '%s'", case_name);
      $fatal(1);
    end
    check("codes moved only while gated", control_violations == 0);
    check("outputs ungated only with lock", ungate_violations == 0);
    check("lock only from a new detection", relock_violations == 0);
    $display("verdict %s %s (%0d of %0d checks failed)", case_name, failed == 0 ? "pass" : "fail",
             failed, checks);
    $finish;
  end

endmodule
