// Loss of signal in service: los rises once agc_code has sat at either end of its range for LOS_WAIT
// words while the lane is ready. It falls as soon as the code leaves the end or the lane leaves ready.
`default_nettype none

module los_detect (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        word_tick,
  input  wire logic        ready,           // READY, as a flop
  input  wire logic [7:0]  code,            // agc_code a cycle ahead of the port
  input  wire logic [15:0] los_wait,
  output logic             los
);

  logic        at_end, over, carry;
  logic [7:0]  words_low, words_high;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_end     <= 1'b0;
      over       <= 1'b0;
      carry      <= 1'b0;
      words_low  <= '0;
      words_high <= '0;
      los        <= 1'b0;
    end else begin
      at_end <= code == 8'd0 || code == 8'd255;
      if (!ready || !at_end) begin
        over       <= 1'b0;
        carry      <= 1'b0;
        words_low  <= '0;
        words_high <= '0;
        los        <= 1'b0;
      end else begin
        // count cut at 8 bits with a registered carry; los holds, so a wrap does no harm
        if (word_tick)
          words_low <= words_low + 8'd1;
        carry <= word_tick && words_low == 8'hFF;
        if (carry)
          words_high <= words_high + 8'd1;
        over <= {words_high, words_low} == los_wait;
        los  <= los || over;
      end
    end
  end

endmodule

`default_nettype wire
