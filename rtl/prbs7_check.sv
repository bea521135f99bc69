// PRBS7 (x^7 + x^6 + 1) checker on the 16-bit words, enabled once the lane is ready.
// While hunting, the register is fed with the received bits, so it synchronises itself, and four clean
// words in a row give lock. After lock the register runs free on its own sequence, so a line error is
// counted exactly once (a fed register would count it three times). Lock drops when a 16-word window,
// counted from lock, holds 8 errors or more.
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
  logic [3:0]  window_words;
  logic [4:0]  window_errors;

  logic [22:0] received;
  logic [5:0]  next_6, next_12;
  logic [3:0]  next_16;
  logic [15:0] generated;
  logic [15:0] fed_error, free_error;
  logic [4:0]  fed_count, free_count;
  logic [5:0]  window_total;

  // fed check: each bit against the received bits 6 and 7 before it
  assign received  = {word, history};
  assign fed_error = received[22:7] ^ received[16:1] ^ received[15:0];

  // free-running register, six bits at a time so that each step depends only on the one before
  assign next_6     = state[6:1] ^ state[5:0];
  assign next_12    = next_6 ^ {next_6[4:0], state[6]};
  assign next_16    = next_12[3:0] ^ {next_12[2:0], next_6[5]};
  assign generated  = {next_16, next_12, next_6};
  assign free_error = word ^ generated;

  assign fed_count    = 5'($countones(fed_error));
  assign free_count   = 5'($countones(free_error));
  assign window_total = 6'(window_errors) + 6'(free_count);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      history       <= '0;
      state         <= '0;
      clean_words   <= '0;
      window_words  <= '0;
      window_errors <= '0;
      errors        <= '0;
      bits          <= '0;
    end else begin
      if (!enable) begin
        lock        <= 1'b0;
        clean_words <= '0;
      end else if (word_valid) begin
        history <= received[22:16];

        if (!lock) begin
          if (fed_count != 0) begin
            clean_words <= '0;
          end else if (clean_words == 2'(LOCK_WORDS - 1)) begin
            lock          <= 1'b1;
            state         <= word[15:9];
            window_words  <= '0;
            window_errors <= '0;
          end else begin
            clean_words <= clean_words + 2'd1;
          end
        end else begin
          state <= generated[15:9];

          // counters saturate
          if (errors > 16'hFFFF - 16'(free_count))
            errors <= 16'hFFFF;
          else
            errors <= errors + 16'(free_count);
          if (bits > 32'hFFFF_FFFF - 32'd16)
            bits <= 32'hFFFF_FFFF;
          else
            bits <= bits + 32'd16;

          // loss of lock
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
      end

      if (clear) begin
        errors <= '0;
        bits   <= '0;
      end
    end
  end

endmodule

`default_nettype wire
