// Gain range of the front end and the holds that keep the AGC loop at its start code.
// The loop is held through the bias wait and calibration, then for four blanking times after mute so that
// the detector's hold node, discharged during calibration, can attack before the first decision. In the
// first training the range rises when the coarse search first reverses below RANGE_MARGIN, or when a
// decision asks for more gain at code 0. A retrain from service switches to the other range. After every
// range change the loop is held for RANGE_WAIT words while the DCOC takes out the VGA's offset step, and then
// searches again from the start code. The range returns to low at a restart.
`default_nettype none

module range_ctl (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        word_tick,
  input  wire logic        restart,
  input  wire logic        sequence_load,   // bias wait and calibration
  input  wire logic        training,        // first training only
  input  wire logic        forced,          // range or code taken from the registers
  input  wire logic        decided,
  input  wire logic        decided_up,
  input  wire logic        reversed,        // a coarse search's first reversal, with decided
  input  wire logic        retrain,
  input  wire logic [7:0]  code,            // agc_code a cycle ahead of the port
  input  wire logic [7:0]  blank,
  input  wire logic [7:0]  range_margin,
  input  wire logic [15:0] range_wait,
  output logic             gain_range,
  output logic             hold
);

  logic        loading, at_floor, below_margin, floor_hit, margin_hit;
  logic        waiting, wait_over, carry;
  logic [7:0]  words_low, words_high;
  logic [15:0] limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      loading      <= 1'b0;
      at_floor     <= 1'b0;
      below_margin <= 1'b0;
      floor_hit    <= 1'b0;
      margin_hit   <= 1'b0;
      gain_range   <= 1'b0;
      waiting      <= 1'b0;
      wait_over    <= 1'b0;
      carry        <= 1'b0;
      words_low    <= '0;
      words_high   <= '0;
      limit        <= '0;
      hold         <= 1'b0;
    end else if (restart) begin
      loading      <= 1'b0;
      at_floor     <= 1'b0;
      below_margin <= 1'b0;
      floor_hit    <= 1'b0;
      margin_hit   <= 1'b0;
      gain_range   <= 1'b0;
      waiting      <= 1'b0;
      wait_over    <= 1'b0;
      carry        <= 1'b0;
      words_low    <= '0;
      words_high   <= '0;
      hold         <= 1'b1;
    end else begin
      // range decisions of the first training, from registered terms only
      loading      <= sequence_load;
      at_floor     <= code == 8'd0;
      below_margin <= code < range_margin;
      floor_hit    <= decided && !decided_up && at_floor && training && !gain_range && !forced;
      margin_hit   <= decided && reversed && below_margin && training && !gain_range && !forced;

      // The limit is taken when a wait is armed, so a RANGE_WAIT written later applies to the next
      // range change, like the sequencer's limits.
      if (loading || floor_hit || margin_hit || retrain) begin
        if (floor_hit || margin_hit)
          gain_range <= 1'b1;
        else if (retrain)
          gain_range <= !gain_range;
        waiting    <= 1'b1;
        wait_over  <= 1'b0;
        carry      <= 1'b0;
        words_low  <= '0;
        words_high <= '0;
        limit      <= loading ? {6'd0, blank, 2'b00} : range_wait;
      end else if (waiting) begin
        // The count is cut at 8 bits with a registered carry, so for one cycle after the low half
        // wraps it reads 256 words low. That value has passed already, so it cannot end a wait early.
        if (word_tick)
          words_low <= words_low + 8'd1;
        carry <= word_tick && words_low == 8'hFF;
        if (carry)
          words_high <= words_high + 8'd1;
        wait_over <= {words_high, words_low} == limit;
        if (wait_over)
          waiting <= 1'b0;
      end

      hold <= loading || waiting || floor_hit || margin_hit || retrain;
    end
  end

endmodule

`default_nettype wire
