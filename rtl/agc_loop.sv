// Digital AGC loop on the peak detector's pd_high.
// Each update period ends with a decision: up (lower gain) when pd_high was high in more than half of
// the cycles after a blanking time, down otherwise, so the loop settles where pd_high is high half the
// time, the detector's flip point. The blanking lets the detector's hold node follow a code change.
// The decision adds or subtracts a step in a 12-bit accumulator whose top 8 bits are agc_code: a coarse
// step until the first reversal, a fine step after, and back to coarse after a long run of equal decisions.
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
  output logic            fine
);

  logic [11:0] acc;
  logic [7:0]  words;
  logic [9:0]  highs, looks;
  logic        decision, last_decision, have_last;
  logic [3:0]  run_length;
  logic [3:0]  window_updates;
  logic [7:0]  window_low, window_high;
  logic        window_up, window_down;

  logic [7:0]  period, step;
  logic        update;
  logic [12:0] raised;
  logic [11:0] next_acc;
  logic [7:0]  next_code;
  logic        to_fine, to_coarse;
  logic [7:0]  new_low, new_high;
  logic        window_ok;

  assign code = acc[11:4];

  // update and the next accumulator, saturating; the reversal that ends the coarse search takes a fine step
  assign period    = fine ? fine_period : coarse_period;
  assign update    = run && word_tick && (words + 8'd1 >= period);
  assign decision  = {highs, 1'b0} > {1'b0, looks};
  assign to_fine   = !fine && have_last && decision != last_decision;
  assign step      = fine || to_fine ? fine_step : coarse_step;
  assign raised    = 13'(acc) + 13'(step);
  assign next_acc  = decision ? (raised > 13'h0FFF ? 12'hFFF : 12'(raised))
                              : (acc < 12'(step) ? 12'h000 : acc - 12'(step));
  assign next_code = next_acc[11:4];

  always_comb begin
    to_coarse = fine && decision == last_decision && run_length + 4'd1 >= run_limit;

    // settled: the window's codes span 2 LSB or less and both decisions came
    new_low   = next_code < window_low ? next_code : window_low;
    new_high  = next_code > window_high ? next_code : window_high;
    window_ok = new_high - new_low <= 8'd2 && (window_up || decision) && (window_down || !decision);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc            <= {8'd128, 4'h8};
      words          <= '0;
      highs          <= '0;
      looks          <= '0;
      last_decision  <= 1'b0;
      have_last      <= 1'b0;
      fine           <= 1'b0;
      settled        <= 1'b0;
      run_length     <= '0;
      window_updates <= '0;
      window_low     <= '0;
      window_high    <= '0;
      window_up      <= 1'b0;
      window_down    <= 1'b0;
    end else if (load || !run) begin
      if (load)
        acc <= {start_code, 4'h8};
      words      <= '0;
      highs      <= '0;
      looks      <= '0;
      have_last  <= 1'b0;
      fine       <= 1'b0;
      settled    <= 1'b0;
      run_length <= '0;
    end else begin
      // observe after the blanking time
      if (words >= blank_words && looks != '1) begin
        looks <= looks + 10'd1;
        highs <= highs + 10'(pd_high);
      end
      if (word_tick)
        words <= words + 8'd1;

      if (update) begin
        acc           <= next_acc;
        words         <= '0;
        highs         <= '0;
        looks         <= '0;
        last_decision <= decision;
        have_last     <= 1'b1;

        if (to_fine) begin
          fine           <= 1'b1;
          run_length     <= 4'd1;
          window_updates <= '0;
          window_low     <= next_code;
          window_high    <= next_code;
          window_up      <= 1'b0;
          window_down    <= 1'b0;
        end else if (to_coarse) begin
          fine    <= 1'b0;
          settled <= 1'b0;
        end else if (fine) begin
          run_length <= decision == last_decision ? run_length + 4'd1 : 4'd1;

          // settling window
          if (window_updates + 4'd1 >= settle_updates) begin
            settled        <= window_ok;
            window_updates <= '0;
            window_low     <= next_code;
            window_high    <= next_code;
            window_up      <= 1'b0;
            window_down    <= 1'b0;
          end else begin
            window_updates <= window_updates + 4'd1;
            window_low     <= new_low;
            window_high    <= new_high;
            window_up      <= window_up || decision;
            window_down    <= window_down || !decision;
          end
        end
      end
    end
  end

endmodule

`default_nettype wire
