// Start-up and mode sequencer

module seq (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic              preset,
    input  logic [15:0]       preset_codes,
    input  logic [5:0]        ratio_setting,
    input  logic [1:0]        window_shift,
    input  logic              bypass,
    input  logic              out_stopped,
    input  logic              hold,
    input  logic [15:0]       ticks,
    input  logic              locked,
    input  logic [9:0]        fine_tracked,
    input  logic [9:0]        fine_held,
    output logic [5:0]        band,
    output logic [9:0]        fine_init,
    output logic              track_load,
    output logic              track_enable,
    output logic [5:0]        track_ratio,
    output logic              gate_request,
    output logic              hold_ack,
    output logic              lock_enable,
    output logic [1:0]        out_sel,
    output logic              quarter_failed,
    output logic              cal_failed,
    output logic signed [10:0] pull,
    output logic [15:0]       fallback_codes,
    output logic [15:0]       search_codes,
    output logic [3:0]        state
);

  typedef enum logic [3:0] {
    IDLE    = 4'd0,
    STOP    = 4'd1,
    BAND    = 4'd2,
    BRACKET = 4'd3,
    FINE    = 4'd4,
    INJECT  = 4'd5,
    LOCK    = 4'd6,
    RUN     = 4'd7,
    RETURN  = 4'd8,
    FAIL    = 4'd9
  } state_t;

  localparam logic [1:0] OUT_STOP = 2'b00;
  localparam logic [1:0] OUT_RING = 2'b01;
  localparam logic [3:0] SETTLE_CYCLES = 4'd8;
  localparam logic [7:0] STOP_TIMEOUT = 8'd255;
  localparam logic [3:0] INJECT_CYCLES = 4'd4;
  localparam logic [1:0] BAND_MOVES = 2'd3;
  localparam logic [5:0] SLOWEST_BAND = 6'd63;

  // Injection starts this many LSB above the searched code, about the pull at the decision
  // instant, so that the ring starts near the middle of its lock range rather than near its
  // slow end. The pull stays recorded against the searched code.
  localparam logic [9:0] START_OFFSET = 10'd13;

  state_t current;
  state_t resume;

  logic [1:0] stopped_chain;
  logic [1:0] hold_chain;
  logic stopped;
  logic hold_seen;

  logic [5:0] target_ratio;
  logic quarter_target;
  logic at_fallback;
  logic returning;
  logic retried;
  logic release_now;
  logic armed;
  logic start_offset;

  logic [3:0] step;
  logic [1:0] band_moves;
  logic [5:0] band_found;
  logic [9:0] fine_found;
  logic [9:0] search_fine;
  logic [5:0] fallback_band;
  logic [9:0] fallback_fine;
  logic [9:0] fallback_search;

  logic measuring;
  logic [3:0] settle;
  logic window_start;
  logic window_busy;
  logic window_done;
  logic final_window;
  logic [12:0] window_length;
  logic [15:0] count;
  logic [15:0] target;
  logic [13:0] timer;
  logic [13:0] lock_timeout;

  logic [5:0] band_trial;
  logic [9:0] fine_trial;
  logic refining;
  logic signed [16:0] count_error;
  logic signed [16:0] limited_error;
  logic signed [20:0] corrected;
  logic [9:0] refined;
  logic signed [10:0] pull_now;
  logic [10:0] offset_sum;
  logic [9:0] offset_code;

  // Synchronise the mux acknowledge and the reference monitor's hold
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stopped_chain <= '0;
      hold_chain    <= '0;
    end else begin
      stopped_chain <= {stopped_chain[0], out_stopped};
      hold_chain    <= {hold_chain[0], hold};
    end
  end

  assign stopped   = stopped_chain[1] || bypass;
  assign hold_seen = hold_chain[1];

  // Scale windows, targets and the lock timeout by the window register
  assign window_length = final_window ? 13'd4096 >> window_shift : 13'd256 >> window_shift;
  assign target = final_window ? {3'd0, track_ratio, 7'd0} >> window_shift
                               : {7'd0, track_ratio, 3'd0} >> window_shift;
  assign lock_timeout = 14'd8191 >> window_shift;

  count_window window (
      .clk   (clk),
      .rst_n (rst_n),
      .start (window_start),
      .length(window_length),
      .ticks (ticks),
      .busy  (window_busy),
      .done  (window_done),
      .count (count)
  );

  assign band_trial = band_found | (6'd1 << step);
  assign fine_trial = fine_found | (10'd1 << step);
  assign pull_now   = $signed({1'b0, fine_tracked}) - $signed({1'b0, search_fine});
  assign offset_sum  = {1'b0, search_fine} + {1'b0, START_OFFSET};
  assign offset_code = offset_sum[10] ? 10'd1023 : offset_sum[9:0];

  // Correct the code by the count error. One count over the long window is
  // 60/N LSB at 0.013 % a step, so a gain of two LSB a count converges at
  // every ratio, and the gain doubles for each halving of the window. The
  // shift is widened first, because window_shift + 1 wraps to 0 at shift 3.
  assign refining      = step < 4'd2;
  assign count_error   = $signed({1'b0, target}) - $signed({1'b0, count});
  assign limited_error = count_error > 17'sd255 ? 17'sd255
                       : count_error < -17'sd255 ? -17'sd255 : count_error;
  assign corrected     = $signed({11'd0, fine_found}) + (21'(limited_error) <<< ({1'b0, window_shift} + 3'd1));
  assign refined       = corrected < 0 ? 10'd0 : corrected > 21'sd1023 ? 10'd1023 : corrected[9:0];

  assign state          = current;
  assign search_codes   = {band, search_fine};
  assign fallback_codes = {fallback_band, fallback_fine};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current         <= IDLE;
      resume          <= IDLE;
      target_ratio    <= 6'd32;
      quarter_target  <= 1'b0;
      at_fallback     <= 1'b0;
      returning       <= 1'b0;
      retried         <= 1'b0;
      release_now     <= 1'b0;
      armed           <= 1'b0;
      start_offset    <= 1'b0;
      step            <= '0;
      band_moves      <= '0;
      band_found      <= '0;
      fine_found      <= '0;
      search_fine     <= 10'd512;
      fallback_band   <= '0;
      fallback_fine   <= '0;
      fallback_search <= '0;
      measuring       <= 1'b0;
      settle          <= '0;
      window_start    <= 1'b0;
      final_window    <= 1'b0;
      timer           <= '0;
      band            <= 6'd32;
      fine_init       <= 10'd512;
      track_load      <= 1'b0;
      track_enable    <= 1'b0;
      track_ratio     <= 6'd32;
      gate_request    <= 1'b0;
      hold_ack        <= 1'b0;
      lock_enable     <= 1'b0;
      out_sel         <= OUT_STOP;
      quarter_failed  <= 1'b0;
      cal_failed      <= 1'b0;
      pull            <= '0;
    end else begin
      track_load   <= 1'b0;
      window_start <= 1'b0;

      if (start) begin
        // Restart from the band search, at the fallback ratio first for a quarter ratio
        target_ratio   <= ratio_setting;
        quarter_target <= ratio_setting[0];
        at_fallback    <= ratio_setting[0];
        track_ratio    <= ratio_setting[0] ? ratio_setting - 6'd1 : ratio_setting;
        returning      <= 1'b0;
        retried        <= 1'b0;
        quarter_failed <= 1'b0;
        cal_failed     <= 1'b0;
        pull           <= '0;
        measuring      <= 1'b0;
        start_offset   <= 1'b0;
        track_enable   <= 1'b0;
        lock_enable    <= 1'b0;
        gate_request   <= 1'b0;
        out_sel        <= OUT_STOP;
        timer          <= '0;
        resume         <= BAND;
        current        <= STOP;

      end else if (preset) begin
        // Take the preset codes and release as soon as injection is on
        target_ratio   <= ratio_setting;
        quarter_target <= ratio_setting[0];
        at_fallback    <= 1'b0;
        track_ratio    <= ratio_setting;
        returning      <= 1'b0;
        retried        <= 1'b0;
        quarter_failed <= 1'b0;
        cal_failed     <= 1'b0;
        pull           <= '0;
        measuring      <= 1'b0;
        start_offset   <= 1'b0;
        band           <= preset_codes[15:10];
        fine_init      <= preset_codes[9:0];
        search_fine    <= preset_codes[9:0];
        track_load     <= 1'b1;
        track_enable   <= 1'b0;
        lock_enable    <= 1'b0;
        gate_request   <= 1'b0;
        release_now    <= 1'b1;
        timer          <= '0;
        current        <= INJECT;

      end else if (hold_seen && current != RETURN && current != IDLE && current != FAIL) begin
        // Hold the stepped-back code and stop the output until the reference is back
        fine_init    <= fine_held;
        track_load   <= 1'b1;
        track_enable <= 1'b0;
        lock_enable  <= 1'b0;
        gate_request <= 1'b0;
        hold_ack     <= 1'b1;
        measuring    <= 1'b0;
        start_offset <= 1'b0;
        out_sel      <= OUT_STOP;
        returning    <= current == RUN;
        current      <= RETURN;

      end else begin
        case (current)
          IDLE, FAIL: begin
            hold_ack <= hold_seen;
          end

          STOP: begin
            out_sel      <= OUT_STOP;
            gate_request <= 1'b0;
            track_enable <= 1'b0;
            lock_enable  <= 1'b0;
            timer        <= timer + 14'd1;
            if (stopped) begin
              timer     <= '0;
              step      <= resume == BAND ? 4'd5 : 4'd9;
              band_found <= '0;
              fine_found <= '0;
              current   <= resume;
            end else if (timer[7:0] == STOP_TIMEOUT) begin
              cal_failed <= 1'b1;
              current    <= FAIL;
            end
          end

          // Find the slowest band still at or above the target at mid-scale fine
          BAND: begin
            if (!measuring) begin
              band         <= band_trial;
              fine_init    <= 10'd512;
              track_load   <= 1'b1;
              final_window <= 1'b0;
              settle       <= SETTLE_CYCLES;
              measuring    <= 1'b1;
            end else if (settle != 0) begin
              settle       <= settle - 4'd1;
              window_start <= settle == 4'd1;
            end else if (window_done && !window_start) begin
              measuring <= 1'b0;
              if (count >= target) band_found <= band_trial;
              if (step == 0) begin
                band       <= count >= target ? band_trial : band_found;
                step       <= 4'd1;
                band_moves <= '0;
                current    <= BRACKET;
              end else begin
                step <= step - 4'd1;
              end
            end
          end

          // Check that both fine ends bracket the target, top end first
          BRACKET: begin
            if (!measuring) begin
              fine_init    <= step[0] ? 10'd1023 : 10'd0;
              track_load   <= 1'b1;
              final_window <= 1'b0;
              settle       <= SETTLE_CYCLES;
              measuring    <= 1'b1;
            end else if (settle != 0) begin
              settle       <= settle - 4'd1;
              window_start <= settle == 4'd1;
            end else if (window_done && !window_start) begin
              measuring <= 1'b0;

              // A count can read one high or low, so each end must clear the
              // target by a whole count to be sure the band contains it.
              if (step[0] ? count > target : count < target) begin
                if (step[0]) begin
                  step <= 4'd0;
                end else begin
                  step       <= 4'd9;
                  fine_found <= '0;
                  current    <= FINE;
                end

              // Near a band edge the mid-code choice can be one band off, so
              // step one band towards the target and check again, at most
              // three times.
              end else if (band_moves == BAND_MOVES || band == (step[0] ? 6'd0 : SLOWEST_BAND)) begin
                cal_failed <= 1'b1;
                current    <= FAIL;
              end else begin
                band       <= step[0] ? band - 6'd1 : band + 6'd1;
                band_moves <= band_moves + 2'd1;
                step       <= 4'd1;
              end
            end
          end

          // Binary search of the fine code down to 4 LSB, then two corrections
          // from long windows
          FINE: begin
            if (!measuring) begin
              fine_init    <= refining ? fine_found : fine_trial;
              track_load   <= 1'b1;
              final_window <= refining;
              settle       <= SETTLE_CYCLES;
              measuring    <= 1'b1;
            end else if (settle != 0) begin
              settle       <= settle - 4'd1;
              window_start <= settle == 4'd1;
            end else if (window_done && !window_start) begin
              measuring <= 1'b0;
              if (!refining) begin
                if (step == 4'd2) fine_found <= {count <= target ? fine_trial[9:2] : fine_found[9:2], 2'b10};
                else if (count <= target) fine_found <= fine_trial;
              end else begin
                fine_found <= refined;
              end
              if (step == 0) begin
                search_fine  <= refined;
                fine_init    <= refined;
                track_load   <= 1'b1;
                start_offset <= 1'b1;
                release_now  <= 1'b0;
                timer       <= '0;
                current     <= INJECT;
              end else begin
                step <= step - 4'd1;
              end
            end
          end

          // Let the code settle, then inject and track
          INJECT: begin
            timer  <= timer + 14'd1;
            if (start_offset) begin
              fine_init    <= offset_code;
              track_load   <= 1'b1;
              start_offset <= 1'b0;
            end
            if (timer[3:0] == INJECT_CYCLES) begin
              gate_request <= 1'b1;
              track_enable <= 1'b1;
              lock_enable  <= 1'b1;
              timer        <= '0;
              if (release_now) begin
                armed   <= 1'b0;
                out_sel <= OUT_RING;
                current <= RUN;
              end else begin
                current <= LOCK;
              end
            end
          end

          LOCK: begin
            timer <= timer + 14'd1;
            if (locked && at_fallback && quarter_target && !quarter_failed) begin
              // Keep the fallback codes and go on to the quarter ratio. Injection and tracking
              // stop on the edge that changes the ratio, because the tracker still holds a
              // prediction made at the fallback ratio and would send the next pulse to pair B
              // alone.
              fallback_band   <= band;
              fallback_fine   <= fine_tracked;
              fallback_search <= search_fine;
              at_fallback     <= 1'b0;
              track_ratio     <= target_ratio;
              gate_request    <= 1'b0;
              track_enable    <= 1'b0;
              lock_enable     <= 1'b0;
              resume          <= BAND;
              timer           <= '0;
              current         <= STOP;
            end else if (locked) begin
              pull    <= pull_now;
              armed   <= 1'b1;
              out_sel <= OUT_RING;
              current <= RUN;
            end else if (timer == lock_timeout) begin
              timer        <= '0;
              gate_request <= 1'b0;
              track_enable <= 1'b0;
              lock_enable  <= 1'b0;
              if (track_ratio[0]) begin
                // Quarter lock timed out, so fall back to the saved codes at N - 1
                quarter_failed <= 1'b1;
                at_fallback    <= 1'b1;
                track_ratio    <= target_ratio - 6'd1;
                band           <= fallback_band;
                fine_init      <= fallback_fine;
                search_fine    <= fallback_search;
                track_load     <= 1'b1;
                release_now    <= 1'b0;
                current        <= INJECT;
              end else if (!retried || returning) begin
                // Search everything again once before giving up
                retried        <= !returning;
                returning      <= 1'b0;
                quarter_failed <= 1'b0;
                at_fallback    <= quarter_target;
                track_ratio    <= quarter_target ? target_ratio - 6'd1 : target_ratio;
                resume         <= BAND;
                current        <= STOP;
              end else begin
                cal_failed <= 1'b1;
                current    <= FAIL;
              end
            end
          end

          RUN: begin
            if (locked && !armed) begin
              pull  <= pull_now;
              armed <= 1'b1;
            end

            if (armed && !locked) begin
              // Stop and run the whole sequence again when lock is lost
              returning      <= 1'b0;
              retried        <= 1'b0;
              quarter_failed <= 1'b0;
              at_fallback    <= quarter_target;
              track_ratio    <= quarter_target ? target_ratio - 6'd1 : target_ratio;
              out_sel        <= OUT_STOP;
              resume         <= BAND;
              timer          <= '0;
              current        <= STOP;
            end
          end

          // Wait for the monitor to release its hold, then stop the output
          RETURN: begin
            out_sel      <= OUT_STOP;
            gate_request <= 1'b0;
            if (!hold_seen) begin
              hold_ack <= 1'b0;
              timer    <= '0;
              if (returning) resume <= FINE;
              else resume <= BAND;
              if (!returning) begin
                retried        <= 1'b0;
                quarter_failed <= 1'b0;
                at_fallback    <= quarter_target;
                track_ratio    <= quarter_target ? target_ratio - 6'd1 : target_ratio;
              end
              current <= STOP;
            end
          end

          default: current <= IDLE;
        endcase
      end
    end
  end

endmodule
