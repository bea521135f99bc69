// Pin timer, retrain request and loss of signal.
// In service and during a retrain we count the words that agc_code sits at 0 or 255. When the count reaches
// LOS_WAIT in service at an end that the other gain range can lift (0 in the low range, 255 in the high
// range), one retrain is requested and counted. At the other ends, and at any end during a retrain, los
// rises instead and falls when the code leaves the end. A training or retrain that timed out with the code
// at an end also raises los, which then holds until a restart.
`default_nettype none

module los_detect (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        word_tick,
  input  wire logic        restart,
  input  wire logic        counter_clear,
  input  wire logic        serving,         // READY, as a flop
  input  wire logic        retraining,      // TRAIN in a retrain, as a flop
  input  wire logic        timed_out,       // agc_timeout, held in FAULT
  input  wire logic        forced,          // range or code taken from the registers
  input  wire logic        gain_range,      // the logic's range
  input  wire logic [7:0]  code,            // agc_code a cycle ahead of the port
  input  wire logic [15:0] los_wait,
  output logic             los,
  output logic             retrain,         // one cycle, in READY
  output logic      [7:0]  retrain_count
);

  logic        at_zero, at_top, at_end, watching, helps;
  logic        over, pinned, carry;
  logic [7:0]  words_low, words_high;

  assign at_end   = at_zero || at_top;
  assign watching = serving || retraining;
  assign helps    = serving && !forced && (at_zero ? !gain_range : gain_range);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      at_zero    <= 1'b0;
      at_top     <= 1'b0;
      over       <= 1'b0;
      pinned     <= 1'b0;
      carry      <= 1'b0;
      words_low  <= '0;
      words_high <= '0;
      los        <= 1'b0;
      retrain    <= 1'b0;
    end else if (restart) begin
      at_zero    <= 1'b0;
      at_top     <= 1'b0;
      over       <= 1'b0;
      pinned     <= 1'b0;
      carry      <= 1'b0;
      words_low  <= '0;
      words_high <= '0;
      los        <= 1'b0;
      retrain    <= 1'b0;
    end else begin
      at_zero <= code == 8'd0;
      at_top  <= code == 8'd255;

      // pin timer, cut at 8 bits with a registered carry like the range wait
      if (!watching || !at_end || retrain) begin
        over       <= 1'b0;
        pinned     <= 1'b0;
        carry      <= 1'b0;
        words_low  <= '0;
        words_high <= '0;
      end else begin
        if (word_tick)
          words_low <= words_low + 8'd1;
        carry <= word_tick && words_low == 8'hFF;
        if (carry)
          words_high <= words_high + 8'd1;
        over   <= {words_high, words_low} == los_wait;
        pinned <= pinned || over;
      end

      // The count rests at LOS_WAIT for two cycles, so only the first one acts.
      retrain <= over && !pinned && helps;

      if (timed_out)
        los <= at_end;
      else if (!watching || !at_end)
        los <= 1'b0;
      else if (over && !helps)
        los <= 1'b1;
    end
  end

  // retrains since reset or the last counter clear, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      retrain_count <= '0;
    else if (counter_clear)
      retrain_count <= '0;
    else if (retrain && retrain_count != 8'hFF)
      retrain_count <= retrain_count + 8'd1;
  end

endmodule

`default_nettype wire
