// PRBS7 (x^7 + x^6 + 1) checker on the 16-bit words, enabled once the lane is ready.
// While hunting, the register is fed with the received bits, so it synchronises itself, and four clean
// words in a row give lock. After lock the register runs free on its own sequence, so a line error is
// counted exactly once (a fed register would count it three times). Lock drops when a 16-word window,
// counted from lock, holds 8 errors or more. A word's errors go through a short pipeline (mismatch, half
// counts, word count, then the counters, whose upper parts follow the lower ones a cycle a step), so
// the counters lag the word by four to seven cycles.
`default_nettype none

module prbs7_check (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic [15:0] word,
  input  wire logic        word_valid,
  input  wire logic        enable,
  input  wire logic        clear,
  output logic             lock,
  output logic      [15:0] errors,
  output logic      [31:0] bits
);

  localparam int LOCK_WORDS   = 4;
  localparam int WINDOW_WORDS = 16;
  localparam int LOSE_ERRORS  = 8;

  logic [6:0]  history;        // last seven received bits, oldest in bit 0
  logic [6:0]  state;          // last seven generated bits after lock
  logic [1:0]  clean_words;
  logic        hunt_pending, fed_clean;
  logic [3:0]  window_words;
  logic [4:0]  window_errors;

  // error count pipeline, one stage a cycle
  logic [15:0] mismatch;
  logic [3:0]  low_count, high_count;
  logic [4:0]  word_errors;
  logic        mismatch_valid, halves_valid, count_valid, carry_valid;

  // counters in parts, each upper part a cycle behind the one below
  logic [7:0]  errors_low, errors_high;
  logic        errors_carry, errors_full;
  logic [27:0] words;          // locked words, in four 7-bit segments
  logic [3:0]  words_carry;
  logic        words_full;

  logic [22:0] received;
  logic [5:0]  next_6, next_12;
  logic [3:0]  next_16;
  logic [15:0] generated;
  logic [15:0] fed_error;
  logic [5:0]  window_total;
  logic [8:0]  errors_low_sum;

  // fed check: each bit against the received bits 6 and 7 before it
  assign received  = {word, history};
  assign fed_error = received[22:7] ^ received[16:1] ^ received[15:0];

  // free-running register, six bits at a time so that each step depends only on the one before
  assign next_6    = state[6:1] ^ state[5:0];
  assign next_12   = next_6 ^ {next_6[4:0], state[6]};
  assign next_16   = next_12[3:0] ^ {next_12[2:0], next_6[5]};
  assign generated = {next_16, next_12, next_6};

  assign window_total   = 6'(window_errors) + 6'(word_errors);
  assign errors_low_sum = 9'(errors_low) + 9'(word_errors);

  // the counters as read, all ones once saturated
  assign errors = errors_full ? 16'hFFFF : {errors_high, errors_low};
  assign bits   = words_full ? 32'hFFFF_FFFF : {words, 4'h0};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock           <= 1'b0;
      history        <= '0;
      state          <= '0;
      clean_words    <= '0;
      window_words   <= '0;
      window_errors  <= '0;
      mismatch       <= '0;
      low_count      <= '0;
      high_count     <= '0;
      word_errors    <= '0;
      hunt_pending   <= 1'b0;
      fed_clean      <= 1'b0;
      mismatch_valid <= 1'b0;
      halves_valid   <= 1'b0;
      count_valid    <= 1'b0;
      carry_valid    <= 1'b0;
      errors_low     <= '0;
      errors_high    <= '0;
      errors_carry   <= 1'b0;
      errors_full    <= 1'b0;
      words          <= '0;
      words_carry    <= '0;
      words_full     <= 1'b0;
    end else begin
      mismatch_valid <= 1'b0;
      halves_valid   <= mismatch_valid;
      count_valid    <= halves_valid;
      carry_valid    <= 1'b0;

      // While hunting, a word is judged in the cycle after word_valid, while it still stands.
      hunt_pending <= 1'b0;
      if (!enable) begin
        lock        <= 1'b0;
        clean_words <= '0;
      end else if (word_valid) begin
        history   <= received[22:16];
        fed_clean <= fed_error == '0;

        if (!lock) begin
          hunt_pending <= 1'b1;
        end else begin
          state          <= generated[15:9];
          mismatch       <= word ^ generated;
          mismatch_valid <= 1'b1;
        end
      end else if (hunt_pending) begin
        if (!fed_clean) begin
          clean_words <= '0;
        end else if (clean_words == 2'(LOCK_WORDS - 1)) begin
          lock          <= 1'b1;
          state         <= word[15:9];
          window_words  <= '0;
          window_errors <= '0;
        end else begin
          clean_words <= clean_words + 2'd1;
        end
      end

      // half counts, then the word's count
      low_count   <= 4'($countones(mismatch[7:0]));
      high_count  <= 4'($countones(mismatch[15:8]));
      word_errors <= 5'(low_count) + 5'(high_count);

      // counters and loss of lock, for words taken while locked
      if (count_valid && lock && enable) begin
        if (!errors_full)
          {errors_carry, errors_low} <= errors_low_sum;
        carry_valid <= 1'b1;

        window_words <= window_words + 4'd1;
        if (window_words == 4'(WINDOW_WORDS - 1))
          window_errors <= '0;
        else
          window_errors <= window_total > 6'd31 ? 5'd31 : 5'(window_total);
        if (window_total >= 6'(LOSE_ERRORS)) begin
          lock        <= 1'b0;
          clean_words <= '0;
        end
      end

      // upper halves; a carry out of a full upper half saturates the counter
      if (carry_valid) begin
        if (errors_carry) begin
          if (&errors_high)
            errors_full <= 1'b1;
          else
            errors_high <= errors_high + 8'd1;
        end
        errors_carry <= 1'b0;
      end

      // Each segment counts the carry of the one below a cycle later. A segment wraps at most once
      // in 128 words, so carries never meet.
      words_carry <= '0;
      if (!words_full) begin
        for (int segment = 0; segment < 4; segment++) begin
          if (segment == 0 ? count_valid && lock && enable : words_carry[segment - 1]) begin
            {words_carry[segment], words[7 * segment +: 7]} <= 8'(words[7 * segment +: 7]) + 8'd1;
            if (segment == 3 && &words[27:21])
              words_full <= 1'b1;
          end
        end
      end

      if (clear) begin
        errors_low   <= '0;
        errors_high  <= '0;
        errors_carry <= 1'b0;
        errors_full  <= 1'b0;
        words        <= '0;
        words_carry  <= '0;
        words_full   <= 1'b0;
      end
    end
  end

endmodule

`default_nettype wire
