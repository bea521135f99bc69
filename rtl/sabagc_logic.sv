// sabagc lane logic: bring-up sequence, slicer offset calibration, shaping-code search, AGC loop with its
// gain range, retrain in service and loss-of-signal flag, word gearbox and PRBS7 checker.
// Everything runs on clk250 with a word strobe every second cycle. rst_n is asserted asynchronously and
// released through a two-flop synchroniser, and its release starts the sequencer.
`default_nettype none

module sabagc_logic (
  input  wire logic        clk250,
  input  wire logic        rst_n,
  input  wire logic [7:0]  data,
  input  wire logic        pd_high,
  input  wire logic        rc_high,
  output logic      [7:0]  agc_code,
  output logic             gain_range,
  output logic      [5:0]  trim_a,
  output logic      [5:0]  trim_b,
  output logic             pa_mute,
  output logic      [1:0]  shape,
  output logic      [15:0] word,
  output logic             word_valid,
  input  wire logic        reg_write,
  input  wire logic [4:0]  reg_addr,
  input  wire logic [15:0] reg_wdata,
  output logic      [15:0] reg_rdata,
  output logic             ready,
  output logic             cal_fail,
  output logic             cal_timeout,
  output logic             agc_settled,
  output logic             agc_timeout,
  output logic             prbs_lock,
  output logic             los
);

  logic [1:0]  release_sync;
  logic        reset_n;
  logic        word_tick;
  logic [7:0]  data_q;
  logic        pd_q;
  logic        rc_q;

  logic        restart, counter_clear, code_override_en, trim_override_en, shape_override_en, range_override_en;
  logic        range_override;
  logic [1:0]  shape_override;
  logic [7:0]  code_override, agc_start, coarse_period, fine_period, coarse_step, fine_step, blank_words;
  logic [7:0]  range_margin;
  logic [5:0]  trim_a_override, trim_b_override;
  logic [3:0]  settle_updates, run_limit;
  logic [15:0] bias_wait, cal_limit, agc_limit, range_wait, los_wait;

  logic        cal_start, cal_done, cal_fail_a, cal_fail_b;
  logic [5:0]  cal_trim_a, cal_trim_b;
  logic        agc_load, agc_run, agc_fine, agc_hold, decided, decided_up, reversed;
  logic [7:0]  loop_code, blank;
  logic        loop_range, range_out;
  logic        bias_done, cal_finished;
  logic [1:0]  search_shape;
  logic        shape_done;
  logic [2:0]  step;
  logic [15:0] settle_words, error_count, status, service;
  logic        mute, trained, training, retraining, serving;
  logic        retrain;
  logic [7:0]  retrain_count;
  logic [7:0]  code_out;
  logic [31:0] bit_count;

  // reset release
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end
  assign reset_n = release_sync[1];

  // word strobe and input flops
  always_ff @(posedge clk250 or negedge reset_n) begin
    if (!reset_n) begin
      word_tick <= 1'b0;
      data_q    <= '0;
      pd_q      <= 1'b0;
      rc_q      <= 1'b0;
    end else begin
      word_tick <= !word_tick;
      data_q    <= data;
      pd_q      <= pd_high;
      rc_q      <= rc_high;
    end
  end

  sequencer u_sequencer (
    .clk          (clk250),
    .rst_n        (reset_n),
    .word_tick    (word_tick),
    .restart      (restart),
    .skip_cal     (trim_override_en),
    .bias_wait    (bias_wait),
    .cal_limit    (cal_limit),
    .agc_limit    (agc_limit),
    .range_wait   (range_wait),
    .cal_done     (cal_done),
    .cal_failed   (cal_fail_a || cal_fail_b),
    .agc_settled  (agc_settled),
    .loop_hold    (agc_hold),
    .retrain      (retrain),
    .pa_mute      (mute),
    .cal_start    (cal_start),
    .agc_load     (agc_load),
    .agc_run      (agc_run),
    .ready        (trained),
    .training     (training),
    .retraining   (retraining),
    .serving      (serving),
    .bias_done    (bias_done),
    .cal_finished (cal_finished),
    .cal_fail     (cal_fail),
    .cal_timeout  (cal_timeout),
    .agc_timeout  (agc_timeout),
    .step         (step),
    .settle_words (settle_words)
  );

  offset_cal u_offset_cal (
    .clk    (clk250),
    .rst_n  (reset_n),
    .start  (cal_start),
    .data   (data_q),
    .trim_a (cal_trim_a),
    .trim_b (cal_trim_b),
    .done   (cal_done),
    .fail_a (cal_fail_a),
    .fail_b (cal_fail_b)
  );

  shape_cal u_shape_cal (
    .clk     (clk250),
    .rst_n   (reset_n),
    .restart (restart),
    .rc_high (rc_q),
    .shape   (search_shape),
    .done    (shape_done)
  );

  // The range and LOS compares take the code ahead of its port flop, because a second load on that
  // set-type flop made agc_code[7] the worst port path at the slow corner.
  range_ctl u_range_ctl (
    .clk           (clk250),
    .rst_n         (reset_n),
    .word_tick     (word_tick),
    .restart       (restart),
    .sequence_load (agc_load),
    .training      (training),
    .forced        (range_override_en || code_override_en),
    .decided       (decided),
    .decided_up    (decided_up),
    .reversed      (reversed),
    .retrain       (retrain),
    .code          (code_out),
    .blank         (blank),
    .range_margin  (range_margin),
    .range_wait    (range_wait),
    .gain_range    (loop_range),
    .hold          (agc_hold)
  );

  agc_loop u_agc_loop (
    .clk            (clk250),
    .rst_n          (reset_n),
    .word_tick      (word_tick),
    .load           (agc_hold),
    .run            (agc_run),
    .pd_high        (pd_q),
    .start_code     (agc_start),
    .coarse_period  (coarse_period),
    .fine_period    (fine_period),
    .blank_words    (blank_words),
    .coarse_step    (coarse_step),
    .fine_step      (fine_step),
    .settle_updates (settle_updates),
    .run_limit      (run_limit),
    .code           (loop_code),
    .settled        (agc_settled),
    .fine           (agc_fine),
    .decided        (decided),
    .decided_up     (decided_up),
    .reversed       (reversed),
    .blank          (blank)
  );

  los_detect u_los_detect (
    .clk           (clk250),
    .rst_n         (reset_n),
    .word_tick     (word_tick),
    .restart       (restart),
    .counter_clear (counter_clear),
    .serving       (serving),
    .retraining    (retraining),
    .timed_out     (agc_timeout),
    .forced        (range_override_en || code_override_en),
    .gain_range    (loop_range),
    .code          (code_out),
    .los_wait      (los_wait),
    .los           (los),
    .retrain       (retrain),
    .retrain_count (retrain_count)
  );

  gearbox u_gearbox (
    .clk        (clk250),
    .rst_n      (reset_n),
    .word_tick  (word_tick),
    .data       (data_q),
    .word       (word),
    .word_valid (word_valid)
  );

  prbs7_check u_prbs7_check (
    .clk        (clk250),
    .rst_n      (reset_n),
    .word       (word),
    .word_valid (word_valid),
    .enable     (trained),
    .clear      (counter_clear),
    .lock       (prbs_lock),
    .errors     (error_count),
    .bits       (bit_count)
  );

  // codes to the front end
  assign code_out  = code_override_en ? code_override : loop_code;
  assign range_out = range_override_en ? range_override : loop_range;

  // The controls leave from flops, so the port paths are clock to output alone. shape resets to 0
  // and takes the search's first code at the first edge after release, because a set-type flop's
  // clock to Q is about 0.4 ns longer at the slow corner and made shape the worst path there.
  always_ff @(posedge clk250 or negedge reset_n) begin
    if (!reset_n) begin
      agc_code   <= 8'd128;
      gain_range <= 1'b0;
      trim_a     <= 6'd32;
      trim_b     <= 6'd32;
      pa_mute    <= 1'b0;
      shape      <= 2'd0;
      ready      <= 1'b0;
    end else begin
      agc_code   <= code_out;
      gain_range <= range_out;
      trim_a     <= trim_override_en ? trim_a_override : cal_trim_a;
      trim_b     <= trim_override_en ? trim_b_override : cal_trim_b;
      pa_mute    <= mute;
      shape      <= shape_override_en ? shape_override : search_shape;
      ready      <= trained;
    end
  end

  assign status  = {range_out, shape_done, step, agc_fine, cal_fail_b, cal_fail_a, cal_finished, bias_done,
                    prbs_lock, agc_timeout, agc_settled, cal_timeout, cal_fail, trained};
  assign service = {retrain_count, 6'd0, retraining, los};

  regs u_regs (
    .clk               (clk250),
    .rst_n             (reset_n),
    .reg_write         (reg_write),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .restart           (restart),
    .counter_clear     (counter_clear),
    .code_override_en  (code_override_en),
    .trim_override_en  (trim_override_en),
    .shape_override_en (shape_override_en),
    .range_override_en (range_override_en),
    .code_override     (code_override),
    .range_override    (range_override),
    .trim_a_override   (trim_a_override),
    .trim_b_override   (trim_b_override),
    .shape_override    (shape_override),
    .bias_wait         (bias_wait),
    .agc_start         (agc_start),
    .coarse_period     (coarse_period),
    .fine_period       (fine_period),
    .coarse_step       (coarse_step),
    .fine_step         (fine_step),
    .blank_words       (blank_words),
    .settle_updates    (settle_updates),
    .run_limit         (run_limit),
    .cal_limit         (cal_limit),
    .agc_limit         (agc_limit),
    .range_wait        (range_wait),
    .los_wait          (los_wait),
    .range_margin      (range_margin),
    .status            (status),
    .service           (service),
    .agc_code          (code_out),
    .gain_range        (range_out),
    .cal_trim_a        (cal_trim_a),
    .cal_trim_b        (cal_trim_b),
    .rc_shape          (search_shape),
    .settle_words      (settle_words),
    .error_count       (error_count),
    .bit_count         (bit_count)
  );

endmodule

`default_nettype wire
