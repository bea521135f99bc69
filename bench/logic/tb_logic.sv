// Training testbench top: the lane logic, with the plant's data presented two cycles at a time
`default_nettype none

module tb_logic (
  input  wire logic        clk250,
  input  wire logic        rst_n,
  input  wire logic [9:0]  first,        // {rc_high, pd_high, data} for the next rising edge
  input  wire logic [9:0]  second,       // and for the one after
  input  wire logic        write,
  input  wire logic [4:0]  address,
  input  wire logic [15:0] write_data,
  output logic             phase,
  output logic      [46:0] lane,
  output logic      [15:0] read_data
);

  logic [9:0]  held;
  logic [7:0]  data, agc_code;
  logic        pd_high, rc_high, pa_mute, word_valid;
  logic [5:0]  trim_a, trim_b;
  logic [1:0]  shape;
  logic [15:0] word;
  logic        ready, cal_fail, cal_timeout, agc_settled, agc_timeout, prbs_lock, gain_range, los;

  // Python wakes on phase rising, at every second falling edge, and writes both cycles' inputs.
  // The second is held here from the next falling edge, as the demux would launch it.
  initial begin
    phase = 1'b0;
    held  = '0;
  end
  always @(negedge clk250) begin
    if (phase)
      held <= second;
    phase <= !phase;
  end
  assign {rc_high, pd_high, data} = phase ? first : held;

  sabagc_logic lane_logic (
    .clk250      (clk250),
    .rst_n       (rst_n),
    .data        (data),
    .pd_high     (pd_high),
    .rc_high     (rc_high),
    .agc_code    (agc_code),
    .gain_range  (gain_range),
    .trim_a      (trim_a),
    .trim_b      (trim_b),
    .pa_mute     (pa_mute),
    .shape       (shape),
    .word        (word),
    .word_valid  (word_valid),
    .reg_write   (write && phase),
    .reg_addr    (address),
    .reg_wdata   (write_data),
    .reg_rdata   (read_data),
    .ready       (ready),
    .cal_fail    (cal_fail),
    .cal_timeout (cal_timeout),
    .agc_settled (agc_settled),
    .agc_timeout (agc_timeout),
    .prbs_lock   (prbs_lock),
    .los         (los)
  );

  assign lane = {los, gain_range, shape, word, prbs_lock, agc_timeout, agc_settled, cal_timeout, cal_fail, ready,
                 pa_mute, trim_b, trim_a, agc_code};

endmodule

`default_nettype wire
