// Bring-up sequence of the lane, started by the release of rst_n.
// The bias wait keeps pa_mute low so the DCOC settles closed-loop at the reset code while the coupling
// network charges. pa_mute is then set for the slicer offset calibration (skipped while the trims are
// forced), released for AGC training, and the lane is ready once the loop settles. In service a code
// pinned at an end can send the lane back to TRAIN once for a retrain in the other gain range. Calibration
// and training each have a time-out in words, and a failed or timed-out step stops the sequence with its
// flag set until a restart.
`default_nettype none

module sequencer (
  input  wire logic        clk,
  input  wire logic        rst_n,
  input  wire logic        word_tick,
  input  wire logic        restart,
  input  wire logic        skip_cal,        // trims forced from the registers
  input  wire logic [15:0] bias_wait,
  input  wire logic [15:0] cal_limit,
  input  wire logic [15:0] agc_limit,
  input  wire logic [15:0] range_wait,
  input  wire logic        cal_done,
  input  wire logic        cal_failed,
  input  wire logic        agc_settled,
  input  wire logic        loop_hold,       // the loop is held at its start code
  input  wire logic        retrain,         // pinned in service where the other range can help
  output logic             pa_mute,
  output logic             cal_start,
  output logic             agc_load,
  output logic             agc_run,
  output logic             ready,
  output logic             training,        // first training, as a flop
  output logic             retraining,      // TRAIN after a pin in service, as a flop
  output logic             serving,         // READY as a flop
  output logic             bias_done,
  output logic             cal_finished,
  output logic             cal_fail,
  output logic             cal_timeout,
  output logic             agc_timeout,
  output logic      [2:0]  step,
  output logic      [15:0] settle_words
);

  // mute settling before the first count
  localparam logic [15:0] MUTE_WORDS = 16'd16;

  typedef enum logic [2:0] {BIAS, CAL, TRAIN, READY, FAULT} step_t;

  step_t       state;
  logic [15:0] words;
  logic        cal_started;
  logic        clear_words;

  // Each limit is marked when the count passes it, a cycle later. The count starts at 0 and steps by
  // one, so an equality test does the work of a 16-bit compare. A limit written below the running
  // count is met when the count saturates.
  logic        bias_over, mute_over, cal_over, agc_over;
  logic        count_full;

  // training limit, AGC_LIMIT plus RANGE_WAIT saturated, summed a byte a cycle
  logic [8:0]  sum_low, sum_high;
  logic [7:0]  low_byte;
  logic [15:0] agc_end;

  assign count_full = &words;

  assign step     = state;
  assign pa_mute  = state == CAL;
  assign agc_load = state == BIAS || state == CAL;
  assign agc_run  = state == TRAIN || state == READY;
  assign ready    = state == READY;

  // The registers change only on a bus write, so the three cycles that the sum lags behind a write
  // are of no account. The limit stays off every compare path but the equality below.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum_low  <= '0;
      sum_high <= '0;
      low_byte <= '0;
      agc_end  <= '1;
    end else begin
      sum_low  <= {1'b0, agc_limit[7:0]} + {1'b0, range_wait[7:0]};
      sum_high <= {1'b0, agc_limit[15:8]} + {1'b0, range_wait[15:8]} + 9'(sum_low[8]);
      low_byte <= sum_low[7:0];
      agc_end  <= sum_high[8] ? 16'hFFFF : {sum_high[7:0], low_byte};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_over <= 1'b0;
      mute_over <= 1'b0;
      cal_over  <= 1'b0;
      agc_over  <= 1'b0;
    end else if (restart || clear_words) begin
      bias_over <= 1'b0;
      mute_over <= 1'b0;
      cal_over  <= 1'b0;
      agc_over  <= 1'b0;
    end else begin
      bias_over <= bias_over || words == bias_wait || count_full;
      mute_over <= mute_over || words == MUTE_WORDS || count_full;
      cal_over  <= cal_over || words == cal_limit || count_full;
      agc_over  <= agc_over || words == agc_end || count_full;
    end
  end

  always_comb begin
    case (state)
      BIAS:    clear_words = bias_over;
      CAL:     clear_words = cal_started && !cal_start && cal_done;
      READY:   clear_words = retrain;
      default: clear_words = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      words        <= '0;
      cal_started  <= 1'b0;
      cal_start    <= 1'b0;
      bias_done    <= 1'b0;
      cal_finished <= 1'b0;
      cal_fail     <= 1'b0;
      cal_timeout  <= 1'b0;
      agc_timeout  <= 1'b0;
      settle_words <= '0;
      training     <= 1'b0;
      retraining   <= 1'b0;
      serving      <= 1'b0;
    end else if (restart) begin
      state        <= BIAS;
      words        <= '0;
      cal_started  <= 1'b0;
      cal_start    <= 1'b0;
      bias_done    <= 1'b0;
      cal_finished <= 1'b0;
      cal_fail     <= 1'b0;
      cal_timeout  <= 1'b0;
      agc_timeout  <= 1'b0;
      settle_words <= '0;
      training     <= 1'b0;
      retraining   <= 1'b0;
      serving      <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      if (word_tick && words != 16'hFFFF)
        words <= words + 16'd1;

      case (state)
        BIAS:
          if (bias_over) begin
            bias_done <= 1'b1;
            if (skip_cal) begin
              state    <= TRAIN;
              training <= 1'b1;
            end else
              state <= CAL;
            words     <= '0;
          end

        CAL: begin
          if (!cal_started && mute_over) begin
            cal_started <= 1'b1;
            cal_start   <= 1'b1;
          end
          if (cal_started && !cal_start && cal_done) begin
            cal_finished <= 1'b1;
            cal_fail     <= cal_failed;
            if (cal_failed)
              state <= FAULT;
            else begin
              state    <= TRAIN;
              training <= 1'b1;
            end
            words        <= '0;
          end else if (cal_over) begin
            cal_timeout <= 1'b1;
            state       <= FAULT;
          end
        end

        // The loop's settled flag drops a cycle after its hold rises, and a retrain raises the hold
        // in the cycle that it leaves READY, so a settled flag left over from service is never taken.
        TRAIN:
          if (agc_settled && !loop_hold) begin
            state        <= READY;
            settle_words <= words;
            training     <= 1'b0;
            retraining   <= 1'b0;
            serving      <= 1'b1;
          end else if (agc_over) begin
            agc_timeout <= 1'b1;
            state       <= FAULT;
            training    <= 1'b0;
            retraining  <= 1'b0;
          end

        READY:
          if (retrain) begin
            state      <= TRAIN;
            retraining <= 1'b1;
            serving    <= 1'b0;
            words      <= '0;
          end

        default: ;
      endcase
    end
  end

endmodule

`default_nettype wire
