// Digital AGC loop on the peak detector's pd_high.
// Each update period ends with a decision: up (lower gain) when pd_high was high in more than half of
// the cycles after a blanking time, down otherwise, so the loop settles where pd_high is high half the
// time, the detector's flip point. The blanking lets the detector's hold node follow a code change.
// The decision adds or subtracts a step in a 12-bit accumulator whose top 8 bits are agc_code: a coarse
// step until the first reversal, a fine step after, and back to coarse after a long run of equal decisions.
// Every step is pipelined to a few gate delays: the majority and the period end are registered a cycle
// ahead, the step goes through the accumulator in three cycles (low half, high half, saturation) and the
// settling window in three more, so agc_code follows a decision by three cycles and settled by six.
// Update periods below 4 words are taken as 4, the blanking is held at half the period at most, and a
// settling window below 2 fine updates is taken as 2.
`default_nettype none

module agc_loop (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       word_tick,
  input  wire logic       load,            // hold the accumulator at the start code
  input  wire logic       run,             // train or track
  input  wire logic       pd_high,
  input  wire logic [7:0] start_code,
  input  wire logic [7:0] coarse_period,   // words an update
  input  wire logic [7:0] fine_period,
  input  wire logic [7:0] blank_words,
  input  wire logic [7:0] coarse_step,     // 1/16 code
  input  wire logic [7:0] fine_step,
  input  wire logic [3:0] settle_updates,  // fine updates in a settling window
  input  wire logic [3:0] run_limit,       // equal fine decisions that restart the coarse search
  output logic      [7:0] code,
  output logic            settled,
  output logic            fine,
  output logic            decided,         // a step entered the accumulator
  output logic            decided_up,
  output logic            reversed,        // with decided, the first reversal of a coarse search
  output logic      [7:0] blank          // blanking in use
);

  logic [11:0] acc;
  logic [7:0]  words;
  logic [9:0]  highs, looks;
  logic        observing, majority, period_due, run_due, window_due;
  logic        last_decision, have_last;
  logic [3:0]  run_length;
  logic [3:0]  window_updates;

  logic [7:0]  period, coarse_in_use, fine_in_use;
  logic [6:0]  half_period;
  logic [3:0]  window_in_use;
  logic        update, to_fine, to_coarse, window_end;

  // accumulator pipeline
  logic        low_pending, high_pending, sum_pending, step_up;
  logic [7:0]  step_size;
  logic [6:0]  low_sum;
  logic [6:0]  high_sum;
  logic        open_pending, track_pending, close_pending;
  logic [2:0]  open_delay, track_delay, close_delay;
  logic [2:0]  decision_delay;

  // settling window pipeline
  logic        compare_open, compare_track, compare_close, compare_decision;
  logic        below, above;
  logic [7:0]  window_low, window_high;
  logic        window_up, window_down;
  logic        span_pending, span_up, span_down;
  logic [7:0]  span_low, span_high;

  assign code = acc[11:4];
  assign decided    = low_pending;
  assign decided_up = step_up;

  // update and decision, on the counts registered a cycle ahead; an update waits for the accumulator
  assign period = fine ? fine_in_use : coarse_in_use;
  assign update = run && word_tick && period_due && !(low_pending || high_pending || sum_pending);

  // decision at the end of an update period
  assign to_fine    = !fine && have_last && majority != last_decision;
  assign to_coarse  = fine && majority == last_decision && run_due;
  assign window_end = window_due;

  // A blanking close to the period leaves a cycle or two to observe, and one at or above it none, so
  // every decision would ask for more gain. The blanking in use is therefore half the period at most.
  // The periods in use and the held blanking are registered to keep the clamps off the observation path. A switch between the coarse and fine period reaches the blanking two cycles later,
  // inside the first word of the new period.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_in_use <= 8'd32;
      fine_in_use   <= 8'd81;
      half_period   <= 7'd16;
      blank         <= 8'd16;
      window_in_use <= 4'd4;
    end else begin
      coarse_in_use <= coarse_period < 8'd4 ? 8'd4 : coarse_period;
      fine_in_use   <= fine_period < 8'd4 ? 8'd4 : fine_period;
      half_period   <= period[7:1];
      blank         <= blank_words > {1'b0, half_period} ? {1'b0, half_period} : blank_words;
      // a window of one update holds a single decision, so it could never show both
      window_in_use <= settle_updates < 4'd2 ? 4'd2 : settle_updates;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc            <= {8'd128, 4'h8};
      words          <= '0;
      highs          <= '0;
      looks          <= '0;
      observing      <= 1'b0;
      majority       <= 1'b0;
      period_due     <= 1'b0;
      run_due        <= 1'b0;
      window_due     <= 1'b0;
      last_decision  <= 1'b0;
      have_last      <= 1'b0;
      fine           <= 1'b0;
      settled        <= 1'b0;
      run_length     <= '0;
      window_updates <= '0;
      low_pending    <= 1'b0;
      high_pending   <= 1'b0;
      sum_pending    <= 1'b0;
      reversed       <= 1'b0;
      step_up        <= 1'b0;
      step_size      <= '0;
      low_sum        <= '0;
      high_sum       <= '0;
      open_pending   <= 1'b0;
      track_pending  <= 1'b0;
      close_pending  <= 1'b0;
      open_delay     <= '0;
      track_delay    <= '0;
      close_delay    <= '0;
      decision_delay <= '0;
      compare_open   <= 1'b0;
      compare_track  <= 1'b0;
      compare_close  <= 1'b0;
      compare_decision <= 1'b0;
      below          <= 1'b0;
      above          <= 1'b0;
      window_low     <= '0;
      window_high    <= '0;
      window_up      <= 1'b0;
      window_down    <= 1'b0;
      span_pending   <= 1'b0;
      span_up        <= 1'b0;
      span_down      <= 1'b0;
      span_low       <= '0;
      span_high      <= '0;
    end else if (load || !run) begin
      if (load)
        acc <= {start_code, 4'h8};
      words         <= '0;
      highs         <= '0;
      looks         <= '0;
      observing     <= 1'b0;
      period_due    <= 1'b0;
      have_last     <= 1'b0;
      fine          <= 1'b0;
      settled       <= 1'b0;
      run_length    <= '0;
      low_pending   <= 1'b0;
      high_pending  <= 1'b0;
      sum_pending   <= 1'b0;
      reversed      <= 1'b0;
      open_delay    <= '0;
      track_delay   <= '0;
      close_delay   <= '0;
      compare_open  <= 1'b0;
      compare_track <= 1'b0;
      compare_close <= 1'b0;
      span_pending  <= 1'b0;
    end else begin
      // observe after the blanking time; words moves only on word_tick, so the period end
      // registered in the cycle between two ticks is current at the next one
      if (words == blank)
        observing <= 1'b1;
      if (observing && looks != '1) begin
        looks <= looks + 10'd1;
        highs <= highs + 10'(pd_high);
      end
      if (word_tick)
        words <= words + 8'd1;
      majority   <= {highs, 1'b0} > {1'b0, looks};
      period_due <= words + 8'd1 >= period;
      run_due    <= run_length + 4'd1 >= run_limit;
      window_due <= window_updates + 4'd1 >= window_in_use;

      // decision
      open_pending  <= 1'b0;
      track_pending <= 1'b0;
      close_pending <= 1'b0;
      low_pending   <= update;
      reversed      <= update && to_fine;
      if (update) begin
        words         <= '0;
        highs         <= '0;
        looks         <= '0;
        observing     <= 1'b0;
        period_due    <= 1'b0;
        last_decision <= majority;
        have_last     <= 1'b1;
        step_up       <= majority;
        step_size     <= fine || to_fine ? fine_step : coarse_step;

        if (to_fine) begin
          fine           <= 1'b1;
          run_length     <= 4'd1;
          window_updates <= '0;
          open_pending   <= 1'b1;
        end else if (to_coarse) begin
          fine    <= 1'b0;
          settled <= 1'b0;
        end else if (fine) begin
          run_length <= majority == last_decision ? run_length + 4'd1 : 4'd1;
          if (window_end) begin
            window_updates <= '0;
            close_pending  <= 1'b1;
          end else begin
            window_updates <= window_updates + 4'd1;
            track_pending  <= 1'b1;
          end
        end
      end

      // accumulator: low half, high half with the carry or borrow, then saturation
      high_pending <= low_pending;
      sum_pending  <= high_pending;
      if (low_pending)
        low_sum <= step_up ? {1'b0, acc[5:0]} + {1'b0, step_size[5:0]}
                           : {1'b0, acc[5:0]} - {1'b0, step_size[5:0]};
      if (high_pending)
        high_sum <= step_up ? {1'b0, acc[11:6]} + 7'(step_size[7:6]) + 7'(low_sum[6])
                            : {1'b0, acc[11:6]} - 7'(step_size[7:6]) - 7'(low_sum[6]);
      if (sum_pending) begin
        if (high_sum[6])
          acc <= step_up ? 12'hFFF : 12'h000;
        else
          acc <= {high_sum[5:0], low_sum[5:0]};
      end

      // window commands wait for the new code
      open_delay     <= {open_delay[1:0], open_pending};
      track_delay    <= {track_delay[1:0], track_pending};
      close_delay    <= {close_delay[1:0], close_pending};
      decision_delay <= {decision_delay[1:0], step_up};

      // settling window: compare the new code, then take it in; a closing window is checked
      // for its span and restarts on the code
      compare_open     <= open_delay[2];
      compare_track    <= track_delay[2];
      compare_close    <= close_delay[2];
      compare_decision <= decision_delay[2];
      below <= code < window_low;
      above <= code > window_high;

      span_pending <= compare_close;
      if (compare_close) begin
        span_low  <= below ? code : window_low;
        span_high <= above ? code : window_high;
        span_up   <= window_up || compare_decision;
        span_down <= window_down || !compare_decision;
      end
      if (compare_open || compare_close) begin
        window_low  <= code;
        window_high <= code;
        window_up   <= 1'b0;
        window_down <= 1'b0;
      end else if (compare_track) begin
        if (below)
          window_low <= code;
        if (above)
          window_high <= code;
        window_up   <= window_up || compare_decision;
        window_down <= window_down || !compare_decision;
      end

      // settled when the window's codes span 2 LSB or less and both decisions came
      if (span_pending && fine && !(update && to_coarse))
        settled <= span_high - span_low <= 8'd2 && span_up && span_down;
    end
  end

endmodule

`default_nettype wire
