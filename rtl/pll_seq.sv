// Start-up sequencer

`timescale 1ns / 1ps

module pll_seq #(
    parameter int BIAS_WAIT     = 100,
    parameter int CLEAR_WAIT    = 4,
    parameter int TAIL_SETTLE   = 20,
    parameter int READ_WAIT     = 5,
    parameter int SETTLE_WAIT   = 16,
    parameter int FORCE_WAIT    = 64,
    parameter int OPEN_WAIT     = 16,
    parameter int COUNT_PERIODS = 256,
    parameter int MISS_MAX      = 6,
    parameter int HOLD_MIN      = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       override,
    input  logic       gated_s,
    input  logic       amp_ok_s,
    input  logic       lor_s,
    input  logic       lor,
    input  logic [9:0] count,
    input  logic       lock_found,
    input  logic       lol_event,
    input  logic       lol_clear,
    input  logic       tail_pending,
    input  logic       band_pending,
    input  logic [3:0] tail_next,
    input  logic [2:0] band_next,
    output logic       pending_ack,
    output logic       bias_en,
    output logic       bypass,
    output logic       amp_en,
    output logic [3:0] tail,
    output logic [2:0] band,
    output logic       force_mid,
    output logic       pump_q,
    output logic       out_q,
    output logic       lock_q,
    output logic       lol_q,
    output logic [2:0] state,
    output logic [1:0] error,
    output logic       detect_en,
    output logic       locked
);

  localparam logic [2:0] OFF     = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] TRIM    = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] RETRIM  = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] LOCKED  = 3'd6;
  localparam logic [2:0] HOLD    = 3'd7;

  localparam logic [1:0] NO_ERROR   = 2'd0;
  localparam logic [1:0] TAIL_RANGE = 2'd1;
  localparam logic [1:0] BAND_RANGE = 2'd2;

  // A code step is read TAIL_SETTLE periods after it, through the
  // synchroniser, and the loop closes once the filter has been open OPEN_WAIT.
  localparam int STEP_WAIT    = TAIL_SETTLE + READ_WAIT;
  localparam int ACQUIRE_WAIT = FORCE_WAIT > TAIL_SETTLE + OPEN_WAIT ? FORCE_WAIT : TAIL_SETTLE + OPEN_WAIT;

  localparam logic [9:0] TARGET    = 10'(COUNT_PERIODS);
  localparam logic [9:0] NEAR_LOW  = 10'(COUNT_PERIODS - MISS_MAX);
  localparam logic [9:0] NEAR_HIGH = 10'(COUNT_PERIODS + MISS_MAX);

  logic        step;
  logic [8:0]  timer;
  logic        trimmed;
  logic        halted;
  logic        resume_off;
  logic        override_last;
  logic        first_code;
  logic [3:0]  border;
  logic [3:0]  tail_top;
  logic [1:0]  bit_index;
  logic        final_count;
  logic [9:0]  count_start;
  logic [2:0]  best_band;
  logic [9:0]  best_miss;

  logic [9:0]  window;
  logic [9:0]  miss;
  logic        slow;
  logic        better;
  logic [2:0]  pick_band;
  logic [9:0]  pick_miss;
  logic        pick_far;
  logic [2:0]  kept;
  logic        active;
  logic        leave;
  logic        hold_exit;

  // band search arithmetic
  assign window    = count - count_start;
  assign slow      = window < TARGET;
  assign miss      = slow ? TARGET - window : window - TARGET;
  assign better    = miss < best_miss;
  assign pick_band = better ? band : best_band;
  assign pick_miss = better ? miss : best_miss;
  // Judge the miss from the window itself, beside the subtractions rather
  // than after them, which keeps the band search within 100 MHz at the slow
  // corner. It equals pick_miss > MISS_MAX.
  assign pick_far  = better ? window < NEAR_LOW || window > NEAR_HIGH : best_miss > MISS_MAX;
  assign kept      = slow ? band : band & ~(3'b001 << bit_index);

  // events that close the gates and leave the step
  assign active = state != OFF && state != HOLD;
  // A returning reference shows LOR on the pin before lor_s, and its first
  // windows and phase errors are not a loss of lock.
  assign leave = active && (!start || lor_s || (state == LOCKED && lol_event && !lor) ||
                 (state != BIAS && (override != override_last ||
                                    (override && (tail_pending || band_pending)))));

  // Acknowledge written codes on the edge that applies them, so a write
  // that lands on that same edge stays queued.
  assign hold_exit   = state == HOLD && timer >= HOLD_MIN && gated_s && !lor_s;
  assign pending_ack = hold_exit && start && !resume_off && !halted && override;

  assign detect_en = (state == ACQUIRE && step) || state == LOCKED;
  assign locked    = state == LOCKED;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= OFF;
      step          <= 1'b0;
      timer         <= '0;
      bias_en       <= 1'b0;
      bypass        <= 1'b1;
      amp_en        <= 1'b0;
      tail          <= '0;
      band          <= 3'd4;
      force_mid     <= 1'b1;
      pump_q        <= 1'b0;
      out_q         <= 1'b0;
      lock_q        <= 1'b0;
      lol_q         <= 1'b0;
      error         <= NO_ERROR;
      trimmed       <= 1'b0;
      halted        <= 1'b0;
      resume_off    <= 1'b0;
      override_last <= 1'b0;
      first_code    <= 1'b0;
      border        <= '0;
      tail_top      <= '0;
      bit_index     <= '0;
      final_count   <= 1'b0;
      count_start   <= '0;
      best_band     <= '0;
      best_miss     <= '1;
    end else begin
      timer         <= timer + 1'b1;
      override_last <= override;
      if (lol_clear) lol_q <= 1'b0;

      if (leave) begin
        // gate first, hold every code until gated returns
        out_q      <= 1'b0;
        pump_q     <= 1'b0;
        bypass     <= 1'b1;
        lock_q     <= 1'b0;
        amp_en     <= 1'b0;
        resume_off <= !start;
        if (state == LOCKED && lol_event && start && !lor_s && !lor) lol_q <= 1'b1;
        state <= HOLD;
        timer <= '0;
      end else begin
        case (state)
          OFF:
          if (start && !lor_s) begin
            bias_en <= 1'b1;
            error   <= NO_ERROR;
            halted  <= 1'b0;
            state   <= BIAS;
            timer   <= '0;
          end

          BIAS:
          if (timer == BIAS_WAIT - 1) begin
            timer <= '0;
            if (override) begin
              state <= HOLD;
            end else begin
              // clear the detector at the lowest code
              state      <= TRIM;
              step       <= 1'b0;
              tail       <= '0;
              amp_en     <= 1'b0;
              first_code <= 1'b1;
            end
          end

          TRIM, RETRIM:
          if (!step) begin
            if (timer == CLEAR_WAIT - 1) begin
              amp_en <= 1'b1;
              step   <= 1'b1;
              timer  <= '0;
            end
          end else if (timer == STEP_WAIT - 1) begin
            timer      <= '0;
            first_code <= 1'b0;
            if (amp_ok_s && first_code) begin
              // detector high before any step: stale, or border out of reach
              error  <= TAIL_RANGE;
              halted <= 1'b1;
              amp_en <= 1'b0;
              state  <= HOLD;
            end else if (amp_ok_s && state == TRIM) begin
              // border found, search the band from its middle
              trimmed     <= 1'b1;
              border      <= tail;
              amp_en      <= 1'b0;
              state       <= SEARCH;
              step        <= 1'b0;
              band        <= 3'd4;
              bit_index   <= 2'd2;
              final_count <= 1'b0;
              best_miss   <= '1;
            end else if (amp_ok_s) begin
              amp_en <= 1'b0;
              state  <= ACQUIRE;
              step   <= 1'b0;
            end else if (tail == (state == TRIM ? 4'd15 : tail_top)) begin
              error  <= TAIL_RANGE;
              halted <= 1'b1;
              amp_en <= 1'b0;
              state  <= HOLD;
            end else begin
              tail <= tail + 1'b1;
            end
          end

          // Give force five time constants of vmid's path before the first
          // count, and the VCO a short settle after each band change.
          SEARCH:
          if (!step) begin
            if (timer == (bit_index == 2'd2 && !final_count ? FORCE_WAIT : SETTLE_WAIT) - 1) begin
              count_start <= count;
              step        <= 1'b1;
              timer       <= '0;
            end
          end else if (timer == COUNT_PERIODS - 1) begin
            timer     <= '0;
            step      <= 1'b0;
            best_band <= pick_band;
            best_miss <= pick_miss;
            if (!final_count && bit_index != 0) begin
              band      <= kept | (3'b001 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
            end else if (!final_count && kept == 0) begin
              // band 0 is never a trial of the binary search
              band        <= '0;
              final_count <= 1'b1;
            end else if (pick_far) begin
              error  <= BAND_RANGE;
              halted <= 1'b1;
              state  <= HOLD;
            end else begin
              // retrim two codes either side of the border
              band       <= pick_band;
              state      <= RETRIM;
              tail       <= border < 2 ? '0 : border - 2'd2;
              tail_top   <= border > 13 ? 4'd15 : border + 2'd2;
              first_code <= 1'b1;
            end
          end

          // Keep the bias filter bypassed while a code written in HOLD
          // settles, then open it and let its charge step pass before the
          // loop closes.
          ACQUIRE:
          if (!step) begin
            if (timer == TAIL_SETTLE - 1) bypass <= 1'b0;
            if (timer == ACQUIRE_WAIT - 1) begin
              // close the loop
              force_mid <= 1'b0;
              pump_q    <= 1'b1;
              step      <= 1'b1;
            end
          end else if (lock_found) begin
            lock_q <= 1'b1;
            state  <= LOCKED;
          end

          LOCKED: out_q <= 1'b1;

          HOLD:
          if (hold_exit) begin
            timer <= '0;
            step  <= 1'b0;
            if (resume_off || !start) begin
              bias_en    <= 1'b0;
              amp_en     <= 1'b0;
              tail       <= '0;
              band       <= 3'd4;
              force_mid  <= 1'b1;
              trimmed    <= 1'b0;
              resume_off <= 1'b0;
              state      <= OFF;
            end else if (halted) begin
              timer <= timer;
            end else if (override) begin
              // apply the written codes with vtune at vmid
              if (tail_pending) tail <= tail_next;
              if (band_pending) band <= band_next;
              force_mid   <= 1'b1;
              state       <= ACQUIRE;
            end else if (trimmed) begin
              force_mid   <= 1'b1;
              state       <= SEARCH;
              band        <= 3'd4;
              bit_index   <= 2'd2;
              final_count <= 1'b0;
              best_miss   <= '1;
            end else begin
              force_mid  <= 1'b1;
              state      <= TRIM;
              tail       <= '0;
              first_code <= 1'b1;
            end
          end

          default: state <= OFF;
        endcase
      end
    end

endmodule
